# ==========================================================================================
# tests/test_misses.py: every listed miss has its failing case, and every case its row
# ==========================================================================================
import re
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CASE    = re.compile(r"xfail\(strict=True,\s*reason=\"taflay:miss:(\w+)")
ROW     = re.compile(r"^taflay:miss:(\w+)\s+\S", re.MULTILINE)


def cases(folder: Path) -> set[str]:
    return {m for path in folder.glob("test_*.py") for m in CASE.findall(path.read_text())}


def rows(pending: Path) -> set[str]:
    return set(ROW.findall(pending.read_text()))


def test_misses_and_rows_agree():
    assert cases(ROOT / "tests") == rows(ROOT / "signoff" / "pending")


def test_a_case_without_its_row_is_seen(tmp_path):
    marker = '@pytest.mark.xfail(strict=True, reason="taflay:' + 'miss:a_b")'
    (tmp_path / "test_x.py").write_text(marker + "\n")
    (tmp_path / "pending").write_text("taflay:miss:*      any\ntaflay:miss:c_d    why\n")
    assert cases(tmp_path) == {"a_b"}
    assert rows(tmp_path / "pending") == {"c_d"}
