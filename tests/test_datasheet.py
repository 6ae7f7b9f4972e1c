"""Datasheet characteristics from a sign-off run's values"""

import pytest

from measure.datasheet import END, START, DatasheetError, characteristic, load_values, main, rewrite, table

VALUES = """row,where,value,unit,netlist
amplitude,tt,404.1,mV,schematic
amplitude,slow,408.0,mV,schematic
amplitude,fast,398.6,mV,schematic
amplitude_mismatch,tt sample 1,421.7,mV,schematic
amplitude_mismatch,tt sample 2,389.9,mV,schematic
supply_current,tt,151.6,uA,schematic
lock_from_top,tt ctl_start=2.5,1.35,ms,schematic
lock_from_top,slow ctl_start=2.5,1.56,ms,schematic
model_agreement,tt,,%,schematic
"""


def write(tmp_path, text, name="values.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_least_typical_and_greatest(tmp_path):
    values = load_values(write(tmp_path, VALUES))
    assert characteristic(values["amplitude"]) == (398.6, 404.1, 408.0)


def test_order_of_corners_does_not_matter(tmp_path):
    swapped = VALUES.replace("amplitude,slow,408.0", "amplitude,slow,398.6").replace("amplitude,fast,398.6", "amplitude,fast,408.0")
    assert characteristic(load_values(write(tmp_path, swapped))["amplitude"]) == (398.6, 404.1, 408.0)


def test_samples_give_their_mean_as_typical(tmp_path):
    least, typical, greatest = characteristic(load_values(write(tmp_path, VALUES))["amplitude_mismatch"])
    assert (least, greatest) == (389.9, 421.7)
    assert typical == pytest.approx(405.8)


def test_single_corner_row_has_typical_only(tmp_path):
    lines, _ = table(load_values(write(tmp_path, VALUES)))
    supply = next(line for line in lines if line.startswith("| Supply current"))
    assert supply.split(" | ")[2:5] == ["", "151.6", ""]


def test_unmeasured_rows_are_listed(tmp_path):
    lines, missing = table(load_values(write(tmp_path, VALUES)))
    assert "model_agreement" in missing and "thd" in missing
    assert any("not measured in this run" in line for line in lines)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(DatasheetError):
        load_values(write(tmp_path, VALUES.replace("404.1", "4o4.1")))


def test_missing_columns_fail(tmp_path):
    with pytest.raises(DatasheetError):
        load_values(write(tmp_path, "row,value\namplitude,404.1\n"))


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "datasheet.md"), str(tmp_path / "none.csv"), "a run"]) == 1


def test_document_without_markers_fails(tmp_path):
    document = write(tmp_path, "# Datasheet\n", "datasheet.md")
    with pytest.raises(DatasheetError):
        rewrite(document, ["| a |"], "a run")


def test_section_is_replaced_between_markers(tmp_path):
    document = write(tmp_path, f"# Datasheet\n\n{START}\nold\n{END}\n\nAfter.\n", "datasheet.md")
    rewrite(document, ["| new |"], "the clean-clone run")
    text = document.read_text()
    assert "old" not in text and "| new |" in text and "From the clean-clone run." in text
    assert text.endswith("After.\n")


def test_run_variant_at_tt_is_typical(tmp_path):
    assert characteristic(load_values(write(tmp_path, VALUES))["lock_from_top"]) == (1.35, 1.35, 1.56)
