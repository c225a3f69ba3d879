"""The comparator benches' own arithmetic: the flattened cell and the capacitance from a transient."""

import math
import os

import numpy
import pytest

from serac import build
from serac.comparator import benches
from serac.measure import MeasureError

FREQUENCY = 2e9
PEAK = 1e-3


def quadrature_current(capacitance, times, offset=2e-6, drift=1e-3, in_phase=3e-7):
    """The current into a capacitance driven by PEAK sin(2 pi f t), with an offset, a linear drift
    and an in-phase part that the fit must leave out."""
    omega = 2 * math.pi * FREQUENCY
    return (capacitance * omega * PEAK * numpy.cos(omega * times) + in_phase * numpy.sin(omega * times)
            + offset + drift * (times - 1e-9))


@pytest.mark.parametrize("capacitance", [11.5e-15, 23e-15])
def test_transient_capacitance_of_a_known_capacitor(capacitance):
    times = numpy.sort(numpy.random.default_rng(3).uniform(0, 3e-9, 3000))
    found = benches.transient_capacitance(times, quadrature_current(capacitance, times), FREQUENCY, PEAK)
    assert found == pytest.approx(capacitance, rel=1e-3)


def test_transient_capacitance_refuses_a_swapped_sign():
    times = numpy.linspace(0, 3e-9, 3000)
    with pytest.raises(MeasureError):
        benches.transient_capacitance(times, -quadrature_current(11.5e-15, times), FREQUENCY, PEAK)


def test_transient_capacitance_refuses_too_few_or_garbled_samples():
    times = numpy.linspace(0, 3e-9, 3000)
    current = quadrature_current(11.5e-15, times)
    with pytest.raises(MeasureError):
        benches.transient_capacitance(times[:1000], current[:1000], FREQUENCY, PEAK)
    current[2000] = math.nan
    with pytest.raises(MeasureError):
        benches.transient_capacitance(times, current, FREQUENCY, PEAK)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return build.render_netlist("cml2cmos", "cml2cmos", str(tmp_path_factory.mktemp("netlist")))


def test_the_flattened_cell_keeps_every_instance(netlist):
    text = open(netlist).read()
    inner = benches.body(netlist).splitlines()
    assert not any(line.lower().startswith((".subckt", ".ends")) for line in inner)
    assert sum(line.startswith("X") for line in inner) == sum(line.startswith("X") for line in text.splitlines())


def test_the_opened_loop_moves_one_resistor_end(netlist):
    closed = benches.body(netlist).splitlines()
    opened = benches.body(netlist, open_sense=True).splitlines()
    changed = [(before, after) for before, after in zip(closed, opened) if before != after]
    assert len(changed) == 1
    assert changed[0][0].split()[:3] == ["XRS1P", "LO", "SENP"]
    assert changed[0][1].split()[:3] == ["XRS1P", "LOS", "SENP"]


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".ends", ""),
    lambda text: text + ".subckt other A B\n.ends\n",
    lambda text: text.replace("INP INN LO LOB IREF VDD VSS", "INN INP LO LOB IREF VDD VSS", 1),
    lambda text: text.replace("XRS1P LO SENP", "XRS1P LOB SENP"),
])
def test_a_garbled_netlist_is_refused(netlist, tmp_path, edit):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(edit(open(netlist).read()))
    with pytest.raises(MeasureError):
        benches.body(str(garbled), open_sense=True)


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        benches.body(str(tmp_path / "missing.spice"))


# the extracted netlist

def test_a_missing_extracted_netlist_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "EXTRACTED", str(tmp_path / "nokit" / "cml2cmos.spice"))
    with pytest.raises(MeasureError, match="make extracted"):
        benches.netlists(str(tmp_path / "run"), extracted=True)


def test_the_extracted_netlist_is_copied_beside_the_deck(tmp_path, monkeypatch):
    source = tmp_path / "cml2cmos.spice"
    source.write_text(".subckt cml2cmos INP INN LO LOB IREF VDD VSS\n.ends\n")
    monkeypatch.setattr(benches, "EXTRACTED", str(source))
    netlist, loads = benches.netlists(str(tmp_path / "run"), extracted=True)
    assert netlist == str(tmp_path / "run" / "cml2cmos_extracted.spice")
    assert open(netlist).read() == source.read_text()
    assert os.path.basename(loads) == "loads.spice"


def test_only_the_extracted_decks_use_klu(tmp_path, monkeypatch):
    source = tmp_path / "cml2cmos.spice"
    source.write_text(".subckt cml2cmos INP INN LO LOB IREF VDD VSS\n.ends\n")
    monkeypatch.setattr(benches, "EXTRACTED", str(source))
    drawn = benches._render("cml2cmos_input.sp.j2", str(tmp_path / "drawn"), benches.TT, True, input_cm=0.9,
                            tran_peak=1e-3)
    schematic = benches._render("cml2cmos_input.sp.j2", str(tmp_path / "schematic"), benches.TT, input_cm=0.9,
                                tran_peak=1e-3)
    assert open(drawn).read().count(".options klu") == 1
    assert ".options klu" not in open(schematic).read()
