import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "surface"
sys.path.insert(0, str(ROOT / "char"))

import liberty
import surface
import tables
from tables import TableError

SLEWS = tables.slews_ns()
LOADS = tables.loads_pf(1)
WIDE = 1.0


def plane(base=0.05, per_load=6.0):
    # linear in load and flat in slew, which each of the three predictors follows exactly
    return [[base + per_load * load for load in LOADS] for _ in SLEWS]


def bounds_with(row, column, bound, quantity="delay_ns"):
    """A wide bound everywhere but one place, so that only that point's own residual is judged."""
    result = {name: [[WIDE] * len(LOADS) for _ in SLEWS] for name in tables.QUANTITIES}
    result[quantity][row][column] = bound
    return result


def check(table, bounds, quantity="delay_ns"):
    surface.check_table(SLEWS, LOADS, table, quantity, bounds, "cell_rise")


# residual of one point

def test_plane_has_no_residual():
    table = plane()
    for row in range(len(SLEWS)):
        for column in range(len(LOADS)):
            assert surface.residual(SLEWS, LOADS, table, "delay_ns", row, column) == pytest.approx(0.0, abs=1e-9)


def test_residual_is_relative_to_the_point():
    # the predictors are exact on a plane, so raising one point by 5% leaves it 0.05 / 1.05 off
    table = plane()
    table[3][4] *= 1.05
    assert surface.residual(SLEWS, LOADS, table, "delay_ns", 3, 4) == pytest.approx(0.05 / 1.05, rel=1e-6)


def test_residual_floor():
    # a point at 0.2 ps is measured against 1 ps
    table = plane(base=0.0, per_load=0.0)
    table[0][0] = 0.0002
    assert surface.residual(SLEWS, LOADS, table, "delay_ns", 0, 0) == pytest.approx(0.2)


def test_nearest_of_three_directions():
    # a table that bends along the load and slew axes but is flat along the diagonal
    table = [[math.exp(row - column) for column in range(len(LOADS))] for row in range(len(SLEWS))]
    assert surface.residual(SLEWS, LOADS, table, "delay_ns", 3, 3) == pytest.approx(0.0, abs=1e-12)
    table[3][3] *= 1.01
    assert surface.residual(SLEWS, LOADS, table, "delay_ns", 3, 3) == pytest.approx(0.01 / 1.01, rel=1e-9)


# bound at an interior point and at a corner point, each side

@pytest.mark.parametrize("row, column", [(3, 4), (0, 0), (6, 6)])
@pytest.mark.parametrize("sign", [1, -1])
def test_point_just_inside_and_just_past_the_bound(row, column, sign):
    bound = 0.05
    for step, refused in ((0.999, False), (1.001, True)):
        share = bound * step
        table = plane()
        # residual = |x - p| / |x| = share for x = p / (1 - share) above, or p / (1 + share) below
        table[row][column] /= 1 - sign * share
        if refused:
            with pytest.raises(TableError, match=f"point {row} {column} .* off the surface"):
                check(table, bounds_with(row, column, bound))
        else:
            check(table, bounds_with(row, column, bound))


def test_message_names_table_point_and_bound():
    table = plane()
    table[0][6] *= 1.1
    with pytest.raises(TableError) as error:
        surface.check_table(SLEWS, LOADS, table, "delay_ns", bounds_with(0, 6, 0.02), "inv_1 A to Y cell_rise at ss")
    assert "inv_1 A to Y cell_rise at ss: point 0 6 (slew 0.01 ns, load 0.18 pF)" in str(error.value)
    assert "beyond its bound of 2.00%" in str(error.value)


@pytest.mark.parametrize("first, second", [((2, 2), (5, 4)), ((5, 4), (2, 2))])
def test_furthest_past_its_bound_is_named(first, second):
    table = plane()
    table[first[0]][first[1]] *= 1.03
    table[second[0]][second[1]] *= 1.06
    bounds = {name: [[0.02] * len(LOADS) for _ in SLEWS] for name in tables.QUANTITIES}
    with pytest.raises(TableError, match=f"point {second[0]} {second[1]} "):
        check(table, bounds)


# monotone along the load axis

@pytest.mark.parametrize("quantity", ["delay_ns", "transition_ns"])
@pytest.mark.parametrize("factor", [0.5, 1.5])
def test_step_along_the_load_axis(quantity, factor):
    # a step down breaks the rise into the point, a step up the rise out of it
    table = plane()
    table[2][3] = table[2][2 if factor < 1 else 4] * (0.999 if factor < 1 else 1.001)
    with pytest.raises(TableError, match="does not grow with load"):
        surface.check_table(SLEWS, LOADS, table, quantity, bounds_with(0, 0, WIDE, quantity), quantity)


@pytest.mark.parametrize("sense", [1, -1])
def test_energy_keeps_its_direction(sense):
    table = [[sense * value for value in row] for row in plane()]
    check(table, bounds_with(0, 0, WIDE, "energy_pj"), "energy_pj")
    table[5][2] = table[5][1]
    with pytest.raises(TableError, match="does not (grow|fall) with load"):
        check(table, bounds_with(0, 0, WIDE, "energy_pj"), "energy_pj")


def test_flat_row_is_refused():
    table = plane()
    table[4] = [0.3] * len(LOADS)
    with pytest.raises(TableError, match="point 4 1"):
        check(table, bounds_with(0, 0, WIDE))


# missing and garbled tables

@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda table: table.pop(), "is not 7 by 7"),
        (lambda table: table[2].pop(), "is not 7 by 7"),
        (lambda table: table[2].__setitem__(3, "0.1"), "holds '0.1'"),
        (lambda table: table[2].__setitem__(3, float("nan")), "holds nan"),
        (lambda table: table[2].__setitem__(3, None), "holds None"),
    ],
)
def test_missing_or_garbled_table(damage, message):
    table = plane()
    damage(table)
    with pytest.raises(TableError, match=message):
        check(table, bounds_with(0, 0, WIDE))


# bounds file

def test_bounds_from_the_residuals():
    bounds = surface.read_bounds(CASES / "residuals.toml")
    # 1.5 times each residual, but never below 2%
    assert bounds["delay_ns"][0][0] == pytest.approx(0.02)
    assert bounds["delay_ns"][6][0] == pytest.approx(0.15)
    assert bounds["energy_pj"][6][6] == pytest.approx(0.03)


@pytest.mark.parametrize(
    "name, message",
    [
        ("absent.toml", "no table bounds"),
        ("residuals_garbled.toml", "residuals_garbled.toml"),
        ("residuals_no_energy.toml", "has no residual energy_pj"),
        ("residuals_short.toml", "is not 7 by 7"),
        ("residuals_negative.toml", "holds a negative value"),
    ],
)
def test_bad_bounds(name, message):
    with pytest.raises(TableError, match=message):
        surface.read_bounds(CASES / name)


def test_committed_bounds_read():
    bounds = surface.read_bounds()
    assert set(bounds) == set(tables.QUANTITIES)
    assert min(value for quantity in bounds.values() for row in quantity for value in row) >= surface.LEAST_BOUND


# measuring the residuals

def record(delay_bump):
    table = plane()
    table[1][1] *= delay_bump
    arc = {"pin": "A", "output": "Y", "output_edge": "rise", "delay_ns": table, "transition_ns": plane(), "energy_pj": plane()}
    return {"slews_ns": SLEWS, "loads_pf": LOADS, "arcs": [arc]}


@pytest.mark.parametrize("order", [(1.02, 1.04), (1.04, 1.02)])
def test_measure_keeps_the_largest(tmp_path, order):
    paths = []
    for index, bump in enumerate(order):
        path = tmp_path / f"cell_{index}.json"
        path.write_text(json.dumps(record(bump)))
        paths.append(path)
    largest = surface.measure(paths)
    assert largest["delay_ns"][1][1] == pytest.approx(0.04 / 1.04, rel=1e-6)
    assert largest["transition_ns"][1][1] == pytest.approx(0.0, abs=1e-9)


def test_measure_refuses_a_garbled_record(tmp_path, capsys):
    (tmp_path / "cell.json").write_text('{"slews_ns": [0.01]}')
    assert surface.main(["--measure", "--tables", str(tmp_path), "--out", str(tmp_path / "out.toml")]) == 1
    assert "cannot read the tables" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


def test_measure_without_tables(tmp_path, capsys):
    assert surface.main(["--measure", "--tables", str(tmp_path), "--out", str(tmp_path / "out.toml")]) == 1
    assert "no tables" in capsys.readouterr().err


# the library's own tables, and the cases of the library review

COMMITTED = {corner: ROOT / "lib" / f"beadline__{corner}.lib" for corner in ("tt_025C_1v80", "ss_100C_1v60")}
QUANTITY = {"cell": "delay_ns", "transition": "transition_ns", "power": "energy_pj"}


def committed_tables():
    for corner, path in COMMITTED.items():
        library = liberty.read(path)
        for cell in library.find("cell"):
            for pin in cell.find("pin"):
                for group in pin.find("timing") + pin.find("internal_power"):
                    for table in group.groups:
                        kind = next(name for key, name in QUANTITY.items() if key in table.kind)
                        slews = [float(value) for value in table.complex["index_1"][0][0].split(",")]
                        loads = [float(value) for value in table.complex["index_2"][0][0].split(",")]
                        values = [[float(value) for value in row.split(",")] for row in table.complex["values"][0]]
                        name = (corner, cell.arguments[0], group.attributes["related_pin"], table.kind)
                        yield name, kind, slews, loads, values


def committed_table(corner, cell, related, kind):
    for name, quantity, slews, loads, values in committed_tables():
        if name == (corner, cell, related, kind):
            return quantity, slews, loads, values
    raise AssertionError(f"no {kind} of {cell} at {corner}")


def test_committed_tables_pass():
    names = []
    for name, quantity, slews, loads, values in committed_tables():
        surface.check_table(slews, loads, values, quantity, surface.read_bounds(), " ".join(name))
        names.append(name)
    # two corners of inv_1 and dly_inv_4 (one arc) and dly_nand2_1 (two arcs), six tables each
    assert len(names) == 2 * 4 * 6


@pytest.mark.parametrize("factor", [1.1, 0.9])
def test_inv_1_delay_point_scaled(factor):
    quantity, slews, loads, values = committed_table("ss_100C_1v60", "inv_1", "A", "cell_rise")
    assert (round(slews[1], 4), loads[6]) == (0.0231, 0.18)
    values[1][6] *= factor
    with pytest.raises(TableError, match="point 1 6"):
        surface.check_table(slews, loads, values, quantity, surface.read_bounds(), "inv_1 cell_rise")


# places where scaling the point by 0.9 stays within the bound, because the library's own tables bend as
# much there: the largest slew into the third and fourth loads, where the falling output starts before the
# input ramp is half done
ENERGY_MISSES = {(6, 2), (6, 3)}
PLACES = [
    pytest.param(row, column, id=f"row{row}-column{column}",
                 marks=[pytest.mark.xfail(strict=True, reason="within the bound the library sets here")]
                 if (row, column) in ENERGY_MISSES else [])
    for row in range(7)
    for column in range(7)
]


@pytest.mark.parametrize("row, column", PLACES)
def test_dly_inv_4_energy_point_scaled(row, column):
    quantity, slews, loads, values = committed_table("tt_025C_1v80", "dly_inv_4", "A", "fall_power")
    values[row][column] *= 0.9
    # where the point's own bound is wide, a neighbour that it pulls off the surface may be the one named
    with pytest.raises(TableError, match="dly_inv_4 fall_power: point"):
        surface.check_table(slews, loads, values, quantity, surface.read_bounds(), "dly_inv_4 fall_power")
