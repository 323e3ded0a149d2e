import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "cmos"))

import capture_margin  # noqa: E402
import clock_checks  # noqa: E402
import figures  # noqa: E402
import tspc_bench  # noqa: E402

CHECKS = ROOT / "tools" / "cmos" / "tspc_checks.inc"
CLOCK_LOAD = ROOT / "benches" / "parts" / "clock_load.spice"
VDD = 1.2
EDGE_NS = 0.02


# PRBS7 and the CML source

def reference_prbs7(count):
    history = [1] * 7
    bits = []
    for _ in range(count):
        bit = history[-7] ^ history[-6]
        history.append(bit)
        bits.append(bit)
    return bits


def test_prbs7_matches_recurrence_and_period():
    bits = tspc_bench.prbs7(254)
    assert bits == reference_prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:14] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        tspc_bench.prbs7(10, seed=0)


def test_cml_pwl_crossings_and_levels():
    points = tspc_bench.cml_pwl([0, 1, 1, 0], high=2.5, low=2.2, first_ns=2.0, bit_ns=1.0, edge_ps=50)
    assert points[0] == (0.0, 2.2)
    assert points[1:] == [(2.975, 2.2), (3.025, 2.5), (4.975, 2.5), (5.025, 2.2)]


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [1, None]])
def test_cml_pwl_rejects_garbled_bits(bits):
    with pytest.raises(ValueError):
        tspc_bench.cml_pwl(bits, high=1, low=0)


def test_added_pins():
    assert tspc_bench.added_pins(tspc_bench.PRESENT_PINS_1G) == 63
    assert tspc_bench.added_pins(tspc_bench.PRESENT_PINS_250) == 64
    for present in (-1, 69):
        with pytest.raises(ValueError):
            tspc_bench.added_pins(present)


def test_clock_load_part_has_each_figure_once():
    text = CLOCK_LOAD.read_text()
    for name in ("clock_pin_cap", "clock_wire_cap", "logic_clock_cap"):
        assert len([line for line in text.splitlines() if line.startswith(f".param {name}=")]) == 1


def test_deck_takes_the_clock_load_from_the_part():
    deck = tspc_bench.deck()
    assert ".include parts/clock_load.spice" in deck
    assert "cclk1_pins clk1 0 {63 * clock_pin_cap}" in deck
    assert "cclk250_pins clk250 0 {64 * clock_pin_cap}" in deck
    for net in ("clk1", "clk250"):
        assert f"c{net}_wire {net} 0 {{clock_wire_cap}}" in deck
        assert f"c{net}_logic {net} 0 {{logic_clock_cap}}" in deck
    assert ".csparam clock_pin_cap_value = {clock_pin_cap}" in deck
    # no typed-in load on either clock net
    assert not [line for line in deck.splitlines()
                if line.startswith("cclk") and not line.split()[3].startswith("{")]


def test_deck_lists_every_hold_node():
    lines = [line for line in tspc_bench.deck().splitlines() if line.startswith("set hold_nodes")]
    listed = " ".join(lines).replace("set hold_nodes = (", " ").replace("$hold_nodes", " ").replace(")", " ").split()
    assert listed == tspc_bench.HOLD_NODES
    assert lines[0].startswith("set hold_nodes = ( xflop.first")
    assert all("$hold_nodes" in line for line in lines[1:])


def test_deck_holds_the_clock_through_reset():
    # reset crosses vdd/2 RESET_LEAD_PS before the CML clock's first rising crossing
    deck = tspc_bench.deck()
    start = f"{tspc_bench.CLOCK_START_NS}n + clock_delay_ps * 1p"
    lead = tspc_bench.RESET_LEAD_PS
    assert f"vreset reset 0 pwl(0 {{vdd}} {{{start} - {lead + 25}p}} {{vdd}}" in deck
    assert f"+ {{{start} - {lead - 25}p}} 0)" in deck
    half_edge = tspc_bench.EDGE_PS / 2
    assert deck.count(f"{{{start} - {half_edge:g}p}}") == 2
    assert lead > 0


def test_deck_has_one_clock_delay_parameter():
    deck = tspc_bench.deck()
    assert deck.count(f".param clock_delay_ps = {tspc_bench.CLOCK_DELAY_PS}") == 1
    assert deck.count(".param clock_delay_ps") == 1
    assert deck.splitlines()[0].startswith("* ")
    assert deck.splitlines()[1] == "* written by tools/cmos/tspc_bench.py"
    assert ".lib" not in deck


# figure parsing

def test_parse_reads_figures():
    assert figures.parse("errors = 0.000000e+00\nbits_compared = 7.2e+01\n") == {"errors": 0.0, "bits_compared": 72.0}


@pytest.mark.parametrize("text", [
    "Error: measure  q_change  when(WHEN) : out of interval\nerrors = 0\n",
    " meas tran s find v(q0) at=1e-9 failed!\nerrors = 0\n",
    "Error: no such vector clk250\n",
])
def test_parse_fails_on_ngspice_errors(text):
    with pytest.raises(figures.DeckFailed):
        figures.parse(text)


# tspc checks on synthetic waveforms

def pwl(transitions, start_level, rise_ns=EDGE_NS, fall_ns=EDGE_NS):
    """PWL text for a signal that crosses its midpoint at each (time_ns, new_level)."""
    points = [f"0 {start_level}"]
    level = start_level
    for time, new in sorted(transitions):
        if new != level:
            edge_ns = rise_ns if new > level else fall_ns
            points.append(f"{time - edge_ns / 2:.4f}n {level}")
            points.append(f"{time + edge_ns / 2:.4f}n {new}")
            level = new
    return "pwl(" + " ".join(points) + ")"


def square(rises, high_ns, low, high, rise_ns=EDGE_NS, fall_ns=EDGE_NS):
    return pwl([(t, high) for t in rises] + [(t + high_ns, low) for t in rises], low, rise_ns, fall_ns)


class Scene:
    """A clean tspc bench outcome: clk1 rises at 0.2 + n ns, the converter delays are
    40 ps rising and 90 ps falling, and each output follows its 250 MHz edge by its own delay."""

    def __init__(self):
        self.bits = tspc_bench.prbs7(110)
        self.clk1_rises = [0.2 + n for n in range(100)]
        self.clk1_high = 0.45
        self.clock1_rise_delay = 0.150
        self.clock1_fall_delay = 0.120
        self.converter_duty = 0.48
        self.divider_delay = 0.300
        self.converter_rise = 0.040
        self.converter_fall = 0.090
        self.q_delays = [0.100, 0.110, 0.120, 0.150]
        self.base = 3
        self.order = [0, 1, 2, 3]
        self.flip = None
        self.demux_ohms = 12e3
        self.flop_ohms = 60e3
        self.clk1_edges = (0.050, 0.075)
        self.clk250_edges = (0.0625, 0.025)
        self.with_clk250 = True
        self.flat_clk250 = False
        self.stream_shift = 0.0
        self.with_stream = True
        self.reset_fall = 0.5
        self.clk250_phase = 1
        self.pin_farads = {"vpin_flop": 5e-15, "vpin_shift": 24e-15, "vpin_load": 16e-15,
                           "vpin_divider": 14e-15}
        self.hold_levels = {"hold_low": 0.02, "hold_high": VDD - 0.05}

    def running_clk1(self):
        """clk1 stands still until reset falls, as in the slice."""
        return [rise for rise in self.clk1_rises if rise > self.reset_fall]

    def clk250_rises(self):
        return [self.clk1_rises[4 * k + self.clk250_phase] + self.divider_delay for k in range(24)]

    def deck(self, words=16, start_time=10.0):
        bits = self.bits
        cml_rises = [t - self.clock1_rise_delay for t in self.clk1_rises]
        cml_high = self.clk1_high - self.clock1_fall_delay + self.clock1_rise_delay
        data_changes = [(2.0 + n, bits[n]) for n in range(1, len(bits))]
        data_out = [(t + (self.converter_rise if new else self.converter_fall), new * VDD) for t, new in data_changes]
        lines = [
            "* tspc checks on synthetic waveforms",
            f"vdd vdd 0 {VDD}",
            f"vdata_p data_in_p 0 {pwl([(t, 2.2 + 0.3 * b) for t, b in data_changes], 2.2 + 0.3 * bits[0])}",
            f"vdata_n data_in_n 0 {pwl([(t, 2.5 - 0.3 * b) for t, b in data_changes], 2.5 - 0.3 * bits[0])}",
            f"vdata_out data_out 0 {pwl(data_out, bits[0] * VDD)}",
            f"vclock_p clock_in_p 0 {square(cml_rises, cml_high, 2.2, 2.5)}",
            f"vclock_n clock_in_n 0 {square(cml_rises, cml_high, 2.5, 2.2)}",
            f"vclock_cmos clock_cmos 0 {square([t + 0.05 for t in cml_rises], self.converter_duty, 0, VDD)}",
            f"vclk1 clk1 0 {square(self.running_clk1(), self.clk1_high, 0, VDD, *self.clk1_edges)}",
            f"vsupply_demux vdd_demux 0 {VDD}",
            f"rdemux vdd_demux 0 {self.demux_ohms}",
            f"vsupply_flop vdd_flop 0 {VDD}",
            f"rflop vdd_flop 0 {self.flop_ohms}",
            f"vsupply_converter vdd_converter 0 {VDD}",
            "rconverter vdd_converter 0 4e3",
            f"vsupply_driver1 vdd_driver1 0 {VDD}",
            "rdriver1 vdd_driver1 0 2e3",
            f"vsupply_driver250 vdd_driver250 0 {VDD}",
            "rdriver250 vdd_driver250 0 8e3",
            f"vreset reset 0 pwl(0 {VDD} {self.reset_fall - 0.02:.4f}n {VDD} {self.reset_fall + 0.02:.4f}n 0)",
            ".param clock_pin_cap=6.7f",
            ".csparam clock_pin_cap_value = {clock_pin_cap}",
        ]
        for ammeter, farads in self.pin_farads.items():
            net = "clk250" if ammeter == "vpin_load" else "clk1"
            lines.append(f"{ammeter} {net} {ammeter}_pin 0")
            lines.append(f"c{ammeter} {ammeter}_pin 0 {farads}")
        for node, level in self.hold_levels.items():
            lines.append(f"v{node} {node} 0 {level}")
        if self.with_stream:
            stream_out = [(t + self.stream_shift, level) for t, level in data_out]
            lines.append(f"vstream_out stream_out 0 {pwl(stream_out, bits[0] * VDD)}")
        if self.with_clk250:
            clk250 = "0" if self.flat_clk250 else square(self.clk250_rises(), 2.0, 0, VDD, *self.clk250_edges)
            lines.append(f"vclk250 clk250 0 {clk250}")
        for output in range(4):
            source = self.order[output]
            transitions = []
            for k, edge in enumerate(self.clk250_rises()):
                index = self.base + 4 * k + source
                bit = bits[index] ^ (index == self.flip)
                transitions.append((edge + self.q_delays[output], bit * VDD))
            lines.append(f"vq{output} q{output} 0 {pwl(transitions, 0)}")
        lines += [
            ".control",
            "tran 2p 90n",
            f"let start_time = {start_time}n",
            f"let words = {words}",
            "compose expected values " + " ".join(map(str, bits)),
            "set hold_nodes = ( " + " ".join(self.hold_levels) + " )",
            f".include {CHECKS}",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def run(self, folder, **options):
        path = folder / "synthetic.sp"
        path.write_text(self.deck(**options))
        return figures.run(path, folder, dict(os.environ, ROOT=str(ROOT)))




@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return Scene().run(tmp_path_factory.mktemp("clean"))


def test_clean_scene_has_no_errors(clean):
    assert clean["errors"] == 0
    assert clean["bits_compared"] == 64


def test_clean_scene_finds_the_word_start(clean):
    # the first 250 MHz edge after 10 ns is at 13.5 ns, the fourth, which loads bits base + 12 on
    assert clean["first_bit"] == 3 + 12


def test_converter_delay_known_answer(clean):
    assert clean["converter_delay_min_ps"] == pytest.approx(40, abs=2)
    assert clean["converter_delay_max_ps"] == pytest.approx(90, abs=2)


def test_clock_path_known_answer(clean):
    assert clean["clock1_delay_ps"] == pytest.approx(150, abs=2)
    assert clean["clock1_fall_delay_ps"] == pytest.approx(120, abs=2)
    assert clean["clock1_duty_pct"] == pytest.approx(45, abs=0.3)
    assert clean["converter_clock_duty_pct"] == pytest.approx(48, abs=0.3)


def test_divider_known_answer(clean):
    assert clean["divider_delay_ps"] == pytest.approx(300, abs=2)
    assert clean["clk250_edge_ns"] == pytest.approx(13.5, abs=0.002)
    assert clean["clk1_edge_ns"] == pytest.approx(13.2, abs=0.002)
    assert clean["cml_clock_edge_ns"] == pytest.approx(13.05, abs=0.002)


def test_edge_rates_known_answer(clean):
    # a linear edge spends 80 percent of its time between 10 and 90 percent
    assert clean["clk1_rise_time_ps"] == pytest.approx(40, abs=1)
    assert clean["clk1_fall_time_ps"] == pytest.approx(60, abs=1)
    assert clean["clk250_rise_time_ps"] == pytest.approx(50, abs=1)
    assert clean["clk250_fall_time_ps"] == pytest.approx(20, abs=1)


def test_output_delay_known_answer(clean):
    assert clean["q_delay_min_ps"] == pytest.approx(100, abs=2)
    assert clean["q_delay_max_ps"] == pytest.approx(150, abs=2)


def test_power_known_answer(clean):
    assert clean["power_demux_uw"] == pytest.approx(VDD ** 2 / 12e3 * 1e6, rel=1e-3)
    assert clean["power_flop_uw"] == pytest.approx(VDD ** 2 / 60e3 * 1e6, rel=1e-3)
    assert clean["power_converter_uw"] == pytest.approx(360, rel=1e-3)
    assert clean["power_driver1_uw"] == pytest.approx(720, rel=1e-3)
    assert clean["power_driver250_uw"] == pytest.approx(180, rel=1e-3)


def test_capture_margin_through_the_checks(clean):
    # clk1 rises 160 ps after a rising and 110 ps after a falling data_out edge
    assert clean["capture_margin"] == pytest.approx(0.11, abs=0.003)
    assert clean["capture_setup_ps"] == pytest.approx(110, abs=2)
    assert clean["capture_hold_ps"] == pytest.approx(840, abs=2)


def test_release_phase_through_the_checks(clean):
    # reset falls at 0.5 ns, clk1 first rises at 1.2 ns and clk250 at 1.5 ns
    assert clean["release_clk1_edges"] == 1


def test_release_phase_one_edge_late(tmp_path):
    scene = Scene()
    scene.clk250_phase = 2
    assert scene.run(tmp_path)["release_clk1_edges"] == 2


def test_clock_running_through_reset_fails(tmp_path):
    scene = Scene()
    scene.running_clk1 = lambda: scene.clk1_rises
    with pytest.raises(figures.DeckFailed):
        scene.run(tmp_path)


def test_clock_pins_through_the_checks(clean):
    # 6 fF per pin behind vpin_shift is the largest, the divider's pin is 14 fF
    assert clean["clock_pin_ff"] == pytest.approx(6.0, abs=0.05)
    assert clean["divider_clock_pin_ff"] == pytest.approx(14.0, abs=0.1)
    assert clean["clock_pin_spare_ff"] == pytest.approx(0.7, abs=0.05)
    assert 4.0 < clean["clock_pin_mean_ff"] < 6.0


def test_hold_level_known_answer(clean):
    assert clean["hold_level_worst_mv"] == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("levels, worst", [
    ({"hold_low": 0.05, "hold_high": VDD - 0.02}, 50),
    ({"hold_low": 0.01, "hold_high": VDD / 2}, 600),
])
def test_hold_level_takes_the_worst_node(tmp_path, levels, worst):
    scene = Scene()
    scene.hold_levels = levels
    assert scene.run(tmp_path)["hold_level_worst_mv"] == pytest.approx(worst, abs=0.5)


def test_missing_hold_node_fails(tmp_path):
    scene = Scene()
    deck = scene.deck().replace("set hold_nodes = ( hold_low hold_high )",
                                "set hold_nodes = ( hold_low hold_gone )")
    path = tmp_path / "synthetic.sp"
    path.write_text(deck)
    with pytest.raises(figures.DeckFailed):
        figures.run(path, tmp_path, dict(os.environ, ROOT=str(ROOT)))


def test_missing_pin_ammeter_fails(tmp_path):
    scene = Scene()
    del scene.pin_farads["vpin_divider"]
    with pytest.raises(figures.DeckFailed):
        scene.run(tmp_path)


def test_capture_margin_takes_the_later_stream(tmp_path):
    scene = Scene()
    scene.stream_shift = 0.050
    result = scene.run(tmp_path)
    assert result["capture_margin"] == pytest.approx(0.06, abs=0.003)


def test_missing_stream_input_fails(tmp_path):
    scene = Scene()
    scene.with_stream = False
    with pytest.raises(figures.DeckFailed):
        scene.run(tmp_path)


def test_worst_values_in_the_other_order(tmp_path):
    scene = Scene()
    scene.converter_rise, scene.converter_fall = 0.090, 0.040
    scene.q_delays = [0.150, 0.120, 0.110, 0.100]
    result = scene.run(tmp_path)
    assert result["converter_delay_min_ps"] == pytest.approx(40, abs=2)
    assert result["converter_delay_max_ps"] == pytest.approx(90, abs=2)
    assert result["q_delay_min_ps"] == pytest.approx(100, abs=2)
    assert result["q_delay_max_ps"] == pytest.approx(150, abs=2)


def test_one_wrong_bit_counts_once(tmp_path):
    scene = Scene()
    scene.flip = 3 + 12 + 21
    assert scene.run(tmp_path)["errors"] == 1


def test_swapped_outputs_fail(tmp_path):
    scene = Scene()
    scene.order = [3, 2, 1, 0]
    assert scene.run(tmp_path)["errors"] >= 8


def test_swapped_clock_edge_changes_the_figures(tmp_path):
    scene = Scene()
    scene.clock1_rise_delay, scene.clock1_fall_delay = 0.120, 0.150
    result = scene.run(tmp_path)
    assert result["clock1_delay_ps"] == pytest.approx(120, abs=2)
    assert result["clock1_fall_delay_ps"] == pytest.approx(150, abs=2)


def test_missing_clock_fails(tmp_path):
    scene = Scene()
    scene.with_clk250 = False
    with pytest.raises(figures.DeckFailed):
        scene.run(tmp_path)


def test_flat_clock_fails(tmp_path):
    scene = Scene()
    scene.flat_clk250 = True
    with pytest.raises(figures.DeckFailed):
        scene.run(tmp_path)


# capture margin of the shift stage

def square_wave(time, rises, high, level=VDD):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + high)] = level
    return wave


def data_wave(time, changes):
    wave = np.zeros_like(time)
    for index, change in enumerate(changes):
        wave[time >= change] = VDD * ((index + 1) % 2)
    return wave


def capture_scene(clock_at=0.3e-9, data_shift=0.0, stream_shift=0.0):
    """clk1 rises at clock_at + n ns, and both d inputs change at whole nanoseconds, plus their
    shifts, except every third bit, which repeats."""
    time = np.arange(0, 40e-9, 1e-12)
    rises = clock_at + np.arange(40) * 1e-9
    changes = [n * 1e-9 for n in range(1, 40) if n % 3]
    return {"time": time,
            "clk1": square_wave(time, rises, 0.5e-9),
            "data_out": data_wave(time, [t + data_shift for t in changes]),
            "stream_out": data_wave(time, [t + stream_shift for t in changes])}


def test_capture_margin_known_answer():
    margin, setup, hold = capture_margin.capture_margin(capture_scene(0.3e-9), 5e-9, 35e-9, VDD / 2)
    assert margin == pytest.approx(0.3, abs=0.002)
    assert setup == pytest.approx(300e-12, abs=2e-12)
    assert hold == pytest.approx(700e-12, abs=2e-12)


def test_capture_margin_late_clock():
    margin, setup, hold = capture_margin.capture_margin(capture_scene(0.85e-9), 5e-9, 35e-9, VDD / 2)
    assert margin == pytest.approx(0.15, abs=0.002)
    assert hold == pytest.approx(150e-12, abs=2e-12)


def test_capture_margin_counts_rising_clock_edges_only():
    # the falling edge of a 50 % clock sits at 0.8 ns, 0.2 ns before the next data edge
    scene = capture_scene(0.3e-9)
    scene["clk1"] = VDD - scene["clk1"]
    margin, _, _ = capture_margin.capture_margin(scene, 5e-9, 35e-9, VDD / 2)
    assert margin == pytest.approx(0.2, abs=0.002)
    clean, _, _ = capture_margin.capture_margin(capture_scene(0.3e-9), 5e-9, 35e-9, VDD / 2)
    assert clean != pytest.approx(margin, abs=0.05)


@pytest.mark.parametrize("data_shift, stream_shift", [(0.0, 0.1e-9), (0.1e-9, 0.0)])
def test_capture_margin_takes_the_worse_input(data_shift, stream_shift):
    margin, setup, _ = capture_margin.capture_margin(
        capture_scene(0.3e-9, data_shift, stream_shift), 5e-9, 35e-9, VDD / 2)
    assert margin == pytest.approx(0.2, abs=0.002)
    assert setup == pytest.approx(200e-12, abs=2e-12)


def test_capture_margin_missing_input_fails():
    scene = capture_scene()
    del scene["stream_out"]
    with pytest.raises(capture_margin.CheckError):
        capture_margin.capture_margin(scene, 5e-9, 35e-9, VDD / 2)


def test_capture_margin_flat_clock_fails():
    scene = capture_scene()
    scene["clk1"] = np.zeros_like(scene["time"])
    with pytest.raises(capture_margin.CheckError):
        capture_margin.capture_margin(scene, 5e-9, 35e-9, VDD / 2)


def write_capture_file(path, scene, names=("time", "clk1", "data_out", "stream_out")):
    header = ["time"] + [f"v({name})" for name in names[1:]]
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.column_stack([scene[name] for name in names]), fmt="%.6e")


def test_capture_margin_script_prints_figures(tmp_path, capsys):
    path = tmp_path / "capture_waves.txt"
    write_capture_file(path, capture_scene(0.45e-9))
    code = capture_margin.main([str(path), "--start", "5e-9", "--stop", "35e-9", "--level", "0.6"])
    assert code == 0
    found = figures.parse(capsys.readouterr().out)
    assert found["capture_margin"] == pytest.approx(0.45, abs=0.002)
    assert found["capture_setup_ps"] == pytest.approx(450, abs=2)
    assert found["capture_hold_ps"] == pytest.approx(550, abs=2)


@pytest.mark.parametrize("names", [("time", "clk1", "data_out"), ("time", "data_out", "stream_out")])
def test_capture_margin_script_fails_without_a_vector(tmp_path, capsys, names):
    path = tmp_path / "capture_waves.txt"
    write_capture_file(path, capture_scene(), names)
    code = capture_margin.main([str(path), "--start", "5e-9", "--stop", "35e-9", "--level", "0.6"])
    assert code != 0
    with pytest.raises(figures.DeckFailed):
        figures.parse(capsys.readouterr().out)


def test_capture_margin_script_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "capture_waves.txt"
    write_capture_file(path, capture_scene())
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    assert capture_margin.main([str(path), "--start", "5e-9", "--stop", "35e-9", "--level", "0.6"]) != 0
    with pytest.raises(figures.DeckFailed):
        figures.parse(capsys.readouterr().out)


# release phase and clock pin charge

STEP = 1e-12


def trapezoid(time, rises, high, edge, level=VDD):
    """A clock that crosses level/2 rising at each of rises and falling high seconds later."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - (rise - edge / 2)) / edge, 0, 1)
        down = np.clip((time - (rise + high - edge / 2)) / edge, 0, 1)
        wave += level * (up - down)
    return wave


def pin_current(time, clock, rise_farads, fall_farads):
    slope = np.gradient(clock, time)
    return np.where(slope > 0, rise_farads, fall_farads) * slope


def clock_scene(release=1.0e-9, phase=1, clock_start=1.3e-9, flop=(5e-15, 5e-15),
                shift=(24e-15, 24e-15), load=(16e-15, 16e-15), divider=(14e-15, 14e-15)):
    """reset falls at release, clk1 rises at clock_start + n ns, and clk250 rises 0.3 ns after
    clk1 edge 4 k + phase. Each pin pair gives the capacitance on rising and falling edges."""
    time = np.arange(0, 40e-9, STEP)
    clk1_rises = clock_start + np.arange(38) * 1e-9
    clk250_rises = clk1_rises[phase::4] + 0.3e-9
    clk1 = trapezoid(time, clk1_rises, 0.5e-9, 50e-12)
    clk250 = trapezoid(time, clk250_rises, 2e-9, 60e-12)
    reset = VDD * np.clip((release + 20e-12 - time) / 40e-12, 0, 1)
    return {"time": time, "reset": reset, "clk1": clk1, "clk250": clk250,
            "i(vpin_flop)": pin_current(time, clk1, *flop),
            "i(vpin_shift)": pin_current(time, clk1, *shift),
            "i(vpin_load)": pin_current(time, clk250, *load),
            "i(vpin_divider)": pin_current(time, clk1, *divider)}


def figures_of(waves, pin_cap=6.7e-15):
    return clock_checks.clock_figures(waves, VDD / 2, VDD, 5e-9, 35e-9, pin_cap)


def test_release_edges_known_answer():
    assert clock_checks.release_edges(clock_scene(phase=1), VDD / 2) == 2


@pytest.mark.parametrize("phase, edges", [(0, 1), (2, 3), (3, 4)])
def test_release_edges_see_a_wrong_phase(phase, edges):
    assert clock_checks.release_edges(clock_scene(phase=phase), VDD / 2) == edges


def test_release_edges_fail_when_the_clock_runs_through_reset():
    with pytest.raises(clock_checks.CheckError):
        clock_checks.release_edges(clock_scene(release=2.0e-9), VDD / 2)


def test_release_edges_fail_without_a_release():
    waves = clock_scene()
    waves["reset"] = np.full_like(waves["time"], VDD)
    with pytest.raises(clock_checks.CheckError):
        clock_checks.release_edges(waves, VDD / 2)


def test_release_edges_fail_when_reset_starts_low():
    waves = clock_scene()
    waves["reset"] = np.zeros_like(waves["time"])
    with pytest.raises(clock_checks.CheckError):
        clock_checks.release_edges(waves, VDD / 2)


def test_release_edges_fail_without_a_250_mhz_edge():
    waves = clock_scene()
    waves["clk250"] = np.zeros_like(waves["time"])
    with pytest.raises(clock_checks.CheckError):
        clock_checks.release_edges(waves, VDD / 2)


def test_pin_capacitance_known_answer():
    found = figures_of(clock_scene())
    assert found["clock_pin_ff"] == pytest.approx(6.0, rel=0.01)
    assert found["divider_clock_pin_ff"] == pytest.approx(14.0, rel=0.01)
    assert found["clock_pin_spare_ff"] == pytest.approx(0.7, abs=0.07)
    assert found["release_clk1_edges"] == 2


@pytest.mark.parametrize("flop, shift", [((7e-15, 7e-15), (20e-15, 20e-15)),
                                         ((5e-15, 5e-15), (28e-15, 28e-15))])
def test_pin_capacitance_takes_the_largest_pin(flop, shift):
    found = figures_of(clock_scene(flop=flop, shift=shift))
    assert found["clock_pin_ff"] == pytest.approx(7.0, rel=0.01)
    assert found["clock_pin_spare_ff"] == pytest.approx(-0.3, abs=0.07)


@pytest.mark.parametrize("rise, fall", [(6e-15, 4e-15), (4e-15, 6e-15)])
def test_pin_capacitance_takes_the_larger_edge(rise, fall):
    found = figures_of(clock_scene(flop=(rise, fall), shift=(16e-15, 16e-15)))
    assert found["clock_pin_ff"] == pytest.approx(6.0, rel=0.01)


def test_pin_capacitance_of_the_250_mhz_pins():
    found = figures_of(clock_scene(flop=(3e-15, 3e-15), shift=(12e-15, 12e-15),
                                   load=(26e-15, 26e-15)))
    assert found["clock_pin_ff"] == pytest.approx(6.5, rel=0.01)


def test_reversed_ammeter_fails():
    waves = clock_scene()
    waves["i(vpin_shift)"] = -waves["i(vpin_shift)"]
    with pytest.raises(clock_checks.CheckError):
        figures_of(waves)


def test_missing_ammeter_fails():
    waves = clock_scene()
    del waves["i(vpin_load)"]
    with pytest.raises(clock_checks.CheckError):
        figures_of(waves)


def write_clock_file(path, waves, names=None):
    names = names or ["time", "reset", "clk1", "clk250", "i(vpin_flop)", "i(vpin_shift)",
                      "i(vpin_load)", "i(vpin_divider)"]
    header = [name if name == "time" or name.startswith("i(") else f"v({name})" for name in names]
    step = 5
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.column_stack([waves[name][::step] for name in names]), fmt="%.8e")


def clock_arguments(path):
    return [str(path), "--start", "5e-9", "--stop", "35e-9", "--level", "0.6", "--supply", "1.2",
            "--pin-cap", "6.7e-15"]


def test_clock_checks_script_prints_figures(tmp_path, capsys):
    path = tmp_path / "clock_waves.txt"
    write_clock_file(path, clock_scene())
    assert clock_checks.main(clock_arguments(path)) == 0
    found = figures.parse(capsys.readouterr().out)
    assert found["release_clk1_edges"] == 2
    assert found["clock_pin_ff"] == pytest.approx(6.0, rel=0.02)
    assert found["divider_clock_pin_ff"] == pytest.approx(14.0, rel=0.02)


def test_clock_checks_script_fails_without_a_vector(tmp_path, capsys):
    path = tmp_path / "clock_waves.txt"
    write_clock_file(path, clock_scene(), ["time", "reset", "clk1", "clk250", "i(vpin_flop)",
                                            "i(vpin_shift)", "i(vpin_load)"])
    assert clock_checks.main(clock_arguments(path)) != 0
    with pytest.raises(figures.DeckFailed):
        figures.parse(capsys.readouterr().out)


def test_clock_checks_script_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "clock_waves.txt"
    write_clock_file(path, clock_scene())
    lines = path.read_text().splitlines()
    lines[500] = lines[500][: len(lines[500]) // 2]
    path.write_text("\n".join(lines) + "\n")
    assert clock_checks.main(clock_arguments(path)) != 0
    with pytest.raises(figures.DeckFailed):
        figures.parse(capsys.readouterr().out)


def test_clock_checks_script_fails_on_a_missing_file(tmp_path, capsys):
    assert clock_checks.main(clock_arguments(tmp_path / "absent.txt")) != 0
    with pytest.raises(figures.DeckFailed):
        figures.parse(capsys.readouterr().out)
