"""The dc bench's post script, on a real run of the deck and on made-up files.

tests/cases/dc_bench/dc_codes.txt is the file that the dc deck, written at a stride of 1 (all 961
pairs) by `python3 -m serac.rotator.decks --full-dc`, wrote in one signoff sim at tt on the
c-extracted core. The other cases are written here.
"""

import os

import pytest

from serac import params, resistance
from serac.measure import MeasureError
from serac.rotator import codes, dc_bench, decks, table

CASES = os.path.join(params.ROOT, "tests", "cases", "dc_bench")
HEADER = " V(ibias)          common_mode       code              code_set         "


def index_of(code_i, code_q):
    return code_i + codes.CODES * code_q


VALID = [index_of(code_i, code_q) for code_i, code_q in codes.PAIRS]


def write(folder, values, header=HEADER, order=None, read_back=None):
    """A file of the deck's form: VALUES maps a code index to its common mode, and READ_BACK a
    code index set to the one that its bit nodes give, where the two differ."""
    os.makedirs(folder, exist_ok=True)
    indices = order if order is not None else VALID
    read_back = read_back or {}
    with open(os.path.join(folder, decks.DC_FILE), "w") as handle:
        handle.write(header + "\n")
        for index in indices:
            handle.write(f" 3.9000000000e-01  {values[index]:.10e}  {float(read_back.get(index, index)):.10e}"
                         f"  {float(index):.10e} \n")
    return os.path.join(folder, decks.DC_FILE)


def flat(value=0.888):
    return {index: value for index in range(codes.CODES ** 2)}


def test_real_run(capsys):
    assert dc_bench.main(CASES) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cm_spread_mv"]) < 5.0
    assert 0.85 < float(printed["cm_min_v"]) <= float(printed["cm_max_v"]) < 0.92


def test_common_mode_against_the_loads_by_hand():
    # 32 unit tails of 63.0 uA (the tail array's figure at tt) split evenly between the two loads
    # of 310 Ohm (the loads' hand value): 1.2 V - 310 x 16 x 63.0 uA = 0.8875 V
    common_modes = dc_bench.read_codes(os.path.join(CASES, decks.DC_FILE))
    load = params.load("loads")["load"]
    r_load = resistance.load_by_hand(resistance.sheet_resistance(), resistance.head_resistance(), load["w"],
                                     load["l"], load["segments"])
    assert r_load == pytest.approx(310.0, abs=1.0)
    hand = 1.2 - r_load * 16 * 63.0e-6
    entry = common_modes[(0b10001, 0b11000)]
    assert entry == pytest.approx(hand, abs=2e-3)


def test_spread_just_past_five_millivolts(tmp_path):
    values = flat()
    values[index_of(3, 7)] += 0.0050001
    figures = dc_bench.spread(dc_bench.read_codes(write(tmp_path, values)))
    assert figures["cm_spread_mv"] == pytest.approx(5.0001, abs=1e-6)
    assert figures["cm_high_pair"] == (3, 7)


@pytest.mark.parametrize("high, low", [((3, 7), (20, 1)), ((20, 1), (3, 7))])
def test_unequal_ends_in_both_orders(tmp_path, high, low):
    values = flat()
    values[index_of(*high)] += 0.002
    values[index_of(*low)] -= 0.001
    figures = dc_bench.spread(dc_bench.read_codes(write(tmp_path, values)))
    assert figures["cm_spread_mv"] == pytest.approx(3.0, abs=1e-6)
    assert (figures["cm_high_pair"], figures["cm_low_pair"]) == (high, low)


@pytest.mark.parametrize("pair", [(16, 5), (9, 16)])
def test_the_refused_code_is_refused(tmp_path, pair):
    # code 16 (D[4:0] = 10000) gives -16 and is never used, so the deck never runs it
    with pytest.raises(MeasureError, match="refused code 16"):
        dc_bench.read_codes(write(tmp_path, flat(), order=VALID + [index_of(*pair)]))


BENCH = [index_of(code_i, code_q) for code_i, code_q in decks.dc_pairs()]


def test_the_bench_pairs_or_all_of_them(tmp_path):
    assert len(dc_bench.read_codes(write(tmp_path / "bench", flat(), order=BENCH))) == 343
    assert len(dc_bench.read_codes(write(tmp_path / "all", flat(), order=VALID))) == 961


@pytest.mark.parametrize("order", [VALID[:-1], BENCH[:-1], BENCH + [index_of(1, 1)]])
def test_one_code_missing_or_extra(tmp_path, capsys, order):
    assert index_of(1, 1) not in BENCH
    path = write(tmp_path, flat(), order=order)
    with pytest.raises(MeasureError, match="not the 343 of the dc bench"):
        dc_bench.read_codes(path)
    assert dc_bench.main(str(tmp_path)) == 1
    assert capsys.readouterr().out == ""


def test_the_bench_pairs():
    # every I and Q code, every table entry, and every two select bits in all four states
    pairs = decks.dc_pairs()
    assert len(set(pairs)) == len(pairs) == 343
    assert {code_i for code_i, _ in pairs} == {code_q for _, code_q in pairs} == set(codes.VALID_CODES)
    assert {(item.code_i, item.code_q) for item in table.read()} <= set(pairs)
    states = set()
    for code_i, code_q in pairs:
        digits = codes.bits(code_i) + codes.bits(code_q)
        states |= {(first, second, digits[first], digits[second]) for first in range(10) for second in range(10)}
    assert len(states) == 10 * 10 * 4 - 10 * 2
    assert decks.dc_pairs(1) == list(codes.PAIRS)


# two pairs that each read back as the other leave the record whole, so only the code set tells
@pytest.mark.parametrize("read_back", [{index_of(3, 7): index_of(20, 1), index_of(20, 1): index_of(3, 7)},
                                       {index_of(0, 0): index_of(1, 0)}])
def test_a_code_read_back_wrong(tmp_path, capsys, read_back):
    path = write(tmp_path, flat(), read_back=read_back)
    with pytest.raises(MeasureError, match="read back code .* where the deck set"):
        dc_bench.read_codes(path)
    assert dc_bench.main(str(tmp_path)) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.xfail(strict=True, reason="listed miss serac:miss:cm_spread_all_pairs")
def test_the_sign_off_bench_holds_every_pair():
    # the specification's row is the spread over all 961 valid pairs at every corner
    with open(os.path.join(params.ROOT, "benches", "dc.sp")) as handle:
        committed = handle.read()
    assert committed == decks.dc_deck()
    assert sorted(decks.dc_pairs()) == sorted(codes.PAIRS)


def test_one_code_twice(tmp_path, capsys):
    order = list(VALID)
    order[5] = order[4]
    with pytest.raises(MeasureError, match="appears twice"):
        dc_bench.read_codes(write(tmp_path, flat(), order=order))
    assert dc_bench.main(str(tmp_path)) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("garble, message", [
    (lambda line: line.replace("e-01", "q-01", 1), "not a number"),
    (lambda line: " ".join(line.split()[:3]), "3 fields"),
    (lambda line: line.replace(line.split()[2], "3.5000000000e+00", 1), "not a code"),
    (lambda line: line.replace(line.split()[1], "inf", 1), "not finite"),
])
def test_one_line_garbled(tmp_path, capsys, garble, message):
    path = write(tmp_path, flat())
    with open(path) as handle:
        lines = handle.read().splitlines()
    lines[9] = garble(lines[9])
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        dc_bench.read_codes(path)
    assert dc_bench.main(str(tmp_path)) == 1
    assert capsys.readouterr().out == ""


def test_wrong_columns_and_missing_file(tmp_path, monkeypatch):
    with pytest.raises(MeasureError, match="columns"):
        dc_bench.read_codes(write(tmp_path, flat(), header=" V(ibias) code common_mode code_set"))
    with pytest.raises(MeasureError, match="columns"):
        dc_bench.read_codes(write(tmp_path, flat(), header=" V(ibias) common_mode code"))
    with pytest.raises(MeasureError, match="cannot read"):
        dc_bench.read_codes(os.path.join(tmp_path, "absent.txt"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dc_bench.main() == 2
