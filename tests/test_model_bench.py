import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

spec = importlib.util.spec_from_file_location("choose_phase", ROOT / "benches" / "model" / "choose_phase.py")
choose_phase = importlib.util.module_from_spec(spec)
spec.loader.exec_module(choose_phase)


TRAINED = """train_locked = 1
# boost threshold words eye_height_mv eye_width_ui
# 7 40 1000 200.0 0.700
# 8 40 3000 210.0 0.710
# 8 41 4000 212.0 0.712
# 9 41 2500 205.0 0.690
train_boost = 9
"""


def test_read_figures_known_and_damaged():
    figures = model_bench.read_figures("# note\nramp_margin_ui = 0.2100\nramp_log10_ber = -15.5\n",
                                       ["ramp_margin_ui"])
    assert figures == {"ramp_margin_ui": 0.21, "ramp_log10_ber": -15.5}
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("ramp_log10_ber = -15.5\n", ["ramp_margin_ui"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("ramp_margin_ui = 0.21\nstray text\n", ["ramp_margin_ui"])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("ramp_margin_ui = nan\n", ["ramp_margin_ui"])

    # a figure no row reads may be missing from a failed ramp, and is dropped, not passed
    figures = model_bench.read_figures("ramp_margin_ui = -0.5\nramp_cold_dither_cost_ui = nan\n",
                                       ["ramp_margin_ui"])
    assert figures == {"ramp_margin_ui": -0.5}


def test_settled_codes_sum_words_per_boost():
    rows = model_bench.visited_codes(TRAINED)
    assert rows == [(7, 40, 1000), (8, 40, 3000), (8, 41, 4000), (9, 41, 2500)]
    # boost 8 holds 7000 words, more than 9's 2500, though 9 was the last one printed
    assert model_bench.settled_codes(rows) == (8, 41)
    assert model_bench.settled_codes(list(reversed(rows))) == (8, 41)
    with pytest.raises(model_bench.BenchError):
        model_bench.visited_codes("train_locked = 1\n")


def test_widest_code_both_orders_and_ties():
    widths = [0.5 + 0.01 * code for code in range(16)]
    assert model_bench.widest_code(widths) == 15
    assert model_bench.widest_code(list(reversed(widths))) == 0
    widths = [0.5] * 16
    widths[6] = widths[9] = 0.8
    assert model_bench.widest_code(widths) == 6
    with pytest.raises(model_bench.BenchError):
        model_bench.widest_code(widths[:15])


def margin_printout(margins, rows):
    lines = ["train_locked = 1"]
    lines += [f"train_margin_boost_{code}_ui = {margin:.5f}" for code, margin in enumerate(margins)]
    lines += ["# boost threshold words eye_height_mv eye_width_ui"]
    lines += [f"# {boost} 40 {words} 200.0 0.700" for boost, words in rows]
    return "\n".join(lines) + "\n"


# best at code 11 (0.300 UI); visited 10, 11 and 12 fall short by 0.010, 0 and 0.040 UI
MARGINS = [0.100 + 0.015 * code for code in range(11)] + [0.300, 0.260, 0.240, 0.220, 0.200]
MARGINS[10] = 0.290


def test_margin_shortfall_known_answer():
    text = margin_printout(MARGINS, [(10, 900), (11, 5000), (12, 300)])
    figures = model_bench.read_figures(text, ["train_locked"])
    margins = model_bench.code_margins(figures)
    visited = [row[0] for row in model_bench.visited_codes(text)]
    shortfall, worst, best = model_bench.margin_shortfall(margins, visited)

    # best less visited: 0.300 - 0.260, positive, not halved or doubled
    assert shortfall == pytest.approx(0.040, abs=1e-9)
    assert (worst, best) == (12, 11)

    # a code held for few words counts as much as the settled one
    assert model_bench.margin_shortfall(margins, [11])[0] == pytest.approx(0.0, abs=1e-12)
    assert model_bench.margin_shortfall(margins, [10, 11])[0] == pytest.approx(0.010, abs=1e-9)


def test_margin_shortfall_worst_in_both_orders():
    margins = [0.2] * 16
    margins[3], margins[4], margins[5] = 0.25, 0.21, 0.23
    assert model_bench.margin_shortfall(margins, [4, 5]) == pytest.approx((0.04, 4, 3))
    assert model_bench.margin_shortfall(margins, [5, 4]) == pytest.approx((0.04, 4, 3))
    margins[4], margins[5] = 0.23, 0.21
    assert model_bench.margin_shortfall(margins, [4, 5]) == pytest.approx((0.04, 5, 3))
    assert model_bench.margin_shortfall(margins, [5, 4]) == pytest.approx((0.04, 5, 3))

    # signed margins below zero stay signed, and the best may be a code not visited
    margins = [-0.05] * 16
    margins[0], margins[15] = 0.12, -0.08
    assert model_bench.margin_shortfall(margins, [15, 1]) == pytest.approx((0.20, 15, 0))
    assert model_bench.margin_shortfall(list(reversed(margins)), [0, 14]) == pytest.approx((0.20, 0, 15))


def test_margin_shortfall_refuses_damaged_input():
    with pytest.raises(model_bench.BenchError):
        model_bench.margin_shortfall(MARGINS[:15], [11])
    with pytest.raises(model_bench.BenchError):
        model_bench.margin_shortfall(MARGINS[:11] + [float("nan")] + MARGINS[12:], [11])
    with pytest.raises(model_bench.BenchError):
        model_bench.margin_shortfall(MARGINS, [])
    with pytest.raises(model_bench.BenchError):
        model_bench.margin_shortfall(MARGINS, [11, 16])
    with pytest.raises(model_bench.BenchError):
        model_bench.margin_shortfall(MARGINS, [-1, 11])

    text = margin_printout(MARGINS, [(11, 5000)])
    with pytest.raises(model_bench.BenchError):
        model_bench.code_margins(model_bench.read_figures(text.replace("train_margin_boost_7_ui", "train_margin_7"),
                                                          ["train_locked"]))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures(text.replace("train_margin_boost_7_ui = ", "train_margin_boost_7_ui "), [])
    with pytest.raises((model_bench.BenchError, ValueError)):
        model_bench.read_figures(text.replace("= 0.30000", "= 0.3O000"), [])

    # a code whose margin is not a number is dropped by the reader and then missed
    figures = model_bench.read_figures(text.replace("= 0.30000", "= nan"), ["train_locked"])
    with pytest.raises(model_bench.BenchError):
        model_bench.code_margins(figures)


def test_read_phase(tmp_path):
    path = tmp_path / "phase.txt"
    path.write_text("# scan\nclock_phase_s 12.5e-12\n")
    assert model_bench.read_phase(path) == pytest.approx(12.5e-12)
    path.write_text("clock_phase 12.5e-12\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_phase(path)


SCAN = """# phase_ps least_margin_ui typical slow fast
# 0.000 0.1000 0.2000 0.1000 0.1500
# 2.500 0.1800 0.2200 0.1800 0.1900
# 5.000 0.1500 0.1500 0.2100 0.2000
phase_scan_best_phase_ps = 2.500
phase_scan_least_margin_ui = 0.1800
"""


def test_phase_scan_reader():
    rows, phase, margin = choose_phase.read_scan(SCAN, ["typical", "slow", "fast"])
    assert len(rows) == 3 and phase == pytest.approx(2.5e-12) and margin == pytest.approx(0.18)
    with pytest.raises(choose_phase.PhaseError):
        choose_phase.read_scan(SCAN.replace("best_phase_ps = 2.500", "best_phase_ps = 5.000"),
                               ["typical", "slow", "fast"])
    with pytest.raises(choose_phase.PhaseError):
        choose_phase.read_scan(SCAN, ["typical", "slow"])
    with pytest.raises(choose_phase.PhaseError):
        choose_phase.read_scan("phase_scan_best_phase_ps = 2.5\n", ["typical"])
