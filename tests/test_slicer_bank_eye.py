import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "slicer"))

import bank_eye  # noqa: E402
import write_bank_bench  # noqa: E402
from slicer_check import MeasureError  # noqa: E402

UI = bank_eye.UI
START = 1e-9
COUNT = 140
WINDOW = (START + 7.5 * UI, START + (COUNT - 1) * UI)
SCAN = (-0.25 * UI, 1.25 * UI)
PHASE = 36e-12
DELAY = 20e-12


def sampled(points, stop=START + (COUNT + 2) * UI, step=0.05e-12):
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, [t for t, _ in points], [v for _, v in points])


def source_crossings(points):
    """Crossing times of the PWL, the middle of each ramp."""
    return [(points[k][0] + points[k + 1][0]) / 2 for k in range(1, len(points) - 1, 2)]


# source

def test_source_eye_is_the_least_lane_eye():
    bits, points = bank_eye.pattern(COUNT, START)
    height, left, right, _ = bank_eye.eye(*sampled(points), bits, START, WINDOW, SCAN)
    assert height == pytest.approx(0.050, abs=0.05e-3)
    assert (right - left) / UI == pytest.approx(0.300, abs=0.002)
    assert (left + right) / 2 == pytest.approx(UI / 2, abs=0.1e-12)


@pytest.mark.parametrize("pulses", [False, True])
def test_both_patterns_give_the_same_eye(pulses):
    bits, points = bank_eye.pattern(COUNT, START, pulses=pulses)
    height, left, right, _ = bank_eye.eye(*sampled(points), bits, START, WINDOW, SCAN)
    assert height == pytest.approx(0.050, abs=0.05e-3)
    assert (right - left) / UI == pytest.approx(0.300, abs=0.002)


def test_each_direction_spans_the_bound():
    bits = bank_eye.prbs7(COUNT)
    offsets = bank_eye.crossing_offsets(bits)
    for value in (1, 0):
        moving = [k for k in range(bank_eye.FIRST_FORCED, COUNT) if bits[k] == value and bits[k - 1] != value]
        assert offsets[moving].max() == pytest.approx(bank_eye.BOUND, abs=1e-12)
        assert offsets[moving].min() == pytest.approx(-bank_eye.BOUND, abs=1e-12)
    assert not offsets[:bank_eye.FIRST_FORCED].any()


def test_plain_pattern_has_no_bit_as_short_as_the_eye():
    bits, points = bank_eye.pattern(COUNT, START)
    assert min(np.diff(source_crossings(points))) > 0.4 * UI


def test_shortest_pulse_of_each_sign():
    bits, points = bank_eye.pattern(COUNT, START, pulses=True)
    times = source_crossings(points)
    widths = np.diff(times)
    levels = [points[k + 1][1] for k in range(1, len(points) - 1, 2)][:-1]
    assert min(w for w, v in zip(widths, levels) if v > 0) == pytest.approx(0.3 * UI, abs=1e-15)
    assert min(w for w, v in zip(widths, levels) if v < 0) == pytest.approx(0.3 * UI, abs=1e-15)


def test_crossings_stay_within_the_bound():
    bits, points = bank_eye.pattern(COUNT, START)
    for time in source_crossings(points):
        offset = (time - START) / UI - round((time - START) / UI)
        assert abs(offset) <= bank_eye.BOUND + 1e-9


def test_wider_bound_gives_a_narrower_eye():
    bits, points = bank_eye.pattern(COUNT, START, bound=0.25)
    height, left, right, _ = bank_eye.eye(*sampled(points), bits, START, WINDOW, SCAN)
    assert (right - left) / UI == pytest.approx(0.5, abs=0.002)
    assert height == pytest.approx(0.050, abs=0.05e-3)


def test_offsets_are_fixed_by_the_seed():
    bits = bank_eye.prbs7(COUNT)
    first = bank_eye.crossing_offsets(bits)
    assert np.array_equal(first, bank_eye.crossing_offsets(bits))
    assert not np.array_equal(first, bank_eye.crossing_offsets(bits, seed=bank_eye.SEED + 1))


def test_no_isolated_bit_fails():
    with pytest.raises(MeasureError):
        bank_eye.crossing_offsets([1, 1, 0, 0] * 10, pulses=True)


def test_constant_bits_fail():
    with pytest.raises(MeasureError):
        bank_eye.crossing_offsets([1] * 40)


def test_edges_longer_than_the_shortest_bit_fail():
    bits = bank_eye.prbs7(COUNT)
    with pytest.raises(MeasureError):
        bank_eye.source_points(bits, bank_eye.crossing_offsets(bits), START, edge=20e-12)


def test_swapped_polarity_closes_the_eye():
    bits, points = bank_eye.pattern(COUNT, START)
    time, values = sampled(points)
    with pytest.raises(MeasureError):
        bank_eye.eye(time, -values, bits, START, WINDOW, SCAN)


def test_eye_height_follows_the_level():
    bits, points = bank_eye.pattern(COUNT, START)
    time, values = sampled(points)
    height, _, _, _ = bank_eye.eye(time, 2 * values, bits, START, WINDOW, SCAN)
    assert height == pytest.approx(0.100, abs=0.1e-3)


def test_eye_scan_too_short_fails():
    bits, points = bank_eye.pattern(COUNT, START)
    with pytest.raises(MeasureError):
        bank_eye.eye(*sampled(points), bits, START, WINDOW, (0.4 * UI, 0.6 * UI))


# decisions

def bench_wave(bits, swap=False, flip=None, error_bits=None):
    """A slicer bank's outputs as the deck writes them: each output steps DELAY after the
    rising clock edge at which it moves, even to the bit sampled there, odd to the bit before."""
    _, points = bank_eye.pattern(len(bits), START)
    time, source = sampled(points, stop=START + (len(bits) + 3) * UI, step=1e-12)
    first = START + PHASE
    clock = np.sin(2 * math.pi * (time - first) / (2 * UI))
    outputs = {name: np.full_like(time, -0.3) for name in ("even", "odd", "error")}
    error_bits = bits if error_bits is None else error_bits
    for n in range(len(bits) // 2 + 1):
        edge = first + 2 * n * UI
        index = 2 * n
        taken = {"even": bits[index] if index < len(bits) else 0,
                 "odd": bits[index - 1] if index >= 1 else 0,
                 "error": error_bits[index] if index < len(bits) else 0}
        if swap:
            taken["even"], taken["odd"] = taken["odd"], taken["even"]
        if flip is not None and index == flip:
            taken["even"] = 1 - taken["even"]
        for name, bit in taken.items():
            outputs[name][time >= edge + DELAY] = 0.3 if bit else -0.3
    return {"time": time, "clock": clock, "input": source, **outputs}


def test_decisions_known_answer():
    bits = bank_eye.prbs7(COUNT)
    counts = bank_eye.decisions(bench_wave(bits), bits, START, 8)
    assert counts["even"][0] == counts["odd"][0] == counts["error"][0] == 0
    assert counts["even"][1] + counts["odd"][1] >= 127
    assert counts["error"][1] == counts["even"][1]


def test_swapped_outputs_are_found():
    bits = bank_eye.prbs7(COUNT)
    counts = bank_eye.decisions(bench_wave(bits, swap=True), bits, START, 8)
    assert counts["even"][0] > 10 and counts["odd"][0] > 10


def test_one_wrong_bit_is_one_error():
    bits = bank_eye.prbs7(COUNT)
    counts = bank_eye.decisions(bench_wave(bits, flip=40), bits, START, 8)
    assert counts["even"][0] == 1 and counts["odd"][0] == 0


def test_error_sampler_against_the_even_bits():
    bits = bank_eye.prbs7(COUNT)
    wrong = list(bits)
    wrong[50] = 1 - wrong[50]
    wrong[51] = 1 - wrong[51]
    counts = bank_eye.decisions(bench_wave(bits, error_bits=wrong), bits, START, 8)
    assert counts["error"][0] == 1 and counts["even"][0] == 0


def write(path, data):
    names = ["time", "clock", "even", "odd", "error", "input"]
    table = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_check_prints_the_figures(tmp_path, capsys):
    bits = bank_eye.prbs7(COUNT)
    path = write(tmp_path / "bank_eye.txt", bench_wave(bits))
    assert bank_eye.main(["check", str(path), "--bits", str(COUNT), "--start", str(START)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["errors"] == "0" and int(printed["bits_compared"]) >= 127
    assert float(printed["eye_height_mv"]) == pytest.approx(50.0, abs=0.3)
    assert float(printed["eye_width_ui"]) == pytest.approx(0.300, abs=0.01)
    assert float(printed["clock_less_centre_ps"]) == pytest.approx(PHASE * 1e12 - 31.25, abs=0.5)


def test_check_fails_on_a_missing_file(tmp_path, capsys):
    assert bank_eye.main(["check", str(tmp_path / "none.txt"), "--bits", "140", "--start", "1e-9"]) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_check_fails_on_garbled_data(tmp_path, capsys):
    bits = bank_eye.prbs7(COUNT)
    path = write(tmp_path / "bank_eye.txt", bench_wave(bits))
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert bank_eye.main(["check", str(path), "--bits", str(COUNT), "--start", str(START)]) == 1


def test_check_fails_without_the_error_column(tmp_path):
    bits = bank_eye.prbs7(COUNT)
    data = bench_wave(bits)
    path = tmp_path / "bank_eye.txt"
    table = np.column_stack([data[name] for name in ("time", "clock", "even", "odd", "input")])
    path.write_text("time clock even odd input\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in table))
    assert bank_eye.main(["check", str(path), "--bits", str(COUNT), "--start", str(START)]) == 1


def test_committed_decks_are_the_written_ones():
    assert (ROOT / "benches" / "slicer_bank.sp").read_text() == write_bank_bench.deck()
    assert (ROOT / "benches" / "slicer_bank_pulses.sp").read_text() == write_bank_bench.deck(pulses=True)
