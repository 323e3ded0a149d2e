import os
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "cmos"))

import capture_margin  # noqa: E402
import figures  # noqa: E402
import tspc_bench  # noqa: E402

CHECKS = ROOT / "tools" / "cmos" / "tspc_checks.inc"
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


def test_clock_load_estimate():
    pins, wire, total = tspc_bench.rest_of_load(5)
    assert pins == 63
    assert wire == pytest.approx(60.0)
    assert total == pytest.approx(63 * 4.9 + 60 + 17)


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

    def clk250_rises(self):
        return [self.clk1_rises[4 * k + 1] + self.divider_delay for k in range(24)]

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
            f"vclk1 clk1 0 {square(self.clk1_rises, self.clk1_high, 0, VDD, *self.clk1_edges)}",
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
        ]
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
