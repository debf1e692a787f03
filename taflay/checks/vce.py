# ==========================================================================================
# taflay/checks/vce.py: greatest and least VCE of every npn13G2
# ==========================================================================================
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from taflay import benches
from taflay.netlist import spice

ROOT        = Path(__file__).resolve().parents[2]
BIAS_SOURCE = ROOT / "benches" / "bias_source.sp"
TIMEOUT     = 600          # s, for one operating point
DECK        = "vce.sp"
LOG         = "vce.log"

# The deck's own nets, joined to the top's ports of the same name
NETS = ("IN1", "IN2", "IN3", "IOUT", "IB1", "IB2", "IB3", "IB4", "VCM", "VDD", "VSS")

VALUE = re.compile(r"^vce(\d+)\s*=\s*(\S+)", re.MULTILINE)


class VceError(spice.NetlistError):
    """A top, run or result that gives no VCE figure."""


# ------------------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------------------
def connect(ports: list[str]) -> list[str]:
    """The deck's nets in the order of the top's ports, matched by name."""
    unknown = [p for p in ports if p.upper() not in NETS]
    missing = [n for n in NETS if n.lower() not in ports]
    if unknown:
        raise VceError(f"the top has ports the deck does not drive: {' '.join(unknown)}")
    if missing:
        raise VceError(f"the top lacks ports the deck drives: {' '.join(missing)}")
    return [p.upper() for p in ports]


def probe(node: str) -> str:
    return spice.GROUND if node == spice.GROUND else f"v({node})"


def deck(hbts: list[spice.Hbt], top: str, nets: list[str], header: Path, netlist: Path,
         vdd: float, nodeset: str) -> str:
    """An operating point of top that prints vceN for the Nth of hbts."""
    lines = [
        f"* vce: the operating point of every npn13G2 in {top}",
        f".include {header}",
        f".include {netlist}",
        f".include {BIAS_SOURCE}",
        "",
        f"VDD  VDD  0    {vdd}",
        "VSS  VSS  0    0",
        f"VCM  VCM  0    {benches.VCM}",
        "VOUT IOUT VCM  0",
        "XB   IB1 IB2 IB3 IB4 VDD VSS bias_source",
        f"XDUT {' '.join(nets)} {top}",
        "",
        "* the benches' start; ngspice may still step gmin from it",
        f".options rshunt={benches.RSHUNT}",
        f".nodeset {nodeset}",
        "",
        ".control",
        "set num_threads=1",
        "op",
    ]
    for index, hbt in enumerate(hbts):
        lines.append(f"let vce{index} = {probe(hbt.collector)} - {probe(hbt.emitter)}")
        lines.append(f"print vce{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------------------
def spiceinit(folder: Path):
    """Give ngspice the kit's OSDI models unless signoff already has."""
    # ngspice reads a .spiceinit in the run folder in place of the one in
    # $SPICE_USERINIT_DIR, where signoff writes its own. A copy would hide signoff's.
    if (folder / ".spiceinit").exists():
        return
    user = os.environ.get("SPICE_USERINIT_DIR")
    if user and (Path(user) / ".spiceinit").exists():
        return
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise VceError("PDK_ROOT is not set, so there is no kit .spiceinit")
    source = Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise VceError(f"no kit .spiceinit at {source}")
    shutil.copyfile(source, folder / ".spiceinit")


def ngspice(folder: Path, text: str, deck: str, log: str, timeout: float,
            error: type[spice.NetlistError] = VceError) -> subprocess.CompletedProcess:
    """Write the deck into folder, run it in batch and keep its log; a run that cannot start,
    runs past the timeout or exits with an error raises `error`."""
    (folder / deck).write_text(text)
    spiceinit(folder)
    try:
        run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                             text=True, timeout=timeout, env=dict(os.environ, PDK="ihp-sg13g2"))
    except FileNotFoundError:
        raise error("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice ran past {timeout} s") from None
    (folder / log).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise error(f"ngspice exited with code {run.returncode}, see {folder / log}")
    return run


def simulate(folder: Path, text: str) -> str:
    """Run the deck in folder and return what ngspice printed."""
    return ngspice(folder, text, DECK, LOG, TIMEOUT).stdout


def values(output: str, hbts: list[spice.Hbt]) -> list[float]:
    """Each HBT's VCE from ngspice's output, in the order of hbts."""
    printed = {int(index): text for index, text in VALUE.findall(output)}
    if not printed:
        raise VceError("the simulation printed no VCE")
    result = []
    for index, hbt in enumerate(hbts):
        try:
            value = float(printed[index])
        except (KeyError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise VceError(f"no VCE for {hbt.name} (nodes {hbt.collector}, {hbt.emitter})")
        result.append(value)
    return result


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------
def environment(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        raise VceError(f"{name} is not set")
    return value


def inputs(error: type[spice.NetlistError] = VceError) -> tuple[Path, str, Path, Path, float]:
    """What signoff gives a command bench: the netlist's path and text, the corner's header,
    the run folder and the supply."""
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise error("SIGNOFF_VDD is not a number") from None
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"cannot read the netlist {netlist}: {reason.__class__.__name__}") from None
    return netlist, text, header, folder, vdd


def check(top: str) -> list[str]:
    """The figure and summary lines for top, or a NetlistError."""
    netlist, text, header, folder, vdd = inputs()

    cells = spice.parse(text)
    hbts = spice.flatten(cells, top)
    active = [hbt for hbt in hbts if not hbt.dummy]
    if not active:
        raise VceError(f"no npn13G2 to check in {top}")
    nets = connect(cells[top.lower()].ports)

    folder.mkdir(parents=True, exist_ok=True)
    start = benches.start(text, top)
    vce = values(simulate(folder, deck(active, top, nets, header, netlist, vdd, start)), active)
    high = max(range(len(vce)), key=vce.__getitem__)
    low = min(range(len(vce)), key=vce.__getitem__)
    return [
        f"vce_max_v = {vce[high]:.4f}",
        f"vce_min_v = {vce[low]:.4f}",
        f"vce: max {vce[high]:.4f} V at {active[high].name}, "
        f"min {vce[low]:.4f} V at {active[low].name}",
        f"vce: checked {len(active)} npn13G2, skipped {len(hbts) - len(active)} dummies",
    ]


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m taflay.checks.vce TOP", file=sys.stderr)
        return 2
    try:
        lines = check(argv[0])
    except spice.NetlistError as error:
        print(f"vce: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
