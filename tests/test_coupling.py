"""Differential coupling of extracted selector netlists: reading, the figure, the budget and the command line."""

import os
import re

import pytest

from serac import build, coupling, measure

CASES = os.path.join(os.path.dirname(__file__), "cases", "coupling")
CELLS = build.cells_of("selector")
PORTS = "TAIL S SB INP INN OUTP OUTN VSS"

# C_diff (1.30829 + 1.28428 - 1.3 - 1.28) / 2 = 0.006285 fF
WITHIN = ("INP OUTP 1.30829f", "INN OUTN 1.28428f", "INP OUTN 1.3f", "INN OUTP 1.28f")
# C_diff (1.30829 + 1.28428 - 0.07996 - 0.16589) / 2 = 1.17336 fF, as selector_w1 today
OVER = ("INP OUTP 1.30829f", "INN OUTN 1.28428f", "INP OUTN 7.996e-17", "INN OUTP 1.6589e-16")

# pytest.approx passes anything within 1e-12 by default, which is every femtofarad figure, so
# each comparison below sets abs=0.


def cell(name="cell", capacitors=(), ports=PORTS):
    lines = [f"* {name}, extracted by Magic", f".subckt {name} {ports}"]
    lines += [f"Cw{index} {line}" for index, line in enumerate(capacitors)]
    return "\n".join(lines + [f".ends {name}", ""])


def figure(*capacitors):
    return coupling.differential_coupling(coupling.read_netlist(cell(capacitors=capacitors)))[0]


CORE_PORTS = "IP IN QP QN IBIAS OUTP OUTN VDD VSS"


def core(capacitors=(), resistors=(), ports=CORE_PORTS):
    """A core netlist in the form of an "rc" extraction: nets split into nodes by Rw resistors."""
    lines = [f"* {coupling.CORE}, extracted by Magic", f".subckt {coupling.CORE} {ports}"]
    lines += [f"Rw{index} {line}" for index, line in enumerate(resistors)]
    lines += [f"Cw{index} {line}" for index, line in enumerate(capacitors)]
    return "\n".join(lines + [f".ends {coupling.CORE}", ""])


# each net split as Magic splits it, so that every capacitor lands on an inner node
SPLIT = ("IP IP_n0 0.2", "IP_n0 IP_n1 1.5", "IN IN_n0 0.2", "OUTP OUTP_n0 0.3", "OUTP_n0 OUTP_n1 2.0",
         "OUTN OUTN_n0 0.3", "QP QP_n0 0.2", "QN QN_n0 0.2")
# axis I: (1.0 + 0.4 + 0.2 - 0.3 - 0.1) / 2 = 0.6 fF; axis Q: (0.5 - 0.7) / 2 = -0.1 fF
CORE_WITHIN = ("IP_n1 OUTP_n1 1.0f", "IP OUTP_n0 0.4f", "IN_n0 OUTN_n0 0.2f", "IP_n0 OUTN 0.3f", "IN OUTP_n1 0.1f",
               "QP_n0 OUTP 0.5f", "QP OUTN_n0 0.7f")


# reading

def test_hand_case():
    netlist = coupling.read_netlist_file(os.path.join(CASES, "hand_case.spice"))
    assert netlist.name == "hand_case"
    assert netlist.ports == ("TAIL", "S", "SB", "INP", "INN", "OUTP", "OUTN", "VSS")
    assert netlist.nets == {"TAIL", "S", "SB", "INP", "INN", "OUTP", "OUTN", "VSS", "ca", "cb", "net_0_47", "0"}

    # hand calculation from the file
    #   C(INP,OUTP) = 1.0 + 0.3 = 1.3 fF   (C0 and Cw1, written in both node orders)
    #   C(INN,OUTN) = 1.2 fF
    #   C(INP,OUTN) = 0.05 x 2 = 0.1 fF    (m=2)
    #   C(INN,OUTP) = 200 aF = 0.2 fF      (continued onto a '+' line)
    #   C_diff = (1.3 + 1.2 - 0.1 - 0.2) / 2 = 2.2 / 2 = 1.1 fF
    c_diff, sums = coupling.differential_coupling(netlist)
    assert sums == pytest.approx({("INP", "OUTP"): 1.3e-15, ("INN", "OUTN"): 1.2e-15,
                                  ("INP", "OUTN"): 0.1e-15, ("INN", "OUTP"): 0.2e-15}, rel=1e-12, abs=0)
    assert c_diff == pytest.approx(1.1e-15, rel=1e-12, abs=0)
    assert netlist.capacitance("OUTP", "OUTN") == pytest.approx(1.73434e-15, rel=1e-12, abs=0)


def test_both_node_orders_and_pairs_summed():
    netlist = coupling.read_netlist(cell(capacitors=("INP OUTP 1f", "OUTP INP 0.5f", "OUTP INP 0.25f")))
    assert netlist.capacitance("INP", "OUTP") == pytest.approx(1.75e-15, rel=1e-12, abs=0)
    assert netlist.capacitance("OUTP", "INP") == netlist.capacitance("INP", "OUTP")


@pytest.mark.parametrize("text, value", [
    ("1.2f", 1.2e-15), ("1.2fF", 1.2e-15), ("1.2F", 1.2e-15), ("0.3pF", 0.3e-12), ("200a", 2e-16),
    ("1.76792e-15", 1.76792e-15), (".5f", 0.5e-15), ("3meg", 3e6), ("2mil", 50.8e-6), ("1k", 1e3),
])
def test_spice_values(text, value):
    assert float(coupling.parse_value(text)) == pytest.approx(value, rel=1e-12, abs=0)


def test_upper_case_keywords_and_outside_lines():
    text = ".option scale=1e-6\n" + cell(capacitors=("INP OUTP 1f",)).upper() + ".end\n"
    assert coupling.read_netlist(text).name == "CELL"


# the figure and its sign

def test_direct_larger_than_crossed():
    assert figure("INP OUTP 1.0f", "INN OUTN 0.8f", "INP OUTN 0.3f", "INN OUTP 0.1f") \
        == pytest.approx(0.7e-15, rel=1e-12, abs=0)


def test_crossed_larger_than_direct():
    assert figure("INP OUTP 0.3f", "INN OUTN 0.1f", "INP OUTN 1.0f", "INN OUTP 0.8f") \
        == pytest.approx(-0.7e-15, rel=1e-12, abs=0)


def test_net_without_capacitor_is_zero():
    assert figure("INP OUTP 0.2f") == pytest.approx(0.1e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("net", ["INP", "INN", "OUTP", "OUTN"])
def test_missing_net_fails(net):
    ports = PORTS.replace(f" {net} ", " ")
    with pytest.raises(coupling.CouplingError, match=f"no net {net}"):
        coupling.differential_coupling(coupling.read_netlist(cell(ports=ports)))


# the budget

@pytest.mark.parametrize("capacitors, passed", [
    (("INP OUTP 0.4f",), True),
    (("INP OUTP 0.3f", "INN OUTN 0.25f", "INP OUTN 0.1f", "INN OUTP 0.05f"), True),
    # summed as binary floats this one comes to 0.2000000000000002 fF
    (("INP OUTP 0.01f", "INN OUTN 0.42f", "INP OUTN 0.01f", "INN OUTP 0.02f"), True),
    (("INP OUTP 0.4002f",), False),
    (("INP OUTN 0.4f",), True),
    (("INP OUTN 0.4002f",), False),
])
def test_budget_edge(capacitors, passed):
    assert coupling.judge_coupling(figure(*capacitors)).passed is passed


def test_budget_must_be_positive():
    with pytest.raises(measure.MeasureError):
        coupling.judge_coupling(0.1e-15, budget=0.0)


# bad input

@pytest.mark.parametrize("line, reason", [
    ("Cw9 INP OUTP", "no value"),
    ("Cw9 INP OUTP abc", "'abc'"),
    ("Cw9 INP", "two nodes and a value"),
    ("Cw9", "two nodes and a value"),
    ("Cw9 INP OUTP -0.1f", "negative"),
    ("Cw9 INP OUTP 1e400", "not finite"),
    ("Cw9 INP OUTP nan", "'nan'"),
    ("Cw9 INP OUTP 1e-15F", "'1e-15F'"),
    ("Cw9 INP OUTP {cpar}", "'{cpar}'"),
    ("Cw9 INP OUTP 1f tc1=0.01", "tc1"),
    ("Cw9 INP OUTP cmodel l=1u w=1u", "'cmodel'"),
    ("Cw9 INP OUTP 1f c=1f", "value twice"),
    ("Cw9 INP OUTP 1f m=-2", "m = '-2'"),
    ("Cw9 INP OUTP m=2", "no value"),
    ("Q1 OUTP INP TAIL npn", "Q1 is of a kind"),
    (".param cpar=1f", ".param"),
    ("Cw9 inp OUTP 1f", "also written INP"),
])
def test_unreadable_line_fails(line, reason):
    text = cell(capacitors=("INP OUTP 1f",)).replace(".ends", f"{line}\n.ends")
    with pytest.raises(coupling.CouplingError, match=re.escape(reason)):
        coupling.read_netlist(text)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("* only a comment\n", "no .subckt"),
    (cell(capacitors=("INP OUTP 1f",)).replace(".ends cell\n", ""), "no .ends"),
    (cell(name="first") + cell(name="second"), "second .subckt"),
    (cell().replace(".ends cell", ".subckt inner A B\n.ends inner\n.ends cell"), "second .subckt"),
    (cell().replace(".ends cell", ".ends other"), "closes .subckt cell"),
    ("Cw0 INP OUTP 1f\n" + cell(), "outside the subcircuit"),
    ("+ INP OUTP 1f\n" + cell(), "continuation"),
    (".include other.spice\n" + cell(), ".include"),
])
def test_unreadable_netlist_fails(text, reason):
    with pytest.raises(coupling.CouplingError, match=re.escape(reason)):
        coupling.read_netlist(text)


# nets split by wiring resistance

def test_split_nets_joined():
    netlist = coupling.joined(coupling.read_netlist(core(CORE_WITHIN, SPLIT)))
    assert netlist.nets == {"IP", "IN", "QP", "QN", "IBIAS", "OUTP", "OUTN", "VDD", "VSS"}
    c_i, sums = coupling.differential_coupling(netlist, ("IP", "IN"))
    assert sums == pytest.approx({("IP", "OUTP"): 1.4e-15, ("IN", "OUTN"): 0.2e-15, ("IP", "OUTN"): 0.3e-15,
                                  ("IN", "OUTP"): 0.1e-15}, rel=1e-12, abs=0)
    assert c_i == pytest.approx(0.6e-15, rel=1e-12, abs=0)
    assert coupling.differential_coupling(netlist, ("QP", "QN"))[0] == pytest.approx(-0.1e-15, rel=1e-12, abs=0)


def test_split_nets_unjoined_miss_their_nodes():
    netlist = coupling.read_netlist(core(CORE_WITHIN, SPLIT))
    assert coupling.differential_coupling(netlist, ("IP", "IN"))[0] == pytest.approx(0.0, abs=1e-30)


def test_inner_net_keeps_its_first_node():
    netlist = coupling.joined(coupling.read_netlist(core(("x_a OUTP 1f",), ("x_a x_b 1",))))
    assert "x_a" in netlist.nets and "x_b" not in netlist.nets
    assert netlist.capacitance("x_a", "OUTP") == pytest.approx(1e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("resistors", [("OUTP OUTN 0.5",), ("OUTP n1 0.5", "n1 OUTN 0.5"), ("n1 OUTN 1", "OUTP n1 1")])
def test_ports_joined_by_resistance_fail(resistors):
    with pytest.raises(coupling.CouplingError, match="OUTN and OUTP are one net"):
        coupling.joined(coupling.read_netlist(core(CORE_WITHIN, SPLIT + resistors)))


@pytest.mark.parametrize("line, reason", [("Rw9 OUTP", "too few nodes"), ("Rw9", "too few nodes")])
def test_unreadable_resistor_fails(line, reason):
    with pytest.raises(coupling.CouplingError, match=reason):
        coupling.read_netlist(core(CORE_WITHIN, SPLIT + (line[4:],)).replace("Rw8 " + line[4:], line))


@pytest.mark.parametrize("capacitors, passed", [
    (("IP OUTP 3.0f",), True),
    (("IP OUTP 3.0002f",), False),
    (("IP OUTN 3.0f",), True),
    (("IP OUTN 3.0002f",), False),
])
def test_core_budget_edge(capacitors, passed):
    netlist = coupling.joined(coupling.read_netlist(core(capacitors)))
    c_diff = coupling.differential_coupling(netlist, ("IP", "IN"))[0]
    assert coupling.judge_coupling(c_diff, coupling.CORE_BUDGET).passed is passed


# command line

def write_cells(folder, over=(), leave_out=(), core_capacitors=CORE_WITHIN):
    folder.mkdir()
    for name in CELLS:
        if name not in leave_out:
            (folder / f"{name}.spice").write_text(cell(name, OVER if name in over else WITHIN))
    if coupling.CORE not in leave_out:
        (folder / f"{coupling.CORE}.spice").write_text(core(core_capacitors, SPLIT))
    return folder


def run(tmp_path, folder, *rows):
    pending = tmp_path / "pending"
    pending.write_text("\n".join(["# open items", "", "serac:miss:*    our own listed misses", *rows, ""]))
    return coupling.main(["--netlists", str(folder), "--pending", str(pending)])


def test_cli_good_cells_pass(tmp_path, capsys):
    assert run(tmp_path, write_cells(tmp_path / "extracted")) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line for line in lines if line.endswith("pass")]
    assert [line.split()[0] for line in rows] == CELLS + ["rotator_core_I", "rotator_core_Q"]
    assert len(lines) == len(rows) + 2
    assert "0.6000   pass" in rows[-2] and "-0.1000   pass" in rows[-1]


def test_cli_missing_core_fails(tmp_path, capsys):
    assert run(tmp_path, write_cells(tmp_path / "extracted", leave_out=[coupling.CORE])) == 1
    assert f"{coupling.CORE}.spice" in capsys.readouterr().err


def test_cli_core_over_budget_fails(tmp_path, capsys):
    # axis Q: (0.5 + 3.5 - 0.7) / 2 = 1.65 fF, over 1.5 fF; axis I stays within
    folder = write_cells(tmp_path / "extracted", core_capacitors=CORE_WITHIN + ("QP_n0 OUTP 3.5f",))
    assert run(tmp_path, folder) == 1
    out = capsys.readouterr().out
    assert "rotator_core_Q" in out and "1.6500   over budget" in out


def test_cli_core_listed_miss_passes(tmp_path, capsys):
    folder = write_cells(tmp_path / "extracted", core_capacitors=CORE_WITHIN + ("QP_n0 OUTP 3.5f",))
    assert run(tmp_path, folder, "serac:miss:coupling_rotator_core_Q  a shield left out") == 0
    assert "over budget, listed miss" in capsys.readouterr().out


def test_cli_missing_netlist_fails(tmp_path, capsys):
    assert run(tmp_path, write_cells(tmp_path / "extracted", leave_out=[CELLS[-1]])) == 1
    assert f"{CELLS[-1]}.spice" in capsys.readouterr().err


def test_cli_unreadable_netlist_fails(tmp_path, capsys):
    folder = write_cells(tmp_path / "extracted")
    (folder / f"{CELLS[0]}.spice").write_text(cell(CELLS[0], WITHIN + ("INP OUTP abc",)))
    assert run(tmp_path, folder) == 1
    assert "abc" in capsys.readouterr().err


def test_cli_wrong_subcircuit_fails(tmp_path):
    folder = write_cells(tmp_path / "extracted")
    (folder / f"{CELLS[0]}.spice").write_text(cell(CELLS[1], WITHIN))
    assert run(tmp_path, folder) == 1


def test_cli_over_budget_fails(tmp_path, capsys):
    assert run(tmp_path, write_cells(tmp_path / "extracted", over=[CELLS[0]])) == 1
    assert "1.1734   over budget" in capsys.readouterr().out


def test_cli_listed_miss_passes(tmp_path, capsys):
    folder = write_cells(tmp_path / "extracted", over=[CELLS[0]])
    assert run(tmp_path, folder, f"serac:miss:coupling_{CELLS[0]}  drain straps too close to the gates") == 0
    assert "over budget, listed miss" in capsys.readouterr().out


def test_cli_stale_miss_fails(tmp_path, capsys):
    folder = write_cells(tmp_path / "extracted")
    assert run(tmp_path, folder, f"serac:miss:coupling_{CELLS[0]}  drain straps too close to the gates") == 1
    assert "stale" in capsys.readouterr().out


def test_cli_row_of_unknown_cell_fails(tmp_path, capsys):
    assert run(tmp_path, write_cells(tmp_path / "extracted"), "serac:miss:coupling_selector_w8  no such cell") == 1
    assert "selector_w8" in capsys.readouterr().err


def test_cli_miss_row_without_reason_fails(tmp_path):
    assert run(tmp_path, write_cells(tmp_path / "extracted", over=[CELLS[0]]), f"serac:miss:coupling_{CELLS[0]}") == 1


def test_cli_other_key_does_not_excuse(tmp_path):
    # the wildcard row serac:miss:* is in every pending file written here
    folder = write_cells(tmp_path / "extracted", over=[CELLS[0]])
    assert run(tmp_path, folder, f"serac:miss:{CELLS[0]}  a row of another check") == 1


def test_cli_missing_pending_fails(tmp_path, capsys):
    folder = write_cells(tmp_path / "extracted")
    assert coupling.main(["--netlists", str(folder), "--pending", str(tmp_path / "none")]) == 1
    assert "pending" in capsys.readouterr().err


# the figure from two .ac gains, and its agreement with the netlist figure

def test_gains_hand_case():
    # half-sum (-0.1 + 0.01j + 0.1 + 0j) / 2 = 0.005j, over omega R_L = 2 pi 2 GHz 400 Ohm
    # = 5.0265e12 Ohm/s, gives 0.9947 fF
    value = coupling.coupling_from_gains(complex(-0.1, 0.01), complex(0.1, 0.0), 2e9, 400.0)
    assert value == pytest.approx(0.9947e-15, rel=1e-4, abs=0)
    assert coupling.coupling_from_gains(complex(0.1, 0.0), complex(-0.1, 0.01), 2e9, 400.0) == value


def test_gains_negative_sense():
    assert coupling.coupling_from_gains(complex(-0.1, -0.01), complex(0.1, 0.0), 2e9, 400.0) < 0


@pytest.mark.parametrize("gains", [(0.1, complex(0.1, 0)), (complex(float("nan"), 0), complex(0.1, 0))])
def test_gains_garbled_raise(gains):
    with pytest.raises(measure.MeasureError):
        coupling.coupling_from_gains(*gains, 2e9, 400.0)


@pytest.mark.parametrize("frequency, load", [(0.0, 400.0), (2e9, -400.0)])
def test_gains_bad_conditions_raise(frequency, load):
    with pytest.raises(measure.MeasureError):
        coupling.coupling_from_gains(complex(-0.1, 0.01), complex(0.1, 0), frequency, load)


@pytest.mark.parametrize("c_ac, passed", [(1.19e-15, True), (1.2001e-15, False), (0.81e-15, True),
                                          (0.7999e-15, False), (-1.0e-15, False)])
def test_agreement_limit(c_ac, passed):
    assert coupling.judge_agreement(c_ac, 1.0e-15).passed is passed


def test_agreement_negative_figures():
    assert coupling.judge_agreement(-1.1e-15, -1.0e-15).passed
    assert not coupling.judge_agreement(-1.3e-15, -1.0e-15).passed


def test_agreement_zero_netlist_figure_raises():
    with pytest.raises(measure.MeasureError):
        coupling.judge_agreement(1e-15, 0.0)
