from pathlib import Path

import pytest

from ebpulse import kit
from ebpulse.netlists.lef import LefError, cell_area, macro_sizes

CASE = Path(__file__).parent / "cases" / "liberty" / "cells.lef"
RESET_FLOP = "sky130_fd_sc_hd__dfrtp_1"
SET_FLOP = "sky130_fd_sc_hd__dfstp_2"


def variant(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "variant.lef"
    path.write_text(text.replace(old, new, 1))
    return path


def test_sizes_of_case():
    assert macro_sizes(CASE) == {RESET_FLOP: (9.5, 2.8), SET_FLOP: (10.0, 2.8)}


def test_area_is_width_times_height():
    assert cell_area(CASE, RESET_FLOP) == pytest.approx(26.6)
    assert cell_area(CASE, SET_FLOP) == pytest.approx(28.0)


def test_missing_macro_names_cell_and_file():
    with pytest.raises(LefError, match=r"sky130_fd_sc_hd__dlrtp_1.*cells\.lef"):
        cell_area(CASE, "sky130_fd_sc_hd__dlrtp_1")


def test_macro_without_size(tmp_path):
    path = variant(tmp_path, "  SIZE 10.000 BY 2.800 ;\n", "")
    with pytest.raises(LefError, match=rf"{SET_FLOP} in .*variant\.lef has no SIZE"):
        cell_area(path, SET_FLOP)
    with pytest.raises(LefError, match=SET_FLOP):
        macro_sizes(path)
    assert cell_area(path, RESET_FLOP) == pytest.approx(26.6)


def test_truncated_file(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "cut.lef"
    path.write_text(text[: text.index(f"END {SET_FLOP}")])
    with pytest.raises(LefError, match=rf"{SET_FLOP} has no END"):
        macro_sizes(path)


def test_macro_started_inside_another(tmp_path):
    path = variant(tmp_path, f"END {RESET_FLOP}\n", "")
    with pytest.raises(LefError, match=f"starts inside MACRO {RESET_FLOP}"):
        cell_area(path, SET_FLOP)


@pytest.mark.parametrize(
    "size",
    ["SIZE 9.500 2.800 ;", "SIZE 9.500 BY 2.800", "SIZE nine BY 2.800 ;", "SIZE 0.000 BY 2.800 ;", "SIZE 9.500 BY -2.800 ;"],
)
def test_garbled_size(tmp_path, size):
    path = variant(tmp_path, "SIZE 9.500 BY 2.800 ;", size)
    with pytest.raises(LefError, match=f"SIZE of MACRO {RESET_FLOP}"):
        cell_area(path, RESET_FLOP)


def test_smallest_size_is_accepted(tmp_path):
    path = variant(tmp_path, "SIZE 9.500 BY 2.800 ;", "SIZE 0.001 BY 2.800 ;")
    assert cell_area(path, RESET_FLOP) == pytest.approx(0.0028)


def test_second_size_in_one_macro(tmp_path):
    path = variant(tmp_path, "  SYMMETRY X Y R90 ;\n", "  SIZE 9.000 BY 2.800 ;\n")
    with pytest.raises(LefError, match="second SIZE"):
        cell_area(path, RESET_FLOP)


def test_macro_given_twice(tmp_path):
    path = variant(tmp_path, f"MACRO {SET_FLOP}", f"MACRO {RESET_FLOP}")
    path.write_text(path.read_text().replace(f"END {SET_FLOP}", f"END {RESET_FLOP}"))
    with pytest.raises(LefError, match=f"{RESET_FLOP} appears twice"):
        macro_sizes(path)


def test_missing_file(tmp_path):
    with pytest.raises(LefError, match="missing LEF file: .*absent.lef"):
        cell_area(tmp_path / "absent.lef", RESET_FLOP)


def test_kit_lef():
    assert cell_area(kit.lef_path(), RESET_FLOP) == pytest.approx(9.2 * 2.72)


def test_wrong_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.lef_path("nokit")
