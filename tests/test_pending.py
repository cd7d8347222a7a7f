import pytest

from ebpulse import pending


def test_rows_of_parts_not_built_pass():
    text = "# cells\nebpulse:build:check-unseen  not built yet\nextracted:arcs:cell/x  a reason\n"
    found = pending.rows(text)
    assert [key for key, _ in found] == ["ebpulse:build:check-unseen", "extracted:arcs:cell/x"]
    assert pending.accuracy_rows(found) == []


@pytest.mark.parametrize(
    "key",
    [
        "extracted:goals:kit_median_error_tt_025C_1v80_constraints_pct",
        "plain:goals",
        "extracted:reference:tt_025C_1v80/extracted",
        "ebpulse:check-unseen:dfrtp_1/recovery",
        "ebpulse:check-paths",
        "ebpulse:library:plain/tt_025C_1v80",
    ],
)
def test_accuracy_rows_are_found(key):
    assert pending.accuracy_rows(pending.rows(f"{key}  missed by 3 %\n")) == [(key, "missed by 3 %")]


def test_a_row_without_reason_fails():
    with pytest.raises(pending.PendingError, match="no reason"):
        pending.rows("ebpulse:build:cell/x\n")


def test_a_garbled_key_fails():
    with pytest.raises(pending.PendingError, match="not a key"):
        pending.rows("just some words\n")


def test_main_fails_on_an_accuracy_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("extracted:goals:x  over by 2 %\n")
    assert pending.main([str(path)]) == 1
    path.write_text("ebpulse:build:cell/x  not built yet\n")
    assert pending.main([str(path)]) == 0


def test_main_fails_on_a_missing_file(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1


def test_project_list_holds_no_accuracy_row():
    assert pending.main(["signoff/pending"]) == 0
