import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "cmos"))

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
    assert deck.count(".param clock_delay_ps = 500") == 1
    assert deck.splitlines()[0].startswith("* ")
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
        return figures.run(path, folder)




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
