"""Selection of the table codes, the committed code table and the quantisation study."""

import math
import os

import numpy
import pytest

from serac.rotator import codes, model, phase, selection, study, table

POINTS = model.constellation()


def gains(chosen):
    return [tuple(codes.axis_gain(code) for code in codes.PAIRS[index]) for index in chosen.indices]


# selection

def test_table_of_the_ideal_model():
    chosen = selection.select(POINTS, 1.5)
    assert chosen.top == pytest.approx(math.hypot(15, 3))
    assert chosen.worst == pytest.approx(math.degrees(math.atan2(5, 12)) - 22.5)
    # entries 1 and 2: +14 at 0 degrees, then 15 + 3j
    assert gains(chosen)[:2] == [(-14, 0), (-15, 3)]


def test_scaled_constellation_gives_the_same_table():
    chosen = selection.select(POINTS, 1.5)
    assert selection.select(POINTS * 0.37, 1.5).indices == chosen.indices
    assert selection.select(POINTS * 2.5e3, 1.5).indices == chosen.indices
    # a rotation too, with the targets turned by the same angle
    rotated = POINTS * 0.37 * numpy.exp(1j * math.radians(30))
    assert selection.select(rotated, 1.5, offset=30.0).indices == chosen.indices


def test_swapped_i_and_q_give_another_table():
    swapped = numpy.array([codes.phasor(codes.axis_gain(code_q), codes.axis_gain(code_i))
                           for code_i, code_q in codes.PAIRS])
    chosen = selection.select(POINTS, 1.5)
    other = selection.select(swapped, 1.5)
    assert other.indices != chosen.indices
    # entry 2, 15 + 3j, now needs -g_Q = 15 and g_I = 3
    assert gains(other)[1] == (3, -15)


def test_target_without_candidate_fails():
    # every point within half a step of 90 degrees removed
    kept = numpy.abs(phase.wrap(numpy.degrees(numpy.angle(POINTS)) - 90.0)) > 5.625
    with pytest.raises(selection.SelectionError, match="every one of the 32 targets"):
        selection.select(POINTS[kept], 1.5)
    with pytest.raises(selection.SelectionError, match="targets at 90 deg"):
        selection.select(POINTS[kept], 1.5, top=15.0)


def test_a_window_too_narrow_fails():
    with pytest.raises(selection.SelectionError):
        selection.select(POINTS, 0.25, top=15.0)


def test_best_window_is_not_the_highest():
    # two rings of 8 points: the outer one 3 degrees off its targets, the inner one on them
    targets = numpy.exp(1j * numpy.radians(45.0 * numpy.arange(8)))
    points = numpy.concatenate([10 * targets * numpy.exp(1j * math.radians(3)), 5 * targets])
    chosen = selection.select(points, 1.0, count=8)
    assert chosen.top == pytest.approx(5)
    assert chosen.worst == pytest.approx(0, abs=1e-9)
    assert chosen.indices == tuple(range(8, 16))
    # and the other way round
    points = numpy.concatenate([10 * targets, 5 * targets * numpy.exp(1j * math.radians(3))])
    chosen = selection.select(points, 1.0, count=8)
    assert chosen.top == pytest.approx(10)
    assert chosen.indices == tuple(range(8))


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_the_highest_of_equal_windows(order):
    targets = numpy.exp(1j * numpy.radians(45.0 * numpy.arange(8)))
    rings = [10 * targets, 5 * targets]
    points = numpy.concatenate([rings[order[0]], rings[order[1]]])
    chosen = selection.select(points, 1.0, count=8)
    assert chosen.top == pytest.approx(10)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_equal_phases_go_to_the_middle_of_the_window(order):
    # at 0 degrees the window from 12.87 to 15.30 holds 13, 14 and 15; 14 is nearest its middle
    chosen = selection.select(POINTS, 1.5)
    assert gains(chosen)[0] == (-14, 0)
    # two points on one target, the nearer to the window's middle (in dB) wins in either order
    targets = numpy.exp(1j * numpy.radians(45.0 * numpy.arange(8)))
    extra = [10 * targets[0] * 0.98, 10 * targets[0] * 0.91]
    points = numpy.concatenate([10 * targets, [extra[order[0]], extra[order[1]]]])
    chosen = selection.select(points, 1.0, count=8, top=10.0)
    assert abs(points[chosen.indices[0]]) == pytest.approx(9.1)


@pytest.mark.parametrize("points, window", [([], 1.5), ([1 + 1j, float("nan")], 1.5), ([[1, 2], [3, 4]], 1.5),
                                            (["a", "b"], 1.5), ([str(point) for point in POINTS], 1.5), (POINTS > 0, 1.5),
                                            ([None, 1j], 1.5), (POINTS, 0), (POINTS, -1.5), (POINTS, "1.5"),
                                            (POINTS, None)])
def test_garbled_input_fails(points, window):
    with pytest.raises(selection.SelectionError):
        selection.select(points, window)


@pytest.mark.parametrize("options", [{"top": 0.0}, {"top": -15.0}, {"top": float("nan")}, {"top": "15"},
                                     {"offset": None}, {"offset": float("inf")}, {"count": 1}, {"count": 32.0}])
def test_garbled_options_fail(options):
    with pytest.raises(selection.SelectionError):
        selection.select(POINTS, 1.5, **options)


# the committed table

def test_committed_table_matches_its_generator():
    with open(table.PATH) as handle:
        assert handle.read() == table.text(), "run `python3 -m serac.rotator.table`"


def test_table_reads_back():
    entries = table.read()
    assert [item.entry for item in entries] == list(range(1, 33))
    assert (entries[0].gain_i, entries[0].gain_q) == (-14, 0)
    assert (entries[1].gain_i, entries[1].gain_q) == (-15, 3)
    assert min(item.amplitude for item in entries) == pytest.approx(13.0)
    ipe, dpe = phase.errors([item.phase_deg for item in entries])
    assert numpy.abs(ipe).max() == pytest.approx(0.1199, abs=1e-4)


def damaged(tmp_path, change):
    with open(table.PATH) as handle:
        lines = handle.read().splitlines()
    path = tmp_path / "code_table.csv"
    path.write_text("\n".join(change(lines)) + "\n")
    return str(path)


def replace_field(lines, entry, column, value):
    header = next(index for index, line in enumerate(lines) if line.startswith("entry,"))
    fields = lines[header + entry].split(",")
    fields[table.COLUMNS.index(column)] = value
    return lines[:header + entry] + [",".join(fields)] + lines[header + entry + 1:]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "31 entries"),
    (lambda lines: [line.replace("entry,target_deg", "entry,target") for line in lines], "first row"),
    (lambda lines: replace_field(lines, 2, "dq", "01011"), "do not give gains"),
    (lambda lines: replace_field(lines, 2, "dq", "10000"), "-16"),
    (lambda lines: replace_field(lines, 2, "dq", "1001"), "5-bit"),
    (lambda lines: replace_field(lines, 2, "gain_i", "x"), "entry 2"),
    (lambda lines: replace_field(lines, 2, "phase_deg", "12.5"), "phase and amplitude"),
    (lambda lines: replace_field(lines, 2, "phase_deg", "nan"), "phase and amplitude"),
    (lambda lines: replace_field(lines, 2, "amplitude", "nan"), "phase and amplitude"),
    (lambda lines: replace_field(lines, 2, "target_deg", "nan"), "target"),
    (lambda lines: replace_field(lines, 2, "entry", "3"), "numbered 3"),
    (lambda lines: replace_field(lines, 2, "target_deg", "10.00"), "target"),
    (lambda lines: lines[:10] + [lines[10] + ",0"] + lines[11:], "fields"),
])
def test_damaged_table_fails(tmp_path, change, message):
    with pytest.raises(table.TableError, match=message):
        table.read(damaged(tmp_path, change))


def test_missing_table_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.read(str(tmp_path / "none.csv"))


def test_check_command(tmp_path, capsys):
    assert table.main(["--check"]) == 0
    path = damaged(tmp_path, lambda lines: replace_field(lines, 2, "amplitude", "15.2972"))
    assert table.main(["--check", "--out", path]) == 1
    assert table.main(["--check", "--out", str(tmp_path / "none.csv")]) == 1


# the quantisation study

def test_quantisation_at_one_and_a_half_db_by_hand():
    # Top at full scale: the window runs from 15 / 10^(1.5/20) = 12.621 to 15. Near 11.25 deg
    # it holds (-14, 3) at 12.095 deg, (-13, 3) at 12.995, (-13, 2) at 8.746 and (-14, 2) at 8.130;
    # (-15, 3) at 11.310 has amplitude 15.297 and is out. The error is atan(3/14) - 11.25 = 0.845.
    under, _ = study.worst_ipe(POINTS, 1.5, 5, 15.0)
    assert under == pytest.approx(math.degrees(math.atan2(3, 14)) - 11.25, abs=1e-9)
    assert under == pytest.approx(0.8448, abs=1e-4)
    # Best placed: the top at (-15, 3), 15.297, takes (-15, 3) in and keeps (-12, 5) at 13.0 above
    # the bottom, 12.871. The worst entry is then (-12, 5): atan(5/12) - 22.5 = 0.120.
    best, top = study.worst_ipe(POINTS, 1.5, 5, None)
    assert top == pytest.approx(math.hypot(15, 3))
    assert best == pytest.approx(math.degrees(math.atan2(5, 12)) - 22.5, abs=1e-9)
    assert best == pytest.approx(0.1199, abs=1e-4)
    # Centred on full scale: 13.759 to 16.353 drops (-12, 5), and 22.5 deg is left between
    # (-14, 6) at 23.199 and (-15, 6) at 21.801, both atan(6/14) - 22.5 = 0.699 off.
    centred, _ = study.worst_ipe(POINTS, 1.5, 5, study.window_top("centred_on_full_scale", 1.5))
    assert centred == pytest.approx(math.degrees(math.atan2(6, 14)) - 22.5, abs=1e-9)
    assert centred == pytest.approx(0.6986, abs=1e-4)


def test_committed_study_matches_its_generator():
    with open(study.CSV_PATH) as handle:
        assert handle.read() == study.text(study.rows()), "run `python3 -m serac.rotator.study`"
    assert os.path.isfile(study.PLOT_PATH)


def test_unknown_window_rule():
    with pytest.raises(ValueError):
        study.window_top("under_half_scale", 1.5)
