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


def level(text, parameters, path):
    """A source level: a number, or sums of products of parameters and numbers in braces."""
    text = text.strip()
    match = re.fullmatch(r"\{([\w.*+\s]+)\}", text)
    if not match:
        return spice_number(text)
    total = 0.0
    for term in match[1].split("+"):
        product = 1.0
        for factor in term.split("*"):
            factor = factor.strip().lower()
            if re.fullmatch(r"[a-z_]\w*", factor):
                if factor not in parameters:
                    raise ValueError(f"{path}: source level names parameter {factor}, which the deck does not set")
                product *= spice_number(parameters[factor])
            else:
                product *= spice_number(factor)
        total += product
    return total


def bit_points(line, parameters, path):
    """(time, volts) corners of a bit source: its DC level, or the points of its pwl."""
    value = line.split(None, 3)[3].strip()
    match = re.fullmatch(r"pwl\((.*)\)", value, re.IGNORECASE)
    if not match:
        return [(0.0, level(value, parameters, path))]
    words = re.findall(r"\{[^}]*\}|[^\s{}]+", match[1])
    if len(words) % 2 or not words:
        raise ValueError(f"{path}: '{line}' has no whole pairs of time and level")
    numbers = [level(word, parameters, path) for word in words]
    return list(zip(numbers[0::2], numbers[1::2]))


def held(points, time):
    """Level of a pwl at a time at or after one of its corners."""
    return [volts for at, volts in points if at <= time][-1]


def codes_of(path):
    """Codes that each transient run of a deck takes, in time order, as 'BIT2 BIT1' strings."""
    sources = {}
    for line in logical_lines(read_text(path).partition("\n")[2]):
        name = line.split()[0].lower()
        if name in ("vbit1", "vbit2"):
            sources[name] = line
    if sorted(sources) != ["vbit1", "vbit2"]:
        raise ValueError(f"{path}: the deck lacks vbit1 or vbit2")
    found = []
    for _, parameters in runs(path):
        points = {name: bit_points(line, parameters, path) for name, line in sources.items()}
        times = sorted({at for corners in points.values() for at, _ in corners})
        sequence = []
        for time in times:
            code = "".join(str(int(held(points[name], time) > VIN / 2)) for name in ("vbit2", "vbit1"))
            if not sequence or sequence[-1] != code:
                sequence.append(code)
        found.append(sequence)
    return found


def presets(path):
    return [nodes for nodes, _ in runs(path)]


def source_points(path, name):
    """(time, volts) corners of the named source of a deck."""
    for line in logical_lines(read_text(path).partition("\n")[2]):
        if line.split()[0].lower() == name:
            return bit_points(line, {"vdd": str(VIN)}, path)
    raise ValueError(f"{path}: no source {name}")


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


def latch_mismatches(path):
    """(run, stage, volts) of each enable latch preset that disagrees with its run's first code."""
    found = []
    for number, ((nodes, _), sequence) in enumerate(zip(runs(path), codes_of(path)), start=1):
        running = int(sequence[0], 2)
        for stage in (1, 2, 3):
            node = f"xdut.xs{stage}.e_x"
            if node not in nodes:
                raise ValueError(f"{path}: run {number} presets no enable latch of stage {stage}")
            if (nodes[node] > VIN / 2) != (stage > running):
                found.append((number, stage, nodes[node]))
    return found


@pytest.mark.parametrize("deck, limit", [("full.sp", 5.5), ("single.sp", 3.1)])
def test_output_run_starts_under_row(deck, limit):
    runs = presets(BENCHES / deck)
    assert len(runs) == 1
    assert runs[0]["vhigh"] < limit


@pytest.mark.parametrize("deck, code", [("fullstress.sp", "11"), ("singlestress.sp", "01")])
def test_stress_bench_starts_above_settled(deck, code, settled):
    runs = presets(BENCHES / deck)
    assert len(runs) == 1
    assert runs[0]["vhigh"] >= max(settled[code]) + 0.2
    assert codes_of(BENCHES / deck) == [[code]]


@pytest.mark.parametrize("deck", ["full.sp", "single.sp", "fullstress.sp", "singlestress.sp"])
def test_no_inner_node_above_vhigh(deck):
    for number, run in enumerate(presets(BENCHES / deck), start=1):
        above = {node: volts for node, volts in run.items() if volts > run["vhigh"]}
        assert not above, f"run {number} presets {above} above VHIGH {run['vhigh']} V"


def test_modes_chain_takes_every_code():
    assert codes_of(BENCHES / "modes.sp") == [["11", "10", "01", "00", "11"]]


@pytest.mark.parametrize("deck, steps", [
    ("modes.sp",      ["11", "10"]),
    ("step_11_01.sp", ["11", "01"]),
    ("step_11_00.sp", ["11", "00"]),
    ("step_10_00.sp", ["10", "00"]),
])
def test_step_starts_near_settled_level(deck, steps, settled):
    # tt is the table's first row, and every preset is tt's
    [run] = presets(BENCHES / deck)
    [sequence] = codes_of(BENCHES / deck)
    assert sequence[:2] == steps
    assert abs(run["vhigh"] - settled[steps[0]][0]) <= 0.15, f"{deck} starts code {steps[0]} at {run['vhigh']} V"


def test_releases_start_above_every_settled_level(settled):
    # a release run starts above its code's output at every corner, so that
    # VHIGH falls through the guard's release level within the run
    path = BENCHES / "release.sp"
    released = []
    for number, (run, sequence) in enumerate(zip(presets(path), codes_of(path)), start=1):
        assert len(sequence) == 1, f"run {number} steps through {sequence}"
        released.append(sequence[0])
        assert run["vhigh"] > max(settled[sequence[0]]), f"run {number} starts at {run['vhigh']} V"
    assert released == ["10", "00", "01", "00", "01"]


@pytest.mark.parametrize("deck, code", [
    ("startup.sp",   "11"),
    ("startup10.sp", "10"),
    ("startup01.sp", "01"),
    ("startup00.sp", "00"),
])
def test_startup_enters_its_code_from_0_v(deck, code):
    path = BENCHES / deck
    assert presets(path) == [{}]
    assert source_points(path, "vin")[0] == (0.0, 0.0)
    [sequence] = codes_of(path)
    assert sequence[-1] == code
    assert set(sequence) <= {"00", code}


# A preset stage's enable latch has no state of its own at the operating
# point, and a disabled stage that starts enabled drives its plates until the
# first dead time (doc/sizing.rst, section 12.3).
@pytest.mark.parametrize("deck", ["full.sp", "fullstress.sp", "single.sp", "singlestress.sp", "modes.sp",
                                  "step_11_01.sp", "step_11_00.sp", "step_10_00.sp", "release.sp",
                                  "long/full.sp", "long/single.sp", "long/modes.sp"])
def test_enable_latches_start_in_the_first_code(deck):
    assert latch_mismatches(BENCHES / deck) == []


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


def test_missing_source_fails(cases):
    with pytest.raises(ValueError, match="no source vin"):
        source_points(cases / "deck_no_bits.sp", "vin")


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


def test_enable_latch_against_the_code_is_seen(cases):
    # code 01, then code 11 by alterparam with the latches left as they were
    assert latch_mismatches(cases / "deck_latch_wrong.sp") == [(1, 2, 0.0), (2, 2, VIN), (2, 3, VIN)]


def test_enable_latch_not_preset_fails(cases):
    with pytest.raises(ValueError, match="no enable latch of stage 3"):
        latch_mismatches(cases / "deck_latch_missing.sp")


def test_codes_follow_pwl_and_alterparam(cases):
    assert codes_of(cases / "deck_codes.sp") == [["11", "10", "00"], ["01"]]


@pytest.mark.parametrize("case, says", [
    ("deck_no_bits.sp",      "lacks vbit1 or vbit2"),
    ("deck_garbled_pwl.sp",  "no whole pairs"),
    ("deck_unknown_level.sp", "does not set"),
])
def test_codes_that_cannot_be_read_fail(cases, case, says):
    with pytest.raises(ValueError, match=says):
        codes_of(cases / case)
