#!/usr/bin/env python3
"""Known-answer tests for the rl and ctle benches' measurements and the peaking tools."""

import cmath
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools/frontend"))

import peaking  # noqa: E402
import plot_peaking  # noqa: E402

CASES = ROOT / "tests/cases/frontend"

PORT = re.compile(r"^(vport|rport|ccouple|vprobe)_[pn] ")
FIGURE = re.compile(r"^return_loss_db = (\S+)\s*$", re.M)


def rl_deck(terminations, drop=(), bias=1.1):
    """The rl bench's own port and .control section around a plain resistor-capacitor load."""
    text = (ROOT / "benches/rl.sp").read_text()
    terminations = [f"vbias_test bias_tail 0 {bias}", *terminations]
    ports = [line for line in text.splitlines() if PORT.match(line) and line.split()[0] not in drop]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return "\n".join(["rl measurement test", ".param code=15", *ports, *terminations, control, ".end", ""])


def return_loss(terminations, drop=(), bias=1.1):
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder, "test.sp")
        deck.write_text(rl_deck(terminations, drop, bias))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=120)
    match = FIGURE.search(run.stdout)
    if run.returncode or not match or re.search(r"Error|not available", run.stdout + run.stderr):
        raise RuntimeError("the rl measurement gave no figure")
    return float(match[1])


def expected(admittance_p, admittance_n):
    """Differential return loss for two single-ended loads to AC ground, 50 ohm reference."""
    reflection_p = (0.02 - admittance_p) / (0.02 + admittance_p)
    reflection_n = (0.02 - admittance_n) / (0.02 + admittance_n)
    return -20 * math.log10(abs((reflection_p + reflection_n) / 2))


class ReturnLoss(unittest.TestCase):
    def test_both_sides_100_ohm(self):
        figure = return_loss(["rload_p pad_p 0 100", "rload_n pad_n 0 100"])
        self.assertAlmostEqual(figure, 20 * math.log10(3), delta=0.02)

    def test_one_side_100_ohm_either_side(self):
        want = expected(0.01, 0.02)
        self.assertAlmostEqual(want, 15.563, delta=0.01)
        for ohms in (("100", "50"), ("50", "100")):
            figure = return_loss([f"rload_p pad_p 0 {ohms[0]}", f"rload_n pad_n 0 {ohms[1]}"])
            self.assertAlmostEqual(figure, want, delta=0.02)

    def test_worst_frequency_with_300_ff(self):
        admittance = 0.02 + 2j * cmath.pi * 8e9 * 300e-15
        lines = ["rload_p pad_p 0 50", "rload_n pad_n 0 50", "cload_p pad_p 0 300f", "cload_n pad_n 0 300f"]
        self.assertAlmostEqual(return_loss(lines), expected(admittance, admittance), delta=0.05)

    def test_worst_code_in_either_order(self):
        want = 20 * math.log10(3)
        for bad in (0, 15):
            lines = [f"rload_p pad_p 0 {{code == {bad} ? 100 : 51}}", f"rload_n pad_n 0 {{code == {bad} ? 100 : 51}}"]
            self.assertAlmostEqual(return_loss(lines), want, delta=0.02)

    def test_no_reflection_fails(self):
        with self.assertRaises(RuntimeError):
            return_loss(["rload_p pad_p 0 50", "rload_n pad_n 0 50"])

    def test_false_operating_point_fails(self):
        with self.assertRaises(RuntimeError):
            return_loss(["rload_p pad_p 0 100", "rload_n pad_n 0 100"], bias=-5)

    def test_missing_probe_fails(self):
        with self.assertRaises(RuntimeError):
            return_loss(["rload_p pad_p 0 100", "rload_n pad_n 0 100"], drop=("vprobe_n",))


STAGE = """
.subckt test_stage in_p in_n out_p out_n weak=9
* shelf with a buffer, so that the two stages do not load each other
rseries_p in_p shelf_p 1k
cseries_p in_p shelf_p {capacitance}
rshunt_p shelf_p level {shunt}
rseries_n in_n shelf_n 1k
cseries_n in_n shelf_n {capacitance}
rshunt_n shelf_n level {shunt}
vlevel level 0 2
ebuffer_p out_p level shelf_p level 1
ebuffer_n out_n level shelf_n level 1
* fixed collectors and emitters 0.9 V under the inputs
vcollector_p collector_p 0 2
vcollector_n collector_n 0 2
vemit_p in_p emit_p 0.9
vemit_n in_n emit_n 0.9
* switches, source at 1 V and gate at 2.5 V unless weak
vsource switch_source 0 1
vgate_on gate_on 0 2.5
xswitch0 switch_source gate0 switch_source 0 sg13_hv_nmos w=1u l=0.45u
xswitch1 switch_source gate_on switch_source 0 sg13_hv_nmos w=1u l=0.45u
xswitch2 switch_source gate_on switch_source 0 sg13_hv_nmos w=1u l=0.45u
xswitch3 switch_source gate3 switch_source 0 sg13_hv_nmos w=1u l=0.45u
vgate0 gate0 0 {weak == 0 ? 2 : 2.5}
vgate3 gate3 0 {weak == 3 ? 2 : 2.5}
.ends test_stage

.subckt ctle in_p in_n out_p out_n boost0 boost1 boost2 boost3 vcc vdd vss bias_tail
xstage1 in_p in_n middle_p middle_n test_stage weak={first}
xstage2 middle_p middle_n out_p out_n test_stage weak={second}
.ends ctle
"""
CTLE_DROP = re.compile(r"^(\.include|\.nodeset|xbias|iref|vclock|rclock|vthreshold|xslicer|\+ threshold|xtermination)",
                       re.I)
TERMINATION = ["vterm term 0 2", "rterm_p pad_p term 50", "rterm_n pad_n term 50"]
COMPRESSING = ["vterm term 0 2", "bterm_p pad_p term i=v(pad_p,term)/50*(1+100*v(pad_p,term)^2)",
               "bterm_n pad_n term i=v(pad_n,term)/50*(1+100*v(pad_n,term)^2)"]


def ctle_figures(capacitance="20f", shunt="1k", weak=(9, 9), termination=TERMINATION):
    """The ctle bench's own sweep and measurement around two buffered RC shelves."""
    text = (ROOT / "benches/ctle.sp").read_text()
    body = [line for line in text.splitlines()[1:] if not CTLE_DROP.match(line)]
    stage = STAGE.replace("{capacitance}", "{" + capacitance + "}").replace("{shunt}", "{" + shunt + "}")
    stage = stage.replace("{first}", str(weak[0])).replace("{second}", str(weak[1]))
    models = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice")
    header = ["ctle measurement test", f".lib {models}/models/cornerMOShv.lib mos_tt", "vbias_test bias_tail 0 1.1",
              *termination]
    with tempfile.TemporaryDirectory() as folder:
        (pathlib.Path(folder) / ".spiceinit").write_text((models / ".spiceinit").read_text() + "set num_threads=1\n")
        deck = pathlib.Path(folder, "test.sp")
        deck.write_text("\n".join(header + stage.splitlines() + body) + "\n")
        # line-buffered, as signoff starts the bench: peaking.py, run by the deck's shell command, shares
        # ngspice's stdout, and a fully buffered pipe could put its line inside one of ngspice's
        run = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], capture_output=True, text=True,
                             cwd=folder, timeout=300,
                             env={**os.environ, "PDK": "ihp-sg13g2", "PDK_ROOT": str(models.parents[2]),
                                  "ROOT": str(ROOT)})
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)\s*$", run.stdout, re.M)}


def shelf_peaking(capacitance, shunt=1000.0, series=1000.0):
    """Two stages of R1 || C1 in series with R2, in dB at 8 GHz over DC."""
    series_impedance = series / (1 + 2j * cmath.pi * 8e9 * series * capacitance)
    ratio = abs(shunt / (shunt + series_impedance)) / (shunt / (shunt + series))
    return 2 * 20 * math.log10(ratio)


class CtleMeasure(unittest.TestCase):
    def test_peaking_rises_with_code(self):
        figures = ctle_figures(capacitance="20f*(1+code)")
        self.assertAlmostEqual(figures["peaking_top_db"], shelf_peaking(320e-15), delta=0.05)
        self.assertAlmostEqual(figures["peaking_bottom_db"], shelf_peaking(20e-15), delta=0.05)
        self.assertAlmostEqual(figures["peaking_code7"], shelf_peaking(160e-15), delta=0.05)
        # the shelf flattens, and its steps fall under 0.05 dB after code 9
        self.assertEqual(figures["monotonic_codes"], 10)

    def test_peaking_falls_with_code(self):
        figures = ctle_figures(capacitance="20f*(16-code)")
        self.assertAlmostEqual(figures["peaking_top_db"], shelf_peaking(20e-15), delta=0.05)
        self.assertEqual(figures["monotonic_codes"], 1)

    def test_one_step_down(self):
        figures = ctle_figures(capacitance="code == 9 ? 20f : 20f*(1+code)")
        self.assertEqual(figures["monotonic_codes"], 9)

    def test_vce_extremes(self):
        # 300 mV differential at the pads, whatever share of the port reaches them
        figures = ctle_figures()
        self.assertAlmostEqual(figures["vce_max_v"], 0.9 + 0.15, delta=0.003)
        self.assertAlmostEqual(figures["vce_min_v"], 0.9 - 0.15, delta=0.003)

    def test_short_sweep_gives_no_vce(self):
        # 1 MHz says half the port reaches the pads, but the termination draws more at 150 mV
        figures = ctle_figures(termination=COMPRESSING)
        self.assertIn("peaking_top_db", figures)
        self.assertNotIn("vce_max_v", figures)
        self.assertNotIn("vce_min_v", figures)

    def test_weak_switch_in_either_stage(self):
        strong = ctle_figures()["switch_overdrive_min_v"]
        self.assertTrue(0.4 < strong < 0.9, strong)
        for weak in ((0, 9), (9, 3)):
            figure = ctle_figures(weak=weak)["switch_overdrive_min_v"]
            self.assertAlmostEqual(figure, strong - 0.5, delta=0.1)

    def test_broken_code_gives_no_peaking(self):
        figures = ctle_figures(shunt="code == 7 ? 1e-9 : 1k")
        self.assertNotIn("peaking_top_db", figures)
        self.assertNotIn("monotonic_codes", figures)


def read_case(name):
    return peaking.read_peaking((CASES / name).read_text(), strict=True)


def run_tool(path):
    return subprocess.run([sys.executable, str(ROOT / "tools/frontend/peaking.py"), str(path)],
                          capture_output=True, text=True, timeout=30)


class LongestRise(unittest.TestCase):
    def test_cases_with_known_counts(self):
        known = {"rising.txt": 16, "dead_boost0.txt": 2, "alternating.txt": 2, "dip_code9.txt": 9,
                 "dip_code5.txt": 11}
        for name, count in known.items():
            with self.subTest(name=name):
                self.assertEqual(peaking.longest_rise(read_case(name)), count)

    def test_counts_codes_not_steps(self):
        self.assertEqual(peaking.longest_rise([1.0] * 16), 1)
        self.assertEqual(peaking.longest_rise([1.0] * 15 + [2.0]), 2)
        self.assertEqual(peaking.longest_rise([2.0] + [1.0] * 15), 1)
        self.assertEqual(peaking.longest_rise([0.5 * code for code in range(16)]), 16)

    def test_longest_run_first_or_last(self):
        head = [0.5 * code for code in range(10)] + [0.0, 0.5, 1.0, 1.5, 2.0, 2.5]
        tail = [0.0, 0.5, 1.0, 1.5, 0.0] + [0.5 * code for code in range(11)]
        self.assertEqual(peaking.longest_rise(head), 10)
        self.assertEqual(peaking.longest_rise(tail), 11)

    def test_step_below_and_above_the_stated_step(self):
        self.assertEqual(peaking.STEP_DB, 0.05)
        self.assertEqual(peaking.longest_rise([0.04 * code for code in range(16)]), 1)
        self.assertEqual(peaking.longest_rise([0.06 * code for code in range(16)]), 16)

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            peaking.longest_rise([])


class PeakingTool(unittest.TestCase):
    def test_prints_the_count(self):
        run = run_tool(CASES / "dip_code9.txt")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        self.assertEqual(run.stdout.strip(), "monotonic_codes = 9")

    def test_bad_input_fails_without_a_figure(self):
        for name in ("garbled.txt", "missing_code.txt", "stray_line.txt", "no_such_file.txt"):
            with self.subTest(name=name):
                run = run_tool(CASES / name)
                self.assertNotEqual(run.returncode, 0)
                self.assertNotIn("monotonic_codes", run.stdout)

    def test_non_finite_value_fails(self):
        text = (CASES / "rising.txt").read_text().replace("= 5.9688", "= nan")
        with self.assertRaises(ValueError):
            peaking.read_peaking(text, strict=True)


class PeakingLog(unittest.TestCase):
    LOG = "".join(f"peaking_code{code} = {0.5 * code + 2}\n" for code in range(16))

    def test_reads_every_code_in_order(self):
        values = peaking.read_peaking("noise\n" + self.LOG)
        self.assertEqual(values[0], 2.0)
        self.assertEqual(values[15], 9.5)
        self.assertEqual(len(values), 16)

    def test_missing_code_fails(self):
        with self.assertRaises(ValueError):
            peaking.read_peaking(self.LOG.replace("peaking_code7 ", "peaking_codeX "))

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            peaking.read_peaking(self.LOG.replace("= 5.5", "= 5.5.1"))

    def test_repeated_code_fails(self):
        with self.assertRaises(ValueError):
            peaking.read_peaking(self.LOG + "peaking_code3 = 1\n")

    def test_run_folder_needs_every_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            for number, corner in enumerate(plot_peaking.CORNERS):
                log = pathlib.Path(folder, "spec/ctle", corner, "run.log")
                log.parent.mkdir(parents=True)
                log.write_text("".join(f"peaking_code{code} = {number + 0.1 * code}\n" for code in range(16)))
            curves = plot_peaking.read_run(pathlib.Path(folder))
            self.assertAlmostEqual(curves["typical"][15], 2.5)
            self.assertEqual(curves["slow"][0], 2)
            pathlib.Path(folder, "spec/ctle/slow/run.log").unlink()
            with self.assertRaises(ValueError):
                plot_peaking.read_run(pathlib.Path(folder))


if __name__ == "__main__":
    unittest.main()
