# ==========================================================================================
# test_readme_record.py : figures marked as the CI record against it
# ==========================================================================================

import pathlib
import re

import pytest

ROOT    = pathlib.Path(__file__).resolve().parent.parent
README  = ROOT / "README.md"
REVIEW  = ROOT / "doc" / "design_review.rst"
RECORD  = ROOT / "doc" / "results" / "ci-run.txt"
CORNERS = ("tt", "ss_hot", "ff_cold")
MARK    = "CI record"
OUTSIDE = "ss_cold and ff_hot"

# A number standing alone, so that hashes such as 8f985d5 and names such as ss_hot hold none
NUMBER = re.compile(r"(?<![\w.])-?\d+(?:\.\d+)?(?![\w.])")


# ------------------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------------------

def cells(line):
    return [cell for cell in re.split(r"\s{2,}", line.strip()) if cell]


def sections(text):
    """{number: lines} of the record's numbered, underlined sections."""
    found, current = {}, None
    lines = text.splitlines()
    for index, line in enumerate(lines):
        heading = re.match(r"^(\d)\. ", line)
        if heading and index + 1 < len(lines) and lines[index + 1].startswith("="):
            current = int(heading.group(1))
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return found


def record_values(text):
    """Every value of a record by corner, every number it holds, and its row names.

    Section 6, the printed figures, is read where the record has it: the record of 74e4597
    was written before make ci-record carried printed figures."""
    parts = sections(text)
    missing = [number for number in (1, 2, 5) if number not in parts]
    if missing:
        raise ValueError(f"the record lacks section {', '.join(map(str, missing))}")
    by_corner = {corner: set() for corner in CORNERS}
    rows = set()
    for line in parts[2]:
        row = cells(line)
        if len(row) == 7 and row[2] in by_corner:
            by_corner[row[2]].add(float(row[3]))
            rows.add(row[0])
    if not rows:
        raise ValueError("section 2 of the record holds no figure")
    for line in parts[5]:
        row = cells(line)
        if len(row) == 4 and row[0] == "spec" and row[2] in by_corner and NUMBER.fullmatch(row[3]):
            by_corner[row[2]].add(float(row[3]))
    header = None
    for line in parts.get(6, []):
        row = cells(line)
        if row[:2] == ["bench", "figure"]:
            header = row
        elif header and len(row) == len(header) and set("".join(row)) != {"-"}:
            for corner, value in zip(header[2:], row[2:]):
                if corner in by_corner and value != "-":
                    by_corner[corner].add(float(value))
    anywhere = {float(match) for match in NUMBER.findall(text)}
    return by_corner, anywhere, rows


def held(shown, values):
    """A shown number is held when some value rounds to it at the digits shown."""
    digits = len(shown.partition(".")[2])
    return any(abs(value - float(shown)) <= 0.5 * 10 ** -digits + 1e-9 for value in values)


# ------------------------------------------------------------------------------------------
# Documents
# ------------------------------------------------------------------------------------------

def markdown_tables(text):
    """(header, row) of every markdown table row."""
    header = None
    for line in text.splitlines():
        if not line.startswith("|"):
            header = None
            continue
        row = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = row
        elif not set("".join(row)) <= set("-: "):
            yield header, row


def marked_rows(text):
    """(header, row) of every table row whose run, its last cell, is the CI record."""
    return [(header, row) for header, row in markdown_tables(text)
            if row[-1].startswith(MARK) and set(CORNERS) <= set(header)]


def chunks(text):
    """Paragraphs and list-table cells, each as one line of text; tables left out."""
    found, current = [], []
    for line in text.splitlines():
        cell = re.match(r"^\s*(?:\* )?- (.*)$", line)
        if line.startswith("|") or not line.strip() or cell:
            if current:
                found.append(" ".join(current))
            current = [cell.group(1)] if cell else []
        else:
            current.append(line.strip())
    if current:
        found.append(" ".join(current))
    return found


def marked_sentences(text):
    return [sentence for chunk in chunks(text)
            for sentence in re.split(r"(?<=\.)\s+(?=[A-Za-z`])", chunk)
            if f"({MARK})" in sentence]


def corner_misses(text, by_corner):
    """Numbers of marked table cells that the record does not give at that corner."""
    missing, checked = [], 0
    for header, row in marked_rows(text):
        for corner in CORNERS:
            for shown in NUMBER.findall(row[header.index(corner)]):
                checked += 1
                if not held(shown, by_corner[corner]):
                    missing.append(f"{row[0]} at {corner}: {shown}")
    return missing, checked


def sentence_misses(text, anywhere):
    return [f"{shown} in '{sentence[:70]}'" for sentence in marked_sentences(text)
            for shown in NUMBER.findall(sentence) if not held(shown, anywhere)]


# ------------------------------------------------------------------------------------------
# Committed documents
# ------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def record():
    assert RECORD.is_file(), f"no CI record at {RECORD.relative_to(ROOT)}"
    return record_values(RECORD.read_text())


def test_every_corner_figure_marked_as_the_ci_record_is_in_it(record):
    by_corner, _, _ = record
    missing, checked = corner_misses(README.read_text(), by_corner)
    assert checked, "no README table row is marked as the CI record"
    assert not missing, "not in the CI record: " + "; ".join(missing)


def test_every_row_of_the_record_has_a_marked_readme_row(record):
    _, _, rows = record
    named = {name.strip() for _, row in marked_rows(README.read_text())
             for name in row[0].split(",")}
    assert not rows - named, f"record rows with no README row: {sorted(rows - named)}"


@pytest.mark.parametrize("document", [README, REVIEW], ids=["readme", "design_review"])
def test_every_sentence_marked_as_the_ci_record_quotes_it(record, document):
    _, anywhere, _ = record
    text = document.read_text()
    assert marked_sentences(text), f"no sentence of {document.name} is marked ({MARK})"
    missing = sentence_misses(text, anywhere)
    assert not missing, "not in the CI record: " + "; ".join(missing)


def test_every_outside_corner_figure_is_in_its_make_corners_record():
    """The column of ss_cold and ff_hot quotes make corners, one printout a bench and corner."""
    results = ROOT / "doc" / "results"
    missing, checked = [], 0
    for header, row in markdown_tables(README.read_text()):
        if OUTSIDE not in header:
            continue
        bench = re.search(r"\b(\w+) bench\b", row[-1])
        for part in re.split(r"[;,]\s*(?=-?\d)", row[header.index(OUTSIDE)]):
            corner = re.search(r"\b(ss_cold|ff_hot)\b", part)
            shown = NUMBER.findall(part)
            if not shown:
                continue
            assert corner and bench, f"{row[0]}: '{part}' names no corner or bench"
            path = results / f"corner-{bench.group(1)}-{corner.group(1)}.txt"
            assert path.is_file(), f"{row[0]}: no make corners record {path.name}"
            values = {float(value) for value in NUMBER.findall(path.read_text())}
            checked += len(shown)
            missing += [f"{row[0]} at {corner.group(1)}: {value}" for value in shown
                        if not held(value, values)]
    assert checked, "no README figure quotes make corners"
    assert not missing, "not in the make corners record: " + "; ".join(missing)


def test_the_record_is_of_a_clean_tree():
    run = dict(cells(line)[:2] for line in sections(RECORD.read_text())[1]
               if len(cells(line)) >= 2)
    assert run["tree"] == "clean"
    assert re.fullmatch(r"[0-9a-f]{40}", run["commit"])


# ------------------------------------------------------------------------------------------
# The check itself, on small known inputs
# ------------------------------------------------------------------------------------------

SMALL_RECORD = """Record of one CI run.

1. Run
======

item    value
------  -----
commit  0123456789abcdef0123456789abcdef01234567
tree    clean

2. Figures
==========

row            figure              corner   value    unit  limit   status
-------------  ------------------  -------  -------  ----  ------  ------
phase_margin   model.pm_min_deg    tt       66.579   deg   >= 50   pass
phase_margin   model.pm_min_deg    ss_hot   68.6042  deg   >= 50   pass
phase_margin   model.pm_min_deg    ff_cold  62.6039  deg   >= 50   pass

5. Bench CPU
============

run    bench  corner   cpu s
-----  -----  -------  -----
spec   model  tt       802.1

6. Printed figures
==================

bench  figure          tt       ss_hot   ff_cold
-----  --------------  -------  -------  -------
model  pm_min_deg      66.579   68.6042  62.6039
loop   spur_dbc        -79.2    -81.41   -
"""

SMALL_README = """Some prose. The model bench took 802.1 s at tt (CI record).

| row | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| phase_margin | 66.6° | 68.6° | 62.6° | CI record, model bench |
| reference spur | -79.2 dBc | -81.4 dBc | | CI record, loop bench |
| older figure | 1.23 | 4.56 | 7.89 | bench log of an older run |
"""


def small_record():
    return record_values(SMALL_RECORD)


def test_a_known_readme_passes():
    by_corner, anywhere, rows = small_record()
    assert rows == {"phase_margin"}
    assert corner_misses(SMALL_README, by_corner) == ([], 5)
    assert sentence_misses(SMALL_README, anywhere) == []


def test_rows_of_another_run_are_not_checked():
    by_corner, _, _ = small_record()
    text = SMALL_README.replace("bench log of an older run", "CI record, older run")
    missing, _ = corner_misses(text, by_corner)
    assert missing == ["older figure at tt: 1.23", "older figure at ss_hot: 4.56",
                       "older figure at ff_cold: 7.89"]


@pytest.mark.parametrize("shown, wrong", [("66.6°", "33.3°"), ("68.6°", "62.6°")])
def test_a_halved_or_swapped_corner_figure_fails(shown, wrong):
    by_corner, _, _ = small_record()
    missing, _ = corner_misses(SMALL_README.replace(shown, wrong, 1), by_corner)
    assert len(missing) == 1 and wrong.rstrip("°") in missing[0]


def test_the_sign_of_a_figure_counts():
    by_corner, _, _ = small_record()
    missing, _ = corner_misses(SMALL_README.replace("-81.4 dBc", "81.4 dBc"), by_corner)
    assert missing == ["reference spur at ss_hot: 81.4"]


def test_a_marked_sentence_with_another_figure_fails():
    _, anywhere, _ = small_record()
    text = SMALL_README.replace("802.1 s", "1604.2 s")
    assert sentence_misses(text, anywhere) == [
        "1604.2 in 'The model bench took 1604.2 s at tt (CI record).'"]


def test_a_marked_sentence_in_a_review_cell_is_read_across_its_lines():
    _, anywhere, _ = small_record()
    review = ("   * - RV2\n     - model bench: 62.6 to 68.6 deg at the three CI corners (CI\n"
              "       record). The sweep gives 56.3 deg.\n")
    assert sentence_misses(review, anywhere) == []
    assert sentence_misses(review.replace("62.6", "60.1"), anywhere) == [
        "60.1 in 'model bench: 60.1 to 68.6 deg at the three CI corners (CI record).'"]


def test_a_record_without_its_figures_fails():
    text = SMALL_RECORD.replace("2. Figures\n==========", "Figures")
    with pytest.raises(ValueError, match="section 2"):
        record_values(text)


def test_a_record_of_figures_without_values_fails():
    head, _, tail = SMALL_RECORD.partition("phase_margin   model")
    garbled = head + "\n5. Bench CPU" + tail.partition("5. Bench CPU")[2]
    with pytest.raises(ValueError, match="no figure"):
        record_values(garbled)


def test_the_matching_rule_reads_the_digits_shown():
    assert held("1.85", {1.85001})
    assert held("428", {427.6})
    assert not held("1.85", {1.86})
    assert not held("3.7", {7.4})
    assert not held("-79.2", {79.2})
