# ------------------------------------------------------------------------------
# test_review.py    design review table names its cases
# ------------------------------------------------------------------------------

import pathlib
import re

import pytest

from segpumpkit.measure import read_text

ROOT   = pathlib.Path(__file__).parent.parent
REVIEW = ROOT / "doc" / "design_review.rst"
HEADER = ["Id", "Severity", "Failing case", "Fix in the plan", "Test or run that covers it", "Status"]

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------


def review_rows(path):
    """{Id: {column: text}} of every list-table with the review's six columns."""
    found, table, row, column = {}, None, None, None
    for line in read_text(path).split("\n"):
        if line.startswith(".. list-table::"):
            table, row = [], None
            continue
        if table is None:
            continue
        if line and not line.startswith(" "):
            table = None
            continue
        cell = re.match(r"   (\*| ) - (.*)", line)
        if cell:
            if cell[1] == "*":
                row = []
                table.append(row)
            if row is None:
                raise ValueError(f"{path}: a cell before the first row: '{line.strip()}'")
            row.append(cell[2].strip())
        elif line.strip() and row:
            row[-1] += " " + line.strip()
        if table and table[0] == HEADER and row is not table[0] and row and len(row) == len(HEADER):
            found[row[0]] = dict(zip(HEADER, row))
    return found


def case(path, name):
    rows = review_rows(path)
    if name not in rows:
        raise ValueError(f"{path}: no review row {name}")
    return rows[name]


# ------------------------------------------------------------------------------
# The project's table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["V1", "V2", "V3", "V4", "V5"])
def test_fourth_review_case_names_its_test_and_status(name):
    row = case(REVIEW, name)
    assert len(row["Test or run that covers it"].split()) >= 3
    assert re.match(r"(built|closed|fixed|held|met|not met|open|partly)", row["Status"]), row["Status"]


@pytest.mark.parametrize("name, runs", [
    ("V3", ["make leakage", "make breakdown", "long full bench"]),
    ("V5", ["startup10", "startup01", "disabled stage"]),
])
def test_stage_circuit_cases_name_their_runs(name, runs):
    covered = case(REVIEW, name)["Test or run that covers it"]
    for run in runs:
        assert run in covered, run


def test_fourth_review_case_partly_met_is_listed_pending():
    row = case(REVIEW, "V3")
    assert "segpumpkit:review:V3" in row["Status"]
    pending = read_text(ROOT / "signoff" / "pending")
    assert re.search(r"^segpumpkit:review:V3\s", pending, re.M)


# ------------------------------------------------------------------------------
# The reader on cases
# ------------------------------------------------------------------------------

def test_missing_case_fails(cases):
    with pytest.raises(ValueError, match="no review row V9"):
        case(cases / "review_one_row.rst", "V9")


def test_case_of_a_case_file_is_read(cases):
    row = case(cases / "review_one_row.rst", "V1")
    assert row["Test or run that covers it"] == "A test of two lines."


def test_garbled_table_fails(cases):
    with pytest.raises(ValueError, match="a cell before the first row"):
        review_rows(cases / "review_garbled.rst")


def test_missing_review_fails(tmp_path):
    with pytest.raises(Exception, match="cannot read"):
        review_rows(tmp_path / "none.rst")
