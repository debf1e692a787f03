# ==========================================================================================
# tests/test_stat.py: the process and mismatch table and its combined sections
# ==========================================================================================
# tests/fixtures/stat holds signoff sim's values.csv of the four benches (five corners and 30
# samples at tt) and the ngspice logs of its tt runs, as BENCH_run.txt.
import math
import re
import shutil
from pathlib import Path

import pytest

from taflay import stat
from taflay.margins import Limits

FIXTURES = Path(__file__).with_name("fixtures") / "stat"
CASES    = Path(__file__).with_name("cases") / "stat"
VALUES   = FIXTURES / "values.csv"

# Three seeds a figure, whose mean, sigma (n - 1), least and greatest the tests give as literals
HAND = {
    "bp.f0_mhz":   [1.5, 1.6, 1.7],
    "bp.q":        [0.70, 0.72, 0.71],
    "lp.gain_db":  [-0.1, 0.0, 0.1],
    "psrr.lp_na":  [6.0, 7.0, 8.0],
    "psrr.bp_na":  [8.0, 7.0, 6.0],
    "op.idd_ua":   [55.0, 57.0, 59.0],
}


def write_run(out: Path, set_name: str, bench: str, seed: int, text: str, status: str = "0"):
    run = stat.folder(out, set_name, bench, seed)
    run.mkdir(parents=True, exist_ok=True)
    (run / stat.LOG).write_text(text)
    (run / stat.EXIT).write_text(status + "\n")


def write_set(out: Path, table=HAND, set_name: str = "both"):
    for bench, names in stat.FIGURES.items():
        for index in range(len(table[f"{bench}.{names[0]}"])):
            text = "".join(f"{name} = {table[f'{bench}.{name}'][index]:.10e}\n"
                           for name in names)
            write_run(out, set_name, bench, index + 1, text)


def write_typical(out: Path, scale: float = 1.0):
    corners, _ = stat.signoff_table(VALUES)
    for bench, names in stat.FIGURES.items():
        text = "".join(f"{name} = {corners[f'{bench}.{name}']['tt'] * scale:.10e}\n"
                       for name in names)
        write_run(out, "typical", bench, 1, text)


def table(out: Path, capsys, seeds: str = "1-3"):
    code = stat.main(["table", str(out), "--seeds", seeds, "--corners", str(VALUES)])
    captured = capsys.readouterr()
    rows = {}
    for line in captured.out.split("Failed runs")[0].splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and "." in cells[0]:
            rows[cells[0]] = cells
    return code, rows, captured


# ------------------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------------------
def test_hand_table():
    result = stat.spread("x", {1: 2.0, 2: 4.0, 3: 4.0, 4: 4.0, 5: 5.0, 6: 5.0, 7: 7.0, 8: 9.0},
                         {}, Limits(3.0, 8.0))
    assert result.count == 8
    assert result.mean == pytest.approx(5.0)
    assert result.sigma == pytest.approx(math.sqrt(32 / 7))
    assert result.least == (2.0, 1) and result.greatest == (9.0, 8)
    assert result.outside == [(1, 2.0), (8, 9.0)]


@pytest.mark.parametrize("values, least, greatest", [
    ({1: 1.0, 2: 3.0, 3: 2.0}, (1.0, 1), (3.0, 2)),
    ({1: 3.0, 2: 1.0, 3: 2.0}, (1.0, 2), (3.0, 1)),
    ({4: 2.0, 2: 2.0, 3: 1.0, 5: 1.0}, (1.0, 3), (2.0, 2)),
])
def test_least_and_greatest_either_way_round(values, least, greatest):
    result = stat.spread("x", values, {}, None)
    assert result.least == least and result.greatest == greatest


def test_one_good_sample_is_no_spread():
    with pytest.raises(stat.StatError, match="1 good samples"):
        stat.spread("x", {3: 1.0}, {1: "no log", 2: "no log"}, None)


@pytest.mark.parametrize("mean, sigma, expected", [
    (0.75, (0.7777 - 0.75) / 3 + 1e-6, ["over 0.7777 by 3e-06"]),
    (0.75, (0.7777 - 0.75) / 3 - 1e-6, []),
    (0.66, (0.66 - 0.6363) / 3 + 1e-6, ["under 0.6363 by 3e-06"]),
    (0.66, (0.66 - 0.6363) / 3 - 1e-6, []),
    (0.7, 0.1, ["under 0.6363 by 0.2363", "over 0.7777 by 0.2223"]),
])
def test_three_sigma_just_past_a_limit(mean, sigma, expected):
    result = stat.Spread("bp.q", 100, mean, sigma, (0, 1), (0, 2), [], [])
    assert stat.crossings(result, Limits(0.6363, 0.7777)) == expected


def test_three_sigma_of_a_one_sided_row():
    result = stat.Spread("op.idd_ua", 100, 70.0, 10.0 / 3 + 1e-4, (0, 1), (0, 2), [], [])
    assert stat.crossings(result, Limits(None, 80.0)) == ["over 80 by 0.0003"]
    with pytest.raises(stat.StatError, match="no binding row"):
        stat.crossings(result, None)


@pytest.mark.parametrize("value, out", [(0.7777, False), (0.77771, True), (0.6363, False),
                                        (0.63629, True)])
def test_a_sample_just_past_a_limit(value, out):
    assert stat.outside(Limits(0.6363, 0.7777), value) is out


# ------------------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("bench", list(stat.FIGURES))
def test_signoffs_logs_read(tmp_path, bench):
    write_run(tmp_path, "both", bench, 1, (FIXTURES / f"{bench}_run.txt").read_text())
    figures = stat.outcome(stat.folder(tmp_path, "both", bench, 1), stat.FIGURES[bench])
    corners, _ = stat.signoff_table(VALUES)
    for name, value in figures.items():
        assert value == pytest.approx(corners[f"{bench}.{name}"]["tt"], rel=1e-6)


def test_missing_log(tmp_path):
    with pytest.raises(stat.RunFailure, match="no log"):
        stat.outcome(tmp_path, ("q",))


@pytest.mark.parametrize("text, status, reason", [
    ("f0_mhz = 1.5\nq = 0.7x\n", "0", "is not a number"),
    ("f0_mhz = 1.5\n", "0", "printed q 0 times"),
    ("f0_mhz = 1.5\nq = 0.7\nq = 0.7\n", "0", "printed q 2 times"),
    ("f0_mhz = 1.5\nq = nan\n", "0", "not finite"),
    ("f0_mhz = 1.5\nq = 0.7\nError: measure fu failed\n", "0", "ngspice reported"),
    ("meas ac fu when m=edge fall=1 failed!\nf0_mhz = 1.5\nq = 0.7\n", "0", "reported"),
    ("f0_mhz = 1.5\nq = 0.7\n", "1", "ngspice exit 1"),
])
def test_garbled_log(tmp_path, text, status, reason):
    write_run(tmp_path, "both", "bp", 1, text, status)
    with pytest.raises(stat.RunFailure, match=reason):
        stat.outcome(stat.folder(tmp_path, "both", "bp", 1), ("f0_mhz", "q"))


@pytest.mark.parametrize("text, expected", [("1-3,5", [1, 2, 3, 5]), ("7", [7])])
def test_seeds(text, expected):
    assert stat.seeds(text) == expected


@pytest.mark.parametrize("text", ["0", "a-3", "", "1-3,2"])
def test_bad_seeds(text):
    with pytest.raises(stat.StatError):
        stat.seeds(text)


# ------------------------------------------------------------------------------------------
# Limits and corners
# ------------------------------------------------------------------------------------------
def test_limits_of_the_binding_rows():
    band = stat.limits()
    assert band["bp.q"] == Limits(0.6363, 0.7777)
    assert band["op.idd_ua"] == Limits(None, 80)
    assert band["lp.gain_db"] == Limits(-0.5, 0.5)


def test_tightest_band_and_rows_that_bound_no_value(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "bp.q"\nmin = 0.6\nmax = 0.8\n'
                      '[[spec]]\nname = "b"\nfigure = "bp.q"\nmin = 0.65\n'
                      '[[spec]]\nname = "c"\nfigure = "bp.q"\nmax = 0.01\nstatistic = "sigma"\n'
                      '[[spec]]\nname = "d"\nfigure = "bp.q"\nmax = 0.7\nstretch = true\n')
    assert stat.limits(config, tmp_path) == {"bp.q": Limits(0.65, 0.8)}


def test_corner_range_either_way_round():
    corners, samples = stat.signoff_table(VALUES)
    assert stat.corner_range(corners, "bp.q", VALUES) == ((0.69797633024, "fast_cold"),
                                                          (0.73059673897, "slow_hot"))
    assert stat.corner_range(corners, "op.idd_ua", VALUES) == ((49.189726031, "slow_cold"),
                                                               (72.590816645, "fast_hot"))
    assert sorted(samples["bp.f0_mhz"]) == list(range(1, 31))


def test_missing_corner(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("".join(line for line in VALUES.read_text().splitlines(True)
                             if not line.startswith("q_butterworth,fast_hot")))
    corners, _ = stat.signoff_table(table)
    with pytest.raises(stat.StatError, match="no bp.q at fast_hot"):
        stat.corner_range(corners, "bp.q", table)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nq_butterworth,tt,0.7x\n", "not a number"),
    ("name,corner,value\n", "header"),
    ("row,where,value\nq_butterworth,typical,0.7\n", "not a corner"),
    ("row,where,value\nq_unknown,tt,0.7\n", "lacks"),
])
def test_garbled_values(tmp_path, text, message):
    table = tmp_path / "values.csv"
    table.write_text(text)
    with pytest.raises(stat.StatError, match=message):
        stat.signoff_table(table)


def test_missing_values(tmp_path):
    with pytest.raises(stat.StatError, match="cannot read"):
        stat.signoff_table(tmp_path / "values.csv")


# ------------------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------------------
def test_table_by_hand(tmp_path, capsys):
    write_set(tmp_path)
    write_typical(tmp_path)
    code, rows, _ = table(tmp_path, capsys)
    assert code == 0

    f0 = rows["bp.f0_mhz"]
    assert f0[1:6] == ["1.3532..1.8308", "3", "0", "1.6", "0.1"]
    assert f0[6:10] == ["1.5 (1)", "1.7 (3)", "1.3", "1.9"]
    assert f0[10] == "under 1.3532 by 0.0532, over 1.8308 by 0.0692"
    corners, _ = stat.signoff_table(VALUES)
    slow, fast = corners["bp.f0_mhz"]["slow_hot"], corners["bp.f0_mhz"]["fast_cold"]
    assert f0[11:13] == [f"{slow:.5g} (slow_hot)", f"{fast:.5g} (fast_cold)"]
    assert f0[13] == f"{0.6 / (fast - slow):.0%}"

    assert rows["bp.q"][4:8] == ["0.71", "0.01", "0.7 (1)", "0.72 (2)"]
    assert rows["bp.q"][10] == "inside"
    assert rows["psrr.bp_na"][6:8] == ["6 (3)", "8 (1)"]
    assert rows["op.idd_ua"][1] == "..80"
    assert (tmp_path / "both.csv").read_text().startswith("figure,seed,value,failure")


def test_table_names_a_failed_run(tmp_path, capsys):
    write_set(tmp_path)
    write_typical(tmp_path)
    write_run(tmp_path, "both", "bp", 2, "f0_mhz = 1.6\n", "1")
    shutil.rmtree(stat.folder(tmp_path, "both", "op", 3))
    code, rows, captured = table(tmp_path, capsys)
    assert code == 1
    assert rows["bp.f0_mhz"][2:4] == ["2", "1"] and rows["bp.q"][2:4] == ["2", "1"]
    assert rows["op.idd_ua"][2:4] == ["2", "1"]
    assert "Failed runs: 2." in captured.out
    assert "- bp seed 2: ngspice exit 1" in captured.out
    assert "- op seed 3: no log" in captured.out


def test_table_of_a_garbled_log_fails(tmp_path, capsys):
    write_set(tmp_path)
    write_typical(tmp_path)
    write_run(tmp_path, "both", "lp", 1, "gain_db = -0.1x\n")
    code, rows, captured = table(tmp_path, capsys)
    assert code == 1
    assert "- lp seed 1: gain_db = '-0.1x' is not a number" in captured.out
    assert rows["lp.gain_db"][2:4] == ["2", "1"]


def test_table_without_two_good_samples_fails(tmp_path, capsys):
    write_set(tmp_path)
    write_typical(tmp_path)
    for seed in (1, 2):
        shutil.rmtree(stat.folder(tmp_path, "both", "psrr", seed))
    code, rows, captured = table(tmp_path, capsys)
    assert code == 1
    assert "psrr.lp_na" not in rows
    assert "psrr.lp_na: 1 good samples" in captured.err


def test_table_fails_when_the_own_deck_is_not_signoffs(tmp_path, capsys):
    write_set(tmp_path)
    write_typical(tmp_path, scale=2.0)
    code, _, captured = table(tmp_path, capsys)
    assert code == 1
    assert "bp.f0_mhz at tt: the own deck gives" in captured.err


def test_table_without_the_typical_runs_fails(tmp_path, capsys):
    write_set(tmp_path)
    code, _, captured = table(tmp_path, capsys)
    assert code == 1
    assert "own deck failed (no log)" in captured.err


def test_compare_with_signoffs_samples(tmp_path, capsys):
    _, samples = stat.signoff_table(VALUES)
    write_set(tmp_path, {figure: [by_seed[seed] for seed in range(1, 31)]
                         for figure, by_seed in samples.items()}, "mismatch")
    assert stat.main(["compare", str(tmp_path), str(VALUES)]) == 0
    assert "180 compared, greatest relative difference 0.0e+00" in capsys.readouterr().out

    nudged = samples["bp.q"][7] * 1.00001
    write_run(tmp_path, "mismatch", "bp", 7, f"f0_mhz = {samples['bp.f0_mhz'][7]}\nq = {nudged}\n")
    assert stat.main(["compare", str(tmp_path), str(VALUES)]) == 1
    shutil.rmtree(stat.folder(tmp_path, "mismatch", "op", 30))
    assert stat.main(["compare", str(tmp_path), str(VALUES)]) == 1
    assert "not compared, op.idd_ua seed 30: no log" in capsys.readouterr().err


# ------------------------------------------------------------------------------------------
# Kit sections and decks
# ------------------------------------------------------------------------------------------
TEST_DEVICE = stat.Device("test", "cornerTEST.lib", "test_typ")


def test_combined_section_of_a_case(tmp_path):
    lines = stat.combined(TEST_DEVICE, CASES)
    assert lines[0] == ".LIB test_process_mismatch"
    assert "  .param test_rsh_norm  = 100" in lines
    includes = [line.split()[1] for line in lines if ".include" in line]
    assert includes == [str(CASES / "test_stat.lib"), str(CASES / "test_mismatch.lib"),
                        str(CASES / "test_mod_mismatch.lib")]
    assert lines[-2] == ".ENDL test_process_mismatch"


@pytest.mark.parametrize("old, new, message", [
    ("test_rsh_norm  = 100", "test_rsh_norm  = 101", "centres test_rsh on 101.0"),
    (".include test_stat.lib\n", "", "includes no file beyond"),
    (".ENDL test_typ_stat", "", "never closed"),
    ("  .param test_area  = 1.0\n.include test_mismatch.lib",
     "  .param test_area  = 1.0\nR1 a b 1\n.include test_mismatch.lib", "unparsed line"),
    ("test_typ_stat\n", "test_typ_statistics\n", "no section test_typ_stat"),
])
def test_planted_kit_faults(tmp_path, old, new, message):
    text = (CASES / "cornerTEST.lib").read_text()
    assert old in text
    (tmp_path / "cornerTEST.lib").write_text(text.replace(old, new))
    with pytest.raises(stat.StatError, match=message):
        stat.combined(TEST_DEVICE, tmp_path)


def test_deck_takes_the_header_and_prints_ten_digits(tmp_path):
    text = ("* title\nXDUT a b biquad\n.include $ROOT/benches/bias_source.sp\n"
            ".control\nop\nprint v(a)\n.endc\n.end\n")
    rendered = stat.deck("op", text, [".option seed=3"], tmp_path / "n.spice", Path("/r"))
    lines = rendered.splitlines()
    assert lines[1:3] == [".option seed=3", f".include {tmp_path / 'n.spice'}"]
    assert ".include /r/benches/bias_source.sp" in lines
    assert lines[lines.index(".control") + 1] == "set numdgt=10"
    assert "* title" not in lines


@pytest.mark.parametrize("line", [".lib /x/cornerMOShv.lib mos_ss", ".temp 85",
                                  ".option seed=4", ".include /x/models.lib"])
def test_deck_with_its_own_corner_fails(tmp_path, line):
    with pytest.raises(stat.StatError, match="own models or corner"):
        stat.deck("op", f"* title\n{line}\n.end\n", [], tmp_path / "n.spice")


# ------------------------------------------------------------------------------------------
# The kit's sections in ngspice
# ------------------------------------------------------------------------------------------
def draws(tmp_path: Path, set_name: str, seed: int, label: str) -> dict[str, float]:
    models = stat.kit_models()
    combined_file = tmp_path / "models.lib"
    if not combined_file.exists():
        stat.write_models(combined_file, models)
    names = ["sg13g2_hv_nmos_vfbo", "rsh_rppd", "cap_carea", "vbic_is"]
    run = tmp_path / f"{set_name}_{label}"
    stat.simulate(run, stat.draws_deck(stat.header(set_name, seed, models, combined_file),
                                       names), stat.spiceinit(models))
    return stat.outcome(run, [*names, *stat.RATIOS])


def test_combined_sections_draw_process_and_mismatch(tmp_path):
    first = draws(tmp_path, "both", 1, "first")
    again = draws(tmp_path, "both", 1, "again")
    second = draws(tmp_path, "both", 2, "second")
    kit = draws(tmp_path, "process", 1, "kit")

    assert first == again
    for name in ("sg13g2_hv_nmos_vfbo", "rsh_rppd", "mos_ratio", "res_ratio", "hbt_ratio"):
        assert first[name] != second[name], name
    for name in ("sg13g2_hv_nmos_vfbo", "rsh_rppd", "cap_carea", "vbic_is"):
        assert first[name] == kit[name], name
    for name in stat.RATIOS:
        assert kit[name] == 1.0
        assert first[name] != 1.0 and second[name] != 1.0


def test_typical_set_draws_nothing(tmp_path):
    plain = draws(tmp_path, "typical", 1, "one")
    assert draws(tmp_path, "typical", 2, "two") == plain
    assert plain["rsh_rppd"] == 260.0
    assert plain["mos_ratio"] == 1.0


def test_draws_command_on_two_seeds(tmp_path, capsys):
    assert stat.main(["draws", str(tmp_path), "--seeds", "1-2", "-j", "1"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^\d+ process parameters and 3 equal pairs at 2 seeds", out, re.MULTILINE)
    assert "| rsh_rppd |" in out
