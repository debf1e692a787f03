# The Verilog-A model and its agreement

## 1. Question

A designer simulates a test chip's top level with the biquad's Verilog-A model in place of
its extracted devices. This study asks how closely the model follows the extracted
biquad at tt, and what its speed is. The rows that judge it are va_passband (at most 0.5 dB),
va_f0_err (at most 5 %), va_q_err (at most 10 %) and va_sense (at least 3), all at tt alone,
since the model carries the tt values of G1, G2, C1 and C2.

## 2. Runs

Each run is `signoff sim signoff/biquad.toml va --corner tt --samples 0 --out FOLDER` on the
extracted biquad of the tree named. Run A1 is repeated by doc/studies/va_model.sh.

| run | commit | model |
|---|---|---|
| A0 | c1697b2 | eqs. (2) to (7) alone |
| A1 | ae5dd84 | A0 with each section's input lagged by the ota's excess delay, 0.598 ns |

## 3. The model

models/biquad.va is written by taflay/netlist/render.py from the same design.py and sizing.py
values as the schematic. Each section's gm is ratio x IDEALITY x I(IB) / 4 VT at the model's
temperature, so the design's bias currents give gm1 to gm4 at 27 C and any other bias law
carries through as it does in the transistor biquad. G1 and G2 are R1 and R2 as drawn
(76.904 and 38.163 uS), and C1 and C2 the drawn units (8.6 and 4.5 pF). The IB pins sink
their currents through 100 kohm. VDD draws a constant 49.925 uA, the sections' tails,
references and replicas at nominal bias and 27 C. The model has no noise, no supply
rejection and no limit on a section's output swing.

## 4. Agreement

The table gives the four figures and the CPU time of each run's three sweeps.

| run | passband (dB) | f0 (%) | Q (%) | sense | model (s) | extracted (s) |
|---|---|---|---|---|---|---|
| A0 | 0.5534 | 0.9956 | 2.7011 | 3 | 0.166 | 4.553 |
| A1 | 0.3615 | 2.282 | 2.7654 | 3 | 0.171 | 4.523 |

Run A0 misses va_passband. The extracted biquad's HP response stands 0.557 dB above 1 at
20 MHz, where eqs. (2) to (7) give 0.0035 dB. A likely cause is the sections' excess phase:
past f0 the loop through gm3, gm4 and gm2 still returns a small part of the input to IN1, and
a phase lag in that loop turns the return from a loss into a gain. The ota bench measures that phase as a delay of 0.598 ns at tt, and
run A1 lags each section's input voltage by it through a first-order pole. The HP passband
then reads 0.195 dB and the BP's 0.112 dB, and every row holds. The lag raises the model's
f0 by 1.3 %, which leaves f0 2.3 % above the extracted biquad's.

The table gives each response of run A1, the model beside the extracted biquad.

| response | passband, model (dB) | passband, extracted (dB) | f0, model (MHz) | f0, extracted (MHz) | Q, model | Q, extracted |
|---|---|---|---|---|---|---|
| LP at 10 kHz | 0.0000 | -0.0228 | 1.60905 | 1.59154 | 0.72093 | 0.70153 |
| BP at its peak | 0.1122 | 0.2853 | 1.60905 | 1.57911 | 0.72093 | 0.70378 |
| HP at 20 MHz | 0.1954 | 0.5569 | 1.60915 | 1.57324 | 0.72088 | 0.70791 |

The model's Q stands 2.7 % above the extracted biquad's because R2 is drawn 2.44 % above
1 / G2 to centre the extracted Q, which the model does not need. With no lag the model
reads eq. (8) on its own values, 1.5888 MHz and 0.72073, within 0.04 % (run A0).

## 5. Speed

The model's three sweeps take 0.17 s of CPU time against 4.5 s for the extracted biquad,
about 27 times less. Both times include ngspice's start and the reading of the kit's model
files.

## 6. Open

The model does not follow the corners, mismatch or the supply. The 100 kohm on each IB pin
stands for the NMOS diode only in the current it takes, not in the pin's voltage.
