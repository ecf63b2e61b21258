# ------------------------------------------------------------------
# test_review_table.py    rows of the design review table
# ------------------------------------------------------------------
import re

import pytest

from conftest import ROOT

REVIEW = ROOT / "doc" / "design_review.rst"
CASES  = ROOT / "tests" / "cases"

FINDINGS = ([f"O{n}" for n in range(1, 6)]
            + [f"L{n}" for n in range(1, 6)]
            + [f"B{n}" for n in range(1, 6)]
            + [f"R{n}" for n in range(1, 6)]
            + [f"M{n}" for n in range(1, 6)]
            + [f"K{n}" for n in range(1, 7)]
            + [f"G{n}" for n in range(1, 7)]
            + [f"P{n}" for n in range(1, 7)]
            + ["S1", "S2", "S3", "C1"]
            + [f"X{n}" for n in range(1, 6)]
            + [f"N{n}" for n in range(1, 12)]
            + [f"Y{n}" for n in range(1, 6)]
            + [f"V{n}" for n in range(1, 5)]
            + [f"W{n}" for n in range(1, 9)]
            + [f"D{n}" for n in range(1, 10)]
            + [f"U{n}" for n in range(1, 7)])

SCALE_HEADER = ["Severity", "Meaning"]
COLUMNS      = ["Finding", "Failing case", "Severity", "Status", "Fix", "Test, run or step"]
FILLED       = COLUMNS[1:]

DIRECTIVE = re.compile(r"^( *)\.\. list-table::(.*)$")
OPTION    = re.compile(r"^:([a-z-]+):(.*)$")


class ReviewError(Exception):
    pass


# ------------------------------------------------------------------
# List-table reader
# ------------------------------------------------------------------
def indent_of(line):
    return len(line) - len(line.lstrip(" "))


def read_table(lines, start, outer, title):
    """One list-table body from lines[start:], as a header and rows."""
    body = []
    k = start
    while k < len(lines) and (not lines[k].strip() or indent_of(lines[k]) > outer):
        body.append((k + 1, lines[k]))
        k += 1

    options = {}
    position = 0
    while position < len(body) and body[position][1].strip():
        number, line = body[position]
        match = OPTION.match(line.strip())
        if not match:
            raise ReviewError(f"line {number}: unreadable option in table '{title}'")
        options[match.group(1)] = match.group(2).strip()
        position += 1

    rows = []
    margin = None
    for number, line in body[position:]:
        if not line.strip():
            continue
        column = indent_of(line)
        text = line.strip()
        if margin is None:
            margin = column
        if column == margin and (text == "* -" or text.startswith("* - ")):
            rows.append([text[3:].strip()])
        elif column == margin + 2 and rows and (text == "-" or text.startswith("- ")):
            rows[-1].append(text[1:].strip())
        elif column >= margin + 4 and rows:
            rows[-1][-1] = (rows[-1][-1] + " " + text).strip()
        else:
            raise ReviewError(f"line {number}: unreadable line in table '{title}'")

    if options.get("header-rows") != "1":
        raise ReviewError(f"table '{title}' needs exactly one header row")
    if len(rows) < 2:
        raise ReviewError(f"table '{title}' holds no rows")
    header = rows[0]
    for row in rows[1:]:
        if len(row) != len(header):
            raise ReviewError(f"table '{title}': a row of {len(row)} cells under "
                              f"a header of {len(header)}")
    widths = options.get("widths", "auto").split()
    if widths != ["auto"] and len(widths) != len(header):
        raise ReviewError(f"table '{title}': {len(widths)} widths for {len(header)} columns")

    return {"title": title, "header": header, "rows": rows[1:]}, k


def read_list_tables(text):
    lines = text.expandtabs(8).splitlines()
    tables = []
    k = 0
    while k < len(lines):
        match = DIRECTIVE.match(lines[k])
        if not match:
            k += 1
            continue
        table, k = read_table(lines, k + 1, len(match.group(1)), match.group(2).strip())
        tables.append(table)
    return tables


# ------------------------------------------------------------------
# Review check
# ------------------------------------------------------------------
def severity_words(tables):
    scales = [t for t in tables if t["header"] == SCALE_HEADER]
    if len(scales) != 1:
        raise ReviewError(f"{len(scales)} severity scale tables, one expected")
    words = [row[0].lower() for row in scales[0]["rows"]]
    if "" in words:
        raise ReviewError("the severity scale has an empty word")
    return set(words)


def finding_rows(tables):
    found = {}
    for table in tables:
        if not table["header"] or table["header"][0] != COLUMNS[0]:
            continue
        for label in COLUMNS:
            if label not in table["header"]:
                raise ReviewError(f"table '{table['title']}' has no column '{label}'")
        for row in table["rows"]:
            cells = dict(zip(table["header"], row))
            name = cells[COLUMNS[0]]
            if name in found:
                raise ReviewError(f"{name}: more than one row")
            found[name] = cells
    return found


def check_review(text, expected):
    tables = read_list_tables(text)
    words = severity_words(tables)
    found = finding_rows(tables)
    problems = []

    for name in expected:
        if name not in found:
            problems.append(f"{name}: no row")
            continue
        for label in FILLED:
            if not found[name][label]:
                problems.append(f"{name}: empty {label} cell")
        severity = found[name]["Severity"].lower()
        if severity and severity not in words:
            problems.append(f"{name}: unknown severity '{severity}'")

    for name in found:
        if name not in expected:
            problems.append(f"{name}: not a known finding")

    if problems:
        raise ReviewError("\n".join(problems))
    return found


def load(path):
    if not path.is_file():
        raise ReviewError(f"{path.name}: no such file")
    return path.read_text(encoding="utf-8")


# ------------------------------------------------------------------
# The project's table
# ------------------------------------------------------------------
def test_every_finding_has_a_full_row():
    found = check_review(load(REVIEW), FINDINGS)
    assert sorted(found) == sorted(FINDINGS)


# ------------------------------------------------------------------
# Reader on the own cases
# ------------------------------------------------------------------
GOOD = ["O1", "O2"]


def case(name):
    return load(CASES / f"review_{name}.rst")


def test_good_case_is_read_cell_by_cell():
    tables = read_list_tables(case("good"))
    assert [t["title"] for t in tables] == ["Severity scale", "Findings"]
    assert tables[1]["header"] == COLUMNS
    assert tables[1]["rows"][0][1] == ("Two inputs 16 LSB apart give the same code, "
                                       "a step of 16 codes.")
    assert severity_words(tables) == {"high", "low"}
    assert sorted(check_review(case("good"), GOOD)) == GOOD


@pytest.mark.parametrize("name,message", [
    ("missing_finding",  "O2: no row"),
    ("empty_cell",       "O2: empty Fix cell"),
    ("unknown_severity", "O2: unknown severity 'severe'"),
    ("garbled",          "a row of 5 cells under a header of 6"),
])
def test_broken_case_fails(name, message):
    with pytest.raises(ReviewError, match=message):
        check_review(case(name), GOOD)


def test_missing_file_fails():
    with pytest.raises(ReviewError, match="no such file"):
        load(CASES / "review_absent.rst")


# ------------------------------------------------------------------
# Reader on garbled variants of the good case
# ------------------------------------------------------------------
def variant(old, new):
    text = case("good")
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ("     - Not built\n", "    - Not built\n", "unreadable line"),
    ("   * - O2\n", "   *- O2\n", "unreadable line"),
    ("   :header-rows: 1\n   :widths: 6", "   :widths: 6", "exactly one header row"),
    (":widths: 6 28 7 8 25 26", ":widths: 6 28 7 8 25", "5 widths for 6 columns"),
    ("   :widths: 20 80\n", "   widths 20 80\n", "unreadable option"),
])
def test_garbled_table_fails(old, new, message):
    with pytest.raises(ReviewError, match=message):
        check_review(variant(old, new), GOOD)


def test_missing_scale_fails():
    text = variant(".. list-table:: Severity scale", "A severity scale.")
    with pytest.raises(ReviewError, match="0 severity scale tables"):
        check_review(text, GOOD)


def test_missing_column_fails():
    text = variant("     - Status\n", "     - State\n")
    with pytest.raises(ReviewError, match="no column 'Status'"):
        check_review(text, GOOD)


def test_repeated_finding_fails():
    text = variant("   * - O2\n", "   * - O1\n")
    with pytest.raises(ReviewError, match="O1: more than one row"):
        check_review(text, GOOD)


def test_unknown_finding_fails():
    with pytest.raises(ReviewError, match="O2: not a known finding"):
        check_review(case("good"), ["O1"])
