"""Known-answer tests for tools/clocking/clock_chain.py."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools", "clocking"))
import clock_chain as chain  # noqa: E402

STEP = 0.25e-12
PERIOD = 125e-12


def grid(stop):
    return [k * STEP for k in range(int(round(stop / STEP)) + 1)]


def square(time, edges, start_high, amplitude=0.3, ramp=10e-12):
    """Differential square wave with linear edges centred on edges; ramp may be a list."""
    ramps = ramp if isinstance(ramp, list) else [ramp] * len(edges)
    values = []
    for t in time:
        level = amplitude if start_high else -amplitude
        for k, edge in enumerate(edges):
            sign = -1 if (k % 2 == 0) == start_high else 1
            ramp = ramps[k]
            if t >= edge + ramp / 2:
                level = sign * amplitude
            elif t > edge - ramp / 2:
                level = sign * amplitude * (t - edge) / (ramp / 2)
                break
            else:
                break
        values.append(level)
    return values


def divider_edges(rising, falling, trigger, delay_i, delay_q, stop):
    """Ideal divider: i toggles on rising edges from trigger on, q on the falling edges from
    the one before trigger on."""
    before = max(t for t in falling if t < trigger)
    i_edges = [t + delay_i for t in rising if t >= trigger and t + delay_i < stop]
    q_edges = [t + delay_q for t in falling if t >= before and t + delay_q < stop]
    return i_edges, q_edges


def chain_waveforms(release=1.103e-9, first_edge=2, stop=4e-9, late_rank=None):
    """Ideal chain after reset, each rank clocked from the q above and resting at i = 0,
    q = 1; rank 1's i first rises on the first_edge-th rising clock edge after release."""
    time = grid(stop)
    clock_rising = [10e-12 + k * PERIOD for k in range(int(stop / PERIOD))]
    clock_falling = [t + PERIOD / 2 for t in clock_rising]
    clock_edges = sorted(clock_rising + clock_falling)
    values = {"clk": square(time, clock_edges, start_high=False)}
    trigger = [t for t in clock_rising if t > release][first_edge - 1]
    rising, falling = clock_rising, clock_falling
    for rank, (delay_i, delay_q) in enumerate(((16e-12, 17e-12), (28e-12, 29e-12),
                                               (41e-12, 42e-12)), 1):
        extra = 60e-12 if rank == late_rank else 0.0
        i_edges, q_edges = divider_edges(rising, falling, trigger, delay_i + extra,
                                         delay_q, stop)
        values[f"i{rank}"] = square(time, i_edges, start_high=False)
        values[f"q{rank}"] = square(time, q_edges, start_high=True)
        rising, falling = q_edges[1::2], q_edges[0::2]
        trigger = rising[0] if rising else None
    values["reset"] = [1.2 if t < release else 0.0 for t in time]
    for name in ("clk", "i1", "q1", "i2", "q2", "i3", "q3"):
        values[name + "_p"] = [2.35 + 0.5 * v for v in values[name]]
    values["vcc"] = [2.5] * len(time)
    values["vdd"] = [1.2] * len(time)
    for current in ("current_vcc_buffer", "current_vcc_rank1", "current_vcc_rank2",
                    "current_vcc_rank3", "current_vdd_rank1", "current_vdd_rank2",
                    "current_vdd_rank3"):
        values[current] = [0.0] * len(time)
    values["current_vcc_buffer"] = [-5.6e-3] * len(time)
    values["current_vcc_rank1"] = [-3.0e-3] * len(time)
    values["current_vdd_rank1"] = [-1.0e-3] * len(time)
    return time, values


def edge_table(time, values):
    return {(name, direction): chain.crossings(time, values[name], 0.0, direction)
            for name in ("clk", "i1", "q1", "i2", "q2", "i3", "q3")
            for direction in (+1, -1, 0)}


def test_crossings_of_a_sine():
    time = grid(400e-12)
    sine = [math.sin(2 * math.pi * t / PERIOD) for t in time]
    rising = chain.crossings(time, sine, 0.0, +1)
    falling = chain.crossings(time, sine, 0.0, -1)
    assert rising == pytest.approx([125e-12, 250e-12, 375e-12], abs=0.05e-12)
    assert falling == pytest.approx([62.5e-12, 187.5e-12, 312.5e-12], abs=0.05e-12)


def test_edge_time_takes_the_slower_edge_in_either_order():
    time = grid(400e-12)
    # 20 to 80 % of a linear 40 ps ramp is 24 ps, of a 10 ps ramp 6 ps
    slow_rise = square(time, [100e-12, 250e-12], False, ramp=[40e-12, 10e-12])
    slow_fall = square(time, [100e-12, 250e-12], False, ramp=[10e-12, 40e-12])
    fast = square(time, [100e-12, 250e-12], False, ramp=10e-12)
    assert chain.edge_time(time, slow_rise, 0, 400e-12) == pytest.approx(24e-12, abs=0.3e-12)
    assert chain.edge_time(time, slow_fall, 0, 400e-12) == pytest.approx(24e-12, abs=0.3e-12)
    assert chain.edge_time(time, fast, 0, 400e-12) == pytest.approx(6e-12, abs=0.3e-12)


def test_swing_is_peak_to_peak():
    time = grid(100e-12)
    wave = [2.5 - 0.15 * (1 + math.cos(2 * math.pi * t / 50e-12)) for t in time]
    assert chain.swing(time, wave, 0, 100e-12) == pytest.approx(0.3, abs=1e-4)


def test_chain_delays_and_reset_of_a_good_chain():
    time, values = chain_waveforms()
    figures = chain.measure(time, values, 2e-9, 3.9e-9, first_edge=2)
    assert figures["delay_i1_ps"] == pytest.approx(16, abs=0.3)
    # q1 moves half a clock period after i1's clock edge
    assert figures["delay_q1_ps"] == pytest.approx(62.5 + 17, abs=0.3)
    # rank 2 runs from q1, which moves on falling clock edges
    assert figures["delay_i2_ps"] == pytest.approx(62.5 + 17 + 28, abs=0.3)
    assert figures["delay_q2_ps"] == pytest.approx(62.5 + 17 + 29, abs=0.3)
    assert figures["delay_i3_ps"] == pytest.approx(62.5 + 17 + 29 + 41, abs=0.3)
    assert figures["delay_q3_ps"] == pytest.approx(62.5 + 17 + 29 + 42, abs=0.3)
    assert figures["stage_delay_i2_ps"] == pytest.approx(28, abs=0.3)
    assert figures["reset_state_ok"] == 1
    assert figures["power_mw_clock_buffer"] == pytest.approx(14.0, rel=1e-6)
    assert figures["power_mw_divider_rank1"] == pytest.approx(7.5 + 1.2, rel=1e-6)
    assert figures["power_mw_divider_rank2"] == 0


def test_reset_fails_on_the_wrong_clock_edge():
    time, values = chain_waveforms(first_edge=3)
    edges = edge_table(time, values)
    steady = {"i1": 16e-12, "i2": 28e-12, "i3": 41e-12}
    assert chain.reset_check(time, values, edges, 3, steady) == 1
    assert chain.reset_check(time, values, edges, 2, steady) == 0


def test_reset_fails_on_a_late_first_edge():
    time, values = chain_waveforms(late_rank=2)
    edges = edge_table(time, values)
    steady = {"i1": 16e-12, "i2": 28e-12, "i3": 41e-12}
    assert chain.reset_check(time, values, edges, 2, steady) == 0


def test_reset_fails_when_a_rank_starts_inverted():
    time, values = chain_waveforms()
    values["i3"] = [-v for v in values["i3"]]
    edges = edge_table(time, values)
    steady = {"i1": 16e-12, "i2": 28e-12, "i3": 41e-12}
    assert chain.reset_check(time, values, edges, 2, steady) == 0


def test_reset_that_never_falls_is_an_error():
    time, values = chain_waveforms()
    values["reset"] = [1.2] * len(time)
    with pytest.raises(chain.MeasureError):
        chain.reset_check(time, values, edge_table(time, values), 2, {})


def test_wrdata_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "clocks.txt"
    path.write_text(" ".join(["0"] * (2 * len(chain.COLUMNS) - 2)) + "\n")
    with pytest.raises(chain.MeasureError):
        chain.load_wrdata(str(path))


def test_garbled_wrdata_fails(tmp_path):
    path = tmp_path / "clocks.txt"
    row = ["0"] * (2 * len(chain.COLUMNS))
    row[3] = "nan?"
    path.write_text(" ".join(row) + "\n" + " ".join(row) + "\n")
    with pytest.raises(chain.MeasureError):
        chain.load_wrdata(str(path))


def test_wrdata_with_nan_fails(tmp_path):
    path = tmp_path / "clocks.txt"
    row = ["0"] * (2 * len(chain.COLUMNS))
    row[5] = "nan"
    path.write_text(" ".join(row) + "\n" + " ".join(row) + "\n")
    with pytest.raises(chain.MeasureError):
        chain.load_wrdata(str(path))


def test_missing_file_prints_a_failing_figure(tmp_path, capsys):
    assert chain.main([str(tmp_path / "absent.txt")]) == 1
    assert "reset_state_ok = 0" in capsys.readouterr().out


def test_wrdata_round_trip(tmp_path):
    time, values = chain_waveforms(stop=2e-9)
    path = tmp_path / "clocks.txt"
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            handle.write(" ".join(f"{t:.6e} {values[name][k]:.6e}" for name in chain.COLUMNS))
            handle.write("\n")
    loaded_time, loaded = chain.load_wrdata(str(path))
    assert loaded_time[-1] == pytest.approx(2e-9)
    assert loaded["current_vcc_buffer"][0] == pytest.approx(-5.6e-3)


# emitter_base

import emitter_base as junction  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "clocking")
SPICE = os.path.join(os.path.dirname(__file__), "..", "spice")


def read(path):
    with open(path) as handle:
        return handle.read()


def divider_netlists():
    netlists = {}
    for rank in (1, 2, 3):
        text = read(os.path.join(SPICE, f"divider_rank{rank}.spice"))
        for name in junction.read_subcircuits(text):
            netlists[name] = text
    return netlists


def write_named(path, time, columns):
    with open(path, "w") as handle:
        handle.write("time " + " ".join(f"v({name})" for name in columns) + "\n")
        for k, t in enumerate(time):
            handle.write(f"{t:.6e} " + " ".join(f"{columns[name][k]:.6e}" for name in columns))
            handle.write("\n")


def test_parser_names_nodes_as_ngspice_does():
    found = junction.divider_hbts(read(os.path.join(CASES, "steered_pair.spice")), "steered_pair")
    assert sorted(found) == [("xpair.xleft", "in_p", "tail"),
                             ("xpair.xright", "in_n", "tail"),
                             ("xsteer", "steer", "tail")]


def test_parser_rejects_an_unknown_device():
    text = ".subckt top a b\nxmystery a b black_box\n.ends top\n"
    with pytest.raises(junction.MeasureError):
        junction.divider_hbts(text, "top")


def test_every_divider_hbt_is_measured():
    junctions = junction.bench_junctions(divider_netlists())
    assert len(junctions) == 3 * 16
    table = {device: (base, emitter) for device, base, emitter in junctions}
    assert table["xrank2.xsteer"] == ("xrank2.reset_high", "xrank2.steer_emitter")
    assert table["xrank2.xsteer_dummy"] == ("vdd_rank2", "xrank2.tail_q")
    assert table["xrank3.xfollow_p"] == ("q2_p", "xrank3.clock_p")
    assert table["xrank1.xlatch_q.xclock_p"] == ("xrank1.clock_n", "xrank1.tail_q")


def test_reverse_is_emitter_above_base():
    time = [0.0, 1e-9, 2e-9]
    values = {"e": [1.6, 1.0, 0.8], "b": [0.0, 0.4, 1.6]}
    worst = junction.reverse_veb(time, values, [("reversed", "b", "e"), ("forward", "e", "b"),
                                                ("grounded", None, "e")])
    assert worst["reversed"] == (pytest.approx(1.6), 0.0)
    assert worst["forward"] == (pytest.approx(0.8), 2e-9)
    assert worst["grounded"] == (pytest.approx(1.6), 0.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_device_in_either_order(order):
    time = [0.0, 1e-9]
    values = {"base": [1.0, 1.0], "low": [1.3, 1.1], "high": [1.2, 1.7]}
    junctions = [("small", "base", "low"), ("large", "base", "high")]
    if order:
        junctions.reverse()
    worst = junction.reverse_veb(time, values, junctions)
    assert max(worst.values())[0] == pytest.approx(0.7)
    assert max(worst, key=lambda name: worst[name][0]) == "large"
    assert worst["small"][0] == pytest.approx(0.3)


def test_missing_vector_fails():
    with pytest.raises(junction.MeasureError):
        junction.reverse_veb([0.0, 1e-9], {"b": [0.0, 0.0]}, [("device", "b", "e")])


def test_known_answer_through_the_dividers(tmp_path, capsys):
    junctions = junction.bench_junctions(divider_netlists())
    nodes = sorted({node for _, base, emitter in junctions for node in (base, emitter) if node})
    time = [k * 1e-10 for k in range(20)]
    columns = {node: [1.0] * len(time) for node in nodes}
    for rank in (1, 2, 3):
        columns[f"vdd_rank{rank}"] = [1.2] * len(time)
    columns["xrank3.steer_emitter"] = [1.0] * 10 + [1.5] * 10
    path = tmp_path / "clocks_veb.txt"
    write_named(path, time, columns)
    netlists = [os.path.join(SPICE, f"divider_rank{rank}.spice") for rank in (1, 2, 3)]
    assert junction.main([str(path)] + netlists) == 0
    out = capsys.readouterr().out
    assert "veb_reverse_max_v = 0.5\n" in out
    assert "xrank3.xsteer " in out.splitlines()[1]


def test_garbled_junction_data_prints_no_figure(tmp_path, capsys):
    path = tmp_path / "clocks_veb.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 1 oops\n")
    netlists = [os.path.join(SPICE, f"divider_rank{rank}.spice") for rank in (1, 2, 3)]
    assert junction.main([str(path)] + netlists) == 1
    assert "veb_reverse_max_v" not in capsys.readouterr().out


def test_short_row_and_bad_header_fail(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("time v(a) v(b)\n0 1 2\n1e-9 1\n")
    with pytest.raises(junction.MeasureError):
        junction.load_named(str(short))
    unnamed = tmp_path / "unnamed.txt"
    unnamed.write_text("0 1 2\n1e-9 1 2\n")
    with pytest.raises(junction.MeasureError):
        junction.load_named(str(unnamed))


def test_missing_files_print_no_figure(tmp_path, capsys):
    netlists = [os.path.join(SPICE, f"divider_rank{rank}.spice") for rank in (1, 2)]
    assert junction.main([str(tmp_path / "absent.txt")] + netlists) == 1
    assert junction.main([str(tmp_path / "absent.txt"), str(tmp_path / "absent.spice")]) == 1
    assert "veb_reverse_max_v" not in capsys.readouterr().out


# base_collector

import numpy as np  # noqa: E402

import base_collector as forward  # noqa: E402

STEERED_BENCH = os.path.join(CASES, "steered_bench.sp")
CLOCK_CELLS = ["clock_buffer", "divider_rank1", "divider_rank2", "divider_rank3"]


def write_raw(path, time, columns):
    """An ngspice binary raw file of real vectors; columns maps each saved name to its values."""
    names = ["time"] + list(columns)
    lines = ["Title: test bench", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    table = np.column_stack([time] + [np.asarray(columns[name], dtype=float) for name in columns])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.astype(np.float64).tobytes())
    return path


def steered_devices():
    return forward.bench_hbts(read(STEERED_BENCH), [read(os.path.join(CASES, "steered_pair.spice"))],
                              ["xdut"])


def test_instances_of_the_deck_only():
    placed = forward.deck_instances(read(STEERED_BENCH))
    assert sorted(placed) == ["xdut", "xother"]
    assert placed["xdut"] == (["out_p", "out_n", "in_p", "in_n", "steer", "vcc", "0"], "steered_pair")


def test_hbts_with_collector_base_and_cells():
    found = {device: (model, collector, base, cells)
             for device, model, collector, base, cells in steered_devices()}
    assert found == {
        "xdut.xpair.xleft": ("npn13g2", "out_n", "in_p", ["steered_pair", "steered_pair_core"]),
        "xdut.xpair.xright": ("npn13g2", "out_p", "in_n", ["steered_pair", "steered_pair_core"]),
        "xdut.xsteer": ("npn13g2v", "out_n", "steer", ["steered_pair"]),
    }


def test_vectors_name_the_kit_device_inside():
    names = forward.vectors(steered_devices())
    assert names[:5] == ["v(in_n)", "v(in_p)", "v(out_n)", "v(out_p)", "v(steer)"]
    assert "@q.xdut.xsteer.qnpn13g2v[ic]" in names
    assert "@q.xdut.xpair.xleft.qnpn13g2[ic]" in names


def test_missing_instance_or_cell_fails():
    with pytest.raises(forward.MeasureError):
        forward.bench_hbts(read(STEERED_BENCH), [read(os.path.join(CASES, "steered_pair.spice"))],
                           ["xnone"])
    with pytest.raises(forward.MeasureError):
        forward.bench_hbts(read(STEERED_BENCH), [], ["xdut"])


def pair_values(time, on, vbc):
    """Vectors of one HBT named q1 on nodes b and c: collector current and Vbc per instant."""
    return {"v(b)": [2.0 + value for value in vbc], "v(c)": [2.0] * len(time),
            "i(@q.q1.qnpn13g2[ic])": on}


ONE = [("q1", "npn13g2", "c", "b", ["cell"])]


def test_off_side_does_not_count():
    time = np.arange(6) * 1e-10
    values = {key: np.array(value) for key, value in
              pair_values(time, [1e-3, 1e-3, 1e-3, 0.0, 0.0, 0.0], [0.2, 0.25, 0.1, 0.6, 0.7, 0.6]).items()}
    worst = forward.forward_vbc(time, values, ONE, 0.0)
    assert worst["q1"] == (pytest.approx(0.25), pytest.approx(1e-10))


def test_conducting_threshold_is_a_tenth_of_the_device_largest():
    time = np.arange(4) * 1e-10
    values = {key: np.array(value) for key, value in
              pair_values(time, [1e-3, 0.2e-3, 0.05e-3, 1e-3], [0.1, 0.3, 0.5, 0.1]).items()}
    assert forward.forward_vbc(time, values, ONE, 0.0)["q1"][0] == pytest.approx(0.3)


def test_device_that_only_leaks_is_left_out():
    time = np.arange(4) * 1e-10
    values = {"v(b)": np.full(4, 2.5), "v(c)": np.full(4, 2.0), "v(b2)": np.full(4, 2.1),
              "i(@q.q1.qnpn13g2[ic])": np.full(4, 1e-9), "i(@q.q2.qnpn13g2[ic])": np.full(4, 1e-3)}
    devices = ONE + [("q2", "npn13g2", "c", "b2", ["cell"])]
    worst = forward.forward_vbc(time, values, devices, 0.0)
    assert list(worst) == ["q2"] and worst["q2"][0] == pytest.approx(0.1)
    with pytest.raises(forward.MeasureError):
        forward.forward_vbc(time, values, ONE, 0.0)


def test_forward_is_base_above_collector():
    time = np.arange(3) * 1e-10
    values = {"v(b)": np.array([2.2, 2.2, 2.2]), "v(c)": np.array([2.5, 1.9, 2.4]),
              "i(@q.q1.qnpn13g2[ic])": np.full(3, 1e-3)}
    worst = forward.forward_vbc(time, values, ONE, 0.0)
    assert worst["q1"][0] == pytest.approx(0.3) and worst["q1"][1] == pytest.approx(1e-10)


def test_start_leaves_out_the_power_up():
    time = np.arange(4) * 1e-9
    values = {"v(b)": np.array([2.5, 2.1, 2.1, 2.1]), "v(c)": np.full(4, 2.0),
              "i(@q.q1.qnpn13g2[ic])": np.full(4, 1e-3)}
    assert forward.forward_vbc(time, values, ONE, 1e-9)["q1"][0] == pytest.approx(0.1)


def test_missing_current_fails():
    time = np.arange(3) * 1e-10
    values = {"v(b)": np.full(3, 2.0), "v(c)": np.full(3, 2.0)}
    with pytest.raises(forward.MeasureError):
        forward.forward_vbc(time, values, ONE, 0.0)


def test_raw_round_trip_and_damage(tmp_path):
    time = np.arange(5) * 1e-10
    path = write_raw(tmp_path / "good.raw", time, {"v(a)": np.arange(5.0), "i(@q.q1.qnpn13g2[ic])": np.ones(5)})
    read_time, values = forward.read_raw(str(path))
    assert read_time == pytest.approx(time)
    assert values["v(a)"][3] == 3.0 and values["i(@q.q1.qnpn13g2[ic])"][0] == 1.0
    short = tmp_path / "short.raw"
    short.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(forward.MeasureError):
        forward.read_raw(str(short))
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                    "\t1\tv(a)\tvoltage\nValues:\n0 0 1\n1 1 2\n")
    with pytest.raises(forward.MeasureError):
        forward.read_raw(str(text))
    nan = write_raw(tmp_path / "nan.raw", time, {"v(a)": [0, 1, float("nan"), 3, 4]})
    with pytest.raises(forward.MeasureError):
        forward.read_raw(str(nan))
    with pytest.raises(forward.MeasureError):
        forward.read_raw(str(tmp_path / "absent.raw"))


def clock_bench_args(raw):
    netlists = [os.path.join(SPICE, f"{cell}.spice") for cell in CLOCK_CELLS]
    deck = os.path.join(os.path.dirname(__file__), "..", "benches", "clocks.sp")
    return (["check", str(raw), "--deck", deck] + [item for rank in ("xbuffer", "xrank1", "xrank2", "xrank3")
                                                   for item in ("--instance", rank)] + netlists)


def clock_bench_devices():
    deck = read(os.path.join(os.path.dirname(__file__), "..", "benches", "clocks.sp"))
    netlists = [read(os.path.join(SPICE, f"{cell}.spice")) for cell in CLOCK_CELLS]
    return forward.bench_hbts(deck, netlists, ["xbuffer", "xrank1", "xrank2", "xrank3"])


def test_clocks_deck_saves_and_writes_every_vector():
    deck = read(os.path.join(os.path.dirname(__file__), "..", "benches", "clocks.sp")).lower()
    joined = deck.replace("\n+", "")
    saved = " ".join(line for line in joined.splitlines() if line.startswith(".save"))
    written = next(line for line in joined.splitlines() if line.startswith("write clocks_vbc.raw"))
    names = forward.vectors(clock_bench_devices())
    assert len([name for name in names if name.startswith("@q")]) == 4 + 48
    for name in names:
        assert f" {name}" in written
        if name.startswith("@q"):
            assert f" {name}" in saved


def test_known_answer_through_the_clock_chain(tmp_path, capsys):
    devices = clock_bench_devices()
    time = np.arange(20) * 1e-10
    columns = {name: np.full(20, 2.0) for name in forward.vectors(devices) if name.startswith("v(")}
    for name in forward.vectors(devices):
        if name.startswith("@q"):
            columns[f"i({name})"] = np.full(20, 1e-3)
    # rank 2's i latch hold device conducts at 0.35 V forward, then goes off at 0.6 V
    hold = next(device for device in devices if device[0] == "xrank2.xlatch_i.xhold_p")
    columns[f"v({hold[3]})"] = np.array([2.35] * 10 + [2.6] * 10)
    columns["i(@q.xrank2.xlatch_i.xhold_p.qnpn13g2[ic])"] = np.array([1e-3] * 10 + [0.0] * 10)
    # every other device on that base carries nothing, so only the hold device counts
    for device in devices:
        if device[0] != hold[0] and device[3] == hold[3]:
            columns[f"i(@q.{device[0]}.q{device[1]}[ic])"] = np.full(20, 0.0)
    path = write_raw(tmp_path / "clocks_vbc.raw", time, columns)
    assert forward.main(clock_bench_args(path)) == 0
    out = capsys.readouterr().out
    assert "vbc_forward_max_v = 0.35\n" in out
    assert "largest on xrank2.xlatch_i.xhold_p" in out
    lines = [line.split() for line in out.splitlines() if line.startswith("  ")]
    assert [line[0] for line in lines] == CLOCK_CELLS
    assert lines[2][1:3] == ["xrank2.xlatch_i.xhold_p", "0.350"]


def test_clock_chain_with_a_missing_vector_prints_no_figure(tmp_path, capsys):
    devices = clock_bench_devices()
    time = np.arange(4) * 1e-10
    columns = {name: np.full(4, 2.0) for name in forward.vectors(devices) if name.startswith("v(")}
    path = write_raw(tmp_path / "clocks_vbc.raw", time, columns)
    assert forward.main(clock_bench_args(path)) == 1
    assert forward.main(clock_bench_args(tmp_path / "absent.raw")) == 1
    assert "vbc_forward_max_v" not in capsys.readouterr().out
