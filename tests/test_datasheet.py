# ==========================================================================================
# tests/test_datasheet.py: the datasheet's tables, readers and check
# ==========================================================================================
import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from taflay import margins
from taflay.views import datasheet

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases" / "datasheet"
FIXTURES = ROOT / "tests" / "fixtures" / "datasheet"
CONFIG   = CASES / "biquad.toml"
SMALL    = CASES / "small.toml"
F0_LINE  = "f0_nominal,slow_hot,1.4125548225,MHz,layout"


def copies(tmp_path: Path, run_name: str = "run_elsewhere") -> tuple[Path, Path]:
    run = shutil.copytree(FIXTURES / "biquad", tmp_path / run_name)
    bias = shutil.copytree(FIXTURES / "bias_gain", tmp_path / f"{run_name}_bias")
    return run, bias


def sheet(tmp_path: Path, leave_out: str = "") -> Path:
    """The fixture's tables as the datasheet prints them, named as run build/signoff/biquad."""
    inputs = datasheet.load(FIXTURES / "biquad", FIXTURES / "bias_gain", CONFIG, ROOT)
    lines = ["Run S is build/signoff/biquad at commit d7689a7.", ""]
    for table in datasheet.checked_tables(inputs):
        if table.number != leave_out:
            lines += datasheet.render(table)
    path = tmp_path / "datasheet.md"
    path.write_text("\n".join(lines))
    return path


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def check(tmp_path: Path, run: Path, bias: Path, page: Path | None = None):
    return datasheet.check(page or sheet(tmp_path), run, bias, CONFIG, ROOT)


# ------------------------------------------------------------------------------------------
# The check
# ------------------------------------------------------------------------------------------

def test_a_copy_under_another_run_name_passes(tmp_path):
    run, bias = copies(tmp_path)
    problems, figures = check(tmp_path, run, bias)
    assert problems == [] and figures > 300


@pytest.mark.parametrize("value, printed", [("1.412651", "1.4127"), ("1.412549", "1.4125")])
def test_f0_moved_just_past_its_printed_digits_fails_both_ways(tmp_path, value, printed):
    run, bias = copies(tmp_path)
    edit(run / "spec" / "values.csv", F0_LINE, F0_LINE.replace("1.4125548225", value))
    problems, _ = check(tmp_path, run, bias)
    # the figure of merit takes f0 too, and may round the other way
    assert problems[0] == f"table 3.2, row f0_nominal, slow_hot: datasheet 1.4126, run {printed}"
    assert all("slow_hot" in problem for problem in problems)


def test_f0_moved_within_its_printed_digits_passes(tmp_path):
    run, bias = copies(tmp_path)
    edit(run / "spec" / "values.csv", F0_LINE, F0_LINE.replace("1.4125548225", "1.412556"))
    assert check(tmp_path, run, bias)[0] == []


def test_a_row_missing_from_the_run_fails(tmp_path):
    run, bias = copies(tmp_path)
    edit(run / "spec" / "values.csv", F0_LINE + "\n", "")
    with pytest.raises(datasheet.DatasheetError, match="row f0_nominal has no value at slow_hot"):
        check(tmp_path, run, bias)


def test_a_row_missing_from_the_datasheet_fails(tmp_path):
    run, bias = copies(tmp_path)
    page = sheet(tmp_path)
    lines = page.read_text().splitlines()
    page.write_text("\n".join(line for line in lines if not line.startswith("| vce_max ")))
    problems, _ = check(tmp_path, run, bias, page)
    assert problems == ["table 3.2, row vce_max: missing from the datasheet"]


def test_a_table_missing_from_either_side_fails(tmp_path):
    run, bias = copies(tmp_path)
    problems, _ = check(tmp_path, run, bias, sheet(tmp_path, leave_out="8.1"))
    assert problems == ["table 8.1: missing from the datasheet"]

    page = sheet(tmp_path)
    extra = datasheet.Table("10.1", "gives the va rows.", ["Row", "Value"], [["va_sense", "3"]])
    page.write_text(page.read_text() + "\n" + "\n".join(datasheet.render(extra)))
    problems, _ = check(tmp_path, run, bias, page)
    assert problems == ["table 10.1: missing from the run"]


def test_a_garbled_values_line_fails(tmp_path):
    run, bias = copies(tmp_path)
    edit(run / "spec" / "values.csv", F0_LINE, "f0_nominal,slow_hot,1.41x,MHz,layout")
    with pytest.raises(margins.MarginError, match="'1.41x' is not a number"):
        check(tmp_path, run, bias)


@pytest.mark.parametrize("remove, message", [
    ("run", "no such folder"),
    ("bias", "no such folder"),
    ("bias/spec/bias_gain/fast_hot/run.log", "cannot read"),
    ("run/spec/tune/tt/run.log", "cannot read"),
    ("run/spec/noise/slow_cold/run.log", "cannot read"),
])
def test_a_missing_folder_or_log_fails(tmp_path, remove, message):
    run, bias = copies(tmp_path)
    target = {"run": run, "bias": bias}.get(remove) or tmp_path / remove.replace(
        "run/", "run_elsewhere/", 1).replace("bias/", "run_elsewhere_bias/", 1)
    page = sheet(tmp_path)
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    with pytest.raises(datasheet.DatasheetError, match=message):
        check(tmp_path, run, bias, page)


def test_the_command_prints_one_verdict(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(datasheet, "CONFIG", CONFIG)
    run, bias = copies(tmp_path)
    page = sheet(tmp_path)
    assert datasheet.main(["check", str(page), str(run), str(bias)]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("datasheet: PASS, ")

    edit(run / "spec" / "values.csv", F0_LINE, F0_LINE.replace("1.4125548225", "1.5"))
    assert datasheet.main(["check", str(page), str(run), str(bias)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-1].startswith("datasheet: FAIL, ") and "slow_hot: datasheet 1.4126, run 1.5" in out[0]

    assert datasheet.main(["check", str(tmp_path / "none.md"), str(run), str(bias)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "datasheet: FAIL, no verdict"


# ------------------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------------------

def small(tmp_path: Path, lines: list[str]) -> datasheet.Inputs:
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             + "".join(f"{line}\n" for line in lines))
    return datasheet.load(run, run, SMALL, ROOT)


@pytest.mark.parametrize("order", [
    ["band,tt,2.0", "band,slow,2.9", "floor,tt,4.0", "floor,slow,3.5"],
    ["floor,slow,3.5", "floor,tt,4.0", "band,slow,2.9", "band,tt,2.0"],
])
def test_the_worst_corner_and_its_room_in_either_order(tmp_path, order):
    inputs = small(tmp_path, order + ["spread,tt sample 1,0.7", "quiet,tt,6", "quiet,slow,4"])
    rows = {row[0]: row for row in datasheet.binding(inputs).rows}
    # band 1..3: 2.9 keeps 0.1 of 2; the floor 3.2: 3.5 keeps 0.3 of 3.2
    assert rows["band"][3:] == ["2", "2.9", "slow", "+5.0 %"]
    assert rows["floor"][3:] == ["4", "3.5", "slow", "+9.4 %"]


@pytest.mark.parametrize("order", [[0.70, 0.77, 0.65], [0.65, 0.77, 0.70]])
def test_the_least_room_sample_in_either_order(tmp_path, order):
    lines = [f"spread,tt sample {n},{v}" for n, v in enumerate(order, 1)]
    inputs = small(tmp_path, lines + ["band,tt,2", "band,slow,2", "floor,tt,4",
                                      "floor,slow,4", "quiet,tt,6", "quiet,slow,4"])
    (row,) = datasheet.sampled(inputs).rows
    worst = f"tt sample {order.index(0.77) + 1}"
    assert row == ["spread", "", "0.6 to 0.8", "3", "0.65", "0.77", worst, "+15.0 %"]


def test_a_stretch_row_counts_the_corners_it_meets(tmp_path):
    inputs = small(tmp_path, ["band,tt,2", "band,slow,2", "floor,tt,4", "floor,slow,4",
                              "spread,tt sample 1,0.7", "quiet,tt,6", "quiet,slow,4"])
    (row,) = datasheet.stretch(inputs).rows
    assert row[-3:] == ["tt", "-20.0 %", "1 of 2"]


@pytest.mark.parametrize("places", [[("tt", 2.7), ("slow", 2.8)], [("slow", 2.8), ("tt", 2.7)]])
def test_the_greatest_gain_in_either_order(places):
    assert datasheet.greatest(places) == ("slow", 2.8)


def supply_inputs(order: list[str]) -> datasheet.Inputs:
    specs = {"psrr_lp": {"name": "psrr_lp", "figure": "psrr.lp_na", "max": 20.0},
             "psrr_lp_tune": {"name": "psrr_lp_tune", "figure": "psrr_tune.lp_na", "max": 20.0},
             "psrr_bp_tune": {"name": "psrr_bp_tune", "figure": "psrr_tune.bp_na", "max": 20.0}}
    values = {"psrr_lp": [("tt", 7.2), ("fast", 7.7)],
              "psrr_lp_tune": [("tt", 11.4), ("fast", 13.5)],
              "psrr_bp_tune": [("tt", 11.2), ("fast", 13.3)]}
    return datasheet.Inputs(Path("run"), Path("bias"), [specs[name] for name in order],
                            [{"name": "tt"}, {"name": "fast"}], values)


@pytest.mark.parametrize("order", [["psrr_lp", "psrr_lp_tune", "psrr_bp_tune"],
                                   ["psrr_bp_tune", "psrr_lp_tune", "psrr_lp"]])
def test_the_greatest_supply_peak_of_each_bench_in_either_order(order):
    inputs = supply_inputs(order)
    assert datasheet.psrr_worst(inputs) == 7.7
    assert datasheet.psrr_worst(inputs, "psrr_tune") == 13.5


def test_a_supply_bench_without_a_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="psrr_tune"):
        datasheet.psrr_worst(supply_inputs(["psrr_lp"]), "psrr_tune")


def test_the_bias_inputs_fit_beside_the_biquad_just_short_of_the_limit():
    # four inputs at 10 % of 20 nA take 8 nA, which leaves 12 nA
    assert datasheet.fits(20.0, 11.99)
    assert not datasheet.fits(20.0, 12.01)


@pytest.mark.parametrize("value, text", [("1meg", "1 Mohm"), ("1e6", "1 Mohm"),
                                         ("4.7k", "4.7 kohm"), ("50", "50 ohm")])
def test_a_bench_resistance_is_written_out(value, text):
    assert datasheet.ohms(value) == text


@pytest.mark.parametrize("value", ["", "1 meg", "meg", "-5", "0"])
def test_a_garbled_bench_resistance_fails(value):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.ohms(value)


# ------------------------------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------------------------------

def test_the_figure_of_merit_against_a_hand_calculation():
    # 3.3 V x 60 uA = 198 uW; DR = 1.5 uA / sqrt(2) / 7 nA = 151.52; 198 uW / (2 x 1.6 MHz x
    # 151.52) = 408.4 fJ
    assert datasheet.merit(3.3, 60.0, 1.6, 1.5, 7.0) == pytest.approx(408.4e-15, rel=0.01)


def test_the_ripple_bound_against_a_hand_calculation():
    # 10 % of 20 nA over a gain of 2.5
    assert datasheet.ripple(20.0, 2.5) == pytest.approx(0.8)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.ripple(20.0, 0.0)


def test_the_bias_table_against_a_hand_calculation():
    # IB1 at 27 C: VT gm1 / IDEALITY = 0.025865 V x 62.1 uS / 0.97792 = 1.6425 uA
    rows = {row[0]: row for row in datasheet.bias_table(datasheet.bias_laws()).rows}
    assert float(rows["IB1"][4]) == pytest.approx(1.6425, rel=0.01)
    assert rows["IB3"][2] == "1.0226 VT / R"


def test_the_tuning_slope_against_a_hand_calculation():
    # f0 = k^1.1: slope 1.1, and at k = 2.5 a departure of 2.5^0.1 - 1 = 9.6 %
    points = [(k, k ** 1.1, 0.7) for k in (0.4, 1.0, 2.5)]
    exponent, departure = datasheet.slope(points)
    assert exponent == pytest.approx(1.1) and departure == pytest.approx(0.0960, abs=1e-4)


# ------------------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------------------

GOOD = "tune: k 0.4 f0 0.614471 MHz q 0.699602"


def tune_log(tmp_path: Path, replace: str | None) -> Path:
    lines = (FIXTURES / "biquad" / "spec" / "tune" / "tt" / "run.log").read_text()
    path = tmp_path / "run.log"
    path.write_text(lines if replace is None else lines.replace(GOOD, replace))
    return path


def test_the_tune_reader_reads_the_whole_list(tmp_path):
    points = datasheet.tune_lines(tune_log(tmp_path, None))
    assert len(points) == 11 and points[0] == (0.4, 0.614471, 0.699602)


@pytest.mark.parametrize("line", ["tune: k 0.4 f0 0.6144x MHz q 0.699602",
                                  "tune: k 0.4 f0 0.614471 kHz q 0.699602",
                                  "tune: k 0.4 f0 nan MHz q 0.699602",
                                  "tune: k 0.4 f0 0.614471 MHz q 0",
                                  "tune: k 0.4 f0 0.614471 MHz",
                                  ""])
def test_the_tune_reader_fails_on_a_garbled_or_missing_line(tmp_path, line):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.tune_lines(tune_log(tmp_path, line))


def test_the_studies_give_their_runs_and_tables():
    runs = datasheet.study_runs(datasheet.MC_STUDY) | datasheet.study_runs(datasheet.NOISE_STUDY)
    assert runs["C1"].commit == "dcc9891" and runs["C1"].command == "`make mc`"
    assert runs["N1"].commit == "4a1de48"
    corners = ["tt", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
    assert datasheet.thd_peaks(corners)["tt"] == 1.518
    assert datasheet.thd_then(corners)["fast_cold"] == 6.557
    header, rows = datasheet.mismatch()
    assert header[0] == "Row" and len(rows) == 30


def test_a_study_without_its_section_or_table_fails(tmp_path):
    study = tmp_path / "study.md"
    study.write_text("# A study\n\n## 5. Other\n\n| corner | x |\n|---|---|\n| tt | 1 |\n")
    with pytest.raises(datasheet.DatasheetError, match="has no section 6"):
        datasheet.thd_peaks(["tt"], study)
    study.write_text("## 6. Range\n\n| corner | x |\n|---|---|\n| tt | 1 |\n")
    with pytest.raises(datasheet.DatasheetError, match="no table with columns"):
        datasheet.thd_peaks(["tt"], study)


def test_the_abstract_reader(tmp_path):
    assert datasheet.lef_abstract(CASES / "abstract.lef") == (120.0, 80.5, 2)
    garbled = tmp_path / "garbled.lef"
    garbled.write_text((CASES / "abstract.lef").read_text().replace("SIZE 120 BY", "SIZE x BY"))
    with pytest.raises(datasheet.DatasheetError, match="not understood: 'SIZE x BY"):
        datasheet.lef_abstract(garbled)
    with pytest.raises(datasheet.DatasheetError, match="no MACRO ota"):
        datasheet.lef_abstract(CASES / "abstract.lef", "ota")


def test_the_pins_come_from_the_subckt_line_and_a_missing_one_fails(tmp_path):
    netlist = tmp_path / "biquad.spice"
    netlist.write_text(".subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 IB4 VCM VDD VSS\n.ends\n")
    assert datasheet.pins(netlist)[3] == "iout"
    netlist.write_text(".subckt biquad IN1 IN2 IN3 IOUT IB1 IB2 IB3 VCM VDD VSS\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="absent \\['ib4'\\]"):
        datasheet.pins(netlist)


def test_a_table_after_its_sentence_is_read_and_a_bare_one_is_not():
    text = ("Table 2.1 gives one.\n\n| a | b |\n|---|---|\n| x | 1 \\| 2 |\n\n"
            "A table without a number.\n\n| c |\n|---|\n| y |\n")
    assert datasheet.parse(text) == {"2.1": (["a", "b"], [["x", "1 \\| 2"]])}


# ------------------------------------------------------------------------------------------
# The tree and the sweeps
# ------------------------------------------------------------------------------------------

def test_a_run_of_other_netlists_or_decks_is_named(tmp_path):
    (tmp_path / "build").mkdir()
    deck, layout = tmp_path / "build" / "lp.sp", tmp_path / "build" / "biquad.gds"
    deck.write_text("deck\n")
    layout.write_text("dated\n")
    digest = hashlib.sha256(b"deck\n").hexdigest()
    report = tmp_path / "run" / "report.json"
    report.parent.mkdir()
    report.write_text(json.dumps({"inputs": {"build/lp.sp": digest, "build/biquad.gds": "0"}}))
    assert datasheet.stale_inputs(report.parent, tmp_path) == []
    deck.write_text("another deck\n")
    assert datasheet.stale_inputs(report.parent, tmp_path) == ["build/lp.sp"]
    report.unlink()
    with pytest.raises(datasheet.DatasheetError, match="no signoff report"):
        datasheet.stale_inputs(report.parent, tmp_path)


def test_changed_design_sources_are_named_and_the_views_are_not(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *arguments],
                       cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "taflay" / "views").mkdir(parents=True)
    (tmp_path / "taflay" / "design.py").write_text("GM1 = 1\n")
    (tmp_path / "taflay" / "views" / "datasheet.py").write_text("\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "tree")
    assert datasheet.changed_sources(tmp_path) == []
    (tmp_path / "taflay" / "views" / "datasheet.py").write_text("# changed\n")
    assert datasheet.changed_sources(tmp_path) == []
    (tmp_path / "taflay" / "design.py").write_text("GM1 = 2\n")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "new.sp").write_text("\n")
    assert datasheet.changed_sources(tmp_path) == ["benches/", "taflay/design.py"]


def test_a_view_names_the_commit_that_holds_it(tmp_path):
    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *arguments],
                       cwd=tmp_path, check=True, capture_output=True)

    view = tmp_path / "biquad.lef"
    view.write_text("SIZE 1 BY 1 ;\n")
    git("init", "-q")
    assert datasheet.file_commit(view, tmp_path) == "not committed"
    git("add", ".")
    git("commit", "-q", "-m", "view")
    last = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=tmp_path, text=True,
                          capture_output=True).stdout.strip()
    assert datasheet.file_commit(view, tmp_path) == f"commit {last}"
    view.write_text("SIZE 2 BY 1 ;\n")
    assert datasheet.file_commit(view, tmp_path) == "not committed"


def sweep_tables(folder: Path, psrr_na: float) -> Path:
    """Tables of sweep D that give run S's and run B's figures at tt."""
    frequency = np.array([1e4, 1e6, 1e7, 1e8])
    tables = {"bode/tt/lp": [10 ** (-0.02280522 / 20)] * 4,
              "supply/tt/supply_lp": [1e-10, 3e-9, psrr_na * 1e-9, 60e-9]}
    for n, gain in enumerate((0.807851, 1.38144, 2.75464, 0.932236), 1):
        tables[f"bode/tt/ib{n}"] = [0.01, gain, 0.1, 0.01]
    for name, values in tables.items():
        path = folder / f"{name}.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        np.savetxt(path, np.column_stack([frequency, values, np.zeros(4)]))
    return folder


@pytest.mark.parametrize("psrr_na, agrees", [(6.302125 * 1.01, True), (6.302125 * 1.03, False)])
def test_the_sweeps_are_held_to_the_runs_at_tt(tmp_path, psrr_na, agrees):
    # sweep D's PSRR peak over 10 kHz to 10 MHz; the 60 nA at 100 MHz lies outside
    inputs = datasheet.load(FIXTURES / "biquad", FIXTURES / "bias_gain", CONFIG, ROOT)
    folder = sweep_tables(tmp_path, psrr_na)
    if agrees:
        datasheet.agreement(inputs, folder)
    else:
        with pytest.raises(datasheet.DatasheetError, match="PSRR peak"):
            datasheet.agreement(inputs, folder)


def test_the_va_times_are_read_and_a_missing_one_fails(tmp_path):
    log = tmp_path / "spec" / "va" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("passband_db = 0.3615\nmodel_s = 0.171\nextracted_s = 4.523\n")
    assert datasheet.va_times(tmp_path) == (0.171, 4.523)

    log.write_text("passband_db = 0.3615\nmodel_s = 0.171\n")
    with pytest.raises(datasheet.DatasheetError, match="extracted_s"):
        datasheet.va_times(tmp_path)


# ------------------------------------------------------------------------------------------
# The committed view
# ------------------------------------------------------------------------------------------

def test_the_committed_datasheet_states_the_conditions_of_its_rows():
    text = " ".join((ROOT / "views" / "datasheet.md").read_text().split())
    written = [datasheet.VCM_SOURCE,
               datasheet.INPUT_SOURCES.format(norton=datasheet.ohms(datasheet.benches.NORTON)),
               datasheet.SUPPLY_CONDITION, datasheet.NOTCH_CONDITION,
               datasheet.NOISE_CONDITION.format(
                   study=datasheet.study_title(datasheet.NOISE_STUDY))]
    assert [paragraph[:40] for paragraph in written if paragraph not in text] == []
