"""Reading a subcircuit's ports and instances for the benches."""

import pytest

from serac import bench
from serac.measure import MeasureError


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return str(path)


def test_ports_on_continuation_lines_and_instances(tmp_path):
    netlist = write(tmp_path, "* a cell\n.subckt core A B\n+ C D\nX1 A B sub\nXM1 C D A A sg13_lv_nmos w=1u l=0.13u\n"
                              "+ m=2\nR1 A B 1k\n.ends\n")
    name, ports, instances = bench.read_subcircuit(netlist)
    assert name == "core"
    assert ports == ["A", "B", "C", "D"]
    assert instances == [("X1", ["A", "B"], "sub"), ("XM1", ["C", "D", "A", "A"], "sg13_lv_nmos")]


@pytest.mark.parametrize("text", ["* no subcircuit\nR1 A B 1k\n", ".subckt a X\n.ends\n.subckt b Y\n.ends\n"])
def test_none_or_two_subcircuits_fail(tmp_path, text):
    with pytest.raises(MeasureError):
        bench.read_subcircuit(write(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        bench.read_subcircuit(str(tmp_path / "none.spice"))
