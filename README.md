# taflay

An electronically tunable current-mode biquad for SG13G2 test chips: the two-VDTA
triple-input single-output filter of "Electronically Adjustable Triple-Input Single-Output
Filter with Voltage Differencing Transconductance Amplifier" (Jerabek, Sotner, Vrba), with every
impedance scaled up by ten, npn13G2 pairs for each gm and sg13_hv MOS bias at 3.3 V, and the
Python library of layout primitives it is built from.

## On a fresh machine

    make signoff    # build every netlist and layout from source, then sign off
    make test       # the project's own tests

`make signoff` renders the schematics (taflay/netlist), draws the layouts with batch Magic
(taflay/layout), renders the bench decks (benches/templates), writes the symbol and the
LEF abstract into build/views and then runs
`signoff run signoff/primitives.toml` and `signoff run signoff/biquad.toml`. The biquad's
rows are judged on its extracted layout, and `make benches` extracts the drawn biquad with
`signoff extract` first, so that the decks' operating-point start names only nets of that
netlist. `make top` redraws the biquad cell alone, with every cell below it, as a fault's
copy does.

## What it needs

- `signoff`, the sign-off command on PATH: it judges DRC with the kit's KLayout deck, LVS by
  Magic's extraction and netgen, extraction, and the specification's rows on the extracted
  cells. The last line of each run is its verdict: only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the
  pending list `signoff/pending`, which is printed by CI; it is not a sign-off.
- `make klvs`, the stand-in for the kit's KLayout LVS deck, which signoff does not run: the
  deck's run_lvs.py on every drawn cell, a verdict line each. Its tool row in signoff/pending
  says what the deck does with our netlists and layouts as given.
- `make rules`, taflay's own measure of two of the kit's rules on every built GDS: the
  greatest distance from N+ Activ outside a well to a substrate tie (LU.b) and the least
  space beside wide metal (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), a line a cell with its place.
  The kit's deck, and so signoff's drc, measures no space between two wide lines. This
  measure takes such pairs too.
- `make check-rings`, taflay's guard-ring check on the built biquad: every npn13G2 in a
  contacted p-tap ring outside NWell, that ring inside a contacted n-tap ring in NWell, and
  every MIM in a p-tap ring. Rings inside kit cells do not count. It prints a line a device
  kind with the count checked, a line for each device not enclosed, and a verdict line.
- `make bias-gain`, the bench bias_gain at the five corners by `signoff sim`: the peak gain
  from each bias input to IOUT. No row judges it, so `signoff run` leaves the bench out.
- `make check-starts`, taflay's check that no bench run of the last `signoff run` or
  `make bias-gain` started from a node that its netlist lacks: ngspice only warns of such a
  node and goes on.
- `make check-noise`, taflay's check of the noise bench's run at tt in the last
  `signoff run`: it sums the run's per-source entries by kind of device and holds the HBTs'
  with R1's and R2's to the hand sum of taflay/noise.py within 25 %. It prints a line a
  kind with its share of the noise power, both sums and a verdict line.
- `make mc`, outside CI: `signoff sim` of the benches bp, lp, psrr and op with mismatch
  samples, 300 at tt and 60 at each other corner (`MC_SAMPLES="300 60"` sets both counts),
  each bench and corner in its own folder build/mc/BENCH-CORNER under an emptied build/mc.
  taflay/mc.py then reads every sample's own log and prints, a sampled row and a corner a line, the mean, sigma, the
  least and greatest sample, the count outside a limit, mean ± 3 sigma as a share of the band
  and each failed sample by number.
- `make crossings`, outside CI: the benches ota, bp and lp once at each corner of
  signoff/crossings.toml, the process, supply and temperature crossings that the five
  corners leave out, judged a row and a crossing by taflay/crossings.py.
- `make stat`, outside CI: 100 seeds at tt with the kit's process and mismatch sections drawn
  together, in taflay/stat.py's own decks, against the five corners' range.
- `make symbol`, the biquad's xschem symbol, written from the .subckt line of
  build/netlist/biquad.spice into build/views with its picture. signoff's rebuilt check
  compares it with views/biquad.sym. Its tests netlist it with xschem in batch.
- `make lef`, the biquad's LEF abstract, written by batch Magic from the built layout at the
  GDS's size with each pin's class and use, and its picture. signoff's lef check judges the
  committed views/biquad.lef, and its rebuilt check compares that copy with the one just
  written, so a stale abstract fails.
- `make model`: OpenVAF compiles models/biquad.va, the biquad's Verilog-A model, into
  build/models/biquad.osdi for any x86-64 processor. Every ngspice run of
  signoff/biquad.toml loads it, so `make benches` builds it first. `make netlists` writes the
  model again into build/models, where signoff's rebuilt check compares it with the
  committed copy.
- `make datasheet`, outside CI: views/datasheet.md and its plots from build/signoff/biquad
  and build/signoff/bias_gain (DATASHEET_RUN and DATASHEET_BIAS name other runs), the
  studies' tables and its own sweeps at tt in build/datasheet. It refuses a tree whose design
  sources differ from the commit, and a run whose netlists and decks differ from the tree's.
  `make check-datasheet`, in CI, writes the tables of both runs again and fails on any
  figure that differs from the committed datasheet.
- The process kit ihp-sg13g2 under `$PDK_ROOT`; the Makefile exports `PDK=ihp-sg13g2`.
- Magic 8.3, ngspice 45, KLayout, xschem, OpenVAF, Python 3.11 (`make venv` installs jinja2, numpy, scipy and
  pytest from requirements.txt into .venv, klayout for the checks on GDS and matplotlib for
  the studies' plots).

## Where things are

| path | what |
|---|---|
| signoff/biquad.limits.toml, primitives.limits.toml | the specification, locked copies |
| signoff/biquad.toml, primitives.toml | sign-off configurations: cells, benches, own rows |
| signoff/pending | every item not built or not met yet |
| taflay/design.py, sizing.py | hand analysis of the design point (eq. (8), tail currents); device sizes |
| taflay/topology.py | the filter's node table solved against eqs. (2) to (7), with stray capacitors, and the table a schematic wires |
| taflay/noise.py | the output noise as a closed sum over the node table: each pair's collector shot noise and the thermal noise of R1 and R2 |
| taflay/netlist/ | Jinja2 schematics of the cells: ota, ota2, vdta1, vdta2, biquad; spice.py, the one SPICE netlist reader |
| taflay/layout/ | tcl.py (Magic), gds.py (EXTBlock over rppd); primitives/ hbt_pair, mirror, guard_ring, cascode, rppd, cap_array, moscap; blocks/ ota (ota, ota2), vdta (vdta1, vdta2), biquad (the filter: both VDTAs, C1 and C2 in a substrate ring, R1 and R2) |
| taflay/checks/vce.py | the command bench vce: greatest and least VCE of every npn13G2 |
| taflay/checks/fit.py | the command bench fit: a second-order fit of the LP, BP and HP magnitudes against eq. (7) with each section's gm, G1, G2 and the C units read at the corner |
| taflay/mc.py, crossings.py, stat.py | `make mc`, `make crossings` and `make stat`: the spread of each sampled row at every corner, the crossings' table, the kit's process and mismatch together |
| signoff/crossings.toml | the crossings' corners, with biquad.toml included |
| taflay/checks/coupling.py | wiring capacitance of chosen nets of an extracted netlist, to VDD and in total |
| taflay/standin.py | the extracted VDTAs under the biquad schematic's top, with decks and configurations for the VDTA and biquad layout studies |
| taflay/margins.py | each row's room at its worst place, from signoff's spec/values.csv |
| benches/templates/, benches/bias_source.sp | ngspice bench decks (ota, ota2, mirror, pair; the biquad's op, lp, bp, tune, psrr, psrr_tune, hp, bs, ap, bias_gain, noise, thd; bode, the responses' and bias gains' tables for the studies and the datasheet); the biquad's bias currents IB1 to IB4, and the same with a noiseless low-pass on IB3 and IB4 for the noise bench |
| taflay/benches.py | renders the decks from a netlist of the biquad: the tuning list, the PSRR set-up and the operating-point start made of that netlist's nodes |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy: cascode_removed, gm4_tail_doubled, mirror_output_open, zplus_short, metal_spacing_cut, guard_ring_deleted |
| taflay/checks/klvs.py | `make klvs`: the kit's KLayout LVS deck on every drawn cell, the stand-in of a tool row |
| taflay/checks/rules.py | `make rules`: LU.b and the wide-metal space rules measured on every drawn cell |
| taflay/checks/guard_rings.py | `make check-rings`: every npn13G2 and MIM of the biquad inside its tap rings |
| taflay/checks/starts.py | `make check-starts`: no bench run's start names a node that its netlist lacks |
| taflay/checks/noise_sum.py | `make check-noise`: the noise bench's sources by kind against the hand sum |
| taflay/views/symbol.py, views/biquad.sym | `make symbol`: the biquad's xschem symbol from its .subckt line, with its picture views/biquad_symbol.png |
| taflay/views/lef.py, views/biquad.lef | `make lef`: Magic's LEF abstract of the built biquad, read back and held to the .subckt line and the GDS, with its picture views/biquad_lef.png |
| models/biquad.va | the biquad's Verilog-A model: eqs. (2) to (7) with each section's excess delay as a lag, generated by taflay/netlist/render.py from biquad.va.j2 |
| taflay/checks/va_compare.py | the command bench va: LP, BP and HP on the model and on the extracted biquad at tt, the greatest passband, f0 and Q differences, the sense and each run's CPU time |
| taflay/views/datasheet.py, views/datasheet.md | the datasheet from a named run of signoff run and make bias-gain, the studies' tables and its own sweeps at tt, and the check of its run tables |
| doc/ | design_review.rst (every review case and its cover), studies/ (the OTA section, the VDTAs and their extraction, the biquad on its schematic, the biquad's layout, its five responses and bias gains, its noise and THD, its corners and mismatch together, the Verilog-A model's agreement, and their scripts), ci-budget.md |

CI runs `.ci/run`: `make test`, then `make signoff`, `make bias-gain`, `make check-datasheet`, `make check-starts`,
`make check-noise`, `make klvs`, `make rules` and `make check-rings`, with each stage's time, the pending list
and the verdict lines.
