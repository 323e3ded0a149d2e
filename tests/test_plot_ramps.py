import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("plot_ramps", ROOT / "tools" / "model" / "plot_ramps.py")
plot_ramps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_ramps)

HEADER = "bits words temp_c state boost threshold log10_estimate margin_ui"


def test_trace_rows_go_to_their_ramp():
    text = (f"# ramp cold_adapting: {HEADER}\n0 0 -25 1 8 32 0 0\n128 1 -25 5 9 40 -30 0.31\n"
            f"# ramp hot_frozen: {HEADER}\n0 0 85 1 8 32 0 0\n")
    ramps = plot_ramps.read_trace(text)
    assert list(ramps) == ["cold_adapting", "hot_frozen"]
    assert ramps["cold_adapting"]["boost"] == [8, 9]
    assert ramps["cold_adapting"]["margin_ui"] == [0, 0.31]
    assert ramps["hot_frozen"]["temp_c"] == [85]


def test_trace_refuses_damage():
    for text in ("", f"0 0 -25 1 8 32 0 0\n", f"# ramp cold: {HEADER}\n0 0 -25 1 8\n",
                 "# ramp cold: bits words\n0 0\n", f"# ramp cold: {HEADER}\n"):
        with pytest.raises(plot_ramps.TraceError):
            plot_ramps.read_trace(text)
