# Compensation with load capacitance at VOUT

## 1. Design under test

The regulator must hold its loop rows with no added capacitance and with the
greatest load capacitance it is rated for, at every corner and both supply
ends. The rows are `phase_margin_cload` (at least 45 deg) and
`unity_gain_cload` (at least 2 MHz at 10 mA) in `signoff/ldo.toml`. On
commit 40e2320 (RC2 0.8 um, four SCDM cells, ten `cout` units) with 100 pF
the phase margin was 14.6 deg at ss_cold, 10 mA, 1.95 V, and the other 78
points were met.

## 2. Cause

The first run was made on commit 40e2320 with the command below.

    signoff sim signoff/ldo.toml loop --schematic --corner ss_cold --at iload=10m \
        --at vdd=1.6,1.95 --at cload=0,100p,200p -j 3

Its figures are given in the table below. The gain margin comes from
`doc/attempts/gain_margin.py` on a wrdata of `loop_mag` and `loop_phase`
added to the decks that signoff wrote.

| cload | PM, 1.6 V (deg) | UGF, 1.6 V (MHz) | PM, 1.95 V (deg) | UGF, 1.95 V (MHz) | Gain margin, 1.95 V (dB) |
|---|---|---|---|---|---|
| 0 | 117.7 | 4.95 | 117.9 | 5.68 | 2.31 |
| 100 pF | 37.2 | 14.77 | 14.6 | 16.65 | 1.19 |
| 200 pF | 24.5 | 13.25 | 11.8 | 14.20 | 1.17 |

The margin does not erode gradually. It jumps from 118 deg to 15 deg, and
the unity-gain frequency triples, because the row takes the last fall of
|T| through 0 dB. With no added capacitance |T| falls through 0 dB at
5.7 MHz, stays within 1 dB of it up to 20 MHz (-0.96 dB at 10 MHz, a peak
of -0.74 dB at 18.2 MHz) and falls away beyond. With 100 pF the stretch
lies above 0 dB (+0.61 dB at 5 MHz, a peak of +1.13 dB at 13.8 MHz), so
the only crossing is at 17 MHz, where the phase is already near -165 deg.

The flat stretch is the transimpedance of the pass device with RC2 as its
shunt feedback. Above the zero of RC2 and the SCDM, the current of the
amplifier into node S flows through RC2 to VOUT, so

    |T| -> beta gm_i R_C2 = 0.75 x 212.4 uS x 6.53 kohm = 1.04 (+0.3 dB)

with the figures of `kensize oppoint --corner ss_cold --load 10m --vdd 1.95`
at 40e2320 (gm_i 212.4 uS, R_C2 6.53 kohm, C_C2 10.26 pF, C_S 8.73 pF,
C_L 101.6 pF, gm_P 126.8 mS). The stretch ends at a complex pair, the
local loop of the pass device, C_L, RC2 and C_S. `kensize loop` on those
elements, and on the same file with C_L raised by 100 or 150 pF, gives the
roots in the table below.

| Added C_L | Zero of RC2 and C_C2 | Real pole | Complex pair |
|---|---|---|---|
| 0 | 2.38 MHz | 10.1 MHz | 23.9 MHz, Q 2.32 |
| 100 pF | 2.38 MHz | 10.4 MHz | 16.8 MHz, Q 1.96 |
| 150 pF | 2.38 MHz | 10.5 MHz | 14.9 MHz, Q 1.84 |

The pair falls as the square root of C_L and its peak moves down towards
the crossing, where the stretch already sits at 0 dB. ss_cold at 1.95 V
fails first because the input pair has its greatest transconductance
there (10.9 uA each from the adaptive tail, gm/Id 19.5 at -40 C). A larger C_L
alone (the `cout_x2` attempt of `README.md` in this folder) fails the same
way.

Two conditions follow. beta gm_i R_C2 must stay well below 1 at the corner
of greatest gm_i (ss_cold, 1.95 V, 10 mA), and the crossing below the zero,
beta gm_i / (2 pi C_C2), must stay above 2 MHz at the hot corners at
1.6 V, where gm_i is least (153.7 uS at ss_hot). A shorter RC2 serves the
first, and a smaller C_C2 restores the second without changing the first.

## 3. Attempts

Each attempt changes keys of `design/ldo.toml` in a scratch copy, rebuilds
the views and runs the loop bench. `doc/attempts/cload.sh` does this:

    doc/attempts/cload.sh NAME "rc2.length=0.4 ldo.scdm_units=3" [--at ...]

Attempts 1 to 10 were run on a copy of commit 40e2320, with the rows at 0
and 100 pF, by a scratch script that did what `cload.sh` does, with
`signoff sim signoff/ldo.toml loop --schematic -j 3`, for attempts 4 to 7
also with `--at cload=150p,200p,300p`, and for attempt 10 with
`--at cload=0,100p,300p` alone. Attempts 11 and 12 were run at commit
eba0d1f, with the rows at 0 and 150 pF and the no-load point added to
`phase_margin_cload`, as `cload.sh chosen ""` and as
`cload.sh cout1 "rc2.length=0.4 ldo.scdm_units=3 ldo.cout_units=1"`.
The worst figure of each row is given
in the table below.

| # | Change | phase_margin (deg) | unity_gain (MHz) | phase_margin_cload (deg) | no load (deg) | Gain margin (dB) |
|---|---|---|---|---|---|---|
| 0 | none (RC2 0.8 um, 4 SCDM) | 74.2, ff_cold 10 uA 1.95 V | 2.17, ff_hot 1.6 V | 14.6, ss_cold 100 pF 10 mA 1.95 V, 2 missed | 69.4, ff_cold 1.95 V | 1.19, ss_cold 100 pF 10 mA 1.95 V |
| 1 | RC2 0.4 um | 73.5, ff_cold 10 uA 1.95 V | 1.79, ss_hot 1.6 V, 4 missed | 66.0, ff_cold 100 pF 10 uA 1.95 V | 68.9 | |
| 2 | RC2 0.5 um | 73.7 | 1.86, ss_hot 1.6 V, 4 missed | 66.2, ff_cold 100 pF 10 uA | 69.0 | |
| 3 | RC2 0.6 um | 73.9 | 1.95, ss_hot 1.6 V, 1 missed | 66.3, ff_cold 100 pF 10 uA | 69.2 | |
| 4 | RC2 0.4 um, 3 SCDM | 67.6, ff_cold 10 uA 1.95 V | 2.31, ss_hot 1.6 V | 58.2, ff_cold 100 pF 10 uA 1.95 V | 61.9, ff_cold 1.95 V | 9.14, ss_cold 100 pF 10 mA 1.95 V |
| 5 | RC2 0.5 um, 3 SCDM | 67.8 | 2.39, ss_hot 1.6 V | 58.3, ff_cold 100 pF 10 uA | 62.0 | 6.58, ss_cold 100 pF 10 mA 1.95 V |
| 6 | RC2 0.6 um, 3 SCDM | 67.9 | 2.50, ss_hot 1.6 V | 58.5, ff_cold 100 pF 10 uA | 62.1 | 4.58, ss_cold 100 pF 10 mA 1.95 V |
| 7 | RC2 0.7 um, 3 SCDM | 68.1 | 2.64, ss_hot 1.6 V | 58.6, ff_cold 100 pF 10 uA | 62.3 | 3.00, ss_cold 100 pF 10 mA 1.95 V |
| 8 | RC2 0.8 um, 3 SCDM | 68.2 | 2.76, ff_hot 1.6 V | 24.4, ss_cold 100 pF 10 mA 1.95 V, 1 missed | 62.4 | |
| 9 | RC2 0.8 um, 2 SCDM | 57.1, ff_cold 10 uA 1.95 V | 3.77, ff_hot 1.6 V | 45.8, ff_cold 100 pF 10 uA 1.95 V | 50.1 | |
| 10 | attempt 4 with the output sink at 30 units | | 2.31, ss_hot 1.6 V | 60.3 at 100 pF, 48.6 at 300 pF, ff_cold 10 uA | 42.6 with 300 pF, ff_cold 1.95 V | |
| 11 | attempt 4, rows at 0 and 150 pF, no-load point added | 67.6, ff_cold 10 uA 1.95 V | 2.31, ss_hot 1.6 V | 46.9, ff_cold 150 pF no load 1.95 V | 61.9 | 9.13, ss_cold 150 pF 10 mA 1.95 V |
| 12 | attempt 11 with one `cout` unit in place of ten | 78.2, ss_cold 10 uA 1.6 V | 2.30, ss_hot 1.6 V | 54.7, ff_cold 150 pF no load 1.95 V | 76.7, ss_cold 1.6 V | 9.28, ss_cold 150 pF 10 mA 1.95 V |

RC2 alone brings the margin with 100 pF back but leaves the zero too high
for the crossing at the hot corners. Three SCDM cells in place of four
restore the unity-gain row, as the second condition of section 2 predicts,
and the gain margin then grows as RC2 shortens. At 0.8 um with three cells
the stretch is still above 0 dB at ss_cold. With two cells the light-load
margin falls to 46 deg, because the output pole at light load falls with
C_C2. A 1.5 times larger output sink buys 2 deg at light load. Its cost in
quiescent current was not run, and it was not kept.

By hand, RC2 of 0.4 um (R_C2 3.14 kohm, C_C2 7.77 pF at ss_cold, 10 mA,
1.95 V) puts the stretch at 0.75 x 212.4 uS x 3.14 kohm = 0.50, or -6 dB,
and the zero at 6.55 MHz. The crossing below the zero at ss_hot, 1.6 V is
0.75 x 153.7 uS / (2 pi x 7.57 pF) = 2.42 MHz, against 2.31 MHz measured.
`kensize loop` puts the complex pair at 34.7 MHz (Q 1.97) with no added
capacitance and at 22.1 MHz (Q 1.40) with 150 pF.

## 4. Greatest load capacitance

Attempt 4 was run with the rows' points at 150, 200, 300 and 400 pF, and at
no load with 0 to 300 pF. The least phase margin over every corner and
both supplies is given in the table below.

| cload | 10 uA to 10 mA (deg) | No load (deg) | unity_gain (MHz) |
|---|---|---|---|
| 0 | 67.6 | 61.9 | 2.31 |
| 100 pF | 58.2 | 50.8 | 2.32 |
| 150 pF | 54.5 | 46.9 | 2.32 |
| 200 pF | 51.3 | 43.7 | 2.33 |
| 300 pF | 46.3 | 38.9 | 2.33 |
| 400 pF | 42.4 | not run | 2.33 |

Every least figure is at ff_cold, 1.95 V, at 10 uA or no load. The margin
from 10 uA to 10 mA holds to 300 pF, but the no-load margin falls below
45 deg above 150 pF. The regulator is rated for 150 pF, and the C2 rows
run at 0 and 150 pF with the no-load point added to `phase_margin_cload`.

## 5. Output capacitor

Attempt 12 keeps one `cout` unit, a tenth of the 101 pF of C_L, and
leaves the rest to the load. Every loop row is met with
0 and 150 pF, with more margin than the chosen design, because the output
pole at light load rises. The load-step bench
(`signoff sim signoff/ldo.toml load_step --schematic -j 3` in the copy)
stops at ss_cold and ss_hot with no added capacitance, because FB leaves
regulation by more than 0.1 V during the step. With 150 pF the undershoot
is 414 to 625 mV and the overshoot 342 to 506 mV, and with no added
capacitance at ff_hot, 1.95 V the overshoot reaches 582 mV. The ten units
stay, so that the regulator keeps its step response with no load
capacitance.

## 6. Chosen sizing

RC2 of 0.4 um and three SCDM cells (attempt 4) is committed. It keeps a
gain margin of 9.1 dB at the worst point against 1.2 dB before, and a
unity-gain frequency of 2.31 MHz against 2.17 MHz. The rows of the other
benches on this design are in `doc/design.md`, section 10.
