# ==========================================================================================
# tests/test_starts.py: the start check on ngspice's own logs
# ==========================================================================================
import subprocess
from pathlib import Path

import pytest

from taflay.checks import starts

DECK = """* start case
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.nodeset {nodeset}
.control
op
print v(b)
.endc
.end
"""


def run_folder(top: Path, name: str, nodeset: str) -> Path:
    """A run folder as signoff leaves one: the deck and ngspice's log beside it."""
    folder = top / "spec" / "op" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(DECK.format(nodeset=nodeset))
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=60)
    (folder / "run.log").write_text(out.stdout + out.stderr)
    return folder


def test_a_start_on_nodes_that_exist_passes(tmp_path, capsys):
    run_folder(tmp_path, "tt", "v(b)=0.5 v(a)=1")
    assert starts.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == [
        "starts: 1 runs read, 0 with a start on an absent node", "starts: pass"]


def test_a_start_on_an_absent_node_fails_and_names_it(tmp_path, capsys):
    run_folder(tmp_path, "tt", "v(b)=0.5")
    bad = run_folder(tmp_path, "slow_hot", "v(b)=0.5 v(xdut.x373_t)=0")
    assert starts.absent(bad) == ["xdut.x373_t"]
    assert starts.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert f"starts {bad}: 1 absent node(s), first xdut.x373_t" in out
    assert out.splitlines()[-1] == "starts: FAIL"


def test_runs_without_a_start_are_not_read(tmp_path):
    folder = run_folder(tmp_path, "tt", "v(b)=0.5")
    (folder / "run.sp").write_text(DECK.replace(".nodeset {nodeset}\n", ""))
    with pytest.raises(starts.StartsError, match="no run with a .nodeset"):
        starts.runs([tmp_path])


@pytest.mark.parametrize("damage, says", [
    ("missing log", "no run.log"),
    ("garbled log", "not an ngspice log"),
    ("missing folder", "no such folder"),
])
def test_a_run_that_cannot_be_read_fails(tmp_path, capsys, damage, says):
    folder = run_folder(tmp_path, "tt", "v(b)=0.5")
    target = tmp_path
    if damage == "missing log":
        (folder / "run.log").unlink()
    elif damage == "garbled log":
        (folder / "run.log").write_text("\x00\x01 not a log\n")
    else:
        target = tmp_path / "nowhere"
    assert starts.main([str(target)]) == 1
    out = capsys.readouterr().out
    assert says in out and out.splitlines()[-1] == "starts: FAIL, no verdict"
