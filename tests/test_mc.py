# ==========================================================================================
# tests/test_mc.py: each sampled row's spread at every corner
# ==========================================================================================
import importlib.util
import math
import re
import shutil
from pathlib import Path

import pytest

from taflay import margins, mc

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "mc"
CONFIG  = CASES / "cases.toml"
REAL    = ROOT / "tests" / "fixtures" / "mc"
HEADER  = "row,where,value,unit,netlist\n"
ROWS    = {"bp": {"f0_mhz": "f0_mc", "q": "q_mc"}, "op": {"idd_ua": "idd_mc"}}
LOG     = ("\n\nNote: No compatibility mode selected!\n\n\nCircuit: * run at {corner}\n\n"
           "No. of Data Rows : 81\n{lines}Note: Simulation executed from .control section \n")


def build(folder: Path, bench: str, corner: str, figures: dict[str, list],
          errors: dict[int, str] | None = None, csv: list[str] | None = None) -> Path:
    """A signoff sim folder: a run.log a sample, printing figures[name][n - 1] unless None,
    and a values.csv that, unless given, holds a row only if every sample gave a value."""
    errors = errors or {}
    count = len(next(iter(figures.values())))
    for n in range(1, count + 1):
        lines = "".join(f"{name} = {values[n - 1]}\n" for name, values in figures.items()
                        if values[n - 1] is not None)
        lines += f"Error: {errors[n]}\n" if n in errors else ""
        log = folder / "spec" / bench / f"{corner}_sample_{n}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(LOG.format(corner=corner, lines=lines))

    if csv is None:
        csv = []
        for name, values in figures.items():
            if all(v is not None and math.isfinite(float(v)) for v in values) and not errors:
                csv += [f"{ROWS[bench][name]},{corner} sample {n},{v},,layout"
                        for n, v in enumerate(values, 1)]
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(f"{c}\n" for c in csv))
    return folder


def lines(*folders) -> dict[tuple[str, str], mc.Line]:
    return {(l.row, l.corner): l for l in mc.table(list(folders), CONFIG, ROOT)}


def one(tmp_path, values, bench="bp", name="f0_mhz", **kwargs) -> mc.Line:
    figures = {name: values}
    build(tmp_path / "run", bench, "tt", figures, **kwargs)
    return lines(tmp_path / "run")[ROWS[bench][name], "tt"]


# ------------------------------------------------------------------------------------------
# Rows and hand values
# ------------------------------------------------------------------------------------------

def test_sampled_rows_leave_out_plain_and_stretch_rows():
    rows, corners = mc.sampled(CONFIG, ROOT)
    assert [(r.name, r.bench, r.figure) for r in rows] == [
        ("f0_mc", "bp", "f0_mhz"), ("q_mc", "bp", "q"), ("idd_mc", "op", "idd_ua")]
    assert rows[2].limit == margins.Limits(None, 80)
    assert corners == ["tt", "slow_hot", "fast_cold"]


def test_the_projects_rows_with_samples():
    rows, _ = mc.sampled(mc.CONFIG, ROOT)
    assert {r.name: r.bench for r in rows} == {
        "lp_gain_mc": "lp", "f0_nominal_mc": "bp", "q_butterworth_mc": "bp",
        "psrr_lp_mc": "psrr", "psrr_bp_mc": "psrr", "supply_current_mc": "op",
        "ota_ratio_mc": "ota2"}


def test_hand_values():
    got = lines(CASES / "bp-slow_hot", CASES / "op-tt")

    # f0 1.40 1.42 1.38 1.44: squares of the deviations 0.002, over n - 1 = 3
    f0 = got["f0_mc", "slow_hot"]
    assert (f0.samples, f0.failed, f0.outside) == (4, (), ())
    assert f0.mean == pytest.approx(1.41) and f0.sigma == pytest.approx(math.sqrt(0.002 / 3))
    assert f0.least == (3, pytest.approx(1.38)) and f0.greatest == (4, pytest.approx(1.44))
    assert f0.low == pytest.approx(0.41 - 3 * 0.0258199, abs=1e-6)
    assert f0.high == pytest.approx(0.59 - 3 * 0.0258199, abs=1e-6)
    assert f0.ends == (pytest.approx(1.3325403, abs=1e-6), pytest.approx(1.4874597, abs=1e-6))
    assert f0.verdict == "holds"

    # q 0.70 0.74 0.72 0.66 in 0.6..0.8, all in, but mean + 3 sigma = 0.80747
    q = got["q_mc", "slow_hot"]
    assert q.sigma == pytest.approx(math.sqrt(0.0035 / 3))
    assert q.high == pytest.approx(-0.00747 / 0.2, abs=1e-4) and q.outside == ()
    assert q.verdict == "misses"

    # idd 70 72 74 under 80: sigma 2, mean + 3 sigma 78 leaves 2.5 % of the limit
    idd = got["idd_mc", "tt"]
    assert (idd.mean, idd.sigma) == (pytest.approx(72), pytest.approx(2))
    assert idd.low is None and idd.high == pytest.approx(0.025)


def test_lines_follow_the_rows_then_the_corners():
    got = mc.table([CASES], CONFIG, ROOT)
    assert [(l.row, l.corner) for l in got] == [
        ("f0_mc", "slow_hot"), ("f0_mc", "fast_cold"), ("q_mc", "slow_hot"),
        ("q_mc", "fast_cold"), ("idd_mc", "tt")]


@pytest.mark.parametrize("values", [[1.5, 1.2, 1.9, 1.6], [1.6, 1.9, 1.2, 1.5]])
def test_least_and_greatest_in_either_order(tmp_path, values):
    got = one(tmp_path, values)
    assert got.least == (values.index(1.2) + 1, 1.2)
    assert got.greatest == (values.index(1.9) + 1, 1.9)


def test_samples_are_taken_in_the_order_of_their_numbers(tmp_path):
    got = one(tmp_path, [1.5] * 9 + [1.1, 1.8])
    assert got.least == (10, 1.1) and got.greatest == (11, 1.8)


# ------------------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------------------

@pytest.mark.parametrize("value, out", [(0.999, 1), (1.001, 0), (2.001, 1), (1.999, 0)])
def test_a_sample_just_past_each_limit_of_a_band(tmp_path, value, out):
    got = one(tmp_path, [1.5, value, 1.5])
    assert got.outside == ((2,) if out else ())


@pytest.mark.parametrize("value, out", [(80.001, 1), (79.999, 0)])
def test_a_sample_just_past_a_maximum(tmp_path, value, out):
    got = one(tmp_path, [70, 71, value], bench="op", name="idd_ua")
    assert got.outside == ((3,) if out else ())


def spread(centre: float, sigma: float) -> list[float]:
    """Four samples of this mean and sample sigma."""
    step = sigma * math.sqrt(3 / 4)
    return [repr(centre - step), repr(centre + step), repr(centre - step), repr(centre + step)]


@pytest.mark.parametrize("side, past", [("high", 0.001), ("high", -0.001),
                                        ("low", 0.001), ("low", -0.001)])
def test_mean_3_sigma_just_past_each_limit_with_every_sample_in(tmp_path, side, past):
    # band 1..2, sigma 0.1: every sample lies within 0.087 of the mean
    centre = 2 - 0.3 + past if side == "high" else 1 + 0.3 - past
    got = one(tmp_path, spread(centre, 0.1))
    assert got.outside == () and got.sigma == pytest.approx(0.1)
    assert getattr(got, side) == pytest.approx(-past, abs=1e-9)
    assert got.verdict == ("misses" if past > 0 else "holds")


@pytest.mark.parametrize("past", [0.01, -0.01])
def test_mean_3_sigma_just_past_a_maximum(tmp_path, past):
    got = one(tmp_path, spread(80 - 6 + past, 2), bench="op", name="idd_ua")
    assert got.outside == () and got.low is None
    assert got.high == pytest.approx(-past / 80, abs=1e-9)
    assert got.verdict == ("misses" if past > 0 else "holds")


@pytest.mark.parametrize("values", [[1.5, None, None], [None, None, None]])
def test_fewer_than_two_values_leave_three_sigma_undecided(tmp_path, values):
    got = one(tmp_path, values)
    assert (got.sigma, got.holds, got.verdict) == (None, None, "undecided")
    assert got.samples == 3 and len(got.failed) == values.count(None)


# ------------------------------------------------------------------------------------------
# Failed samples
# ------------------------------------------------------------------------------------------

def test_failed_samples_are_counted_and_named():
    got = lines(CASES / "bp-fast_cold")
    for row in ("f0_mc", "q_mc"):
        l = got[row, "fast_cold"]
        assert l.samples == 4 and [n for n, _ in l.failed] == [2, 3]
        assert [n for n, _ in l.values] == [1, 4]
    f0 = got["f0_mc", "fast_cold"]
    assert f0.mean == pytest.approx(1.52) and f0.sigma == pytest.approx(0.02 * math.sqrt(2))
    assert f0.failed[0][1] == "ngspice: Error: Transient op failed, timestep too small"
    assert f0.failed[1][1] == 'ngspice: Error: RHS "sqrt(fl * fu) / 1e6" invalid'


def test_a_failed_sample_keeps_a_line_from_holding():
    got = lines(CASES / "bp-fast_cold")
    assert got["f0_mc", "fast_cold"].holds and got["f0_mc", "fast_cold"].verdict == "failed"


@pytest.mark.parametrize("q, verdict", [(0.79, "misses"), (0.71, "failed")])
def test_a_spread_past_a_limit_misses_with_a_failed_sample_too(tmp_path, q, verdict):
    got = one(tmp_path, [0.70, q, None, 0.72], name="q")
    assert [n for n, _ in got.failed] == [3] and got.verdict == verdict


def test_a_run_log_without_the_figure_fails_its_sample(tmp_path):
    got = one(tmp_path, [1.5, None, 1.6])
    assert got.failed == ((2, "no f0_mhz in run.log"),) and got.samples == 3


def test_an_ngspice_error_fails_a_sample_that_printed_its_figure(tmp_path):
    got = one(tmp_path, [1.5, 1.55, 1.6], errors={3: "no such vector m"})
    assert got.failed == ((3, "ngspice: Error: no such vector m"),)


@pytest.mark.parametrize("text", ["nan", "-nan", "inf"])
def test_a_figure_that_is_not_finite_fails_its_sample(tmp_path, text):
    got = one(tmp_path, [1.5, text, 1.6])
    assert got.failed == ((2, f"f0_mhz = {text}"),)


def test_the_printout_names_failed_samples_and_exits_0(capsys):
    assert mc.main(["--config", str(CONFIG), str(CASES / "bp-fast_cold")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "failed 2 3" in out[1]
    assert any(l.startswith("failed: bp-fast_cold fast_cold sample 2: ngspice") for l in out)


def test_the_printout_is_aligned_and_says_when_three_sigma_misses(capsys):
    assert mc.main(["--config", str(CONFIG), str(CASES)]) == 0
    out = capsys.readouterr().out.splitlines()
    head, table = out[0], out[1:6]
    for label in ("mean", "sigma", "greatest", "out", "mean+3σ"):
        end = head.index(label) + len(label)
        assert all(l[end - 1] != " " and l[end] == " " for l in table), label
    assert "misses" in next(l for l in table if l.startswith("q_mc") and "slow_hot" in l)


# ------------------------------------------------------------------------------------------
# values.csv against run.log
# ------------------------------------------------------------------------------------------

def test_values_csv_disagreeing_with_a_run_log_fails(tmp_path):
    csv = [f"f0_mc,tt sample {n},{v},,layout" for n, v in [(1, 1.5), (2, 1.56), (3, 1.6)]]
    build(tmp_path, "bp", "tt", {"f0_mhz": [1.5, 1.55, 1.6]}, csv=csv)
    with pytest.raises(mc.McError, match="sample 2 as 1.56, its run.log 1.55"):
        mc.table([tmp_path], CONFIG, ROOT)


def test_values_csv_within_its_printed_digits_agrees(tmp_path):
    csv = [f"f0_mc,tt sample 1,1.4054069269,,layout", "f0_mc,tt sample 2,1.5,,layout"]
    build(tmp_path, "bp", "tt", {"f0_mhz": ["1.405406926912345e+00", "1.5e+00"]}, csv=csv)
    assert mc.table([tmp_path], CONFIG, ROOT)[0].samples == 2


@pytest.mark.parametrize("figures, errors, csv, message", [
    ({"f0_mhz": [1.5, 1.6]}, {}, ["f0_mc,tt sample 1,1.5,,layout"], "differ on f0_mc at tt"),
    ({"f0_mhz": [1.5, 1.6]}, {}, [], "no value of f0_mc at tt"),
    ({"f0_mhz": [1.5, None]}, {},
     ["f0_mc,tt sample 1,1.5,,layout", "f0_mc,tt sample 2,1.6,,layout"], "sample 2 failed"),
    ({"f0_mhz": [1.5, 1.6]}, {2: "x"},
     ["f0_mc,tt sample 1,1.5,,layout", "f0_mc,tt sample 2,1.6,,layout"], "sample 2 failed"),
    ({"f0_mhz": [1.5, 1.6]}, {},
     ["f0_mc,tt sample 1,1.5,,layout", "f0_mc,tt sample 2,1.6,,layout",
      "f0_mc,slow_hot sample 1,1.6,,layout"], "whose samples are not in"),
    ({"f0_mhz": [1.5, 1.6]}, {},
     ["f0_mc,tt,1.5,,layout", "f0_mc,tt sample 2,1.6,,layout"], "'tt', not a sample"),
])
def test_values_csv_must_match_the_samples_that_ran(tmp_path, figures, errors, csv, message):
    build(tmp_path, "bp", "tt", figures, errors=errors, csv=csv)
    with pytest.raises(mc.McError, match=message):
        mc.table([tmp_path], CONFIG, ROOT)


# ------------------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------------------

def copy(tmp_path, case="bp-slow_hot") -> Path:
    return Path(shutil.copytree(CASES / case, tmp_path / case))


def fails(folders, message):
    with pytest.raises(mc.McError, match=message):
        mc.table(folders, CONFIG, ROOT)


def test_a_missing_folder_fails(tmp_path, capsys):
    fails([tmp_path / "none"], "no folder")
    assert mc.main(["--config", str(CONFIG), str(tmp_path / "none")]) == 1
    assert "mc: error: no folder" in capsys.readouterr().err


def test_a_missing_values_csv_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    fails([folder], "no values.csv")


def test_a_garbled_values_csv_fails(tmp_path):
    folder = copy(tmp_path)
    table = folder / "spec" / "values.csv"
    table.write_text(table.read_text().replace("1.42", "1.4x2"))
    with pytest.raises(margins.MarginError, match="'1.4x2' is not a number"):
        mc.table([folder], CONFIG, ROOT)


@pytest.mark.parametrize("text", ["1.4.2e+00", "1.42e", "", "1_42"])
def test_a_garbled_number_in_a_run_log_fails(tmp_path, text):
    folder = copy(tmp_path)
    log = folder / "spec" / "bp" / "slow_hot_sample_2" / "run.log"
    log.write_text(log.read_text().replace("1.4200000000e+00", text))
    fails([folder], f"slow_hot_sample_2/run.log: f0_mhz = '{re.escape(text)}' is not a number")


def test_a_figure_printed_twice_fails(tmp_path):
    folder = copy(tmp_path)
    log = folder / "spec" / "bp" / "slow_hot_sample_2" / "run.log"
    log.write_text(log.read_text() + "q = 7.4e-01\n")
    fails([folder], "prints q 2 times")


def test_a_missing_run_log_fails(tmp_path):
    folder = copy(tmp_path)
    (folder / "spec" / "bp" / "slow_hot_sample_3" / "run.log").unlink()
    fails([folder], "cannot read .*slow_hot_sample_3/run.log")


def test_a_gap_in_the_samples_fails(tmp_path):
    folder = copy(tmp_path)
    shutil.rmtree(folder / "spec" / "bp" / "slow_hot_sample_2")
    fails([folder], "lacks the folder of slow_hot sample 2")


@pytest.mark.parametrize("name", ["slow_hot_sample_0", "slow_hot_sample_02"])
def test_a_sample_folder_not_numbered_from_1_fails(tmp_path, name):
    folder = copy(tmp_path)
    shutil.copytree(folder / "spec" / "bp" / "slow_hot_sample_2", folder / "spec" / "bp" / name)
    fails([folder], f"{name} is not a sample folder")


def test_a_folder_without_samples_fails(tmp_path):
    folder = copy(tmp_path)
    for sample in (folder / "spec" / "bp").glob("slow_hot_sample_*"):
        shutil.rmtree(sample)
    fails([folder], "holds no samples")


@pytest.mark.parametrize("make, message", [
    (lambda p: p.mkdir(), "neither spec/ nor run folders"),
    (lambda p: (p / "bp-tt").mkdir(parents=True), "bp-tt has no spec/ folder"),
])
def test_a_folder_not_of_signoff_sim_fails(tmp_path, make, message):
    make(tmp_path / "mc")
    fails([tmp_path / "mc"], message)


def test_a_corner_read_twice_fails():
    fails([CASES / "bp-slow_hot", CASES], "f0_mc at slow_hot comes from more than one folder")


# ------------------------------------------------------------------------------------------
# Markdown
# ------------------------------------------------------------------------------------------

def test_the_markdown_table_gives_every_line_and_each_failed_sample(capsys):
    assert mc.main(["--config", str(CONFIG), "--markdown", str(CASES)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("| Row | Corner | Limits | Unit | Samples | Failed | Mean | σ |")
    assert set(out[1].replace(" ", "")) == {"|", "-"}
    assert len({l.count("|") for l in out[:7]}) == 1
    assert out[2] == ("| f0_mc | slow_hot | 1 to 2 | MHz | 4 | 0 | 1.41 | 0.0258 | 1.38 | 3 "
                      "| 1.44 | 4 | 0 | 1.3325 | 1.4875 | +33.3% | +51.3% | holds |")
    assert out[6].startswith("| idd_mc | tt | at most 80 | uA | 3 | 0 | 72 | 2 |")
    assert out[7:] == [
        "", "| Folder | Corner | Sample | Why no value |", "| --- | --- | --- | --- |",
        "| bp-fast_cold | fast_cold | 2 | ngspice: Error: Transient op failed, timestep too "
        "small |",
        '| bp-fast_cold | fast_cold | 3 | ngspice: Error: RHS "sqrt(fl * fu) / 1e6" invalid |']


def test_the_markdown_table_has_no_failed_table_without_a_failure(capsys):
    assert mc.main(["--config", str(CONFIG), "--markdown", str(CASES / "op-tt")]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 3


# ------------------------------------------------------------------------------------------
# Histograms
# ------------------------------------------------------------------------------------------

def test_the_study_draws_a_small_picture_a_row(tmp_path):
    path = ROOT / "doc" / "studies" / "corners_mc.py"
    spec = importlib.util.spec_from_file_location("corners_mc", path)
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    assert script.main(["--config", str(CONFIG), "--out", str(tmp_path), str(CASES)]) == 0
    drawn = sorted(p.name for p in tmp_path.iterdir())
    assert drawn == ["corners_mc_f0_mc.png", "corners_mc_idd_mc.png", "corners_mc_q_mc.png"]
    for name in drawn:
        data = (tmp_path / name).read_bytes()
        assert len(data) < 80_000 and b"Generated by doc/studies/corners_mc.py" in data
    assert script.main(["--config", str(CONFIG), "--out", str(tmp_path), str(tmp_path)]) == 1


# ------------------------------------------------------------------------------------------
# signoff sim's own output
# ------------------------------------------------------------------------------------------

def test_a_folder_of_signoff_sim_agrees_with_its_values_csv():
    read = mc.table([REAL / "bp-slow_hot"], mc.CONFIG, ROOT)
    got = {(l.row, l.corner): l for l in read}
    assert sorted(got) == [("f0_nominal_mc", "slow_hot"), ("q_butterworth_mc", "slow_hot")]
    table = margins.values(REAL / "bp-slow_hot" / "spec" / "values.csv")
    for (row, _), l in got.items():
        assert l.samples == 4 and l.failed == ()
        assert [v for _, v in l.values] == pytest.approx([v for _, v in table[row]])

    # signoff's table.md gives the least and greatest to five digits
    f0, q = got["f0_nominal_mc", "slow_hot"], got["q_butterworth_mc", "slow_hot"]
    assert (f0.least[0], round(f0.least[1], 4), round(f0.greatest[1], 4)) == (3, 1.3919, 1.4086)
    assert q.greatest[0] == 4
    assert (round(q.least[1], 5), round(q.greatest[1], 5)) == (0.73371, 0.75976)


# each figure as its log prints it, copied into the case
@pytest.mark.parametrize("log, name, value", [
    ("lp-tt/tt_sample_1", "gain_db", -1.001259e-01),
    ("lp-tt/tt_sample_1", "ratio", 9.884962e-01),
    ("psrr-tt/tt_sample_1", "lp_na", 6.909778),
    ("psrr-tt/tt_sample_1", "bp_na", 7.035598),
    ("op-tt/tt_sample_1", "idd_ua", 56.59612191),
    ("bp-tt/tt_sample_99", "f0_mhz", "ngspice: Error: Transient op failed, timestep too small"),
    ("bp-tt/tt_sample_99", "q", "ngspice: Error: Transient op failed, timestep too small"),
])
def test_each_kind_of_run_log_of_make_mc(log, name, value):
    assert mc.figure(REAL / "runs" / log / "run.log", name) == value
