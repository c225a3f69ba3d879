"""The dc bench's sweep and post script, on a real run of the deck and on made-up files.

tests/cases/dc_bench/dc_codes.txt is the file that benches/dc.sp wrote in one signoff sim at tt on
the c-extracted core. The other cases are written here.
"""

import os

import pytest

from serac import bench, params, resistance
from serac.measure import MeasureError
from serac.rotator import codes, dc_bench, decks, table

CASES = os.path.join(params.ROOT, "tests", "cases", "dc_bench")
HEADER = " v-sweep          common_mode       differential      code             "
POSITIONS = range(decks.SWEEP_POINTS)
POSITION = {decks.sweep_code(position): position for position in POSITIONS}


def write(folder, common_modes=None, read_back=None, change=None):
    """A record of the deck's form over the whole sweep. COMMON_MODES maps a pair to its common
    mode (0.888 V otherwise), READ_BACK a position to the code its bit nodes give, and CHANGE
    edits the list of lines before it is written."""
    common_modes = common_modes or {}
    read_back = read_back or {}
    lines = [HEADER]
    for step in decks.sweep_steps():
        position = int(step + 0.5)
        code_i, code_q = decks.sweep_code(position)
        code = read_back.get(position, code_i + codes.CODES * code_q) if step == position else code_i + codes.CODES * code_q
        value = common_modes.get((code_i, code_q), 0.888)
        lines.append(f" {step:.10e}  {value:.10e}  {1e-3:.10e}  {float(code):.10e} ")
    if change:
        lines = change(lines)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, decks.DC_FILE), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return os.path.join(folder, decks.DC_FILE)


def figures(path):
    return dc_bench.spread({pair: values[0] for pair, values in dc_bench.read_sweep(path).items()})


def refused(tmp_path, capsys, message, **record):
    path = write(tmp_path, **record)
    with pytest.raises(MeasureError, match=message):
        dc_bench.read_sweep(path)
    assert dc_bench.main(str(tmp_path)) == 1
    assert capsys.readouterr().out == ""


# the real run

def test_real_run(capsys):
    assert dc_bench.main(CASES) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cm_spread_mv"]) < 5.0
    assert 0.85 < float(printed["cm_min_v"]) <= float(printed["cm_max_v"]) < 0.92


def test_common_mode_against_the_loads_by_hand():
    # 32 unit tails of 63.0 uA (the tail array's figure at tt) split evenly between the two loads
    # of 310 Ohm (the loads' hand value): 1.2 V - 310 x 16 x 63.0 uA = 0.8875 V
    sweep = dc_bench.read_sweep(os.path.join(CASES, decks.DC_FILE))
    load = params.load("loads")["load"]
    r_load = resistance.load_by_hand(resistance.sheet_resistance(), resistance.head_resistance(), load["w"],
                                     load["l"], load["segments"])
    assert r_load == pytest.approx(310.0, abs=1.0)
    hand = 1.2 - r_load * 16 * 63.0e-6
    assert sweep[(0b10001, 0b11000)][0] == pytest.approx(hand, abs=2e-3)


# the spread and its ends

def test_spread_just_past_five_millivolts(tmp_path):
    result = figures(write(tmp_path, common_modes={(3, 7): 0.888 + 0.0050001}))
    assert result["cm_spread_mv"] == pytest.approx(5.0001, abs=1e-6)
    assert result["cm_high_pair"] == (3, 7)


@pytest.mark.parametrize("high, low", [((3, 7), (20, 1)), ((20, 1), (3, 7))])
def test_unequal_ends_in_both_orders(tmp_path, high, low):
    result = figures(write(tmp_path, common_modes={high: 0.890, low: 0.887}))
    assert result["cm_spread_mv"] == pytest.approx(3.0, abs=1e-6)
    assert (result["cm_high_pair"], result["cm_low_pair"]) == (high, low)


def test_the_refused_code_is_swept_but_not_judged(tmp_path):
    # code 16 (D[4:0] = 10000) gives -16 and is never used, so the spread leaves it out
    path = write(tmp_path, common_modes={(16, 5): 0.9, (9, 16): 0.8})
    sweep = dc_bench.read_sweep(path)
    assert set(sweep) == set(codes.PAIRS)
    assert figures(path)["cm_spread_mv"] == pytest.approx(0.0, abs=1e-9)


def test_the_spread_wants_every_valid_pair():
    common_modes = {pair: 0.888 for pair in codes.PAIRS}
    del common_modes[(3, 7)]
    with pytest.raises(MeasureError, match="960 pairs, not all 961"):
        dc_bench.spread(common_modes)


# records that are refused

def test_a_point_missing(tmp_path, capsys):
    refused(tmp_path, capsys, "2043 points, expected 2044", change=lambda lines: lines[:101] + lines[102:])


def test_a_point_twice(tmp_path, capsys):
    # the count is right, but one index comes twice and the next is gone
    refused(tmp_path, capsys, "row 102: index 50, expected 50.5",
            change=lambda lines: lines[:102] + [lines[101]] + lines[103:])


@pytest.mark.parametrize("position, code", [(7, 0), (500, 3 + 32 * 7), (1023, 1)])
def test_a_code_read_back_wrong(tmp_path, capsys, position, code):
    refused(tmp_path, capsys, f"read back code {code}, where the sweep sets", read_back={position: code})


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.replace("e-01", "q-01", 1), "not a number"),
    (lambda line: " ".join(line.split()[:3]), "3 fields"),
    (lambda line: line.replace(line.split()[3], "3.5000000000e+00", 1), "not a code"),
    (lambda line: line.replace(line.split()[1], "inf", 1), "not finite"),
])
def test_one_line_garbled(tmp_path, capsys, garble, message):
    def change(lines):
        lines[9] = garble(lines[9])
        return lines
    refused(tmp_path, capsys, message, change=change)


def test_wrong_columns_and_missing_file(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="columns"):
        dc_bench.read_sweep(write(tmp_path, change=lambda lines: [" v-sweep common_mode code differential"] + lines[1:]))
    with pytest.raises(MeasureError, match="columns"):
        dc_bench.read_sweep(write(tmp_path, change=lambda lines: [" v-sweep common_mode code"] + lines[1:]))
    with pytest.raises(MeasureError, match="cannot read"):
        dc_bench.read_sweep(os.path.join(tmp_path, "absent.txt"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dc_bench.main() == 2


# the sweep

def test_the_sweeps_of_the_bench():
    assert decks.segments() == [(0, 255), (256, 511), (512, 767), (768, 1023)]
    assert decks.segments(198, 325) == [(198, 255), (256, 325)]
    assert decks.segments(5, 5) == [(5, 5)]
    assert decks.sweep_steps(254, 257) == [254, 254.5, 255, 256, 256.5, 257]
    for first, last in ((-1, 3), (3, 1024), (7, 6)):
        with pytest.raises(ValueError, match="sweep from"):
            decks.segments(first, last)


def test_the_sweep_visits_every_pair_once_a_bit_at_a_time():
    assert len(POSITION) == codes.CODES ** 2
    assert set(codes.PAIRS) < set(POSITION)
    changes = {}
    for position in POSITIONS[:-1]:
        (first_i, first_q), (second_i, second_q) = decks.sweep_code(position), decks.sweep_code(position + 1)
        changed = (first_i ^ second_i) | (first_q ^ second_q) << codes.BITS
        assert bin(changed).count("1") == 1
        changes[changed] = changes.get(changed, 0) + 1
    # the weight-8 bits, whose pair sources get no helper, change only where a sweep of its own starts
    weight_8 = [position for position in POSITIONS[1:]
                if (decks.sweep_code(position)[0] ^ decks.sweep_code(position - 1)[0]) & 8
                or (decks.sweep_code(position)[1] ^ decks.sweep_code(position - 1)[1]) & 8]
    assert weight_8 == [start for start, _ in decks.segments()[1:]]
    assert changes[1 << 3] + changes[1 << (codes.BITS + 3)] == 3
    assert changes[1 << 4] + changes[1 << (codes.BITS + 4)] == 12
    assert {(item.code_i, item.code_q) for item in table.read()} <= set(POSITION)


@pytest.mark.parametrize("position", [-1, 1024, 2.0, True])
def test_a_position_outside_the_sweep_is_refused(position):
    with pytest.raises(ValueError, match="sweep position"):
        decks.sweep_code(position)


def test_every_helper_names_a_net_of_the_extracted_core():
    # a helper on a net that the extraction does not hold would make a node of its own
    path = os.path.join(params.ROOT, "build", "extracted", "rotator_core.spice")
    if not os.path.isfile(path):
        pytest.fail(f"{path} is missing: run `make extracted` first")
    _, _, instances = bench.read_subcircuit(path)
    nets = {node.lower() for _, nodes, _ in instances for node in nodes}
    named = {node for _, node, _ in decks.RAILS} | {node for cell in decks.HELPED_CELLS for node in cell[1:]}
    assert named <= nets, sorted(named - nets)
