# ==========================================================================================
# tests/test_tclcase.py: a case's commands are checked, its comments are not
# ==========================================================================================
import shutil
from types import SimpleNamespace

import pytest

from tests import tclcase
from tests.test_cascode import CALLS

CASE = "cascode_n2.tcl"
CALL, BUILD = CALLS[CASE]
MODULE = "test_cascode"
COMMITTED = tclcase.CASES / CASE


@pytest.fixture
def cases(tmp_path, monkeypatch):
    """A copy of the committed case, checked in place of it."""
    shutil.copy(COMMITTED, tmp_path / CASE)
    monkeypatch.setattr(tclcase, "CASES", tmp_path)
    return tmp_path


def edit(cases, change):
    path = cases / CASE
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


def test_committed_case_opens_with_note_and_banner():
    lines = COMMITTED.read_text().splitlines()
    assert lines[0] == tclcase.note(CALL, MODULE)
    assert lines[1:4] == tclcase.banner(CASE, CALL).splitlines()


def test_a_banner_change_alone_passes(cases):
    edit(cases, lambda lines: [lines[0], "# " + "-" * 90, "# another description",
                               "# " + "-" * 90, "# and a comment more"] + lines[4:])
    tclcase.check(CASE, CALL, BUILD, MODULE)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:4] + ["paint metal1"] + lines[4:],
    lambda lines: lines[:4] + lines[5:],
    lambda lines: lines[:4] + [lines[4].replace("0.77", "0.78")] + lines[5:],
], ids=["added", "dropped", "moved"])
def test_a_changed_command_fails(cases, change):
    edit(cases, change)
    with pytest.raises(AssertionError, match="differs"):
        tclcase.check(CASE, CALL, BUILD, MODULE)


def test_a_case_without_its_note_fails(cases):
    edit(cases, lambda lines: lines[1:])
    with pytest.raises(AssertionError, match="generated note"):
        tclcase.check(CASE, CALL, BUILD, MODULE)


def test_a_build_with_a_comment_line_fails(cases):
    def build():
        return SimpleNamespace(tcl="# a comment line\n" + BUILD().tcl)
    with pytest.raises(AssertionError, match="starting with #"):
        tclcase.check(CASE, CALL, build, MODULE)


def test_write_then_check(cases):
    tclcase.write({CASE: (CALL, BUILD)}, MODULE)
    assert (cases / CASE).read_text() == COMMITTED.read_text()
    tclcase.check(CASE, CALL, BUILD, MODULE)
