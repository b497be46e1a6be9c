import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import netlist  # noqa: E402

CASE = ROOT / "tests/cases/netlist_small.spice"


def test_counts_devices_through_levels_and_multipliers():
    subcircuits = netlist.load([CASE])
    assert netlist.transistors("pair", subcircuits) == 4
    # 4 + 3 x 4 + 1
    assert netlist.transistors("top", subcircuits) == 17


def test_finds_lonely_nets_and_unused_ports():
    subcircuits = netlist.load([CASE])
    assert netlist.lonely_nets("pair", subcircuits) == ([], [])
    lonely, unused = netlist.lonely_nets("top", subcircuits)
    assert lonely == ["loose"]
    assert unused == ["spare"]


def test_missing_file_fails():
    with pytest.raises(netlist.NetlistError, match="no such netlist"):
        netlist.load([ROOT / "tests/cases/absent.spice"])


def test_unclosed_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        netlist.read_subcircuits(".subckt a x y\nx1 x y vss vss sg13_lv_nmos w=1u l=1u\n", "text")


def test_unknown_cell_fails():
    subcircuits = netlist.read_subcircuits(".subckt a x\nx1 x y nocell\n.ends\n", "text")
    with pytest.raises(netlist.NetlistError, match="unknown cell nocell"):
        netlist.transistors("a", subcircuits)


def test_receiver_is_under_1100_transistors_with_no_lonely_net():
    cells = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    subcircuits = netlist.load([cells])
    kit = set(subcircuits)
    subcircuits.update(netlist.load(sorted((ROOT / "spice").glob("*.spice"))))
    assert netlist.transistors("fiemux", subcircuits) < 1100
    for name in sorted(set(subcircuits) - kit):
        assert netlist.lonely_nets(name, subcircuits) == ([], []), name


def test_command_fails_on_an_empty_folder(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts/netlist.py"), "--spice", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no .spice files" in run.stderr
