import pytest

from ebpulse.characterise import named
from ebpulse.characterise.tables import TableError

NS = 1e-9
FF = 1e-15
HEADER = "cell,pin,related_pin,timing_type,table,index_1,index_2\n"
INVERTER = "sky130_fd_sc_hd__inv_1"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
DELAY_SPEC = {"pin": "Y", "related_pin": "A", "timing_type": "combinational", "table": "cell_fall",
              "index_1": [0.01 * NS, 0.5 * NS, 1.5 * NS], "index_2": [0.5 * FF, 10 * FF, 180 * FF]}
RISE_SPEC = dict(DELAY_SPEC, table="cell_rise")
PULSE_SPEC = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "table": "fall_constraint",
              "index_1": [0.01 * NS, 0.5 * NS, 1.5 * NS], "index_2": None}


def written(tmp_path, text):
    path = tmp_path / "named.csv"
    path.write_text(text)
    return path


def test_rows_read_in_seconds_and_farads(tmp_path):
    path = written(tmp_path, HEADER + f"{INVERTER},Y,A,combinational,cell_fall,1.358e-9,5.55e-15\n"
                   f"{FLOP},CLK,CLK,min_pulse_width,fall_constraint,0.25e-9,\n")
    first, second = named.read(path)
    assert first == {"cell": INVERTER, "pin": "Y", "related_pin": "A", "timing_type": "combinational",
                     "table": "cell_fall", "x": 1.358e-9, "y": 5.55e-15}
    assert (second["table"], second["x"], second["y"]) == ("fall_constraint", 0.25e-9, None)


def test_the_committed_points_read():
    rows = named.read("tests/cases/unseen/named.csv")
    assert {(row["cell"], row["table"]) for row in rows} == {
        (INVERTER, "cell_fall"), ("sky130_fd_sc_hd__nand2_1", "cell_fall")
    }


GARBLED = {
    "missing file": (None, "cannot read"),
    "empty file": ("", "header"),
    "other header": ("cell,pin,table,index_1,index_2\n", "header"),
    "header alone": (HEADER, "names no point"),
    "short row": (HEADER + f"{INVERTER},Y,A,combinational,cell_fall,1e-9\n", "line 2: 6 fields"),
    "no table": (HEADER + f"{INVERTER},Y,A,combinational,,1e-9,5e-15\n", "line 2: no table"),
    "word for a slew": (HEADER + f"{INVERTER},Y,A,combinational,cell_fall,slow,5e-15\n", "not a number"),
    "infinite load": (HEADER + f"{INVERTER},Y,A,combinational,cell_fall,1e-9,inf\n", "not a finite number"),
    "negative slew": (HEADER + f"{INVERTER},Y,A,combinational,cell_fall,-1e-9,5e-15\n", "positive"),
    "zero load": (HEADER + f"{INVERTER},Y,A,combinational,cell_fall,1e-9,0\n", "positive"),
}


@pytest.mark.parametrize("text, words", GARBLED.values(), ids=GARBLED.keys())
def test_a_missing_or_garbled_file_fails(tmp_path, text, words):
    path = tmp_path / "nokit" / "named.csv" if text is None else written(tmp_path, text)
    with pytest.raises(TableError, match=words):
        named.read(path)


def row(cell=INVERTER, table="cell_fall", x=1.0 * NS, y=5.0 * FF, pin="Y", related_pin="A", timing_type="combinational"):
    return {"cell": cell, "pin": pin, "related_pin": related_pin, "timing_type": timing_type, "table": table, "x": x, "y": y}


def test_points_follow_their_tables_and_skip_other_cells():
    rows = [row(), row(table="cell_rise", x=0.3 * NS), row(cell=FLOP, x=0.2 * NS), row(x=0.7 * NS, y=50 * FF)]
    points = named.for_tables(rows, INVERTER, [DELAY_SPEC, RISE_SPEC], [RISE_SPEC, DELAY_SPEC])
    assert points == [[(0.3 * NS, 5.0 * FF)], [(1.0 * NS, 5.0 * FF), (0.7 * NS, 50 * FF)]]


def test_a_planned_table_that_the_run_leaves_unmeasured_takes_no_point():
    assert named.for_tables([row(table="cell_rise")], INVERTER, [DELAY_SPEC, RISE_SPEC], [DELAY_SPEC]) == [[]]


def test_a_point_of_a_table_that_the_cell_lacks_fails():
    with pytest.raises(TableError, match="no table Y/A/combinational/fall_transition"):
        named.for_tables([row(table="fall_transition")], INVERTER, [DELAY_SPEC], [DELAY_SPEC])


@pytest.mark.parametrize(
    "x, y, words",
    [
        (1.5001 * NS, 5 * FF, "outside"),
        (0.0099 * NS, 5 * FF, "outside"),
        (1.0 * NS, 180.01 * FF, "outside"),
        (1.0 * NS, None, "number of axes"),
    ],
    ids=["past the last slew", "below the first slew", "past the last load", "one axis of two"],
)
def test_a_point_outside_the_shipped_grid_fails_before_any_simulation(x, y, words):
    with pytest.raises(TableError, match=words):
        named.for_tables([row(x=x, y=y)], INVERTER, [DELAY_SPEC], [DELAY_SPEC])


def test_a_point_of_a_one_axis_table():
    rows = [row(cell=FLOP, pin="CLK", related_pin="CLK", timing_type="min_pulse_width", table="fall_constraint", y=None)]
    assert named.for_tables(rows, FLOP, [PULSE_SPEC], [PULSE_SPEC]) == [[(1.0 * NS, None)]]
    with pytest.raises(TableError, match="number of axes"):
        named.for_tables([dict(rows[0], y=5 * FF)], FLOP, [PULSE_SPEC], [PULSE_SPEC])


def test_a_point_on_a_grid_line_between_grid_points_is_placed():
    named.placed(DELAY_SPEC["index_1"], DELAY_SPEC["index_2"], [(0.5 * NS, 5 * FF), (1.0 * NS, 10 * FF)])


@pytest.mark.parametrize("point", [(0.5 * NS, 10 * FF), (1.5 * NS, 0.5 * FF)], ids=["inside", "corner"])
def test_a_point_on_a_grid_point_of_the_refined_table_fails(point):
    with pytest.raises(TableError, match="grid point"):
        named.placed(DELAY_SPEC["index_1"], DELAY_SPEC["index_2"], [point])
