# ==========================================================================================
# tests/ngspice.py: one batch ngspice run on the kit's models
# ==========================================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
FIGURE = re.compile(r"^(\S+)\s*=\s*(\S+)$")
ERROR = re.compile(r"^\s*error\b|\bfailed!", re.IGNORECASE | re.MULTILINE)
CORNERS = {"tt": ("tt", "typ"), "slow": ("ss", "wcs"), "fast": ("ff", "bcs")}


def header(corner: str = "tt", temp: float = 27, seed: int | None = None) -> str:
    """The kit's corner libraries for MOS, HBT, resistors and capacitors; with a seed, their
    mismatch forms drawn from it, as signoff draws a sample."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: no kit models"
    mos, other = CORNERS[corner]
    tail = "" if seed is None else "_mismatch"
    lines = [f".lib {MODELS}/cornerMOShv.lib mos_{mos}{tail}",
             f".lib {MODELS}/cornerHBT.lib hbt_{other}{tail}",
             f".lib {MODELS}/cornerRES.lib res_{other}{tail}",
             f".lib {MODELS}/cornerCAP.lib cap_{other}{tail}",
             f".temp {temp}"]
    return "\n".join(lines + ([] if seed is None else [f".option seed={seed}"]))


def output(folder: Path, deck: str) -> str:
    """Run `deck` in folder and return what ngspice printed. An error line voids the run,
    as it voids a sign-off run."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: no kit to simulate with"
    assert (KIT / ".spiceinit").exists(), "the kit's .spiceinit is missing"
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert out.returncode == 0, out.stdout[-2000:] + out.stderr[-2000:]
    error = ERROR.search(out.stdout + out.stderr)
    assert not error, f"ngspice reported an error: {error.group(0)!r}\n" + out.stdout[-2000:]
    return out.stdout


def figures(text: str) -> dict[str, float]:
    """Every `name = number` line of ngspice's output."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return found


def run(folder: Path, deck: str) -> dict[str, float]:
    """Run `deck` in `folder` and return every `name = number` it prints."""
    return figures(output(folder, deck))


def command(module: str, folder: Path, header: Path, netlist: Path, top: str = "biquad",
            args: tuple[str, ...] = ()) -> subprocess.CompletedProcess:
    """A command bench as signoff runs it: from the project's root, with its variables. args
    follow the top."""
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(folder / "run"), SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt",
               SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    env.pop("SPICE_USERINIT_DIR", None)
    return subprocess.run([sys.executable, "-m", module, top, *args],
                          cwd=Path(__file__).parents[1], env=env, capture_output=True, text=True)
