import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block_runs"
spec = importlib.util.spec_from_file_location("block_runs", ROOT / "benches" / "model" / "block_runs.py")
block_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(block_runs)
BlockRunError = block_runs.BlockRunError

HEADER = """.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1 reltol=1e-4
.temp 85
.param vdd=1.14
"""


# Headers

def test_temperature_replaces_the_one_line():
    text = block_runs.with_temperature(HEADER, -25)
    assert ".temp -25\n" in text and ".temp 85" not in text
    with pytest.raises(BlockRunError):
        block_runs.with_temperature(HEADER.replace(".temp 85\n", ""), 25)
    with pytest.raises(BlockRunError):
        block_runs.with_temperature(HEADER + ".temp 27\n", 25)


def test_mismatch_sections_and_seed():
    text = block_runs.with_mismatch(HEADER, 7)
    for section in ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch"):
        assert section in text
    assert text.count("mos_ss_mismatch") == 2
    assert "dio_ss\n" in text and "dio_ss_mismatch" not in text
    assert ".option seed=7 reltol=1e-4" in text
    assert block_runs.with_mismatch(text, 3).count("_mismatch_mismatch") == 0


def test_mismatch_needs_every_library_and_one_seed():
    with pytest.raises(BlockRunError, match="HBT"):
        block_runs.with_mismatch(HEADER.replace("cornerHBT.lib hbt_wcs\n", "cornerHBT.lib\n"), 1)
    with pytest.raises(BlockRunError, match="seed"):
        block_runs.with_mismatch(HEADER.replace(".option seed=1 reltol=1e-4\n", ""), 1)


# Stimulus plans

def test_pulse_has_the_lanes_ramps():
    points = block_runs.pulse_points()
    assert points[0] == (0.0, 0.0)
    rise = points[1][0] - points[0][0]
    assert 0.6 * rise == pytest.approx(15e-12)
    assert points[2][0] + rise / 2 - (points[0][0] + rise / 2) == pytest.approx(block_runs.UI)


def test_walk_steps_the_offset_by_one_step_a_ui():
    edges, stop = block_runs.timing_plan(centre=5e-12, span=24e-12, step=0.5e-12)
    source = block_runs.CLOCK_START + block_runs.CLOCK_RAMP / 2
    settle = block_runs.SETTLE_PERIODS
    first_measured = edges[2 * settle] - (source + settle * block_runs.PERIOD)
    assert first_measured == pytest.approx(5e-12 - 12e-12)
    odd = edges[2 * settle + 1] - (source + settle * block_runs.PERIOD + block_runs.PERIOD / 2)
    assert odd - first_measured == pytest.approx(0.5e-12)
    last = edges[-2] - (source + (len(edges) // 2 - 1) * block_runs.PERIOD)
    assert last == pytest.approx(5e-12 + 12e-12)
    assert stop > edges[-1] + block_runs.PERIOD


def test_offset_ramp_steps():
    top, bottom, stop = block_runs.offset_plan(span=0.02, step=2.5e-3, settle=0.4e-9)
    assert (top - 0.4e-9) / block_runs.PERIOD == pytest.approx(16)
    assert bottom - top == pytest.approx(top - 0.4e-9)


# Reading

def test_read_table_by_name():
    table = block_runs.read_table(CASES / "table.txt", ["hre", "him"])
    assert table["scale"] == pytest.approx([1e3, 2.50000996e8])
    assert table["him"] == pytest.approx([0.0, -0.25])


@pytest.mark.parametrize("name, message", [("ragged.txt", "fields"), ("garbled.txt", "could not convert"),
                                           ("table.txt", "no column gain"), ("missing.txt", "no ngspice output"),
                                           ("empty.txt", "no data")])
def test_read_table_refuses_bad_files(name, message):
    with pytest.raises(BlockRunError, match=message):
        block_runs.read_table(CASES / name, ["gain"] if name == "table.txt" else ["hre"])


# Timing

def test_crossings_by_direction():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.sin(2 * math.pi * 4e9 * (time - 100e-12))
    assert block_runs.crossings(time, wave, +1) == pytest.approx([100e-12, 350e-12, 600e-12, 850e-12], abs=1e-13)
    assert block_runs.crossings(time, wave, -1) == pytest.approx([225e-12, 475e-12, 725e-12, 975e-12], abs=1e-13)
    assert len(block_runs.crossings(time, wave)) == 8


def test_crossing_delay_known_and_wandering():
    source = np.arange(20) * 125e-12
    assert block_runs.crossing_delay(source, source + 8.5e-12) == pytest.approx(8.5e-12)
    assert block_runs.crossing_delay(source, source[5:] + 8.5e-12, after=1e-9) == pytest.approx(8.5e-12)
    wandering = source + np.where(np.arange(20) % 2, 8e-12, 30e-12)
    with pytest.raises(BlockRunError, match="wanders"):
        block_runs.crossing_delay(source, wandering)
    with pytest.raises(BlockRunError, match="half"):
        block_runs.crossing_delay(source, source - 1e-12)


def test_edge_slope_of_a_ramp():
    time = np.linspace(0, 100e-12, 401)
    wave = 4e10 * (time - 50e-12)
    assert block_runs.edge_slope(time, -wave, [50e-12]) == pytest.approx(4e10)
    with pytest.raises(BlockRunError):
        block_runs.edge_slope(time, wave, [1e-9])


def walk_case(instant, offsets, rising=True):
    """Clock edges every period, one data crossing near each, and the sampler's decision."""
    edges = np.arange(len(offsets)) * block_runs.PERIOD + 1e-9
    data = edges + np.asarray(offsets)
    after = 1 if rising else 0
    decisions = [after if offset < instant else 1 - after for offset in offsets]
    return edges, data, [rising] * len(offsets), decisions


@pytest.mark.parametrize("rising", [True, False])
def test_sampling_instant_walking_later(rising):
    offsets = np.arange(-10, 11) * 1e-12
    instant, gap = block_runs.sampling_instant(*walk_case(-1.4e-12, offsets, rising))
    assert instant == pytest.approx(-1.5e-12)
    assert gap == pytest.approx(1e-12)


def test_sampling_instant_walking_earlier():
    offsets = np.arange(10, -11, -1) * 1e-12
    instant, _ = block_runs.sampling_instant(*walk_case(3.2e-12, offsets))
    assert instant == pytest.approx(3.5e-12)


def test_sampling_instant_refuses_overlap_and_no_pass():
    edges, data, rising, decisions = walk_case(0.0, np.arange(-5, 6) * 1e-12)
    decisions[2] = 1 - decisions[2]
    with pytest.raises(BlockRunError, match="overlap"):
        block_runs.sampling_instant(edges, data, rising, decisions)
    with pytest.raises(BlockRunError, match="never passed"):
        block_runs.sampling_instant(*walk_case(20e-12, np.arange(-5, 6) * 1e-12))
    with pytest.raises(BlockRunError):
        block_runs.sampling_instant(edges, data, rising, decisions[:-1])


def test_sampler_decisions_read_after_the_edge():
    period = block_runs.PERIOD
    time = np.arange(0, 2e-9, 0.5e-12)
    clock = np.sin(2 * math.pi * (time - 0.1e-9) / period)
    rising = 0.1e-9 + period * np.arange(15)
    falling = rising + period / 2
    bits_even = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 1]
    bits_odd = [0, 1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0, 1]
    even = np.full_like(time, -0.3)
    odd = np.full_like(time, -0.3)
    for k, edge in enumerate(rising):
        even[time >= edge + 20e-12] = 0.3 if bits_even[k] else -0.3
        # the odd bit taken at the falling edge shows after the next rising edge
        odd[time >= edge + period + 20e-12] = 0.3 if bits_odd[k] else -0.3
    edges, decisions = block_runs.sampler_decisions(time, clock, even, "even")
    assert edges[:10] == pytest.approx(rising[:10], abs=1e-13)
    assert decisions[:10] == bits_even[:10]
    # the clock's first falling crossing, before the first rising one, decides nothing here
    edges, decisions = block_runs.sampler_decisions(time, clock, odd, "odd")
    assert edges[1:11] == pytest.approx(falling[:10], abs=1e-13)
    assert decisions[1:11] == bits_odd[:10]


# Front end

def test_bandwidth_of_one_pole_and_of_a_peak():
    frequency = np.linspace(0, 60e9, 6001)
    pole = np.abs(1 / (1 + 1j * frequency / 10e9))
    assert block_runs.bandwidth(frequency, pole) == pytest.approx(10e9, rel=1e-3)
    peaked = pole * np.abs(1 + 1j * frequency / 5e9) / np.abs(1 + 1j * frequency / 20e9)
    measured = block_runs.bandwidth(frequency, peaked)
    peak = peaked.max()
    assert np.interp(measured, frequency, peaked) == pytest.approx(peak / math.sqrt(2), rel=1e-3)
    assert measured > frequency[np.argmax(peaked)]
    with pytest.raises(BlockRunError):
        block_runs.bandwidth(frequency, np.ones_like(frequency))


def test_compression_gain_and_table():
    emf = np.linspace(-0.6, 0.6, 49)
    y = 0.29 * np.tanh(1.6 * emf / 0.29)
    gain, x, measured = block_runs.compression(emf, y, np.array([1.6 + 1e-6j]))
    assert gain == pytest.approx(1.6)
    assert x == pytest.approx(1.6 * emf)
    assert measured is y or np.allclose(measured, y)
    with pytest.raises(BlockRunError, match="disagree"):
        block_runs.compression(emf, y, np.array([3.2 + 0j]))
    with pytest.raises(BlockRunError, match="positive"):
        block_runs.compression(emf, -y, np.array([-1.6 + 0j]))
    with pytest.raises(BlockRunError, match="zero"):
        block_runs.compression(emf + 0.0125, y, np.array([1.6 + 0j]))


def ac_grid(points):
    top = (points - 1) * block_runs.DF
    return block_runs.FIRST_POINT + np.arange(points) * (top - block_runs.FIRST_POINT) / (points - 1)


def write_ac(path, frequency, gain, phase_slope=0.0):
    """An AC file of the front-end deck: gain - j f phase_slope at every frequency."""
    with open(path, "w") as handle:
        handle.write(" frequency hre him\n")
        for f in frequency:
            handle.write(f" {f:.8e} {gain:.6e} {-f * phase_slope:.6e}\n")


def write_sweep(folder, code, names, columns):
    """A DC sweep along sweep_path from -0.6 to 0.6 V in 25 mV steps, columns a function of the EMF."""
    length = block_runs.sweep_length()
    swept = 0.025 * np.arange(length)
    emf = np.where(swept <= 0.6 + 1e-9, swept, np.where(swept <= 0.7 + 1e-9, 0.6 - (swept - 0.6) * 6, 0.7 - swept))
    with open(folder / f"dc_code{code}", "w") as handle:
        handle.write(" v-sweep " + " ".join(names) + "\n")
        for x, e in zip(swept, emf):
            handle.write(" " + " ".join(f"{value:.8e}" for value in [x, *columns(e)]) + "\n")


def test_sweep_path_goes_up_back_and_down():
    expression = block_runs.sweep_path("s")
    assert expression == "(s <= 0.6 ? s : (s <= 0.7 ? 0.6 - (s - 0.6) * 6 : 0.7 - s))"
    assert block_runs.sweep_length() == 53
    assert "vdrive drive_p drive_m dc 0 ac 1" in block_runs.floating_source()


def test_sweep_is_read_in_order_from_the_bottom():
    emf = np.linspace(-0.6, 0.6, 49)
    joined = block_runs.read_sweep(CASES / "sweep", 0, ["emf", "y"])
    assert joined["emf"] == pytest.approx(emf)
    assert joined["y"] == pytest.approx(0.3 * np.tanh(emf), abs=1e-8)
    with pytest.raises(BlockRunError, match="comes back"):
        block_runs.read_sweep(CASES / "sweep_return", 0, ["emf", "y"])
    with pytest.raises(BlockRunError, match="53-point path"):
        block_runs.read_sweep(CASES / "sweep_short", 0, ["emf", "y"])
    with pytest.raises(BlockRunError, match="dc_code1"):
        block_runs.read_sweep(CASES / "sweep", 1, ["emf", "y"])


def test_front_end_files_on_the_grid(tmp_path):
    points = 5
    frequency = ac_grid(points)
    for code in range(block_runs.BOOST_CODES):
        write_ac(tmp_path / f"ac_code{code}", frequency, 1.0 + code, 1e-12)
        write_sweep(tmp_path, code, ["emf", "y", "tail"], lambda e: (e, 0.3 * math.tanh(e), 1.06))
    responses, sweeps = block_runs.parse_front_end(tmp_path, points=points)
    assert responses[3][1] == pytest.approx(4.0 - 0.00025j)
    assert sweeps[0][0] == pytest.approx(np.linspace(-0.6, 0.6, 49))
    assert sweeps[0][1][-1] == pytest.approx(0.3 * math.tanh(0.6))
    assert sweeps[0][1][0] == pytest.approx(-0.3 * math.tanh(0.6))
    text = (tmp_path / "dc_code7").read_text()
    end = text.rindex(" 1.06000000e+00\n")
    (tmp_path / "dc_code7").write_text(text[:end] + " 2.00000000e-01\n")
    with pytest.raises(BlockRunError, match="false solution"):
        block_runs.parse_front_end(tmp_path, points=points)
    with pytest.raises(BlockRunError, match="off the grid"):
        block_runs.parse_front_end(tmp_path, points=points + 1)


# Noise

def test_white_noise_integrates_to_its_band():
    frequency = np.geomspace(1e6, 200e9, 107)
    density = np.full_like(frequency, 2e-9)
    assert block_runs.integrate_density(frequency, density, 1e6, 40e9) == pytest.approx(2e-9 * math.sqrt(40e9 - 1e6),
                                                                                        rel=1e-3)
    with pytest.raises(BlockRunError):
        block_runs.integrate_density(frequency, density, 1e6, 400e9)
    with pytest.raises(BlockRunError):
        block_runs.integrate_density(frequency[::-1], density, 1e6, 40e9)


def test_own_density_removes_the_input_share():
    total = np.array([5.0, 10.0])
    gain = np.array([2.0, 4.0])
    front = np.array([1.5, 2.0])
    assert block_runs.own_density(total, front, gain) == pytest.approx([2.0, 1.5])
    with pytest.raises(BlockRunError):
        block_runs.own_density(np.array([1.0]), np.array([2.0]), np.array([1.0]))
    with pytest.raises(BlockRunError):
        block_runs.own_density(total, front, np.array([2.0, 0.0]))


def test_on_grid_log_log():
    moved = block_runs.on_grid([1e6, 1e8], [1.0, 100.0], [1e7])
    assert moved == pytest.approx([10.0])
    with pytest.raises(BlockRunError):
        block_runs.on_grid([1e6, 1e8], [1.0, 100.0], [1e9])


# Offset and window

def test_offset_statistic_takes_the_worse_sampler_in_either_order():
    samples = [{"even": 0.002, "odd": -0.003}, {"even": 0.004, "odd": 0.001}, {"even": -0.001, "odd": 0.0005},
               {"even": 0.0, "odd": 0.006}]
    swapped = [dict(reversed(list(sample.items()))) for sample in samples]
    for case in (samples, swapped):
        figure, mean, sigma, worst = block_runs.offset_statistics(case)
        assert worst == pytest.approx([-0.003, 0.004, -0.001, 0.006])
        assert mean == pytest.approx(0.0015)
        assert sigma == pytest.approx(np.std([-0.003, 0.004, -0.001, 0.006], ddof=1))
        assert figure == pytest.approx(abs(mean) + 3 * sigma)
    negative = [{name: -value for name, value in sample.items()} for sample in samples]
    assert block_runs.offset_statistics(negative)[0] == pytest.approx(figure)


def test_offset_statistic_refuses_missing_samplers():
    with pytest.raises(BlockRunError):
        block_runs.offset_statistics([{"even": 0.001}, {"even": 0.002}])
    with pytest.raises(BlockRunError):
        block_runs.offset_statistics([{"even": 0.001, "odd": math.nan}, {"even": 0.002, "odd": 0.0}])
    with pytest.raises(BlockRunError):
        block_runs.offset_statistics([{"even": 0.001, "odd": 0.0}])


def test_window_is_the_mean_spread():
    assert block_runs.mean_window([0.0025, -0.0025, 0.0, 0.005]) == pytest.approx(0.0025)
    with pytest.raises(BlockRunError):
        block_runs.mean_window([])


def write_ramp(folder, trips, hysteresis, flat=False):
    """The offset run's wrdata file for samplers with the given trip points and hysteresis."""
    period = block_runs.PERIOD
    top, bottom, stop = block_runs.offset_plan()
    settle, span = block_runs.OFFSET_SETTLE, block_runs.OFFSET_SPAN
    time = np.arange(0, stop, 1e-12)
    ramp = np.interp(time, [0, settle, top, bottom], [-span / 2, -span / 2, span / 2, -span / 2])
    rising = 50e-12 + 7.5e-12 + period * np.arange(int(stop / period) + 1)
    columns = {"time": time, "clock": np.sin(2 * math.pi * (time - rising[0]) / period), "input": ramp}
    for name, lag in (("even", 0.0), ("odd", period / 2)):
        state, wave = 0, np.full_like(time, -0.3)
        for edge in rising:
            level = np.interp(edge - lag, time, ramp)
            trip = trips[name] + (hysteresis / 2 if state == 0 else -hysteresis / 2)
            state = 0 if flat else int(level > trip)
            wave[time >= edge + 20e-12] = 0.3 if state else -0.3
        columns[name] = wave
    folder.mkdir()
    with open(folder / "offset", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in np.column_stack(list(columns.values())):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return folder


def test_offset_trips_from_a_ramp(tmp_path):
    folder = write_ramp(tmp_path / "ramp", {"even": 0.00425, "odd": -0.0061}, 0.005)
    trips = block_runs.parse_offset(folder)
    step = block_runs.OFFSET_STEP
    up, down = trips["even"]
    assert (up + down) / 2 == pytest.approx(0.00425, abs=step / 2)
    assert up - down == pytest.approx(0.005, abs=step)
    up, down = trips["odd"]
    assert (up + down) / 2 == pytest.approx(-0.0061, abs=step / 2)
    with pytest.raises(BlockRunError, match="never changes"):
        block_runs.parse_offset(write_ramp(tmp_path / "flat", {"even": 0.0, "odd": 0.0}, 0.0, flat=True))
    with pytest.raises(BlockRunError):
        block_runs.parse_offset(tmp_path / "absent")


# Threshold DAC

def test_inverse_level_and_zero_crossing():
    inputs = np.linspace(-0.1, 0.6, 141)
    outputs = 0.4 * inputs - 0.01
    assert block_runs.inverse_level(inputs, outputs, [-0.01, 0.07]) == pytest.approx([0.0, 0.2])
    assert block_runs.zero_crossing(inputs, outputs) == pytest.approx(0.025)
    with pytest.raises(BlockRunError):
        block_runs.inverse_level(inputs, outputs, [0.5])
    with pytest.raises(BlockRunError):
        block_runs.inverse_level(inputs, -outputs, [0.0])
    with pytest.raises(BlockRunError):
        block_runs.zero_crossing(inputs, np.abs(outputs) + 1)


# Writing

def test_records_and_finite_values():
    assert block_runs.record("pulse", ["-25", 0.5, 1e-3]) == "pulse -25 0.5 0.001"
    with pytest.raises(BlockRunError):
        block_runs.record("gain", [math.inf])


def test_folder_text_formats():
    pulses = {temp: np.array([0.0, 0.25, -1e-4]) for temp in block_runs.CHANNEL_TEMPS}
    text = block_runs.channel_text(pulses)
    lines = [line for line in text.split("\n") if line and not line.startswith("#")]
    assert lines[0] == "step_s 1.953125e-12"
    assert lines[1] == "temps_c -25 -15 -5 5 15 25 35 45 55 65 75 85"
    assert lines[2] == "pulse -25 0 0.25 -0.0001"
    responses = {code: np.array([1.5 + 0j, 0.5 - 0.25j]) for code in range(16)}
    text = block_runs.front_end_text(-25, responses, points=2)
    lines = [line for line in text.split("\n") if line and not line.startswith("#")]
    assert lines[:3] == ["temp_c -25", "df_hz 250000000", "points 2"]
    assert lines[3] == "code 0 1.5 0 0.5 -0.25"
    assert block_runs.corner_text("slow", 85, 2.375, 1.14) == "corner slow\ntemp_c 85\nvcc 2.375\nvdd 1.14\n"


def test_write_folder_replaces_whole(tmp_path):
    target = tmp_path / "params"
    block_runs.write_folder(target, {"a.txt": "1\n", "b.txt": "2\n"})
    block_runs.write_folder(target, {"a.txt": "3\n"})
    assert sorted(path.name for path in target.iterdir()) == ["a.txt"]
    assert (target / "a.txt").read_text() == "3\n"
    assert [path.name for path in tmp_path.iterdir()] == ["params"]


# Thermal hold

def test_rises_are_the_hbt_thermal_nodes():
    rises = block_runs.parse_rises(CASES / "rises.txt")
    assert rises == [("xctle.xstage1.xpair_n.t", pytest.approx(5.977283)), ("xslicer.xamp.xqin_p1.t", pytest.approx(0.125))]
    lines = block_runs.thermal_hold(rises)
    assert lines[1] == "vthermal0 xctle.xstage1.xpair_n.t 0 dc 5.977283"
    with pytest.raises(BlockRunError, match="rise"):
        block_runs.parse_rises(CASES / "rises_nan.txt")
    with pytest.raises(BlockRunError, match="no thermal node"):
        block_runs.parse_rises(CASES / "table.txt")
    with pytest.raises(BlockRunError):
        block_runs.parse_rises(CASES / "missing.txt")


# Running ngspice

def fake_ngspice(tmp_path, text, status=0):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\nexit {status}\n")
    script.chmod(0o755)
    return {"PATH": f"{folder}:/usr/bin:/bin"}


def test_run_deck_passes_a_clean_log(tmp_path):
    environment = fake_ngspice(tmp_path, "Note: Simulation executed from .control section")
    cpu = block_runs.run_deck(tmp_path / "run", "deck", "* deck\n", environment)
    assert cpu >= 0
    assert (tmp_path / "run" / "deck.sp").read_text() == "* deck\n"


@pytest.mark.parametrize("text, status, kind", [
    ("Error: no such vector onoise_spectrum", 0, BlockRunError),
    ("doAnalyses: TRAN:  Timestep too small; time = 7.2e-11", 0, block_runs.TimestepError),
    ("all fine", 1, BlockRunError),
    ("Warning : Nodeset on non-existent node - xq.t, ignored", 0, BlockRunError),
    ("Error: Transient op failed, timestep too small", 0, block_runs.OperatingPointError),
])
def test_run_deck_refuses_failures(tmp_path, text, status, kind):
    environment = fake_ngspice(tmp_path, text, status)
    with pytest.raises(kind):
        block_runs.run_deck(tmp_path / "run", "deck", "* deck\n", environment)


def test_transient_retries_a_collapsed_step_once(tmp_path):
    environment = fake_ngspice(tmp_path, "Timestep too small")
    limits = []

    def maker(limit=10e-12):
        limits.append(limit)
        return "* deck\n"

    with pytest.raises(block_runs.TimestepError):
        block_runs.run_transient(tmp_path / "run", "deck", maker, environment, None)
    assert limits == [10e-12, 2e-12]


def test_an_operating_point_failure_is_not_a_collapsed_step(tmp_path):
    environment = fake_ngspice(tmp_path, "Error: Transient op failed, timestep too small")
    with pytest.raises(block_runs.OperatingPointError) as caught:
        block_runs.run_deck(tmp_path / "run", "deck", "* deck\n", environment)
    assert not isinstance(caught.value, block_runs.TimestepError)


def test_without_hints_drops_only_nodesets():
    deck = "* deck\n.nodeset v(a)=1\nr1 a 0 1k\n  .NODESET v(b)=2\n.end\n"
    assert block_runs.without_hints(deck) == "* deck\nr1 a 0 1k\n.end\n"


def hinted_failure(tmp_path):
    """A fake ngspice whose operating point fails only while the deck has a .nodeset line."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\nif grep -qi nodeset \"$2\"; then echo 'Error: Transient op failed, "
                      "timestep too small'; else echo 'Note: done'; fi\n")
    script.chmod(0o755)
    return {"PATH": f"{folder}:/usr/bin:/bin"}


def test_started_run_retries_without_hints(tmp_path):
    environment = hinted_failure(tmp_path)
    deck = "* deck\n.nodeset v(bias_tail)=1.1\n.end\n"
    block_runs.run_started(tmp_path / "run", "deck", deck, environment)
    assert (tmp_path / "run" / "deck.sp").read_text() == "* deck\n.end\n"


def test_started_run_without_hints_to_drop_fails(tmp_path):
    environment = fake_ngspice(tmp_path, "Error: Transient op failed, timestep too small")
    with pytest.raises(block_runs.OperatingPointError):
        block_runs.run_started(tmp_path / "run", "deck", "* deck\n.end\n", environment)


def test_transient_takes_a_failed_operating_point_to_the_hint_retry(tmp_path):
    environment = hinted_failure(tmp_path)
    limits = []

    def maker(limit=10e-12):
        limits.append(limit)
        return "* deck\n.nodeset v(bias_tail)=1.1\n.end\n"

    block_runs.run_transient(tmp_path / "run", "deck", maker, environment, None)
    assert limits == [10e-12]
    assert ".nodeset" not in (tmp_path / "run" / "deck.sp").read_text()


# Channel at the pads and the first stage's compression

def test_receiver_channel_deck_drives_the_pads_through_the_trace():
    deck = block_runs.receiver_channel_deck(Path("h.spice"), Path("c.spice"), 35, [("xctle.xstage1.xpair_p.t", 1.5)])
    assert "xtrace_p near_p board_p channel_trace" in deck
    assert "ccouple_n board_n pad_n 100n" in deck
    assert "xtermination pad_p pad_n vcc 0 input_termination" in deck
    assert ".param code=8" in deck
    assert "vdrive" not in deck
    assert "rsource_p emf_p near_p 50" in deck
    assert "/ 0.05" in deck and "pwl(0.000000e+00 0 2.500000e-11 0.025" in deck
    assert "vthermal0 xctle.xstage1.xpair_p.t 0 dc 1.5" in deck


def test_receiver_channel_on_the_grid(tmp_path):
    points = 6
    with open(tmp_path / "receiver_channel", "w") as handle:
        handle.write(" time pulse\n")
        for n in range(points):
            handle.write(f" {n * block_runs.STEP:.9e} {0.1 * n:.6e}\n")
    assert block_runs.parse_receiver_channel(tmp_path, points=points)[3] == pytest.approx(0.3)
    with pytest.raises(BlockRunError, match="grid"):
        block_runs.parse_receiver_channel(tmp_path, points=points + 1)
    with pytest.raises(BlockRunError):
        block_runs.parse_receiver_channel(tmp_path / "missing", points=points)


def test_pad_front_end_files(tmp_path):
    points = 5
    frequency = ac_grid(points)
    for code in range(block_runs.BOOST_CODES):
        for name, gain in (("pad", 3.0 + code), ("middle", 1.5)):
            write_ac(tmp_path / f"{name}_code{code}", frequency, gain)
        write_sweep(tmp_path, code, ["emf", "y", "tail", "pad", "middle"],
                    lambda e: (e, 0.27 * math.tanh(e / 2), 1.06, e / 2, 0.26 * math.tanh(e / 2)))
    responses, middles, sweeps = block_runs.parse_pad_front_end(tmp_path, points=points)
    assert responses[4][0] == pytest.approx(7.0)
    assert middles[4][0] == pytest.approx(1.5)
    assert sweeps[2][0][-1] == pytest.approx(0.3)
    assert sweeps[2][1][-1] == pytest.approx(0.26 * math.tanh(0.3))
    (tmp_path / "middle_code9").unlink()
    with pytest.raises(BlockRunError, match="middle_code9"):
        block_runs.parse_pad_front_end(tmp_path, points=points)


def test_stage_compression_splits_at_the_middle_node():
    pad = np.linspace(-0.3, 0.3, 49)
    middle = 0.26 * np.tanh(1.3 * pad / 0.26)
    y = 0.27 * np.tanh(1.4 * middle / 0.27)
    first, last = block_runs.stage_compression(pad, middle, y, np.array([1.82 + 0j]), np.array([1.3 + 0j]))
    gain1, x1, y1 = first
    assert gain1 == pytest.approx(1.3)
    assert x1 == pytest.approx(pad)
    assert y1 == pytest.approx(middle / 1.3)
    gain, x, out = last
    assert gain == pytest.approx(1.82)
    assert x == pytest.approx(1.82 * middle / 1.3)
    assert out == pytest.approx(y)
    # A stage that swaps sign, or a middle-node gain off by a factor of 2, must fail
    with pytest.raises(BlockRunError):
        block_runs.stage_compression(pad, -middle, y, np.array([1.82 + 0j]), np.array([1.3 + 0j]))
    with pytest.raises(BlockRunError, match="disagree"):
        block_runs.stage_compression(pad, middle, y, np.array([1.82 + 0j]), np.array([2.6 + 0j]))


def test_hand_cells_take_the_drawn_slicer(tmp_path, monkeypatch):
    drawn = tmp_path / "slicer_bank.spice"
    drawn.write_text(".subckt slicer_bank drawn_marker\n.ends slicer_bank\n")
    monkeypatch.setattr(block_runs, "DRAWN", {"slicer_bank": drawn})
    cells = block_runs.hand_cells()
    assert "drawn_marker" in cells
    assert ".subckt slicer_bank_latch" not in cells


def test_hand_cells_need_the_drawn_slicer(tmp_path, monkeypatch):
    monkeypatch.setattr(block_runs, "DRAWN", {"slicer_bank": tmp_path / "none.spice"})
    with pytest.raises(block_runs.BlockRunError, match="make layout"):
        block_runs.hand_cells()


# Channel at the pads from its small-signal response

def channel_bins(df=block_runs.CHANNEL_DF, top=block_runs.CHANNEL_TOP):
    return df * np.arange(1, int(round(top / df)) + 1)


def trapezoid(points=block_runs.CHANNEL_POINTS):
    time = np.arange(points) * block_runs.STEP
    return np.interp(time, *zip(*block_runs.pulse_points()), right=0.0)


def test_flat_response_gives_back_the_pulse():
    frequency = channel_bins()
    pulse = block_runs.pulse_from_response(frequency, np.ones_like(frequency), 1.0)
    assert len(pulse) == block_runs.CHANNEL_POINTS
    # The bins stop at 128 GHz, so the ramps' corners ring by up to 0.02
    assert pulse == pytest.approx(trapezoid(), abs=0.02)
    assert pulse[16:30] == pytest.approx(np.ones(14), abs=5e-3)
    assert np.sum(pulse) * block_runs.STEP == pytest.approx(block_runs.UI, rel=1e-3)


def test_whole_sample_delay_shifts_the_pulse_exactly():
    frequency = channel_bins()
    flat = block_runs.pulse_from_response(frequency, np.ones_like(frequency), 1.0)
    delayed = block_runs.pulse_from_response(frequency, np.exp(-2j * np.pi * frequency * 40 * block_runs.STEP), 1.0)
    assert delayed[40:] == pytest.approx(flat[:-40], abs=1e-12)
    assert np.argmax(delayed) - np.argmax(flat) == 40


def test_half_gain_halves_the_pulse():
    frequency = channel_bins()
    flat = block_runs.pulse_from_response(frequency, np.ones_like(frequency), 1.0)
    half = block_runs.pulse_from_response(frequency, np.full(len(frequency), 0.5 + 0j), 0.5)
    assert half == pytest.approx(flat / 2, abs=1e-12)


def test_one_pole_gives_the_causal_response():
    tau = 10e-12
    frequency = channel_bins()
    pulse = block_runs.pulse_from_response(frequency, 1 / (1 + 2j * np.pi * frequency * tau), 1.0)
    time = np.arange(block_runs.CHANNEL_POINTS) * block_runs.STEP
    ramp, ui = block_runs.TX_RAMP, block_runs.UI

    def ramp_response(t):
        t = np.maximum(t, 0.0)
        return (t - tau * (1 - np.exp(-t / tau))) / ramp

    expected = ramp_response(time) - ramp_response(time - ramp) - ramp_response(time - ui) + ramp_response(
        time - ui - ramp)
    assert pulse == pytest.approx(expected, abs=2e-3)
    assert np.argmax(pulse) == np.argmax(expected)
    assert pulse[:8] == pytest.approx(expected[:8], abs=1e-3)


def test_pulse_refuses_short_periods_and_other_grids():
    frequency = channel_bins(df=125e6)
    with pytest.raises(BlockRunError, match="does not exceed"):
        block_runs.pulse_from_response(frequency, np.ones_like(frequency), 1.0)
    frequency = channel_bins()
    with pytest.raises(BlockRunError, match="bins"):
        block_runs.pulse_from_response(frequency + 1e6, np.ones_like(frequency), 1.0)
    with pytest.raises(BlockRunError, match="whole number"):
        block_runs.pulse_from_response(channel_bins(df=60e6), np.ones(2133), 1.0)
    with pytest.raises(BlockRunError, match="half the sampling rate"):
        block_runs.pulse_from_response(channel_bins(top=300e9), np.ones(4800), 1.0)
    with pytest.raises(BlockRunError, match="finite"):
        block_runs.pulse_from_response(frequency, np.full(len(frequency), np.nan), 1.0)
    with pytest.raises(BlockRunError):
        block_runs.pulse_from_response(frequency, np.ones(10), 1.0)


def write_channel_ac(folder, gain, delay_samples, midband_frequency=block_runs.CHANNEL_MIDBAND, bins=None):
    folder.mkdir()
    frequency = channel_bins()[:bins]
    response = gain * np.exp(-2j * np.pi * frequency * delay_samples * block_runs.STEP)
    with open(folder / "channel_midband", "w") as handle:
        handle.write(f" frequency hre him\n {midband_frequency:.8e} {gain:.6e} {-1e-3 * gain:.6e}\n")
    with open(folder / "channel_ac", "w") as handle:
        handle.write(" frequency hre him\n")
        for f, h in zip(frequency, response):
            handle.write(f" {f:.8e} {h.real:.9e} {h.imag:.9e}\n")
    return folder


def test_pad_pulse_from_the_ac_files(tmp_path):
    frequency = channel_bins()
    flat = block_runs.pulse_from_response(frequency, np.ones_like(frequency), 1.0)
    pulse = block_runs.parse_receiver_channel_ac(write_channel_ac(tmp_path / "good", 0.5, 12))
    assert pulse[12:] == pytest.approx(flat[:-12] / 2, abs=1e-6)
    with pytest.raises(BlockRunError, match="mid-band"):
        block_runs.parse_receiver_channel_ac(write_channel_ac(tmp_path / "low", 0.5, 12, midband_frequency=1e3))
    with pytest.raises(BlockRunError, match="bins"):
        block_runs.parse_receiver_channel_ac(write_channel_ac(tmp_path / "short", 0.5, 12, bins=1024))


def test_pad_pulse_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(BlockRunError, match="could not convert"):
        block_runs.parse_receiver_channel_ac(CASES / "channel_garbled")
    with pytest.raises(BlockRunError, match="no ngspice output"):
        block_runs.parse_receiver_channel_ac(tmp_path)
    folder = write_channel_ac(tmp_path / "nomidband", 0.5, 12)
    (folder / "channel_midband").unlink()
    with pytest.raises(BlockRunError, match="channel_midband"):
        block_runs.parse_receiver_channel_ac(folder)


def test_receiver_channel_ac_deck_sweeps_the_bins():
    deck = block_runs.receiver_channel_ac_deck(Path("h.spice"), Path("c.spice"), -15, [("xq.t", 1.5)],
                                               [".nodeset v(bias_tail)=1.06"])
    assert "vsource_p emf_p 0 dc 0 ac 0.5\n" in deck and "vsource_n emf_n 0 dc 0 ac 0.5 180\n" in deck
    assert "ccouple_p board_p pad_p 100n" in deck and "pwl" not in deck
    assert "ac lin 2048 6.250000000e+07 1.280000000e+11" in deck
    assert "ac lin 1 1e+06 1e+06" in deck
    assert deck.index("wrdata channel_midband") < deck.index("ac lin 2048")
    assert ".nodeset v(bias_tail)=1.06" in deck and "{vcc-0.5}" not in deck.split(".control")[0].split("xslicer")[1]
    assert "vthermal0 xq.t 0 dc 1.5" in deck and ".param code=8" in deck
    assert "\nop\n" not in deck


# Seeded operating points

def test_nodes_of_a_listing():
    nodes = block_runs.parse_nodes(CASES / "nodes.txt")
    assert nodes["bias_tail"] == pytest.approx(1.056998)
    assert nodes["xslicer.net_3_12_5_7"] == pytest.approx(2.104)
    assert "vvcc#branch" not in nodes and not any("#" in name for name in nodes)
    for name in ("nodes_garbled.txt", "nodes_nan.txt", "empty.txt", "missing.txt"):
        with pytest.raises(BlockRunError):
            block_runs.parse_nodes(CASES / name)


def test_seeded_start_leaves_the_code_nodes_alone():
    lines = block_runs.seeded_start(block_runs.parse_nodes(CASES / "nodes.txt"))
    assert lines == [".nodeset v(bias_tail)=1.056998", ".nodeset v(pad_p)=1.985071",
                     ".nodeset v(xctle.xstage1.middle_p)=1.5125", ".nodeset v(xslicer.net_3_12_5_7)=2.104",
                     ".nodeset v(even_p)=2.353333", ".nodeset v(even_n)=2.353333"]
    with pytest.raises(BlockRunError, match="bias_tail"):
        block_runs.seeded_start({"pad_p": 1.9})
    # a pair's mean, whichever side is high, and a lone side left as it is
    for high, low in (("odd_p", "odd_n"), ("odd_n", "odd_p")):
        lines = block_runs.seeded_start({"bias_tail": 1.06, high: 2.5, low: 2.2, "error_p": 2.4})
        assert f".nodeset v({high})=2.35" in lines and f".nodeset v({low})=2.35" in lines
        assert ".nodeset v(error_p)=2.4" in lines


def test_interpolated_nodes_between_seeds():
    seeds = {-25: {"a": 1.0, "b": 0.0}, 25: {"a": 2.0, "b": 1.0}, 85: {"a": 5.0}}
    assert block_runs.interpolated_nodes(seeds, 55) == {"a": pytest.approx(3.5)}
    assert block_runs.interpolated_nodes(seeds, 5) == {"a": pytest.approx(1.6), "b": pytest.approx(0.6)}
    assert block_runs.interpolated_nodes(seeds, 25) == {"a": 2.0, "b": 1.0}
    with pytest.raises(BlockRunError):
        block_runs.interpolated_nodes(seeds, 95)
    with pytest.raises(BlockRunError):
        block_runs.interpolated_nodes({}, 25)


def test_front_end_deck_takes_the_seed_in_place_of_the_hints():
    start = [".nodeset v(bias_tail)=1.05", ".nodeset v(pad_p)=1.99"]
    deck = block_runs.front_end_deck(Path("h.spice"), Path("c.spice"), 25, [("xq.t", 1.0)], start)
    assert ".nodeset v(bias_tail)=1.05\n.nodeset v(pad_p)=1.99\n" in deck
    assert "v(bias_tail)=1.1" not in deck and "v(xtermination.vtcm)" not in deck
    assert deck.count(".nodeset v(xctle.xstage1.gate0)") == 1
    plain = block_runs.front_end_deck(Path("h.spice"), Path("c.spice"), 25, [("xq.t", 1.0)])
    assert "v(bias_tail)=1.1" in plain


def test_seed_deck_lists_every_node():
    deck = block_runs.seed_deck(Path("h.spice"), Path("c.spice"), 85, [("xq.t", 1.0)])
    assert ".param code=8" in deck and "vthermal0 xq.t 0 dc 1" in deck
    assert deck.split(".control")[1].split("\n")[3:5] == ["op", "print all > nodes.txt"]


# Printed CPU

def test_cpu_by_kind_sums_to_the_total():
    cpu = {("thermal",): 3.0, ("seed", 25): 4.0, ("front_end", 25): 20.0, ("front_end", -25): 22.0,
           ("receiver_channel", 35): 10.0, ("channel",): 15.0, ("offset", 1): 9.0, ("offset", 2): 30.0,
           ("timing", 85): 40.0, ("noise",): 12.0, ("threshold",): 2.0, ("clock_noise",): 1.5}
    totals = block_runs.cpu_by_kind(cpu)
    assert totals == {"channel": 25.0, "front_end": 46.0, "offset": 39.0, "timing": 40.0, "other": 18.5}
    assert sum(totals.values()) == pytest.approx(sum(cpu.values()))
    with pytest.raises(BlockRunError, match="walk"):
        block_runs.cpu_by_kind({("walk", 1): 1.0})


# Channel check against the transient

compare_spec = importlib.util.spec_from_file_location("compare_pad_pulse", ROOT / "tools" / "channel" / "compare_pad_pulse.py")
compare_pad_pulse = importlib.util.module_from_spec(compare_spec)
compare_spec.loader.exec_module(compare_pad_pulse)


def smooth_pulse(centre, height=0.2, width=20e-12, points=400):
    time = np.arange(points) * block_runs.STEP
    return height * np.exp(-((time - centre) / width) ** 2) + 1e-3 * np.sin(time / 30e-12) * (time > centre + 60e-12)


def test_peak_between_samples():
    time, value = compare_pad_pulse.peak(smooth_pulse(100.3e-12, width=30e-12))
    assert time == pytest.approx(100.3e-12, abs=0.05e-12)
    assert value == pytest.approx(0.2, abs=2e-4)
    with pytest.raises(compare_pad_pulse.BlockRunError, match="edge"):
        compare_pad_pulse.peak(np.linspace(0, 1, 50))
    with pytest.raises(compare_pad_pulse.BlockRunError):
        compare_pad_pulse.peak(np.array([0.0, 0.5, np.nan, 0.5, 0.0]))


def test_post_cursors_are_one_ui_apart():
    pulse = np.arange(400, dtype=float)
    assert compare_pad_pulse.cursors(pulse, 51) == pytest.approx(51 + 32 * np.arange(1, 11))
    with pytest.raises(compare_pad_pulse.BlockRunError, match="record"):
        compare_pad_pulse.cursors(pulse, 80)


@pytest.mark.parametrize("order", [1, -1])
def test_compare_finds_a_moved_peak_and_a_changed_cursor(order):
    reference = smooth_pulse(100e-12)
    moved = smooth_pulse(100e-12 + order * 0.8e-12)
    rows = compare_pad_pulse.compare(reference, moved)
    assert rows[0][3] == pytest.approx(order * 0.8, abs=0.05)
    assert [row[0] for row in compare_pad_pulse.misses(rows)][0] == "peak time, ps"
    other = reference.copy()
    index = int(np.argmax(reference))
    other[index + 3 * 32] += order * 3e-4
    other[index + 5 * 32] += order * 1e-4
    rows = compare_pad_pulse.compare(reference, other)
    assert rows[4][3] == pytest.approx(order * 3e-4) and rows[6][3] == pytest.approx(order * 1e-4)
    assert [row[0] for row in compare_pad_pulse.misses(rows)] == ["post-cursor 3"]
    assert compare_pad_pulse.misses(compare_pad_pulse.compare(reference, reference)) == []
    with pytest.raises(compare_pad_pulse.BlockRunError, match="samples"):
        compare_pad_pulse.compare(reference, reference[:-1])


# Thermal rises with the thermal nodes held

def test_thermal_names_of_a_vector_listing():
    names = block_runs.parse_thermal_names(CASES / "held" / "vectors.txt")
    assert names == ["xbuffer.xout_n.t", "xslicer.xqshift_p.t"]


def test_thermal_names_need_a_listing_with_thermal_nodes(tmp_path):
    with pytest.raises(BlockRunError):
        block_runs.parse_thermal_names(tmp_path / "vectors.txt")
    (tmp_path / "vectors.txt").write_text("    bias_tail           : voltage, real, 21 long\n")
    with pytest.raises(BlockRunError):
        block_runs.parse_thermal_names(tmp_path / "vectors.txt")


def test_hold_currents_in_source_order():
    currents = block_runs.hold_currents(CASES / "held" / "held.txt", 2)
    assert currents == [1.214599e-03, -2.5e-04]
    with pytest.raises(BlockRunError):
        block_runs.hold_currents(CASES / "held" / "held.txt", 3)
    with pytest.raises(BlockRunError):
        block_runs.hold_currents(CASES / "held" / "held_garbled.txt", 2)


def test_node_listing_keeps_branches_only_when_asked():
    plain = block_runs.parse_nodes(CASES / "held" / "held.txt")
    assert "vthermal0#branch" not in plain and "bias_tail" in plain
    assert "q.xbuffer.xout_n.qnpn13g2#collCI" not in block_runs.parse_nodes(CASES / "held" / "held.txt", branches=True)


def test_secant_rise_of_a_linear_thermal_node():
    # 2 mW into 5000 K/W: the hold current is r / 5000 - 2e-3, zero at 10 K
    def current(rise, power, resistance):
        return rise / resistance - power

    names = ["a.t", "b.t"]
    low = [current(5, 2e-3, 5000), current(5, 1e-3, 2000)]
    high = [current(10, 2e-3, 5000), current(10, 1e-3, 2000)]
    rises = block_runs.secant_rises(names, 5.0, 10.0, low, high)
    assert [name for name, _ in rises] == names
    assert rises[0][1] == pytest.approx(10.0, abs=1e-9)
    assert rises[1][1] == pytest.approx(2.0, abs=1e-9)
    # the same runs given high before low must not pass as a rise
    with pytest.raises(BlockRunError):
        block_runs.secant_rises(names, 10.0, 5.0, high, low)


def test_secant_rise_refuses_a_flat_or_wild_node():
    with pytest.raises(BlockRunError):
        block_runs.secant_rises(["a.t"], 5.0, 10.0, [1e-3], [1e-3])
    with pytest.raises(BlockRunError):
        block_runs.secant_rises(["a.t"], 5.0, 10.0, [1e-3], [0.99e-3])
    with pytest.raises(BlockRunError):
        block_runs.secant_rises(["a.t", "b.t"], 5.0, 10.0, [1e-3], [0.5e-3])
