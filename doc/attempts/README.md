# Load-step attempts on the capless LDO

## 1. Design under test

The regulator holds 1.2 V from a 0.9 V reference on a 1.6 to 1.95 V supply.
The load-step bench (benches/load_step.spice) moves the load from 0.1 to
10 mA at 5 us and back at 25 us, each edge 100 ns long. The rows
load_undershoot and load_overshoot allow 150 mV either way at every corner
and at both supplies. On the clean design both rows miss at all ten points,
the undershoot by 3.5 to 5.4 times the limit and the overshoot by 2.3 to
3.4 times.

Each attempt is a unified diff against design/ldo.toml in this folder and
is applied alone to the clean design. No bench and no limit is changed.
The attempts are listed below.

| Patch              | Change                                  | Intent                                  |
| ------------------ | --------------------------------------- | --------------------------------------- |
| tail_x3.patch      | ea tail_w 1.6 to 4.8                    | more standing tail current in M5        |
| cout_x2.patch      | ldo cout_units 10 to 20                 | twice the output capacitance C_L        |
| bias_x2p9.patch    | ea bias_length 20 to 7                  | bias resistor RB 2.9 times smaller      |
| scdm_x2.patch      | ldo scdm_units 4 to 8                   | twice the SCDM coupling from VOUT to S  |
| rc2_short.patch    | rc2 length 0.8 to 0.2                   | faster SCDM path into node S            |

The last attempt was chosen from the analysis in section 5.3. RC2 lies in
series with the SCDM, so it sets the time constant of the only path that
moves node S quickly at light load.

## 2. Method

Every figure in this document was made at commit 9ca98ce by the two scripts beside it, run
from the repository root:

    doc/attempts/run.sh NAME
    doc/attempts/summary.py baseline tail_x3 cout_x2 bias_x2p9 scdm_x2 rc2_short

run.sh copies the repository to /tmp/kensize_attempts/NAME, applies
NAME.patch (none for baseline), runs `make setup`, `.venv/bin/kensize render`
and `make netlist`, then the following in the copy:

    signoff sim signoff/ldo.toml load_step --schematic
    signoff sim signoff/ldo.toml loop --schematic
    signoff sim signoff/ldo.toml dc --corner ff_hot --schematic --samples 0
    signoff sim signoff/ldo.toml dc --corner tt --schematic --samples 0
    .venv/bin/kensize oppoint --corner tt --load 10m

Each signoff run uses one core (`-j 1`) and at most three copies ran at once.
The scripts also rerun the ss_hot, 1.95 V load-step deck that signoff wrote,
with a `wrdata` of VOUT and node S added after the transient, for the
timings of section 4. The node voltages and capacitances in section 5 come
from `.venv/bin/kensize oppoint --corner C --load L` on the clean design,
with C tt, ss_hot or ff_cold and L 100u or 10m, each at the corner's own
supply (1.8, 1.6 and 1.95 V).

No run crashed or timed out. A signoff exit code of 1 in the status file
means a row was missed, and every such row is named in the table.

## 3. Results

The worst figures of every run are given in the following table. The
quiescent current is the greater of ff_hot and tt, which is always ff_hot.

| Attempt   | Undershoot (mV)     | Overshoot (mV)      | Least PM (deg)             | Least UGF at 10 mA (MHz) | Iq (uA) | Other rows missed       |
| --------- | ------------------- | ------------------- | -------------------------- | ------------------------ | ------- | ----------------------- |
| baseline  | 814.2 ss_hot 1.95 V | 510.9 ss_hot 1.95 V | 74.2 ff_cold 10 uA 1.95 V  | 2.17 ff_hot 1.6 V        | 21.2    | none                    |
| tail_x3   | 815.5 ss_hot 1.95 V | 508.0 ss_hot 1.95 V | 62.6 ff_cold 10 uA 1.95 V  | 2.27 ff_hot 1.6 V        | 23.7    | none                    |
| cout_x2   | 795.8 ss_hot 1.95 V | 459.3 ss_hot 1.95 V | 16.2 ss_cold 10 mA 1.95 V  | 2.19 ff_hot 1.6 V        | 21.2    | phase_margin (2 points) |
| bias_x2p9 | 766.5 ss_hot 1.95 V | 499.3 ss_hot 1.95 V | 71.6 ff_cold 10 uA 1.95 V  | 2.29 ff_hot 1.6 V        | 67.7    | quiescent               |
| scdm_x2   | 759.7 ss_hot 1.95 V | 471.7 ss_hot 1.95 V | 28.1 ss_cold 10 mA 1.95 V  | 1.16 ff_hot 1.6 V        | 21.2    | phase_margin (1 point), unity_gain (6 points) |
| rc2_short | 505.7 ss_hot 1.6 V  | 479.9 ss_hot 1.95 V | 73.2 ff_cold 10 uA 1.95 V  | 1.72 ss_hot 1.6 V        | 21.2    | unity_gain (4 points)   |

The least figures over all corners and supplies are as follows.

| Attempt   | Least undershoot (mV) | Least overshoot (mV) | DC output at ff_hot (V) | DC output at tt (V) |
| --------- | --------------------- | -------------------- | ----------------------- | ------------------- |
| baseline  | 520.1 ff_cold 1.6 V   | 343.0 ff_cold 1.6 V  | 1.1989 to 1.2202        | 1.1965 to 1.2131    |
| tail_x3   | 520.5 ff_cold 1.6 V   | 340.5 ff_cold 1.6 V  | 1.1988 to 1.2150        | 1.1965 to 1.2107    |
| cout_x2   | 510.0 ff_cold 1.6 V   | 316.9 ff_cold 1.6 V  | 1.1989 to 1.2202        | 1.1965 to 1.2131    |
| bias_x2p9 | 492.6 ff_cold 1.6 V   | 334.0 ff_cold 1.6 V  | 1.1988 to 1.2131        | 1.1965 to 1.2097    |
| scdm_x2   | 466.6 ff_cold 1.6 V   | 318.2 ff_cold 1.6 V  | 1.1989 to 1.2202        | 1.1965 to 1.2131    |
| rc2_short | 330.6 ff_cold 1.95 V  | 328.9 ff_cold 1.6 V  | 1.1989 to 1.2202        | 1.1965 to 1.2131    |

No attempt meets either load-step row at any point. The best single figure
is the 330.6 mV undershoot of rc2_short at ff_cold, 1.95 V, which is still
2.2 times the limit, and rc2_short loses the unity_gain row.

The bias currents measured by the oppoint at tt, 10 mA, differ from the
nominal ratios of the patches. In tail_x3 the tail M5 carries 1.10 uA in
place of 0.30 uA (3.7 times). In bias_x2p9 the bias core carries 1.49 uA in
place of 0.40 uA and the output sink ML 30.5 uA in place of 8.4 uA (3.7
times), which is what breaks the quiescent row.

## 4. Node S on the worst corner

The waveforms at ss_hot, 1.95 V show how late node S arrives. Node S must
swing from 1.360 V at 0.1 mA to 1.015 V at 10 mA. The table gives the time
from the start of each edge until S has made 90% of that swing, and the
time of the output extreme.

| Attempt   | S 90%, rise (ns) | VOUT min (V) at (ns) | S 90%, fall (ns) | VOUT max (V) at (ns) |
| --------- | ---------------- | -------------------- | ---------------- | -------------------- |
| baseline  | 61               | 0.400 at 53          | 145              | 1.726 at 155         |
| tail_x3   | 61               | 0.396 at 53          | 145              | 1.720 at 155         |
| cout_x2   | 75               | 0.419 at 65          | 185              | 1.674 at 315         |
| bias_x2p9 | 62               | 0.445 at 45          | 145              | 1.711 at 145         |
| scdm_x2   | 63               | 0.455 at 45          | 135              | 1.687 at 145         |
| rc2_short | 85               | 0.714 at 100         | 175              | 1.695 at 315         |

On the clean design the output reaches its minimum 53 ns into the 100 ns
edge, before the load has reached 6 mA. The output then rings with a
period near 40 ns before it recovers in about 0.6 us. After the falling
edge the output stays above 1.5 V for about 3 us and settles only after
9.5 us. Node S comes back only to its 0.1 mA value, so the pass device
keeps feeding about 0.1 mA while only the load, ML and the divider drain
VOUT.

## 5. Analysis

### 5.1 Charge on the output capacitor

The load rises by 9.9 mA over t_r = 100 ns. The oppoint at tt, 10 mA gives
C_L = 101 pF, without the 10.17 pF of C_C2.

If the pass device did not respond, the edge alone would take

    Q_edge = 0.5 x 9.9 mA x 100 ns = 495 pC,   dV = 495 pC / 101 pF = 4.90 V

The 150 mV row allows

    Q_max = 101 pF x 0.150 V = 15.2 pC

C_L alone covers the ramp only while 9.9 mA x t^2 / (2 t_r) stays below
15.2 pC:

    t = sqrt(2 x 15.2 pC x 100 ns / 9.9 mA) = sqrt(3.06e-16 s^2) = 17.5 ns

If the pass current followed the load as a delayed copy, the charge
missing from the output would be the step times the delay, so the delay
may be at most 15.2 pC / 9.9 mA = 1.53 ns. For a loop that behaved as a
single pole the lag is tau = 1 / (2 pi f_u), and 1.53 ns needs f_u of at
least 1 / (2 pi x 1.53 ns) = 104 MHz. The loop bench gives 2.17 to 5.81 MHz
at 10 mA and 0.083 to 0.129 MHz at 100 uA. At 2.17 MHz, tau is 73 ns and
the linear estimate is 9.9 mA x 73 ns / 101 pF = 7.2 V, so the small-signal
loop plays no part in the first 100 ns. The output is held by large-signal
paths into node S.

### 5.2 Charge on node S

The oppoint at tt, 1.8 V gives node S at 1.0101 V for 0.1 mA and 0.7175 V
for 10 mA, so dV_S = 0.293 V. C_S is 5.36 pF at 0.1 mA and 8.37 pF at
10 mA, as the pass gate goes into strong inversion. The charge on C_S is

    Q_S = 8.37 pF x 0.293 V = 2.45 pC   (5.36 pF gives 1.57 pC)

C_C2 (10.17 pF) bridges S and VOUT. If VOUT may fall only 0.150 V while S
falls 0.293 V, C_C2 must also be charged through 0.143 V:

    Q_C2 = 10.17 pF x (0.293 - 0.150) V = 1.45 pC

An active driver must therefore pull 2.45 + 1.45 = 3.90 pC from node S
within the edge, which is 3.90 pC / 100 ns = 39 uA on average, starting
within the first 17.5 ns.

The second stage can pull no more than the first-stage tail current, since
M4, M6, M7 and M8 mirror one to one. At 0.1 mA the oppoint gives 0.306 uA in
M5 and 0.373 uA in MA3, 0.68 uA in all. That is 57 times short of 39 uA. At
0.68 uA, node S slews at 0.68 uA / 5.36 pF = 0.13 V/us and 3.90 pC takes
5.7 us. The adaptive tail grows only as the pass current grows, and even
its full-load value (0.30 uA in M5 and 22.63 uA in MA3, 22.9 uA) needs
3.90 pC / 22.9 uA = 170 ns, longer than the edge. On the falling edge M9 is
limited to the same tail current, which collapses as the pass device turns
off, so the overshoot has the same cause.

### 5.3 The SCDM path

At light load node S is moved mainly by VOUT itself, through the SCDM and
RC2. With only this path, S follows VOUT through the divider of C_C2 and
C_S, and the output must fall by

    dV_OUT = dV_S x (C_S + C_C2) / C_C2 = 0.293 V x 18.54 / 10.17 = 0.533 V

at tt (0.447 V with the 0.1 mA value of C_S). The divider gain is below
one, so this path alone can never hold the output within less than dV_S,
and dV_S is at least 0.239 V (ff_cold, 1.95 V) and about 0.345 V (ss_hot,
1.95 V, from the waveform). The measured undershoot at tt, 1.8 V is
681.8 mV. The excess over 0.533 V is the delay of RC2, whose time constant
with C_C2 in series with C_S is

    5.686 kohm x (10.17 x 8.37 / 18.54) pF = 5.686 kohm x 4.59 pF = 26 ns

which is longer than the 17.5 ns that C_L covers. The divider also explains
the ordering of the corners. At ss_hot, 1.95 V, with C_S and C_C2 from the
oppoint at ss_hot, 10 mA, 1.6 V, it gives
0.345 V x (7.96 + 9.99) / 9.99 = 0.62 V against 814 mV measured, and at
ff_cold, 1.95 V it gives 0.239 V x (8.73 + 10.28) / 10.28 = 0.44 V against
522 mV.

### 5.4 What the attempts show

- tail_x3 raises the standing tail from 0.68 to about 1.5 uA at 0.1 mA,
  still 26 times short of 39 uA. The undershoot does not move, and the
  phase margin falls by 11.5 deg.
- cout_x2 doubles C_L but cuts the undershoot by 2% only. The output must
  still fall about 0.5 V to drag node S, and the larger C_L only slows
  the fall, so S arrives 14 ns later. The phase margin at ss_cold, 10 mA
  falls to 16 deg.
- bias_x2p9 raises every bias current by 3.7 times. The undershoot falls
  by 6%, the quiescent current rises to 67.7 uA and misses its row.
- scdm_x2 improves the divider to 20.05 / 28.42 = 0.71 (0.415 V of output
  for 0.293 V at S at tt), but raises the RC2 time constant to
  5.686 kohm x 5.91 pF = 34 ns. The undershoot falls by 7%, and the loop
  loses both phase margin (28 deg) and unity gain (1.16 MHz).
- rc2_short lowers R_C2 to 1.262 kohm and the time constant to 5.8 ns. It
  is the only attempt that moves the figure, by 38% to 505.7 mV, and at tt
  it reaches 415.8 mV, below the 0.447 V of the pure divider, so M8 takes
  part once the adaptive tail wakes. It does not help the overshoot
  (479.9 mV), and the lower zero resistor costs unity gain (1.72 MHz at
  ss_hot, 10 mA).

## 6. Conclusion

The load-step rows are not in reach by sizing this topology. A 150 mV
deviation for a 9.9 mA, 100 ns edge on 101 pF needs the pass current to
follow the load within 1.5 ns, a single-pole bandwidth near 100 MHz, where
the loop has 2 to 6 MHz at full load and about 0.1 MHz at light load.
Node S needs about 3.9 pC within the edge, roughly 39 uA from the start,
where the second stage can sink 0.68 uA at 0.1 mA and 22.9 uA at full
load. The SCDM path cannot close the gap on its own because it divides
VOUT onto S with a gain below one. A fix needs a driver for node S that
can sink and source tens of microamperes within nanoseconds of the edge
while drawing little current at no load, such as a class-AB second stage
or a transient boost of the tail current triggered by VOUT. Raising the
static bias enough for that breaks the 60 uA quiescent row first.
