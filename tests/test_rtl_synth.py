"""rx_logic through Yosys on sg13g2_stdcell, and a pre-layout timing check at the slow corner."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
SLOW_LIBERTY = "sg13g2_stdcell_slow_1p08V_125C.lib"
WORD_PERIOD_NS = 8.0
CLK250_PERIOD_NS = 4.0
DERATE = 0.05
TIMEOUT_S = 900


def liberty(name):
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    path = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", name)
    assert path.is_file(), f"{path} not found"
    return path


def synthesise(work, library, abc_options="", sources=None):
    """Map rx_logic onto the library; return the Yosys log, the JSON netlist and its Verilog."""
    assert shutil.which("yosys"), "yosys not found"
    sources = sources or sorted(map(str, RTL.glob("rx_*.sv")))
    netlist_json = work / "rx_logic.json"
    netlist = work / "rx_logic.v"
    script = "; ".join([
        f"read_liberty -lib {library}",
        f"read_verilog -sv {' '.join(sources)}",
        "synth -top rx_logic -flatten",
        f"dfflibmap -liberty {library}",
        f"abc {abc_options} -liberty {library}",
        "opt_clean -purge",
        "check -assert",
        f"tee -o {work / 'stat.json'} stat -json",
        f"write_json {netlist_json}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ])
    result = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    log = (work / "yosys.log").read_text() if (work / "yosys.log").exists() else ""
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^ERROR", log, re.M), log
    return log, json.loads(netlist_json.read_text()), netlist


def undriven_outputs(module):
    driven = set()
    for cell in module["cells"].values():
        for port, bits in cell["connections"].items():
            if cell["port_directions"].get(port) == "output":
                driven.update(bit for bit in bits if isinstance(bit, int))
    for port in module["ports"].values():
        if port["direction"] == "input":
            driven.update(bit for bit in port["bits"] if isinstance(bit, int))
    return [f"{name}[{index}]" for name, port in module["ports"].items() if port["direction"] == "output"
            for index, bit in enumerate(port["bits"]) if bit not in driven and bit not in ("0", "1")]


def problems(log, module):
    """Latches, unmapped cells, undriven outputs and Yosys's own warnings of missing drivers."""
    found = [f"latch: {line}" for line in re.findall(r"^.*Latch inferred for.*$", log, re.M)]
    found += [f"no driver: {line}" for line in sorted(set(re.findall(r"^.*has no driver.*$", log, re.M)))]
    types = [cell["type"] for cell in module["cells"].values()]
    found += [f"latch cell: {kind}" for kind in types if "DLATCH" in kind.upper() or kind.startswith("sg13g2_dl")]
    found += [f"unmapped cell: {kind}" for kind in sorted(set(types)) if not kind.startswith("sg13g2_")]
    found += [f"undriven output: {name}" for name in undriven_outputs(module)]
    return found


def test_synthesis_on_typical_liberty(tmp_path):
    log, netlist, _ = synthesise(tmp_path, liberty(TYPICAL_LIBERTY))
    module = netlist["modules"]["rx_logic"]
    assert problems(log, module) == []

    types = [cell["type"] for cell in module["cells"].values()]
    flops = sum(kind.startswith("sg13g2_dfrbp") for kind in types)
    print(f"rx_logic cells = {len(types)}, flip-flops = {flops}")
    assert flops > 600


def test_flawed_design_is_refused(tmp_path):
    log, netlist, _ = synthesise(tmp_path, liberty(TYPICAL_LIBERTY),
                                 sources=[str(ROOT / "tests" / "cases" / "logic" / "flawed_logic.sv")])
    found = problems(log, netlist["modules"]["rx_logic"])
    assert any(line.startswith("latch: ") and "held" in line for line in found), found
    assert any(line.startswith("latch cell: sg13g2_dl") for line in found), found
    assert "undriven output: floating[0]" in found, found


def test_undriven_output_is_found():
    module = {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3, 2, "0", 9, "x"]}},
        "cells": {"u": {"type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"},
                        "connections": {"A": [2], "Y": [3]}}},
    }
    assert undriven_outputs(module) == ["y[3]", "y[4]"]


STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design rx_logic
create_clock -name clk250 -period {clk250} [get_ports clk250]
create_generated_clock -name word_clk -source [get_ports clk250] -divide_by 2 \\
    [get_pins -of_objects [get_nets word_clk] -filter "direction == output"]
set_timing_derate -late {late}
set_timing_derate -early {early}
set_input_delay 0 -clock clk250 [get_ports {{data_in* error_in*}}]
set_input_delay 0 -clock word_clk [get_ports {{psel penable pwrite paddr* pwdata*}}]
set_load 0.01 [all_outputs]
foreach group {{clk250 word_clk}} {{
    foreach kind {{max min}} {{
        set path [lindex [find_timing_paths -path_group $group -path_delay $kind] 0]
        puts "slack $group $kind [format %.3f [sta::time_sta_ui [$path slack]]]"
    }}
}}
set inside [lindex [find_timing_paths -path_group word_clk -from [get_clocks word_clk] -path_delay max] 0]
puts "arrival word_clk_internal [format %.3f [sta::time_sta_ui [$inside data_arrival_time]]]"
set window [lindex [find_timing_paths -path_group word_clk -through [get_nets {{sequencer.errored_count*}}] \
    -path_delay max] 0]
puts "arrival errored_window [format %.3f [sta::time_sta_ui [$window data_arrival_time]]]"
report_checks -path_delay max -path_group word_clk -fields {{net}}
exit
"""


def test_timing_at_slow_corner(tmp_path):
    # Pre-layout: ideal clocks, no wires, cells at their mapped size. Reset recovery is left
    # out because word_reset drives every word clock flop through no buffer until the flow adds
    # them.
    library = liberty(SLOW_LIBERTY)
    _, _, netlist = synthesise(tmp_path, library, f"-D {WORD_PERIOD_NS * 1000:.0f}")
    netlist.write_text(netlist.read_text().replace("wire signed", "wire"))
    assert shutil.which("sta"), "OpenSTA (sta) not found"
    script = tmp_path / "sta.tcl"
    script.write_text(STA_SCRIPT.format(liberty=library, netlist=netlist, clk250=CLK250_PERIOD_NS,
                                        late=1 + DERATE, early=1 - DERATE))
    result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    (tmp_path / "sta.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    slacks = {(group, kind): float(value)
              for group, kind, value in re.findall(r"^slack (\w+) (max|min) (-?[\d.]+)$", result.stdout, re.M)}
    assert len(slacks) == 4, result.stdout
    arrivals = dict(re.findall(r"^arrival (\w+) (-?[\d.]+)$", result.stdout, re.M))
    assert sorted(arrivals) == ["errored_window", "word_clk_internal"], result.stdout
    print("pre-layout slack at the slow corner, ns: "
          + ", ".join(f"{group} {kind} {value:.3f}" for (group, kind), value in sorted(slacks.items()))
          + "; arrival inside word_clk " + arrivals["word_clk_internal"]
          + ", through the errored-word window " + arrivals["errored_window"])
    assert all(value >= 0 for value in slacks.values()), slacks
