# ==========================================================================================
# tests/test_coupling.py: wiring capacitance sums on netlists with known answers
# ==========================================================================================
import subprocess
import sys
from pathlib import Path

import pytest

from taflay.checks import coupling

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
KNOWN = (CASES / "coupling_known.spice").read_text()


def figures(nets):
    return {n: (round(s * 1e15, 6), round(t * 1e15, 6))
            for n, s, t in coupling.table(coupling.capacitors(KNOWN, "top"), nets)}


# ------------------------------------------------------------------------------------------
# Hand sums
# ------------------------------------------------------------------------------------------
def test_known():
    # IN: 2 + 3 (to Q, tied to VDD) + 10 to VDD; 0.5 to the inner net, 1.5 + 250 to VSS
    # xs.a_inner: 4 to VDD, 0.5 to IN
    assert figures(["IN", "xs.a_inner"]) == {"in": (15.0, 267.0), "xs.a_inner": (4.0, 4.5)}


def test_total():
    assert coupling.total(coupling.capacitors(KNOWN, "top")) * 1e15 == pytest.approx(271.0)


def test_either_order():
    reverse = KNOWN.replace("C1 A Q 2f", "C1 Q A 2f").replace("C6 VDD IN 10f", "C6 IN VDD 10f")
    pairs = coupling.capacitors(reverse, "top")
    assert coupling.table(pairs, ["in"]) == coupling.table(coupling.capacitors(KNOWN, "top"),
                                                           ["in"])


@pytest.mark.parametrize("text, unit", [("1.5f", 1.5e-15), ("0.25p", 2.5e-13), ("2e-15", 2e-15),
                                        ("3meg", 3e6), ("1.0pF", 1e-12)])
def test_values(text, unit):
    assert coupling.value(text, 1) == pytest.approx(unit)


# ------------------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    (KNOWN.replace("0.25p", "0.25q"), "not a number"),
    (KNOWN.replace("C4 A VSS 1.5f", "C4 A VSS"), "not understood"),
    (KNOWN.replace("C4 A VSS 1.5f", "C4 A B VSS 1.5f"), "is not 'C a b value'"),
    (KNOWN.replace(".subckt top", ".subckt other"), "no .subckt top"),
    (".subckt top A\nR1 A B 1k\n.ends top\n", "no capacitor"),
])
def test_garbled(text, message):
    with pytest.raises(coupling.CouplingError, match=message):
        coupling.table(coupling.capacitors(text, "top"), ["a"])


def test_unknown_net():
    with pytest.raises(coupling.CouplingError, match="net nowhere has no capacitor"):
        figures(["nowhere"])


def command(*args):
    return subprocess.run([sys.executable, "-m", "taflay.checks.coupling", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command(tmp_path):
    ok = command(CASES / "coupling_known.spice", "top", "in")
    assert ok.returncode == 0, ok.stderr
    assert ok.stdout.splitlines()[-1].split() == ["in", "15.00", "267.00"]
    assert command(tmp_path / "missing.spice", "top", "in").returncode == 1
    assert command(CASES / "coupling_known.spice", "top").returncode == 2
