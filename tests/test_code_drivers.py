"""Code drivers: sizes against their loads, the switch bench in ngspice, and its judgement."""

import os
import re

import pytest

from serac import bench, build, coupling, drivers, params
from serac.cells import code_drivers
from serac.measure import MeasureError

CASES = os.path.join(params.ROOT, "tests", "cases", "code_drivers")
# the netlist that `make extracted` writes for the sign-off
EXTRACTED = os.path.join(params.ROOT, "build", "extracted", "code_drivers.spice")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# sizes and ports
def test_units_follow_the_selector_loads():
    p = code_drivers.parameters()
    expected = code_drivers.load_units(p, params.load("selector"))
    assert {bit["index"]: bit["units"] for bit in p["bit"]} == expected


def test_ports_are_the_selects_of_the_rotator_sum(tmp_path):
    core = build.render_netlist("rotator", "rotator_sum", str(tmp_path))
    _, core_ports, _ = bench.read_subcircuit(core)
    selects = [port for port in core_ports if re.fullmatch(r"(S|SB)[IQ][0-3]|DXB?[IQ]", port)]
    assert len(selects) == 20
    netlist = build.render_netlist("code_drivers", "code_drivers", str(tmp_path))
    _, ports, _ = bench.read_subcircuit(netlist)
    assert ports == code_drivers.ports(code_drivers.parameters())
    assert sorted(port for port in ports if port in selects) == sorted(selects)
    assert ports[:10] == [f"D{axis}{index}" for axis in "IQ" for index in range(5)]


def test_netlist_devices_match_the_layout_sizes(tmp_path):
    # the generator draws drivers.devices, so the schematic must hold the same widths and fingers
    p = code_drivers.parameters()
    netlist = build.render_netlist("code_drivers", "code_drivers", str(tmp_path))
    with open(netlist) as handle:
        lines = [line.split() for line in handle if line.startswith("X")]
    rendered = sorted((words[1], words[2], words[3], words[5], words[6], words[8]) for words in lines)
    expected = sorted((device["drain"], device["gate"], device["source"], f"sg13_lv_{device['kind']}",
                       f"w={device['w']:g}u", f"ng={device['ng']}")
                      for axis in code_drivers.AXES for bit in p["bit"] for device in code_drivers.devices(p, bit, axis))
    assert rendered == expected


def test_output_inverters_are_skewed_up_and_the_splitter_down():
    unit = code_drivers.parameters()["unit"]
    assert unit["out_p"]["w"] > 2 * unit["out_n"]["w"]
    assert unit["split_n"]["w"] > 2 * unit["split_p"]["w"]


# the real simulation
@pytest.mark.parametrize("bit", [3, 0], ids=["bit 3, heaviest load", "bit 0, smallest margin"])
def test_switch_bench_at_tt(tmp_path, bit):
    try:
        figures, judgement = drivers.simulate(str(tmp_path), bit_index=bit)
    except MeasureError as error:
        pytest.fail(str(error))
    print(f"bit {bit} at tt: {judgement}; tail dip {1e3 * figures['dip_rise']:.1f} mV after the rising bit, "
          f"{1e3 * figures['dip_fall']:.1f} mV after the falling bit")
    assert judgement.passed, str(judgement)


@pytest.mark.parametrize("bit", [3, 0], ids=["bit 3, heaviest load", "bit 0, smallest margin"])
def test_switch_bench_on_the_extracted_drivers_at_tt(tmp_path, bit):
    try:
        figures, judgement = drivers.simulate(str(tmp_path), bit_index=bit, netlist=EXTRACTED)
    except MeasureError as error:
        pytest.fail(str(error))
    print(f"bit {bit} extracted at tt: {judgement}; tail dip {1e3 * figures['dip_rise']:.1f} mV after the rising "
          f"bit, {1e3 * figures['dip_fall']:.1f} mV after the falling bit")
    assert judgement.passed, str(judgement)


def test_extracted_twins_carry_equal_wiring():
    # every I net of a bit and its Q twin, drawn as mirror images
    netlist = coupling.read_netlist_file(EXTRACTED)
    p = code_drivers.parameters()
    pairs = [[code_drivers.nets(bit, "I")[key], code_drivers.nets(bit, "Q")[key]]
             for bit in p["bit"] for key in ("input", "s", "sb")]
    found = coupling.judge_twins(netlist, pairs)
    assert found.passed, str(found)
    for _, _, s, sb, c_s, c_sb, c_pair in drivers.select_wiring(netlist):
        print(f"{s} {c_s * 1e15:.3f} fF, {sb} {c_sb * 1e15:.3f} fF, between them {c_pair * 1e15:.4f} fF")
        assert c_s > 0 and c_sb > 0


# the judgement
def test_crossing_just_below_half_the_supply_fails():
    judgement = drivers.judge(0.599, 0.9)
    assert not judgement.passed
    assert judgement.figures["crossing_min"] == pytest.approx(0.599)
    assert judgement.worst["crossing_min"] == "rising bit"
    judgement = drivers.judge(0.9, 0.599)
    assert not judgement.passed
    assert judgement.worst["crossing_min"] == "falling bit"


def test_crossing_at_half_the_supply_fails():
    assert not drivers.judge(0.6, 0.9).passed


def test_crossings_above_half_the_supply_pass():
    assert drivers.judge(0.601, 1.1).passed


@pytest.mark.parametrize("rise, fall, edge", [(0.8, 0.7, "falling bit"), (0.7, 0.8, "rising bit")])
def test_the_lower_crossing_is_reported(rise, fall, edge):
    judgement = drivers.judge(rise, fall)
    assert judgement.figures["crossing_min"] == pytest.approx(0.7)
    assert judgement.worst["crossing_min"] == edge
    assert judgement.passed


def test_limit_follows_the_supply():
    assert drivers.judge(0.58, 0.9, supply=1.14).passed
    assert not drivers.judge(0.62, 0.9, supply=1.26).passed


@pytest.mark.parametrize("value", [float("nan"), "0.8", None, True, -0.1, 1.3])
def test_unusable_crossing_is_refused(value):
    with pytest.raises(MeasureError):
        drivers.judge(value, 0.9)


# reading the ngspice output
def test_real_output_is_read():
    figures = drivers.parse(case("switch_tt.out"), cells=2)
    assert figures["crossing_rise"] == pytest.approx(1.112399)
    assert figures["crossing_fall"] == pytest.approx(1.132314)
    assert figures["dip_fall"] == pytest.approx(2.92475706e-02)
    assert drivers.judge(figures["crossing_rise"], figures["crossing_fall"]).passed


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"^cross_fall .*\n", "", text, flags=re.MULTILINE),
    lambda text: re.sub(r"^dip_rise_1 .*\n", "", text, flags=re.MULTILINE),
    lambda text: text.replace("1.112399e+00", "nan"),
    lambda text: text.replace("1.112399e+00", "1.11.2"),
    lambda text: text.replace("cross_rise          =  1.112399e+00", "cross_rise          ="),
    lambda text: text + "Error: measure  cross_rise  find(FIND) : out of interval\n",
    lambda text: text.replace("time_rise           =  1.197276e-09", "time_rise           =  4.5e-09"),
    lambda text: text + "cross_rise = 0.9\n",
    lambda text: "",
], ids=["missing crossing", "missing dip", "nan", "garbled number", "empty value", "ngspice error",
        "crossing of the other edge", "printed twice", "no output"])
def test_unusable_output_fails(edit):
    text = case("switch_tt.out")
    edited = edit(text)
    assert edited != text
    with pytest.raises(MeasureError):
        drivers.parse(edited, cells=2)


def test_failed_measurement_fails():
    with pytest.raises(MeasureError, match="error"):
        drivers.parse(case("switch_measure_failed.out"), cells=2)
