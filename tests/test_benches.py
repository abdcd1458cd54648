# ------------------------------------------------------------------------------
# test_benches.py    presets of the short bench forms
# ------------------------------------------------------------------------------

import pathlib
import re

import pytest

from segpumpkit.measure import logical_lines, read_text, spice_number

ROOT    = pathlib.Path(__file__).parent.parent
BENCHES = ROOT / "benches"
SIZING  = ROOT / "doc" / "sizing.rst"
VIN     = 1.8
TITLE   = "Settled VHIGH of the long forms"

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------


def value(text, parameters, path):
    text = text.strip()
    match = re.fullmatch(r"\{(\w+)\}", text)
    if match:
        name = match[1].lower()
        if name not in parameters:
            raise ValueError(f"{path}: preset names parameter {name}, which the deck does not set")
        return spice_number(parameters[name])
    return spice_number(text)


def runs(path):
    """Preset node voltages and parameters of each transient run of a deck, in run order."""
    parameters, ics, found, control = {"vdd": str(VIN)}, {}, [], False
    for line in logical_lines(read_text(path).partition("\n")[2]):
        first = line.split()[0].lower()
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif first == ".param" and not control:
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(first):]):
                parameters[name.lower()] = text
        elif first == ".ic":
            pairs = re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", line, re.IGNORECASE)
            if not pairs:
                raise ValueError(f"{path}: '{line}' sets no node")
            ics.update((node.lower(), text) for node, text in pairs)
        elif first == "alterparam":
            match = re.fullmatch(r"alterparam\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
            if not match:
                raise ValueError(f"{path}: '{line}' is not one parameter and its value")
            parameters[match[1].lower()] = match[2]
        elif first == "tran":
            found.append(({node: value(text, parameters, path) for node, text in ics.items()}, dict(parameters)))
    if not found:
        raise ValueError(f"{path}: no transient run")
    return found


def presets(path):
    return [nodes for nodes, _ in runs(path)]


def settled_levels(path):
    """Settled VHIGH of each code over the corners, from the titled table of the sizing notes."""
    lines = read_text(path).split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip() == f".. list-table:: {TITLE}"]
    if len(starts) != 1:
        raise ValueError(f"{path}: {len(starts)} tables titled '{TITLE}', expected one")
    rows = []
    for line in lines[starts[0] + 1:]:
        if line and not line.startswith(" "):
            break
        cell = re.match(r"\s+(\*)?\s*- (.*)", line)
        if cell:
            if cell[1]:
                rows.append([])
            rows[-1].append(cell[2].strip())
    if len(rows) < 2:
        raise ValueError(f"{path}: table '{TITLE}' has no rows")
    header, levels = rows[0], {}
    for column, name in enumerate(header[1:], start=1):
        code = re.fullmatch(r"Code (\d\d) \(V\)", name)
        if not code:
            raise ValueError(f"{path}: column '{name}' of '{TITLE}' is not 'Code NN (V)'")
        try:
            levels[code[1]] = [float(row[column]) for row in rows[1:]]
        except (ValueError, IndexError):
            raise ValueError(f"{path}: column '{name}' of '{TITLE}' holds a cell that is not a number") from None
    return levels


# ------------------------------------------------------------------------------
# Presets of the short forms
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def settled():
    return settled_levels(SIZING)


@pytest.mark.parametrize("deck, limit", [("full.sp", 5.5), ("single.sp", 3.1)])
def test_output_run_starts_under_row(deck, limit):
    assert presets(BENCHES / deck)[0]["vhigh"] < limit


@pytest.mark.parametrize("deck, code", [("full.sp", "11"), ("single.sp", "01")])
def test_stress_run_starts_above_settled(deck, code, settled):
    runs = presets(BENCHES / deck)
    assert len(runs) == 2
    assert runs[1]["vhigh"] > max(settled[code])


@pytest.mark.parametrize("deck", ["full.sp", "single.sp"])
def test_no_inner_node_above_vhigh(deck):
    for number, run in enumerate(presets(BENCHES / deck), start=1):
        above = {node: volts for node, volts in run.items() if volts > run["vhigh"]}
        assert not above, f"run {number} presets {above} above VHIGH {run['vhigh']} V"


def codes(parameters):
    start = f"{int(float(parameters['two0']))}{int(float(parameters['one0']))}"
    return start, f"{int(float(parameters['two1']))}{int(float(parameters['one1']))}"


def test_modes_steps_start_near_settled_level(settled):
    # tt is the table's first row
    stepped = 0
    for number, (nodes, parameters) in enumerate(runs(BENCHES / "modes.sp"), start=1):
        start, end = codes(parameters)
        if start != end:
            stepped += 1
            assert abs(nodes["vhigh"] - settled[start][0]) <= 0.15, \
                f"run {number} starts code {start} at {nodes['vhigh']} V"
    assert stepped == 5


def test_modes_releases_start_above_every_settled_level(settled):
    # a release run starts above its code's output at every corner, so that
    # VHIGH falls through the guard's release level within the run
    released = []
    for number, (nodes, parameters) in enumerate(runs(BENCHES / "modes.sp"), start=1):
        start, end = codes(parameters)
        if start == end:
            released.append(start)
            assert nodes["vhigh"] > max(settled[start]), f"run {number} starts at {nodes['vhigh']} V"
    assert sorted(released) == ["00", "00", "01", "10"]


def test_settled_table_covers_five_corners(settled):
    assert sorted(settled) == ["00", "01", "10", "11"]
    assert all(len(levels) == 5 for levels in settled.values())


# ------------------------------------------------------------------------------
# The readers on cases
# ------------------------------------------------------------------------------

def test_presets_follow_alterparam(cases):
    runs = presets(cases / "deck_two_runs.sp")
    assert [run["vhigh"] for run in runs] == [5.45, 6.65]
    assert runs[1]["xdut.xs1.a"] == VIN


def test_inner_node_above_vhigh_is_seen(cases):
    run = presets(cases / "deck_node_above.sp")[0]
    assert run["xdut.n1"] > run["vhigh"]


@pytest.mark.parametrize("case, says", [
    ("deck_unknown_parameter.sp", "does not set"),
    ("deck_no_tran.sp",           "no transient run"),
    ("deck_garbled_preset.sp",    "not a number"),
])
def test_deck_that_cannot_be_read_fails(cases, case, says):
    with pytest.raises(ValueError, match=says):
        presets(cases / case)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(Exception, match="cannot read"):
        presets(tmp_path / "none.sp")


@pytest.mark.parametrize("case, says", [
    ("settled_no_table.rst", "0 tables"),
    ("settled_garbled.rst",  "not a number"),
    ("settled_bad_column.rst", "is not 'Code NN"),
])
def test_settled_table_that_cannot_be_read_fails(cases, case, says):
    with pytest.raises(ValueError, match=says):
        settled_levels(cases / case)
