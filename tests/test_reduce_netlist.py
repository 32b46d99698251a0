"""Parallel finger merge"""

import subprocess
import sys

import pytest

from bootosc import reduce_netlist as reduce

NETLIST = """\
* test cell
.subckt pair a b g vdd vss
X0 a g t vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.25u pre_layout=0
X1 t g a vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0
X2 a g t vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0
X3 b g t vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=1.36p pd=8.68u as=82.9p ps=0.68m w=4u l=0.25u pre_layout=0
X5 vdd a vss rppd l=14.39u w=2u
X6 vss vss vss rppd l=14.39u w=2u
X7 t vss vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
Cw0 a b 1.2e-16
.ends pair
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_swapped_fingers_merge_with_m():
    print("two fingers, drain and source swapped, become m=2")
    found = {line[0]: line for line in devices(reduce.reduce(NETLIST))}
    assert found["X0"][1:5] == ["a", "g", "t", "vss"]
    assert "m=2" in found["X0"]
    assert "as=1.36p" in found["X0"] and "ad=0.76p" in found["X0"]
    assert "X1" not in found


def test_other_sizes_and_nets_stay_apart():
    print("a finger of other junction size or net stays its own device")
    found = {line[0]: line for line in devices(reduce.reduce(NETLIST))}
    assert "m=1" in found["X2"]
    assert "m=1" in found["X3"] and found["X3"][1] == "b"
    assert "m=1" in found["X7"]


def test_shorted_dummies_dropped_and_rest_kept():
    print("dummies with every terminal on one net are dropped")
    text = reduce.reduce(NETLIST)
    names = [line[0] for line in devices(text)]
    assert "X4" not in names and "X6" not in names
    assert "X5 vdd a vss rppd l=14.39u w=2u" in text
    assert "Cw0 a b 1.2e-16" in text
    assert text.rstrip().endswith(".ends pair")


def test_existing_m_adds_up():
    print("copies already given with m add up")
    text = NETLIST.replace("pre_layout=0\nX1", "pre_layout=0 m=3\nX1")
    found = {line[0]: line for line in devices(reduce.reduce(text))}
    assert "m=4" in found["X0"]


def test_number_suffixes():
    print("SPICE suffixes")
    assert reduce.value("4u") == pytest.approx(4e-6)
    assert reduce.value("0.68588m") == pytest.approx(6.8588e-4)
    assert reduce.value("2meg") == pytest.approx(2e6)
    assert reduce.value("1.5e-12") == pytest.approx(1.5e-12)
    with pytest.raises(reduce.NetlistError):
        reduce.value("4 um")


def test_garbled_device_fails():
    print("garbled device lines")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce("X0 a g t vss sg13_lv_nmos w=4u l=0.25u oops\n")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce("X0 a g sg13_lv_nmos w=4u l=0.25u\n")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce("X0 a g t vss sg13_lv_nmos l=0.25u\n")
    with pytest.raises(reduce.NetlistError):
        reduce.reduce("X5 vdd a vss rppd l=14.39u w=2u\n")


def run(*args):
    return subprocess.run([sys.executable, "-m", "bootosc.reduce_netlist", *map(str, args)], capture_output=True, text=True)


def test_command_fails_on_missing_or_empty_file(tmp_path):
    print("missing and empty netlists fail")
    assert run(tmp_path / "none.spice", "-o", tmp_path / "out.spice").returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert run(empty, "-o", tmp_path / "out.spice").returncode != 0
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00\x81")
    assert run(binary, "-o", tmp_path / "out.spice").returncode != 0


def test_command_writes_merged_netlist(tmp_path):
    print("command line round trip")
    source = tmp_path / "pair.spice"
    source.write_text(NETLIST)
    result = run(source, "-o", tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    assert "merged 1 fingers" in result.stderr
    assert len(devices((tmp_path / "out.spice").read_text())) == 5
