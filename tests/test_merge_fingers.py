import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools" / "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

NETLIST = """* block, extracted by Magic
.subckt block a b g vss
X0 a g tail vss sg13_hv_nmos ad=0.2p pd=1.4u as=0.4p ps=2.8u w=1u l=2u pre_layout=0
X1 tail g a vss sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u
+ l=2u pre_layout=0
X2 b g tail vss sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=2u pre_layout=0
X3 a g tail vss sg13_hv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=2u pre_layout=0
X4 a b tail vss npn13g2 nx=1
Cw0 a b 1.5e-15
.ends block
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_merge():
    text, fingers, count = merge_fingers.merge(NETLIST, "block")
    found = devices(text)
    assert (fingers, count) == (4, 3)
    assert found["X0"].split()[1:6] == ["a", "g", "tail", "vss", "sg13_hv_nmos"]
    assert "m=2" in found["X0"].split()
    # X1 is drawn the other way round, so its as is X0's ad side
    assert "ad=0.2p" in found["X0"] and "as=0.3p" in found["X0"]
    assert "ps=2.1u" in found["X0"] and "pd=1.4u" in found["X0"]


def test_other_sizes_and_nets_stay_apart():
    found = devices(merge_fingers.merge(NETLIST, "block")[0])
    assert "m=" not in found["X2"] and "m=" not in found["X3"]
    assert "w=2u" in found["X3"]


def test_other_lines_copied():
    text = merge_fingers.merge(NETLIST, "block")[0]
    assert "X4 a b tail vss npn13g2 nx=1" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.rstrip().endswith(".ends block")


def test_no_such_cell():
    with pytest.raises(NetlistError):
        merge_fingers.merge(NETLIST, "other")


def test_missing_size():
    with pytest.raises(NetlistError):
        merge_fingers.merge(NETLIST.replace(" w=2u", ""), "block")


def test_garbled_parameter():
    with pytest.raises(NetlistError):
        merge_fingers.merge(NETLIST.replace("ad=0.2p pd=1.4u as=0.4p", "ad=0.2p pd= as=0.4p"), "block")


def test_no_ends():
    with pytest.raises(NetlistError):
        merge_fingers.merge(NETLIST.replace(".ends block", ""), "block")


def test_command_line(tmp_path, capsys):
    source = tmp_path / "block.spice"
    source.write_text(NETLIST)
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice"), "--cell", "block"]) == 0
    assert "4 MOS fingers into 3 devices" in capsys.readouterr().out
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "x.spice"),
                               "--cell", "block"]) == 1


# The threshold DAC's hv switches and the latches' neutralizing MIM capacitors, as Magic writes them
DAC = """* DAC switch and neutralizing capacitors, extracted by Magic
.subckt corner src code vss d q
X10 src code vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.53p ps=3.53u w=2u l=0.45u pre_layout=0
X11 vss code src vss sg13_hv_nmos ad=0.53p pd=3.53u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X12 src code vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X13 src code vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X14 d q cap_cmim l=1.145u w=1.14u
X15 d q cap_cmim l=1.145u w=1.14u
.ends corner
"""


def test_hv_switch_fingers_merge():
    text, fingers, count = merge_fingers.merge(DAC, "corner")
    found = devices(text)
    assert (fingers, count) == (4, 2)
    words = found["X10"].split()
    assert words[1:6] == ["src", "code", "vss", "vss", "sg13_hv_nmos"]
    assert "m=3" in words and "l=0.45u" in words and "w=2u" in words
    # X11 is drawn the other way round, so its 0.53p side is the source in X10's orientation
    assert "ad=0.38p" in words and "as=0.48p" in words
    assert "ps=3.14667u" in words and "pd=2.38u" in words
    assert "m=" not in found["X13"]


def test_neutralizing_capacitors_copied():
    text = merge_fingers.merge(DAC, "corner")[0]
    assert text.count("cap_cmim") == 2
    assert "X14 d q cap_cmim l=1.145u w=1.14u" in text
    assert "X15 d q cap_cmim l=1.145u w=1.14u" in text
