# ==========================================================================================
# tests/test_design_review.py: the review table's four columns and named tests
# ==========================================================================================
import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "doc" / "design_review.rst"
HEADER = ["Case", "Severity", "Fix, or why none", "Covered by"]
CASES = ([f"DR-{n}" for n in range(1, 18)] + ["SR-1"] + [f"DR-{n}" for n in range(18, 31)]
         + ["FR-1", "FR-2"])
SEVERITIES = {"high", "medium", "low"}
COVER = re.compile(r"tests/test_\w+\.py|::\w+|\bruns? [SBVQLRN]\d|Build steps? \d|own rows? |"
                   r"every (CI|sign-off) run")


# ---------------------------------------------------------------------------------------
# Reading the table
# ---------------------------------------------------------------------------------------

def rows(text: str) -> list[list[str]]:
    """The cells of the list-table, each row a list, continuation lines joined."""
    start = text.find(".. list-table::")
    if start < 0:
        raise ValueError("no list-table")
    table: list[list[str]] = []
    for line in text[start:].splitlines()[1:]:
        if line.startswith("   * - "):
            table.append([line[7:].strip()])
        elif line.startswith("     - "):
            if not table:
                raise ValueError(f"a cell before any row: {line!r}")
            table[-1].append(line[7:].strip())
        elif line.startswith("       ") and table:
            table[-1][-1] += " " + line.strip()
        elif line.strip() and not line.startswith("   :") and table:
            break
    return table


def problems(table: list[list[str]], root: Path) -> list[str]:
    """Every way the table falls short: a column, a case, a severity or a named test."""
    found: list[str] = []
    if not table or table[0] != HEADER:
        return [f"header is {table[:1]}, not {HEADER}"]
    ids = []
    for row in table[1:]:
        case = row[0].split(".")[0] if row else "?"
        ids.append(case)
        if len(row) != 4 or not all(row):
            found.append(f"{case}: {len(row)} columns, or an empty one")
            continue
        if row[1] not in SEVERITIES:
            found.append(f"{case}: severity {row[1]!r}")
        if not COVER.search(row[3]):
            found.append(f"{case}: names no test, run or build step")
        found += [f"{case}: {name}" for name in missing_tests(row[3], root)]
    if ids != CASES:
        found.append(f"cases are {ids}, not {CASES}")
    return found


def missing_tests(cell: str, root: Path) -> list[str]:
    """Named tests that do not exist; '::name' alone belongs to the file named last."""
    missing: list[str] = []
    current: Path | None = None
    for match in re.finditer(r"(tests/test_\w+\.py)|::(\w+)", cell):
        if match.group(1):
            current = root / match.group(1)
            if not current.is_file():
                missing.append(f"no {match.group(1)}")
                current = None
            continue
        if current is None:
            missing.append(f"::{match.group(2)} names no file")
            continue
        names = {node.name for node in ast.walk(ast.parse(current.read_text()))
                 if isinstance(node, ast.FunctionDef)}
        if match.group(2) not in names:
            missing.append(f"no {current.name}::{match.group(2)}")
    return missing


# ---------------------------------------------------------------------------------------
# The committed table
# ---------------------------------------------------------------------------------------

def test_every_case_has_its_four_columns_and_existing_tests():
    assert problems(rows(TABLE.read_text()), ROOT) == []


# ---------------------------------------------------------------------------------------
# The reader on small tables
# ---------------------------------------------------------------------------------------

def _table(*cases: tuple[str, ...]) -> str:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [tuple(HEADER), *cases]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n\nAfter the table.\n"


GOOD = ("DR-1. a case", "high", "a fix", "tests/test_design.py::test_eq8_design_point")


def _all(row: tuple[str, ...]) -> list[list[str]]:
    named = [(f"{c}. case",) + row[1:] for c in CASES]
    return rows(_table(*named))


def test_a_full_table_passes():
    assert problems(_all(GOOD), ROOT) == []


@pytest.mark.parametrize("row, word", [
    (GOOD[:3], "columns"),
    (GOOD[:3] + ("",), "columns"),
    (("DR-1. a case", "grave", "a fix", GOOD[3]), "severity"),
    (("DR-1. a case", "high", "a fix", "a feeling"), "names no test"),
    (("DR-1. a case", "high", "a fix", "tests/test_nothing.py"), "no tests/test_nothing.py"),
    (("DR-1. a case", "high", "a fix", "tests/test_design.py::test_nothing"), "test_nothing"),
    (("DR-1. a case", "high", "a fix", "::test_eq8_design_point"), "names no file")])
def test_a_short_row_fails(row, word):
    found = problems(_all(row), ROOT)
    assert found and all(word in f for f in found), found


def test_a_missing_or_reordered_case_fails():
    named = [(f"{c}. case",) + GOOD[1:] for c in CASES]
    assert "cases are" in problems(rows(_table(*named[1:])), ROOT)[0]
    assert "cases are" in problems(rows(_table(named[1], named[0], *named[2:])), ROOT)[0]


def test_continuation_lines_join_their_cell():
    text = _table(("DR-1. a", "high", "a fix", "tests/test_design.py\n       ::test_x"))
    assert rows(text)[1][3] == "tests/test_design.py ::test_x"


def test_a_missing_or_garbled_table_fails():
    with pytest.raises(ValueError):
        rows("Design review\n=============\n")
    with pytest.raises(ValueError):
        rows(".. list-table::\n\n     - a cell without its row\n")
    assert problems(rows(".. list-table::\n\n   * - Case\n     - Severity\n"), ROOT)
