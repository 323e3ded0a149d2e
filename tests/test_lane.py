import importlib.util
import math
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)


# Stimulus

def test_prbs7_known_start_and_period():
    bits = lane.prbs7(254)
    assert "".join(map(str, bits[:32])) == "11111110000001000001100001010001"
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    with pytest.raises(lane.BenchError):
        lane.prbs7(10, seed=0)


def test_de_emphasis_levels():
    alpha = lane.de_emphasis_alpha(3.5)
    assert alpha == pytest.approx(0.19879, abs=1e-5)
    levels = lane.transmit_levels([1, 1, 0, 0, 1])
    transition = lane.SWING
    steady = lane.SWING * (1 - alpha) / (1 + alpha)
    assert levels == pytest.approx([steady, steady, -transition, -steady, transition])
    assert 20 * math.log10(transition / steady) == pytest.approx(3.5)


def test_pwl_holds_zero_then_centres_ramps():
    points = lane.pwl_points([0.5, 0.5, -0.5], start=1e-9, ui=62.5e-12, ramp=25e-12)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((1e-9 - 12.5e-12, 0.0))
    assert points[2] == pytest.approx((1e-9 + 12.5e-12, 0.5))
    assert points[3] == pytest.approx((1e-9 + 2 * 62.5e-12 - 12.5e-12, 0.5))
    assert points[4] == pytest.approx((1e-9 + 2 * 62.5e-12 + 12.5e-12, -0.5))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_clock_delay_places_rising_crossing():
    for phase in (0.0, 20e-12, 110e-12):
        delay = lane.clock_delay(phase, start=1.5e-9)
        crossing = delay + lane.CLOCK_RAMP / 2
        assert 0 <= delay < lane.CLOCK_PERIOD
        assert (crossing - 1.5e-9 - phase) / lane.CLOCK_PERIOD == pytest.approx(
            round((crossing - 1.5e-9 - phase) / lane.CLOCK_PERIOD), abs=1e-9)
    assert lane.clock_delay(20e-12) != lane.clock_delay(20e-12 + lane.UI)


def test_code_bits_least_significant_first():
    assert lane.code_bits(8, 4) == [0, 0, 0, 1]
    assert lane.code_bits(1, 4) == [1, 0, 0, 0]
    assert lane.code_bits(37, 6) == [1, 0, 1, 0, 0, 1]
    with pytest.raises(lane.BenchError):
        lane.code_bits(16, 4)
    with pytest.raises(lane.BenchError):
        lane.code_bits(-1, 6)


def test_clock_load_counts_only_absent_pins():
    assert lane.clock_load(68, 8) == "{60*clock_pin_cap+clock_wire_cap+logic_clock_cap}"
    assert lane.clock_load(69, 24).startswith("{45*")
    with pytest.raises(lane.BenchError):
        lane.clock_load(8, 9)


def test_ramp_holds_then_rises():
    assert lane.ramp("vcc") == "PWL(0 0 1.000000e-09 {vcc})"
    assert lane.ramp("0.8*vcc", start=2e-9, rise=0.5e-9) == "PWL(0 0 2.000000e-09 0 2.500000e-09 {0.8*vcc})"


# Waveform reading

def test_crossings_and_direction():
    time = np.linspace(0, 2e-9, 2001)
    values = np.sin(2 * math.pi * 1e9 * time + 0.3)
    rising = lane.crossings(time, values, 0.0, rising=True)
    falling = lane.crossings(time, values, 0.0, rising=False)
    expected_rising = (2 * math.pi - 0.3) / (2 * math.pi * 1e9)
    expected_falling = (math.pi - 0.3) / (2 * math.pi * 1e9)
    assert rising[0] == pytest.approx(expected_rising, abs=1e-13)
    assert falling[0] == pytest.approx(expected_falling, abs=1e-13)
    assert len(lane.crossings(time, values, 0.0)) == len(rising) + len(falling)


def test_transition_phase_wraps():
    period = 1e-9
    events = [0.3e-9 + n * period + (-1) ** n * 20e-12 for n in range(10)]
    assert lane.transition_phase(events, period) == pytest.approx(0.3e-9, abs=1e-15)
    wrapped = [0.98e-9, 1.02e-9, 2.98e-9, 3.02e-9]
    phase = lane.transition_phase(wrapped, period)
    assert min(phase, period - phase) == pytest.approx(0.0, abs=1e-15)
    with pytest.raises(lane.BenchError):
        lane.transition_phase([], period)


def test_read_bits_threshold():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.2, 1.2, 0.0])
    assert lane.read_bits(time, values, [0.2, 1.5, 2.9], 0.6) == [0, 1, 0]


def test_tspc_words_reads_mid_word_and_sets_lag():
    step = 1e-12
    time = np.arange(0, 30e-9, step)
    reads = np.arange(5.5e-9, 29e-9, 1e-9)
    clock1g = np.arange(0.3e-9, 30e-9, 1e-9)
    clock250 = np.array([2.8e-9, 6.8e-9, 10.8e-9, 14.8e-9, 18.8e-9])
    pattern = [1, 0, 1, 1, 0, 0, 1, 0]
    outputs = []
    for i in range(4):
        wave = np.zeros_like(time)
        for word, edge in enumerate(clock250[2:4]):
            wave[(time > edge + 0.1e-9) & (time < edge + 4e-9)] = 1.2 * pattern[4 * word + i]
        outputs.append(wave)
    bits, nominal = lane.tspc_words(time, outputs, clock250, clock1g, reads, 0.6, stop=19e-9)
    assert bits == pattern
    # last shift before 10.8 ns is at 10.3 ns, stream sample round(4.8) = 5, so the word starts at 2
    assert nominal == 2


def test_compared_span_finds_the_transmitted_index():
    offset, latency = 40, 2.0e-9
    first, (begin, end) = lane.compared_span(offset, 128, first_read=12e-9, slicer_latency=latency, start=1.5e-9)
    assert first % 127 == offset
    assert begin == pytest.approx(1.5e-9 + first * lane.UI + latency)
    assert end - begin == pytest.approx(128 * lane.UI)
    assert 0 < 12e-9 - begin < 127 * lane.UI
    with pytest.raises(lane.BenchError):
        lane.compared_span(126, 128, first_read=3e-9, slicer_latency=latency, start=1.5e-9)


# ngspice files

def write_raw(path, names, rows, points=None, flags="real"):
    header = [
        "Title: test", "Date: now", "Plotname: Transient Analysis", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(rows)}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_read_raw_known_values(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(d0)", "i(vvdd)"], [(0.0, 0.1, -1e-3), (1e-12, 0.2, -2e-3)])
    waves = lane.read_raw(path)
    assert waves["v(d0)"] == pytest.approx([0.1, 0.2])
    assert waves["i(vvdd)"] == pytest.approx([-1e-3, -2e-3])
    with pytest.raises(lane.BenchError):
        lane.vector(waves, "v(d1)")


def test_read_raw_refuses_damage(tmp_path):
    short = tmp_path / "short.raw"
    write_raw(short, ["time", "v(a)"], [(0.0, 0.1)], points=3)
    with pytest.raises(lane.BenchError):
        lane.read_raw(short)
    nan = tmp_path / "nan.raw"
    write_raw(nan, ["time", "v(a)"], [(0.0, float("nan"))])
    with pytest.raises(lane.BenchError):
        lane.read_raw(nan)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(lane.BenchError):
        lane.read_raw(text)
    with pytest.raises(OSError):
        lane.read_raw(tmp_path / "missing.raw")


def test_resample_refuses_short_run():
    time = np.linspace(0, 10e-9, 1000)
    waves = {"time": time, "v(a)": time * 1e9}
    grid = lane.resample(waves, 10e-9, step=1e-12)
    assert grid["v(a)"][5000] == pytest.approx(5.0)
    with pytest.raises(lane.BenchError):
        lane.resample(waves, 20e-9)
    shifted = lane.resample(waves, 6e-9, step=1e-12, origin=4e-9)
    assert shifted["time"][0] == 0.0
    assert shifted["v(a)"][1000] == pytest.approx(5.0)
    with pytest.raises(lane.BenchError):
        lane.resample(waves, 7e-9, origin=4e-9)


def test_error_lines():
    assert lane.ERROR_PATTERNS.search("Error: unknown subckt: x1 a b foo")
    assert lane.ERROR_PATTERNS.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert lane.ERROR_PATTERNS.search("warning, can't find model\nError on line 12")
    assert not lane.ERROR_PATTERNS.search("errors = 0\nTotal analysis time (seconds) = 3")


def test_stand_ins_only_by_name():
    assert lane.parse_arguments(["--standins", "all"]).standins == lane.LEAF_CELLS
    assert lane.parse_arguments(["--standins", "ctle_stage,slicer_bank"]).standins == ["ctle_stage", "slicer_bank"]
    with pytest.raises(lane.BenchError):
        lane.parse_arguments(["--standins", "ctle"])
    for cell in lane.LEAF_CELLS:
        text = (lane.STANDIN_FOLDER / f"{cell}.spice").read_text()
        assert f".subckt {cell} " in text


def test_deck_powers_up_and_includes_in_order(tmp_path):
    deck, bits, saved = lane.lane_deck(tmp_path / "h.spice", tmp_path / "c.spice", {"boost": 9, "threshold": 37}, 5e-12)
    lines = deck.splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert "h.spice" in includes[0] and "c.spice" in includes[1]
    assert includes[-1].endswith('clock_load.spice"')
    tran = [line for line in lines if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0].split()[-1] == "uic"
    assert float(tran[0].split()[2]) == pytest.approx(lane.START + lane.STOP_TIME)
    assert len(bits) == lane.SIMULATED_UI
    assert "v(xdut.slin_p)" in saved and "v(xdut.bias_tail)" in saved and "v(xdut.bias_cmos)" in saved
    assert not any(line.startswith(".nodeset") or line.startswith(".ic") for line in lines)

    # supplies from 0 V, coupling charged to the pads' common mode with vcc
    assert "vvcc vcc 0 PWL(0 0 1.000000e-09 {vcc})" in lines
    assert "vcharge_p pad_p charge_p PWL(0 0 1.000000e-09 {0.8*vcc})" in lines
    assert "ccouple_n board_n charge_n 100n" in lines

    # clock still and reset held until the start, PRBS after the pre-roll
    clock = next(line for line in lines if line.startswith("vclk_p"))
    delay = float(clock.split("PULSE(")[1].split()[2])
    assert lane.START <= delay < lane.START + lane.CLOCK_PERIOD
    reset = next(line for line in lines if line.startswith("vreset"))
    assert f"{lane.START + lane.RESET_RELEASE:.6e} {{vdd}}" in reset
    transmit = next(line for line in lines if line.startswith("vtx_p")).split("PWL(")[1].split()
    first_move = next(float(transmit[k]) for k in range(0, len(transmit), 2) if float(transmit[k + 1]) != 0)
    assert first_move == pytest.approx(lane.START + lane.PRE_ROLL + lane.TX_RAMP / 2)

    # codes least significant bit first: boost 9 = 1001, threshold 37 = 100101
    assert "vboost0 boost0 0 PWL(0 0 1.000000e-09 {vdd*1})" in lines
    assert "vboost1 boost1 0 PWL(0 0 1.000000e-09 {vdd*0})" in lines
    assert "vboost3 boost3 0 PWL(0 0 1.000000e-09 {vdd*1})" in lines
    assert "vthreshold1 threshold1 0 PWL(0 0 1.000000e-09 {vdd*0})" in lines
    assert "vthreshold2 threshold2 0 PWL(0 0 1.000000e-09 {vdd*1})" in lines
    assert "vthreshold5 threshold5 0 PWL(0 0 1.000000e-09 {vdd*1})" in lines


# Sampling instant and levels against the model

def test_read_phase(tmp_path):
    path = tmp_path / "phase.txt"
    path.write_text("# comment\nclock_phase_s 7.5e-12\n")
    assert lane.read_phase(path) == pytest.approx(7.5e-12)
    for text in ("", "clock_phase_s x\n", "clock_phase_s 1e-12\nother 2\n", "clock_phase_s 200e-12\n",
                 "clock_phase_s nan\n"):
        path.write_text(text)
        with pytest.raises((lane.BenchError, ValueError)):
            lane.read_phase(path)
    assert 0 <= lane.read_phase() < lane.CLOCK_PERIOD


def test_wrap_folds_into_half_ui():
    ui = lane.UI
    assert lane.wrap(0.3 * ui) == pytest.approx(0.3 * ui)
    assert lane.wrap(0.7 * ui) == pytest.approx(-0.3 * ui)
    assert lane.wrap(-0.2 * ui) == pytest.approx(-0.2 * ui)
    assert lane.wrap(2.1 * ui) == pytest.approx(0.1 * ui)


def test_sampling_delay_adds_aperture_and_measures_from_centre():
    ui = lane.UI
    # clock crossings every UI at 10 ps past the grid, eye edges 36 ps apart
    edges = lane.PRE_ROLL + 10e-12 + ui * np.arange(40)
    eye = {"left_edge": 0.400e-9, "right_edge": 0.436e-9}
    centre = (eye["left_edge"] + eye["right_edge"]) / 2
    delay, offset = lane.sampling_delay(edges, 4e-12, eye)
    assert offset == pytest.approx(lane.wrap(14e-12 - centre), abs=1e-15)
    assert delay == pytest.approx(centre + offset, abs=1e-15)
    # a later aperture moves the instant later by the same amount, not earlier
    _, later = lane.sampling_delay(edges, 9e-12, eye)
    assert lane.wrap(later - offset) == pytest.approx(5e-12, abs=1e-15)
    with pytest.raises(lane.BenchError):
        lane.sampling_delay(np.array([]), 4e-12, eye)


def test_mean_level_picks_the_bit_and_the_instant():
    ui = lane.UI
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    time = np.arange(0, lane.PRE_ROLL + 10 * ui, 1e-12)
    # each bit holds +-(0.2 + 0.01 k) V from its start plus 30 ps to the next bit's
    values = np.zeros_like(time)
    for k, bit in enumerate(bits):
        span = (time >= lane.PRE_ROLL + k * ui + 30e-12) & (time < lane.PRE_ROLL + (k + 1) * ui + 30e-12)
        values[span] = (0.2 + 0.01 * k) * (1 if bit else -1)
    window = (0.0, time[-1])
    ones = [0.2 + 0.01 * k for k, bit in enumerate(bits) if bit]
    zeros = [-(0.2 + 0.01 * k) for k, bit in enumerate(bits) if not bit]
    assert lane.mean_level(time, values, bits, 60e-12, window, 1) == pytest.approx(np.mean(ones))
    assert lane.mean_level(time, values, bits, 60e-12, window, 0) == pytest.approx(np.mean(zeros))
    with pytest.raises(lane.BenchError):
        lane.mean_level(time, values, bits, 60e-12, (0.0, 1e-12), 1)


def test_read_sampler_and_temperature(tmp_path):
    path = tmp_path / "sampler.txt"
    path.write_text("offset_v 0.007\nclock_delay_s 30e-12 32e-12 35e-12\naperture_s 5e-12 6e-12 8e-12  # three\n")
    found = lane.read_sampler(path)
    assert found["aperture_s"] == [5e-12, 6e-12, 8e-12]
    assert lane.at_temperature(found["aperture_s"], 25) == pytest.approx(6e-12)
    assert lane.at_temperature(found["aperture_s"], 55) == pytest.approx(7e-12)
    assert lane.at_temperature(found["aperture_s"], 0) == pytest.approx(5.5e-12)
    with pytest.raises(lane.BenchError):
        lane.at_temperature(found["aperture_s"], 90)
    for text in ("aperture_s 5e-12 6e-12 8e-12\n", "clock_delay_s 1 2\naperture_s 1 2 3\n",
                 "clock_delay_s 1 2 x\naperture_s 1 2 3\n"):
        path.write_text(text)
        with pytest.raises((lane.BenchError, ValueError)):
            lane.read_sampler(path)


TRAIN_OUTPUT = """train_temp_c = 85.00
train_locked = 1
# boost threshold words eye_height_mv eye_width_ui
# 11 40 30000 120.500 0.6100
# 12 41 35536 118.250 0.6050
train_boost = 12
train_threshold = 41
model_eye_height_mv = 118.250
model_eye_width_ui = 0.6050
model_mean_one_mv = 251.000
model_sampling_less_centre_ps = -1.250
"""


def test_read_model_output():
    figures, visited = lane.read_model_output(TRAIN_OUTPUT)
    assert figures["train_boost"] == 12 and figures["model_sampling_less_centre_ps"] == -1.25
    assert [entry["boost"] for entry in visited] == [11, 12]
    assert visited[1]["height_mv"] == pytest.approx(118.25)
    with pytest.raises(lane.BenchError):
        lane.read_model_output(TRAIN_OUTPUT.replace("train_locked = 1", "train_locked = 0"))
    with pytest.raises(lane.BenchError):
        lane.read_model_output(TRAIN_OUTPUT.replace("model_mean_one_mv = 251.000\n", ""))
    with pytest.raises(lane.BenchError):
        lane.read_model_output(TRAIN_OUTPUT + "garbled line\n")
    with pytest.raises(lane.BenchError):
        lane.read_model_output("\n".join(line for line in TRAIN_OUTPUT.splitlines() if not line.startswith("# 1")))


def test_percent_error_is_a_magnitude():
    assert lane.percent_error(110.0, 100.0) == pytest.approx(10.0)
    assert lane.percent_error(90.0, 100.0) == pytest.approx(10.0)
    assert lane.percent_error(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(lane.BenchError):
        lane.percent_error(10.0, 0.0)


# Bias settling

def test_settle_time_of_a_known_exponential():
    tau = 2e-9
    time = np.arange(0, 60e-9, 5e-12)
    line = 1.05 * (1 - np.exp(-time / tau))
    settled, final = lane.settle_time(time, line, (50e-9, 60e-9 - 5e-12), smoothing=10e-12)
    assert final == pytest.approx(1.05, rel=1e-4)
    assert settled == pytest.approx(tau * math.log(100), abs=30e-12)
    settled_slow, _ = lane.settle_time(time * 2, line, (100e-9, 120e-9 - 10e-12), smoothing=10e-12)
    assert settled_slow == pytest.approx(2 * settled, rel=0.02)


def test_settle_time_trailing_mean_and_late_step():
    time = np.arange(0, 30e-9, 10e-12)
    line = np.where(time < 5e-9, 0.5, 1.0)
    line = line + 0.05 * np.sign(np.sin(2 * math.pi * 8e9 * time))
    settled, _ = lane.settle_time(time, line, (20e-9, 29e-9))
    assert 5e-9 <= settled <= 6e-9
    dropped = np.where(time > 25e-9, 0.9, line)
    assert lane.settle_time(time, dropped, (20e-9, 29e-9))[0] > 25e-9


def test_settle_time_refuses_bad_input():
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(lane.BenchError):
        lane.settle_time(time, np.full(len(time), np.nan), (5e-9, 9e-9))
    with pytest.raises(lane.BenchError):
        lane.settle_time(time, np.ones(len(time) - 1), (5e-9, 9e-9))
    with pytest.raises(lane.BenchError):
        lane.settle_time(time, np.ones(len(time)), (5e-9, 20e-9))
    with pytest.raises(lane.BenchError):
        lane.settle_time([], [], (0, 1e-9))


# The measurement tool on a file this bench writes

def test_measure_tool_reads_bench_files(tmp_path):
    assert lane.MEASURE_TOOL.is_file(), "build model/ first (cmake -S model -B build/model)"
    bits = lane.prbs7(200)
    time = np.arange(0, lane.PRE_ROLL + 200 * lane.UI, 1e-12)
    index = np.clip(((time - lane.PRE_ROLL - 0.5e-9) // lane.UI).astype(int), 0, 199)
    wave = np.where(np.array(bits)[index] == 1, 0.1, -0.1)
    wave[time < lane.PRE_ROLL + 0.5e-9] = 0.0
    window = (lane.PRE_ROLL + 2e-9, time[-1] - lane.UI)
    eye = lane.run_measure(tmp_path, "eye", lane.eye_file(time, wave, bits, window, (0.2e-9, 0.9e-9)), "eye.txt")
    assert eye["eye_height"] == pytest.approx(0.2, abs=1e-9)
    assert eye["best_delay"] == pytest.approx(0.5e-9, abs=lane.UI)

    serial = lane.prbs7(127 + 128)[30:30 + 128]
    streams = [[] for _ in range(16)]
    for n in range(8):
        for position, stream in enumerate(lane.WORD_ORDER):
            streams[stream].append(serial[16 * n + position])
    compared = lane.run_measure(tmp_path, "compare", lane.stream_file(streams), "streams.txt")
    assert compared["errors"] == 0 and compared["bits_compared"] == 128 and compared["offset"] == 30
    assert lane.WORD_ORDER[0] == 15 and lane.WORD_ORDER[1:] == list(range(15))
    streams[3], streams[4] = streams[4], streams[3]
    assert lane.run_measure(tmp_path, "compare", lane.stream_file(streams), "swapped.txt")["errors"] > 0

    (tmp_path / "bad.txt").write_text("order 0 1\n")
    done = subprocess.run([str(lane.MEASURE_TOOL), "compare", str(tmp_path / "bad.txt")], capture_output=True)
    assert done.returncode != 0
