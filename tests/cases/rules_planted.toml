# ==========================================================================================
# tests/cases/rules_planted.toml: planted LU.b and wide-metal faults, two verdicts each
# ==========================================================================================
# Each case is one top cell of boxes (layer, x0, y0, x1, y1 in um) that tests/test_rules.py
# draws with klayout.db. The key deck lists the rules that the kit's KLayout DRC deck
# reported on the cell, run once with the command below; the other keys are the figures and
# verdict of taflay.checks.rules.

[deck]
command  = """$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
            --path=CASE.gds --topcell=CASE --run_dir=RUN --no_density"""
klayout  = "0.30.8"
values   = "the kit's sg13g2_tech_mod.json, which run_drc.py reads first"
run_time = "12 to 14 s a case"

# The N+ box lies wholly past 20 um, so both report it
[[case]]
name        = "lu_b_far"
description = "a 2 x 2 um N+ Activ box 25 um right of the only tie"
boxes       = [["Activ", 0, 0, 2, 2], ["pSD", -0.5, -0.5, 2.5, 2.5], ["Activ", 27, 0, 29, 2]]
deck        = ["LU.b"]
lu_b        = 27.0
verdict     = "FAIL"

# The deck passes an N+ shape that comes within 20 um of a tie anywhere
[[case]]
name        = "lu_b_partial"
description = "a 25 um N+ Activ strip from 3 um to 28 um right of the only tie"
boxes       = [["Activ", 0, 0, 2, 2], ["pSD", -0.5, -0.5, 2.5, 2.5], ["Activ", 5, 0, 30, 0.5]]
deck        = []
lu_b        = 28.0
verdict     = "FAIL"

[[case]]
name        = "m2_space"
description = "a 0.2 um Metal2 line 0.23 um beside a 1 um wide one, over a 5 um run"
boxes       = [["Metal2", 0, 0, 5, 1], ["Metal2", 0, 1.23, 5, 1.43]]
deck        = ["M2.e"]
space       = 0.23
rule        = "M2.e"
verdict     = "FAIL"

# The deck measures no space between two wide lines
[[case]]
name        = "m2_space_wide"
description = "two 1 um wide Metal2 lines 0.235 um apart, over a 5 um run"
boxes       = [["Metal2", 0, 0, 5, 1], ["Metal2", 0, 1.235, 5, 2.235]]
deck        = []
space       = 0.235
rule        = "M2.e"
verdict     = "FAIL"

# TM2.bR is a recommended rule; the deck checks it unless given --no_recommended
[[case]]
name        = "tm2_space"
description = "a 2 um TopMetal2 line 4.9 um beside a 6 um wide one, over a 60 um run"
boxes       = [["TopMetal2", 0, 0, 60, 6], ["TopMetal2", 0, 10.9, 60, 12.9]]
deck        = ["TM2.bR"]
space       = 4.9
rule        = "TM2.bR"
verdict     = "FAIL"
