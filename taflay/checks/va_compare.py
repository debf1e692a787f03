# ==========================================================================================
# taflay/checks/va_compare.py: the Verilog-A model against the extracted biquad
# ==========================================================================================
from __future__ import annotations

import argparse
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping

import numpy as np

from taflay import benches
from taflay.checks import coupling, fit, vce
from taflay.netlist import render, spice

ROOT     = Path(__file__).resolve().parents[2]
OSDI     = ROOT / "build" / "models" / f"{render.TOP}.osdi"
MODULE   = render.TOP          # the Verilog-A module
CARD     = "va_biquad"         # its .model card in the wrapper
TIMEOUT  = 600                 # s, a run of the three sweeps
RUNS     = ("model", "extracted")
VECTORS  = ("i(vout)",)

# The lp and hp benches' passband points in Hz; BP's is its peak
LP_AT    = coupling.value(benches.LP_AT, 0)
HP_AT    = coupling.value(benches.HP_AT, 0)


class VaError(spice.NetlistError):
    """A model, run or result that gives no agreement figure."""


@dataclass(frozen=True)
class Run:
    sweeps:  dict[str, dict[str, np.ndarray]]   # response -> frequency and i(vout)
    seconds: float                              # ngspice's CPU time, user and system


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------
def wrapper(parameters: Mapping[str, float] | None = None) -> str:
    """The cell biquad as one instance of the compiled model, with `parameters` over the
    model's defaults."""
    ports = " ".join(vce.NETS)
    given = " ".join(f"{name}={value:.6g}" for name, value in (parameters or {}).items())
    return "\n".join([
        f"* the cell {render.TOP} as the Verilog-A module {MODULE}",
        f".model {CARD} {MODULE} {given}".rstrip(),
        f".subckt {render.TOP} {ports}",
        f"NVA {ports} {CARD}",
        f".ends {render.TOP}",
        "",
    ])


def deck(run: str, top: str, nets: list[str], header: Path, netlist: Path, vdd: float,
         nodeset: str, osdi: Path | None = None) -> str:
    """The LP, BP and HP sweeps of top, each input alone, into va_RUN_KIND.dat. With osdi,
    ngspice loads that model before it reads the circuit."""
    lines = [
        f"* va: the LP, BP and HP sweeps of {top}, {run}",
        *fit.circuit(top, nets, header, netlist, vdd),
        "* the benches' start",
        f".options rshunt={benches.RSHUNT}",
        f".nodeset {nodeset}",
        "",
        ".control",
    ]
    if osdi is not None:
        lines.append(f"pre_osdi {osdi}")
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += fit.sweep_lines(f"va_{run}", VECTORS)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder: Path, run: str, text: str) -> Run:
    """Run one deck in folder and read its sweeps and the CPU time that ngspice took."""
    for kind in fit.RESPONSES:
        (folder / f"va_{run}_{kind}.dat").unlink(missing_ok=True)

    # The usage of waited-for children grows by this ngspice run alone.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = vce.ngspice(folder, text, f"va_{run}.sp", f"va_{run}.log", TIMEOUT, VaError)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    error = fit.ERROR.search(done.stdout + done.stderr)
    if error:
        line = (done.stdout + done.stderr)[:error.end()].splitlines()[-1].strip()
        raise VaError(f"ngspice reported {line!r}, see {folder / f'va_{run}.log'}")
    return Run(sweeps(folder, run), seconds)


def sweeps(folder: Path, run: str) -> dict[str, dict[str, np.ndarray]]:
    try:
        return {kind: fit.sweep(folder / f"va_{run}_{kind}.dat", VECTORS)
                for kind in fit.RESPONSES}
    except fit.FitError as error:
        raise VaError(f"the {run} run: {error}") from None


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------
def at(data: dict[str, np.ndarray], frequency: float) -> complex:
    """i(vout) at frequency, each part interpolated on log f between sweep points."""
    freq, h = data["frequency"], data["i(vout)"]
    if not freq[0] <= frequency <= freq[-1]:
        raise VaError(f"{frequency:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    x = np.log(freq)
    return complex(np.interp(math.log(frequency), x, h.real),
                   np.interp(math.log(frequency), x, h.imag))


def passband(sweeps: dict[str, dict[str, np.ndarray]]) -> dict[str, complex]:
    """Each response's i(vout) at its passband point: LP at 10 kHz, HP at 20 MHz, BP at the
    greatest magnitude of its sweep."""
    bp = sweeps["bp"]
    peak = int(np.argmax(np.abs(bp["i(vout)"])))
    if peak in (0, len(bp["frequency"]) - 1):
        raise VaError(f"the BP peak lies at the sweep's end, {bp['frequency'][peak]:g} Hz")
    points = {"lp": at(sweeps["lp"], LP_AT), "bp": complex(bp["i(vout)"][peak]),
              "hp": at(sweeps["hp"], HP_AT)}
    for kind, value in points.items():
        if not (np.isfinite(value) and value != 0):
            raise VaError(f"the {kind} passband reads {value:g} A")
    return points


def decibels(value: complex) -> float:
    return 20 * math.log10(abs(value))


def passband_db(model: dict[str, complex], extracted: dict[str, complex]) -> float:
    """The greatest |model - extracted| of the passband magnitudes, in dB."""
    return max(abs(decibels(model[kind]) - decibels(extracted[kind])) for kind in extracted)


def sense(model: dict[str, complex], extracted: dict[str, complex]) -> int:
    """How many responses have passband real parts of one sign in both runs."""
    return sum(model[kind].real * extracted[kind].real > 0 for kind in extracted)


def differences(model: dict[str, fit.Fit], extracted: dict[str, fit.Fit]) -> tuple[float, float]:
    """The greatest |model - extracted| / extracted in % of f0 and of Q over the responses."""
    if not extracted or set(model) != set(extracted):
        raise VaError("the two runs fitted different responses")
    return (max(abs(model[k].f0 - extracted[k].f0) / extracted[k].f0 for k in extracted) * 100,
            max(abs(model[k].q - extracted[k].q) / extracted[k].q for k in extracted) * 100)


def report(runs: dict[str, Run]) -> list[str]:
    """The figure and summary lines from the model's run and the extracted biquad's."""
    points, fitted = {}, {}
    for name, run in runs.items():
        points[name] = passband(run.sweeps)
        try:
            fitted[name], _ = fit.fits(run.sweeps)
        except fit.FitError as error:
            raise VaError(f"the {name} run: {error}") from None
    f0_err, q_err = differences(fitted["model"], fitted["extracted"])

    lines = [
        f"passband_db = {passband_db(points['model'], points['extracted']):.4f}",
        f"f0_err_pct = {f0_err:.4f}",
        f"q_err_pct = {q_err:.4f}",
        f"sense = {sense(points['model'], points['extracted'])}",
        f"model_s = {runs['model'].seconds:.3f}",
        f"extracted_s = {runs['extracted'].seconds:.3f}",
    ]
    for kind in fit.RESPONSES:
        for name in RUNS:
            value, found = points[name][kind], fitted[name][kind]
            lines.append(f"va: {kind} {name}: passband {decibels(value):.4f} dB, real part "
                         f"{value.real:+.4f}, f0 {found.f0 / 1e6:.5f} MHz, Q {found.q:.5f}")
    return lines


# ------------------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------------------
def check(top: str, osdi: Path = OSDI) -> list[str]:
    """The figure and summary lines for top against the compiled model, or a NetlistError."""
    osdi = osdi.resolve()
    if not osdi.is_file() or osdi.stat().st_size == 0:
        raise VaError(f"no compiled model at {osdi}; make model builds it")
    netlist, text, header, folder, vdd = vce.inputs(VaError)
    cells = spice.parse(text)
    if top.lower() not in cells:
        raise VaError(f"no .subckt {top} in the netlist")
    nets = vce.connect(cells[top.lower()].ports)
    folder.mkdir(parents=True, exist_ok=True)

    model = folder / "va_model.spice"
    model.write_text(wrapper())
    runs = {
        "model": simulate(folder, "model", deck("model", render.TOP, list(vce.NETS), header,
                                                model, vdd, benches.NODESET, osdi)),
        "extracted": simulate(folder, "extracted", deck("extracted", top, nets, header,
                                                        netlist, vdd,
                                                        benches.start(text, top))),
    }
    return report(runs)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python -m taflay.checks.va_compare")
    parser.add_argument("top")
    parser.add_argument("--osdi", type=Path, default=OSDI, help="the compiled model")
    args = parser.parse_args(argv)
    try:
        lines = check(args.top, args.osdi)
    except spice.NetlistError as error:
        print(f"va: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
