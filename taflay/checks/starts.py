# ==========================================================================================
# taflay/checks/starts.py: no bench run's start names an absent node
# ==========================================================================================
"""ngspice ignores a .nodeset term on a node that its netlist lacks, with a warning, and the
run goes on from a weaker start. Every run folder under the given folders whose deck holds a
.nodeset is read: its log must be ngspice's and carry no such warning."""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

ABSENT  = re.compile(r"Nodeset on non-existent node - (\S+?),? ignored")
CIRCUIT = re.compile(r"^Circuit: ", re.MULTILINE)
NODESET = re.compile(r"^\.nodeset\s", re.MULTILINE | re.IGNORECASE)


class StartsError(Exception):
    """Folders that give no verdict: no run with a start, or a log that cannot be read."""


def absent(folder: Path) -> list[str]:
    """The nodes that one run's log names as absent; a run folder holds run.sp and run.log."""
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        raise StartsError(f"{folder}: no run.log beside a deck with a start") from None
    if not CIRCUIT.search(text):
        raise StartsError(f"{log}: not an ngspice log (no Circuit line)")
    return list(dict.fromkeys(ABSENT.findall(text)))


def runs(folders: list[Path]) -> list[Path]:
    """Every run folder below the given ones whose deck holds a start."""
    found = []
    for top in folders:
        if not top.is_dir():
            raise StartsError(f"{top}: no such folder")
        for deck in sorted(top.rglob("run.sp")):
            if NODESET.search(deck.read_text(errors="replace")):
                found.append(deck.parent)
    if not found:
        raise StartsError(f"no run with a .nodeset below {', '.join(map(str, folders))}")
    return found


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="taflay.checks.starts")
    parser.add_argument("folders", nargs="+", type=Path, help="signoff output folders")
    args = parser.parse_args(argv)
    try:
        folders = runs(args.folders)
        bad = {folder: nodes for folder in folders if (nodes := absent(folder))}
    except StartsError as error:
        print(f"starts: error: {error}")
        print("starts: FAIL, no verdict")
        return 1
    for folder, nodes in bad.items():
        print(f"starts {folder}: {len(nodes)} absent node(s), first {nodes[0]}")
    print(f"starts: {len(folders)} runs read, {len(bad)} with a start on an absent node")
    print("starts: FAIL" if bad else "starts: pass")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
