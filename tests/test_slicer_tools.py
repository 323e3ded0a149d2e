import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "slicer"))

import slicer_check  # noqa: E402
from slicer_check import MeasureError  # noqa: E402

PERIOD = 125e-12
UNIT = PERIOD / 2
START = 1e-9
DELAY = 20e-12
SWING = 0.3


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def clock_wave(time, first_rise=START + UNIT / 2):
    return np.sin(2 * math.pi * (time - first_rise) / PERIOD)


def step_output(time, moments, bits):
    """+SWING or -SWING after each moment, by the bit taken there."""
    output = np.full_like(time, -SWING)
    for moment, bit in zip(moments, bits):
        output[time >= moment] = SWING if bit else -SWING
    return output


# ramp sampler

def ramp_case(offset, hysteresis, phase="rising", span=0.02):
    """The offset bench's ramp, -span to +span and back at 0.25 mV a clock period."""
    time = np.arange(0, 41.2e-9, 1e-12)
    ramp = np.interp(time, [0, 1e-9, 21e-9, 41e-9], [-span, -span, span, -span])
    rising = START + UNIT / 2 + PERIOD * np.arange(-8, 330)
    rising = rising[(rising > 0) & (rising < time[-1])]
    moments, bits, state = [], [], 0
    for edge in rising:
        deciding = edge - PERIOD / 2 if phase == "falling" else edge
        level = np.interp(deciding, time, ramp)
        trip = offset + hysteresis / 2 if state == 0 else offset - hysteresis / 2
        state = int(level > trip)
        moments.append(edge + DELAY)
        bits.append(state)
    return {"time": time, "clock": clock_wave(time), "sampler": step_output(time, moments, bits),
            "input": ramp}


@pytest.mark.parametrize("offset, hysteresis", [(3e-3, 1e-3), (-4e-3, 0.0), (0.5e-3, 2e-3)])
def test_trip_known_offset(offset, hysteresis):
    up, down = slicer_check.trip(ramp_case(offset, hysteresis), "sampler", "rising", 1.1e-9)
    assert (up + down) / 2 == pytest.approx(offset, abs=0.15e-3)
    assert up - down == pytest.approx(hysteresis, abs=0.25e-3)


def test_trip_falling_phase():
    data = ramp_case(-2e-3, 0.0, phase="falling")
    up, down = slicer_check.trip(data, "sampler", "falling", 1.1e-9)
    assert (up + down) / 2 == pytest.approx(-2e-3, abs=0.15e-3)


def test_trip_needs_a_change():
    data = ramp_case(0.0, 0.0)
    data["sampler"] = np.full_like(data["time"], -SWING)
    with pytest.raises(MeasureError):
        slicer_check.trip(data, "sampler", "rising", 1.1e-9)


def test_trip_beyond_the_old_ramp():
    up, down = slicer_check.trip(ramp_case(-15e-3, 1e-3), "sampler", "rising", 1.1e-9)
    assert (up + down) / 2 == pytest.approx(-15e-3, abs=0.3e-3)


def test_trip_out_of_ramp():
    with pytest.raises(MeasureError):
        slicer_check.trip(ramp_case(22e-3, 0.0), "sampler", "rising", 1.1e-9)
    with pytest.raises(MeasureError):
        slicer_check.trip(ramp_case(12e-3, 0.0, span=0.01), "sampler", "rising", 1.1e-9)


def test_trip_inverted_output():
    data = ramp_case(1e-3, 0.0)
    data["sampler"] = -data["sampler"]
    with pytest.raises(MeasureError):
        slicer_check.trip(data, "sampler", "rising", 1.1e-9)


# worse of the data samplers

@pytest.mark.parametrize("even, odd, expected", [
    (3e-3, -5e-3, ("odd", -5e-3)),
    (-5e-3, 3e-3, ("even", -5e-3)),
    (7e-3, -2e-3, ("even", 7e-3)),
    (-2e-3, 7e-3, ("odd", 7e-3)),
])
def test_worse_unequal(even, odd, expected):
    assert slicer_check.worse({"even": even, "odd": odd}) == expected
    assert slicer_check.worse({"odd": odd, "even": even}) == expected


def test_worse_tie_takes_the_positive_one():
    assert slicer_check.worse({"even": 4e-3, "odd": -4e-3}) == ("even", 4e-3)
    assert slicer_check.worse({"even": -4e-3, "odd": 4e-3}) == ("odd", 4e-3)
    assert slicer_check.worse({"odd": -4e-3, "even": 4e-3}) == ("even", 4e-3)


@pytest.mark.parametrize("offsets", [{"even": 3e-3}, {}, {"even": 3e-3, "odd": None},
                                     {"even": math.nan, "odd": 1e-3}])
def test_worse_needs_both(offsets):
    with pytest.raises(MeasureError):
        slicer_check.worse(offsets)


def both_samplers(even, odd):
    data = ramp_case(even, 1e-3)
    data["even"] = data.pop("sampler")
    data["odd"] = ramp_case(odd, 0.5e-3, phase="falling")["sampler"]
    return data


def offset_figures(path, capsys):
    code = slicer_check.main(["offset", str(path), "--sampler", "even:rising",
                              "--sampler", "odd:falling", "--after", "1.1e-9"])
    out = capsys.readouterr().out
    return code, out, {name: float(value) for name, value in
                       (line.split(" = ") for line in out.splitlines() if " = " in line)}


@pytest.mark.parametrize("even, odd", [(2e-3, -14e-3), (-14e-3, 2e-3)])
def test_command_line_offset(tmp_path, capsys, even, odd):
    path = write(tmp_path / "ramp", both_samplers(even, odd))
    code, _, figures = offset_figures(path, capsys)
    assert code == 0
    assert figures["offset_even_mv"] == pytest.approx(even * 1e3, abs=0.3)
    assert figures["offset_odd_mv"] == pytest.approx(odd * 1e3, abs=0.3)
    assert figures["hysteresis_even_mv"] == pytest.approx(1.0, abs=0.5)
    assert figures["hysteresis_odd_mv"] == pytest.approx(0.5, abs=0.5)
    assert figures["offset_mv"] == pytest.approx(-14.0, abs=0.3)


def test_command_line_offset_missing_sampler(tmp_path, capsys):
    data = both_samplers(2e-3, -4e-3)
    del data["odd"]
    path = write(tmp_path / "ramp", data)
    code, out, figures = offset_figures(path, capsys)
    assert code == 1
    assert out.startswith("Error:")
    assert not figures


def test_command_line_offset_one_sampler(tmp_path, capsys):
    path = write(tmp_path / "ramp", both_samplers(2e-3, -4e-3))
    assert slicer_check.main(["offset", str(path), "--sampler", "even:rising"]) == 1
    out = capsys.readouterr().out
    assert out.startswith("Error:") and "offset_mv" not in out


# PRBS comparison

def prbs_case(odd_shift=-1, invert_even=False, delay=DELAY):
    bits = slicer_check.prbs7(127)
    time = np.arange(0, START + 130 * UNIT, 1e-12)
    rising = START + UNIT / 2 + PERIOD * np.arange(-8, 70)
    rising = rising[(rising > 0) & (rising < time[-1])]
    even, odd, moments = [], [], []
    for edge in rising:
        index = math.floor((edge - START) / UNIT)
        pick = lambda k: bits[k] if 0 <= k < 127 else 0  # noqa: E731
        even.append(pick(index) ^ invert_even)
        odd.append(pick(index + odd_shift))
        moments.append(edge + delay)
    return {"time": time, "clock": clock_wave(time), "even": step_output(time, moments, even),
            "odd": step_output(time, moments, odd)}


def test_prbs7_period():
    bits = slicer_check.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[k:k + 127] != bits[:127] for k in range(1, 127))


def test_compare_clean():
    errors, compared, least, delays = slicer_check.compare(prbs_case(), START, UNIT, 127, 4)
    assert errors == 0
    assert compared >= 115
    assert least == pytest.approx(SWING)
    assert delays["even"] == pytest.approx(DELAY, abs=1e-12)
    assert delays["odd"] == pytest.approx(DELAY, abs=1e-12)


def test_compare_odd_bit_order():
    errors, compared, _, _ = slicer_check.compare(prbs_case(odd_shift=+1), START, UNIT, 127, 4)
    assert errors > compared / 8


def test_compare_inverted():
    errors, compared, _, _ = slicer_check.compare(prbs_case(invert_even=True), START, UNIT, 127, 4)
    assert errors >= compared / 2 - 2


def test_delay_scales():
    _, _, _, delays = slicer_check.compare(prbs_case(delay=40e-12), START, UNIT, 127, 4)
    assert delays["even"] == pytest.approx(40e-12, abs=1e-12)


def test_compare_silent_output():
    data = prbs_case()
    data["odd"] = np.full_like(data["time"], SWING)
    with pytest.raises(MeasureError):
        slicer_check.compare(data, START, UNIT, 127, 4)


# sensitivity over files

def test_sensitivity_order(tmp_path):
    good = write(tmp_path / "good", prbs_case())
    bad = write(tmp_path / "bad", prbs_case(invert_even=True))
    runs = {0.15: good, 0.02: good, 0.01: bad, 0.005: good}
    assert slicer_check.sensitivity(runs, START, UNIT, 127, 4) == 0.02
    backwards = dict(reversed(list(runs.items())))
    assert slicer_check.sensitivity(backwards, START, UNIT, 127, 4) == 0.02
    assert slicer_check.sensitivity({0.15: good, 0.002: good}, START, UNIT, 127, 4) == 0.002
    with pytest.raises(MeasureError):
        slicer_check.sensitivity({0.15: bad, 0.02: good}, START, UNIT, 127, 4)


# power

def test_power_known():
    time = np.linspace(0, 10e-9, 101)
    data = {"time": time, "current_vcc": np.full_like(time, 2e-3), "supply_vcc": np.full_like(time, 2.5),
            "current_vdd": np.full_like(time, 1e-4), "supply_vdd": np.full_like(time, 1.2)}
    supplies = {"current_vcc": "supply_vcc", "current_vdd": "supply_vdd"}
    assert slicer_check.power(data, supplies, 1e-9) == pytest.approx(5.12e-3)
    data["current_vcc"] = -data["current_vcc"]
    with pytest.raises(MeasureError):
        slicer_check.power(data, supplies, 1e-9)
    with pytest.raises(MeasureError):
        slicer_check.power(data, {"current_vcc": "vcc"}, 1e-9)


# threshold DAC

def dac_files(tmp_path, levels):
    for code, level in enumerate(levels):
        write(tmp_path / f"dac_{code}", {"v(vcc)": np.array([2.5]), "preamp": np.array([level])})
    return str(tmp_path / "dac_")


def test_dac_monotonic(tmp_path):
    levels = -0.003 * np.arange(64)
    steps = slicer_check.dac_steps(dac_files(tmp_path, levels), 64)
    assert np.all(steps > 0)
    assert steps.mean() == pytest.approx(0.003)


def test_dac_swapped_codes(tmp_path):
    levels = -0.003 * np.arange(64)
    levels[[31, 32]] = levels[[32, 31]]
    steps = slicer_check.dac_steps(dac_files(tmp_path, levels), 64)
    assert np.count_nonzero(steps <= 0) == 1


def test_dac_missing_code(tmp_path):
    prefix = dac_files(tmp_path, -0.003 * np.arange(63))
    with pytest.raises(MeasureError):
        slicer_check.dac_steps(prefix, 64)


# files and the command line

def test_load_garbled(tmp_path):
    path = tmp_path / "garbled"
    path.write_text("time clock\n0 1\n1e-12 x\n")
    with pytest.raises(MeasureError):
        slicer_check.load(path)
    path.write_text("time clock\n0 1\n1e-12\n")
    with pytest.raises(MeasureError):
        slicer_check.load(path)
    path.write_text("clock time\n0 1\n1e-12 2\n")
    with pytest.raises(MeasureError):
        slicer_check.load(path)
    with pytest.raises(MeasureError):
        slicer_check.load(tmp_path / "absent")


def test_command_line_failure(tmp_path, capsys):
    assert slicer_check.main(["trip", str(tmp_path / "absent"), "--output", "even",
                              "--name", "offset_mv"]) == 1
    assert capsys.readouterr().out.startswith("Error:")
    with pytest.raises(SystemExit):
        slicer_check.main(["prbs", "file", "--start", "1e-9"])
    assert capsys.readouterr().out.startswith("Error:")


def test_command_line_trip(tmp_path, capsys):
    path = write(tmp_path / "ramp", ramp_case(2e-3, 1e-3))
    assert slicer_check.main(["trip", str(path), "--output", "sampler", "--after", "1.1e-9",
                              "--name", "offset_mv", "--hysteresis", "hysteresis_mv"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    assert float(lines["offset_mv"]) == pytest.approx(2.0, abs=0.15)
    assert float(lines["hysteresis_mv"]) == pytest.approx(1.0, abs=0.25)


# Vce of npn13G2 devices
TWO_LATCHES = ROOT / "tests" / "cases" / "slicer_bank" / "two_latches.spice"


def vce_raw(names):
    time = np.linspace(0, 2e-9, 5)
    columns = {"time": time}
    for name, value in names.items():
        columns[name] = np.full(5, value)
    return columns


def write_raw(path, columns):
    """An ngspice binary raw file of real vectors, in the order of columns."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test bench", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype(np.float64).tobytes())
    return path


def test_read_raw_round_trip_and_damage(tmp_path):
    columns = vce_raw({"v(vcc)": 2.5, "v(out)": 1.9})
    columns["v(out)"] = np.array([1.9, 1.8, 1.7, 1.6, 1.5])
    raw = slicer_check.read_raw(write_raw(tmp_path / "vce.raw", columns))
    assert list(raw) == ["time", "v(vcc)", "v(out)"]
    assert raw["v(out)"] == pytest.approx([1.9, 1.8, 1.7, 1.6, 1.5])
    assert raw["time"][-1] == pytest.approx(2e-9)

    good = (tmp_path / "vce.raw").read_bytes()
    for name, blob in [("long.raw", good + np.float64(1.0).tobytes()), ("short.raw", good[:-8]),
                       ("ragged.raw", good[:-3])]:
        (tmp_path / name).write_bytes(blob)
        with pytest.raises(MeasureError):
            slicer_check.read_raw(tmp_path / name)
    backwards = dict(columns, time=columns["time"][::-1])
    with pytest.raises(MeasureError):
        slicer_check.read_raw(write_raw(tmp_path / "backwards.raw", backwards))
    with pytest.raises(MeasureError):
        slicer_check.read_raw(tmp_path / "absent.raw")


def test_npn_terminals_walks_the_hierarchy():
    found = slicer_check.npn_terminals(TWO_LATCHES, "block", ["out", "vcc", "0"])
    assert found == [("xdut.xone.xq", "vcc", "xdut.tail"), ("xdut.xtwo.xq", "out", "xdut.tail")]


def test_vce_known():
    terminals = slicer_check.npn_terminals(TWO_LATCHES, "block", ["out", "vcc", "0"])
    inner = "xdut.tail"
    raw = vce_raw({"v(vcc)": 2.5, "v(out)": 1.9, f"v({inner})": 0.7})
    ranges = slicer_check.collector_emitter(raw, terminals, 1e-9)
    assert ranges["xdut.xone.xq"] == pytest.approx((1.8, 1.8))
    assert ranges["xdut.xtwo.xq"] == pytest.approx((1.2, 1.2))


def test_vce_reads_flattened_inner_nets():
    terminals = [("xdut.xeven.xq", "xdut.xeven.track", "xdut.xeven.tail")]
    raw = vce_raw({"v(xdut.xeven_track)": 1.5, "v(xdut.xeven_tail)": 0.4})
    assert slicer_check.collector_emitter(raw, terminals, 0)["xdut.xeven.xq"] == pytest.approx((1.1, 1.1))


def test_vce_missing_node():
    terminals = [("xdut.xeven.xq", "xdut.xeven.track", "xdut.xeven.tail")]
    raw = vce_raw({"v(xdut.xeven_track)": 1.5})
    with pytest.raises(MeasureError):
        slicer_check.collector_emitter(raw, terminals, 0)


# clock at the latches and tail headroom of the drawn bank

import bank_headroom  # noqa: E402

BANK_CASES = ROOT / "tests" / "cases" / "slicer_bank"
LISTING = BANK_CASES / "listing_extracted.txt"
BANK_TAILS = {"xdut.x10": "xdut.xamp_tail", "xdut.x66": "xdut.xeven_master_tail",
              "xdut.x74": "xdut.xodd_slave_tail", "xdut.x131": "xdut.xpreamp_emit_p"}


def trapezoid(time, amplitude, rise, fall, first_rise=100e-12):
    """A clock between -amplitude and +amplitude with linear edges of the given slopes in V/s,
    rising through zero at first_rise and every period after it, falling half a period later."""
    up, down = amplitude / rise, amplitude / fall
    return np.interp((time - first_rise) % PERIOD,
                     [0, up, PERIOD / 2 - down, PERIOD / 2 + down, PERIOD - up, PERIOD],
                     [0, amplitude, amplitude, -amplitude, -amplitude, 0])


def bank_waves(rise=11e9, fall=3e9, amplitude=0.08, tails=None, swap=False):
    time = np.arange(0, 3e-9, 0.1e-12)
    clock = trapezoid(time, amplitude, rise, fall)
    if swap:
        clock = -clock
    columns = {"time": time, "xdut.ck_p": 2.0 + clock / 2, "xdut.ck_n": 2.0 - clock / 2}
    for node, volts in (tails or {node: 0.5 for node in BANK_TAILS.values()}).items():
        columns[node] = np.full_like(time, volts) if np.isscalar(volts) else volts
    return columns


def test_tails_by_model_gate_and_emitter():
    found = bank_headroom.tails(bank_headroom.listing_devices(LISTING), "xdut", "bias_tail")
    assert found == BANK_TAILS


def test_no_tail_fails():
    devices = bank_headroom.listing_devices(BANK_CASES / "listing_no_tail.txt")
    with pytest.raises(MeasureError):
        bank_headroom.tails(devices, "xdut", "bias_tail")


def test_tails_of_another_bias_line_fail():
    with pytest.raises(MeasureError):
        bank_headroom.tails(bank_headroom.listing_devices(LISTING), "xdut", "bias_cmos")


def test_listing_without_devices_fails(tmp_path):
    path = tmp_path / "listing.txt"
    path.write_text("\t* title\n\n  1000 : .model cmim_core c (tc1=3.6e-6)\n")
    with pytest.raises(MeasureError):
        bank_headroom.listing_devices(path)
    with pytest.raises(MeasureError):
        bank_headroom.listing_devices(tmp_path / "absent.txt")


def test_probe_script_names_the_ck_lines_and_tails(tmp_path):
    script = tmp_path / "probes.txt"
    nodes = bank_headroom.probe_script(script, LISTING, "xdut", "bias_tail", "bank_probes")
    assert nodes[:2] == ["xdut.ck_p", "xdut.ck_n"]
    assert sorted(nodes[2:]) == sorted(BANK_TAILS.values())
    lines = script.read_text().splitlines()
    assert lines[0] == "*ng_script"
    assert lines[1] == "set bank_probes = ( )"
    assert " ".join(lines[2:]).count("$bank_probes") == len(lines) - 2
    assert all(node in script.read_text() for node in nodes)


def test_probe_script_needs_the_ck_lines(tmp_path):
    text = LISTING.read_text().replace("xdut.ck_n", "xdut.clock_n")
    path = tmp_path / "listing.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        bank_headroom.probe_script(tmp_path / "probes.txt", path, "xdut", "bias_tail", "bank_probes")


def test_clock_known_answer():
    figures, _, _, sides = bank_headroom.measure(bank_waves(), "xdut", BANK_TAILS, 1e-9)
    assert figures["clock_swing_latch_mv"] == pytest.approx(160.0, abs=0.1)
    assert figures["clock_fall_slope_mv_ps"] == pytest.approx(3.0, abs=0.02)
    assert figures["clock_rise_slope_mv_ps"] == pytest.approx(11.0, abs=0.1)
    assert sides["fall"] == pytest.approx([1.5e9, 1.5e9], rel=0.01)


def test_swapped_clock_swaps_the_slopes():
    figures, _, _, _ = bank_headroom.measure(bank_waves(swap=True), "xdut", BANK_TAILS, 1e-9)
    assert figures["clock_fall_slope_mv_ps"] == pytest.approx(11.0, abs=0.1)
    assert figures["clock_rise_slope_mv_ps"] == pytest.approx(3.0, abs=0.02)


def test_least_falling_slope_of_unequal_edges():
    data = bank_waves(fall=6e9)
    time = data["time"]
    slow = bank_waves(fall=2e9)
    late = time > 2.0e-9
    for side in ("xdut.ck_p", "xdut.ck_n"):
        data[side] = np.where(late, slow[side], data[side])
    figures, _, _, _ = bank_headroom.measure(data, "xdut", BANK_TAILS, 1e-9)
    assert figures["clock_fall_slope_mv_ps"] == pytest.approx(2.0, abs=0.02)
    data = bank_waves(fall=2e9)
    for side in ("xdut.ck_p", "xdut.ck_n"):
        data[side] = np.where(late, bank_waves(fall=6e9)[side], data[side])
    figures, _, _, _ = bank_headroom.measure(data, "xdut", BANK_TAILS, 1e-9)
    assert figures["clock_fall_slope_mv_ps"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("order", [0, 1])
def test_least_tail_in_either_order(order):
    volts = [0.42, 0.38] if order else [0.38, 0.42]
    nodes = ["xdut.xamp_tail", "xdut.xeven_master_tail"]
    tails = {node: 0.5 for node in BANK_TAILS.values()}
    tails.update(zip(nodes, volts))
    figures, device, node, _ = bank_headroom.measure(bank_waves(tails=tails), "xdut", BANK_TAILS, 1e-9)
    assert figures["tail_vds_min_v"] == pytest.approx(0.38)
    assert node == nodes[volts.index(0.38)]
    assert BANK_TAILS[device] == node


def test_tail_dip_before_the_compared_bits_is_left_out():
    time = np.arange(0, 3e-9, 0.1e-12)
    dip = np.where(time < 0.9e-9, 0.1, 0.45)
    tails = {node: 0.5 for node in BANK_TAILS.values()}
    tails["xdut.xodd_slave_tail"] = dip
    figures, device, _, _ = bank_headroom.measure(bank_waves(tails=tails), "xdut", BANK_TAILS, 1e-9)
    assert figures["tail_vds_min_v"] == pytest.approx(0.45)
    assert device == "xdut.x74"


def test_missing_tail_column_fails():
    data = bank_waves()
    del data["xdut.xpreamp_emit_p"]
    with pytest.raises(MeasureError):
        bank_headroom.measure(data, "xdut", BANK_TAILS, 1e-9)


def test_too_few_clock_edges_fail():
    with pytest.raises(MeasureError):
        bank_headroom.measure(bank_waves(), "xdut", BANK_TAILS, 2.7e-9)


def test_command_line_known_answer(tmp_path, capsys):
    path = write(tmp_path / "bank_headroom.txt", bank_waves(tails={
        node: 0.3 if node == "xdut.xeven_master_tail" else 0.5 for node in BANK_TAILS.values()}))
    assert bank_headroom.main(["check", str(path), str(LISTING), "--after", "1e-9"]) == 0
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["clock_swing_latch_mv"]) == pytest.approx(160.0, abs=0.1)
    assert float(printed["clock_fall_slope_mv_ps"]) == pytest.approx(3.0, abs=0.02)
    assert float(printed["tail_vds_min_v"]) == pytest.approx(0.3)
    assert "least tail Vds on xdut.x66 (xdut.xeven_master_tail), of 4 tails" in out


def test_command_line_garbled_and_missing_input(tmp_path, capsys):
    path = write(tmp_path / "bank_headroom.txt", bank_waves())
    lines = path.read_text().split("\n")
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert bank_headroom.main(["check", str(path), str(LISTING), "--after", "1e-9"]) == 1
    assert bank_headroom.main(["check", str(tmp_path / "absent.txt"), str(LISTING), "--after", "1e-9"]) == 1
    good = write(tmp_path / "good.txt", bank_waves())
    assert bank_headroom.main(["check", str(good), str(tmp_path / "absent.txt"), "--after", "1e-9"]) == 1
    out = capsys.readouterr().out
    assert out.count("Error: bank_headroom") == 3 and " = " not in out
