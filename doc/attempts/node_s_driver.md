# Drivers of node S for the load-step rows

## 1. Design under test

The sizing attempts of `README.md` in this folder left node S driven only by
the class-A second stage, which sinks 0.68 uA at 0.1 mA while a 100 ns load
edge needs about 3.9 pC on node S within the edge. The attempts below add a
driver of node S to the error amplifier. An undershoot detector and an
overshoot detector sense VOUT through MOS capacitors, each compares the
current of its sense device with a reference, and the excess drives node S
through a current mirror. The detectors are off at DC. The circuit of the
last attempt is described in `doc/design.md`, section 11.

The rows are load_undershoot, load_overshoot and their `_cload` variants
(benches/load_step.spice) and restart_undershoot and restart_overshoot
(benches/load_restart.spice), all with a limit of 150 mV. No bench and no
limit was changed.

## 2. Method

Each attempt is a commit on branch boost2. The figures of attempt 1 come
from the run below at commit d3739c9:

    signoff run signoff/ldo.toml --only spec -j 3 -v

The figures of attempts 2 to 4 come from these commands, run in a copy of
the commit made by `git archive` (attempt 2) or in the worktree (attempts 3
and 4), and those of attempt 5 from the `signoff run` above at commit
cab073c:

    signoff sim signoff/ldo.toml load_step --schematic -j 3
    signoff sim signoff/ldo.toml load_restart --schematic -j 3
    signoff sim signoff/ldo.toml loop --schematic -j 3
    signoff sim signoff/ldo.toml dc --schematic --samples 0 -j 3
    signoff sim signoff/ldo.toml line_step --schematic -j 3

The dc and line_step runs were made for attempts 2 to 4 and the loop run
for attempts 3 and 4. Between the commits the sizes were explored on copies
of the load_step, load_restart and line_step decks that signoff writes, with
the `ea` subcircuit replaced and ngspice run directly. Those decks and their
scripts are not kept, so their figures are not given here except where
section 4 quotes one as such; the findings they led to are stated there.

On branch boost2 the load_restart bench stopped a run where FB left
0.75 VOUT by more than 0.1 V, which a fast swing of VOUT by more than about
130 mV can cause. A row with such a run is not measured, and the table then
gives the range of the runs that finished. Main changed that check in commit
87c6dec: FB is now held to the rails during the sequence and to 0.75 VOUT
over the last microsecond only, and every run of the merged design gives a
figure (`doc/design.md`, section 11.4).

## 3. Results

The attempts are listed in the table below.

| Attempt | Commit  | Change                                                                                              |
| ------- | ------- | --------------------------------------------------------------------------------------------------- |
| 1       | d3739c9 | both detectors, sense gates held through long MOS devices, half the bleed moved to a pull-down nfet on the overshoot sense gate |
| 2       | 9bb7424 | 175 um res_xhigh_po resistors in place of the MOS devices that hold the sense gates                  |
| 3       | 9ea19f1 | pull-down behind the overshoot detector (32 units), so it draws nothing at DC, and the bleed whole again |
| 4       | 4ac0f93 | output pull-up behind the undershoot detector, pull-down three times stronger, 700 um on the overshoot sense gate |
| 5       | cab073c | undershoot sense and replica of 4 um2 in place of 1 um2, and half the reference current at DC in place of three quarters |

The worst figure of each load row is given in the following table, with its
corner, supply and load capacitance.

| Attempt | load_undershoot     | load_overshoot            | load_overshoot_cload        | restart_undershoot          | restart_overshoot           |
| ------- | ------------------- | ------------------------- | --------------------------- | --------------------------- | --------------------------- |
| none    | 814.2 ss_hot 1.95 V | 510.9 ss_hot 1.95 V       | 510.9 ss_hot 1.95 V         | 1176.7 ss_hot 0.1 us 1.95 V | 620.0 ss_hot 1 us 1.95 V    |
| 1       | 295.0 ss_hot 1.6 V  | 170.1 ss_cold 1.95 V      | 177.4 ss_hot 100 pF 1.6 V   | not measured, 7 of 30 runs stopped; 226.0 to 396.7 | not measured; 158.5 to 188.1 |
| 2       | 281.5 ss_hot 1.6 V  | 153.6 ff_hot 1.6 V        | 172.2 ss_hot 100 pF 1.6 V   | not measured, 8 of 30 runs stopped; 210.7 to 372.6 | not measured; 143.5 to 170.0 |
| 3       | 283.2 ss_hot 1.6 V  | 141.3 ss_hot 1.95 V, met  | 157.5 ss_hot 100 pF 1.6 V   | 308.8 ss_hot 0.1 us 1.6 V   | 142.4 ff_hot 0.1 us 1.95 V, met |
| 4       | 261.6 ss_hot 1.6 V  | 135.8 ss_hot 1.95 V, met  | 146.1 ss_hot 100 pF 1.6 V, met | 283.6 ss_hot 0.1 us 1.6 V | 137.0 ss_hot 0.1 us 1.95 V, met |
| 5       | 328.7 ss_hot 1.6 V  | 135.8 ss_hot 1.95 V, met  | 146.1 ss_hot 100 pF 1.6 V, met | 354.7 ss_hot 1 us 1.6 V   | 137.0 ss_hot 1 us 1.95 V, met |

The line for no driver repeats `signoff/pending` at commit 40e2320. The
least undershoot of attempt 4 is 165.9 mV (load_undershoot) and 161.6 mV
with 100 pF (load_undershoot_cload), and that of attempt 5 is 207.3 mV,
all at ff_cold and 1.95 V.

The other rows of each attempt are given in the table below. The phase
margin is the least over 10 uA to 10 mA, and the quiescent current is at
ff_hot.

| Attempt | Quiescent (uA) | vout_low, vout_high (V) | Least PM (deg)            | UGF at 10 mA (MHz) | PM with no load (deg) | line_deviation (mV)          |
| ------- | -------------- | ----------------------- | ------------------------- | ------------------ | --------------------- | ---------------------------- |
| none    | 21.2           | 1.1948, 1.2202          | 74.2 ff_cold 10 uA 1.95 V | 2.17 ff_hot 1.6 V  | 69.5 ff_cold 1.95 V   | 33.8 ss_hot                  |
| 1       | 31.9           | 1.1951, 1.2212          | 71.4                      | 2.17 ff_hot 1.6 V  | 65.8                  | not measured, 4 of 5 runs stopped |
| 2       | 31.9           | 1.1951, 1.2212          | not run                   | not run            | not run               | 33.8 ss_hot                  |
| 3       | 31.4           | 1.1951, 1.2212          | 74.4 ff_cold 10 uA 1.95 V | 2.17 ff_hot 1.6 V  | 69.8 ff_cold 1.95 V   | 33.8 ss_hot                  |
| 4       | 31.4           | 1.1951, 1.2212          | 74.3 ff_cold 10 uA 1.95 V | 2.17 ff_hot 1.6 V  | 69.7 ff_cold 1.95 V   | 33.8 ss_hot                  |
| 5       | 29.7           | 1.1954, 1.2210          | 74.1 ff_cold 10 uA 1.95 V | 2.17 ff_hot 1.6 V  | 69.4 ff_cold 1.95 V   | 33.8 ss_hot                  |

## 4. Analysis

### 4.1 Attempt 1

The MOS devices that held the sense gates were a pfet with its gate on VSS
and an nfet with its gate on VDD, each 16 to 80 um long. In a state before the
commit, a pfet alone left the undershoot sense gate floating at ss_cold,
where it sits 0.54 V above VSS, and the dc bench found a false operating
point at 1.6 V and 8 mA with VOUT at 1.56 V. The nfets in parallel cured
that, but their gates on VDD couple the supply into the sense gates. In
the line step, the overshoot sense gate rose further than VOUT (42 mV
against 25 mV on a copied deck at tt), which fired the overshoot driver and
set the two drivers oscillating at 10 mA, so four of five line_step runs
stopped.

### 4.2 Attempt 2

A resistor holds a sense gate without a path to the supply, and the line
deviation returned to its value without the driver at every corner. The
overshoot sense gate lost the channel capacitance of the nfets, so more of
the VOUT step reached it, and load_overshoot fell from 170.1 to 153.6 mV.
At gap 0.1 us of load_restart, node S had risen close to VDD in the 100 ns
with no load, and the 10 mA edge that follows pulled VOUT down fast enough
to stop 8 of the 30 runs.

### 4.3 Attempt 3

The pull-down of attempts 1 and 2 was a copy of the overshoot sense device
on VOUT, so it drew its share of the bleed at DC and grew only with the
exponential of the sense gate. Behind the detector it draws nothing at DC
and grows with the excess current. VOUT then returns within the 100 ns
gap, node S stays near its no-load value, and every restart run finishes.
load_overshoot and restart_overshoot are met at every corner.

### 4.4 Attempt 4

The output pull-up (MUX, MUY, MUZ) puts 60 times the excess current of the
undershoot detector into VOUT directly, without waiting for node S, and
took 21.6 mV from the worst undershoot. A pull-down of 3 x 64 units in
place of 1 x 32 met load_overshoot_cload, but in the state before the
commit, with 175 um on both sense gates, it held VOUT near 1.38 V for
about 2 us after the release in load_restart at ss_cold, because the
overshoot sense gate relaxed through its resistor while VOUT was still
high, and restart_overshoot read 178.3 mV. A 700 um resistor on that gate
keeps the detector engaged, and all three overshoot rows are met. The same
700 um on the undershoot sense gate lowered the undershoot by 9 mV but
raised line_deviation to 81.6 mV (both from signoff sim runs of that
uncommitted state), because that gate then trails the supply in a 1 us
line step, so the undershoot side keeps 175 um.

### 4.5 Attempt 5

The spec run of attempt 4 (commit 6c4a957, which differs from 4ac0f93 only
in the `as_printed` entry of the start-up bench) left vout_low_mismatch and
vout_high_mismatch unmeasured, because in 3 of 40 samples at tt the
undershoot detector conducted at DC and the pull-up held VOUT at 1.32 V.
With the sense current at three quarters of the reference, the dead zone
was about 10 mV of gate voltage, near the mismatch of two 1 um2 pfets.
Devices of 4 um2 and half the reference current put the dead zone at
23 mV against about half the mismatch, and all 40 samples pass (1.1828 and
1.2230 V). The later trip costs 67 mV of undershoot at ss_hot and 1.6 V.

### 4.6 Findings of the exploration

- A mirror gain of 10 or more from the undershoot detector to node S set
  VOUT oscillating with a period near 40 ns, between the two drivers, at
  10 mA and at the cold corners with 1.95 V. The gain of the path from
  node S to VOUT is the transconductance of the pass device, which grows
  with the load. MUA adds half the current of the adaptive-tail
  copy to the undershoot reference, so the undershoot driver needs a larger
  excursion at full load, and the oscillation was not seen again.
- The first 15 ns decide the undershoot. At ss_hot and 1.6 V, VOUT falls
  109 mV in the first 15 ns while node S moves 18 mV (the load_step deck
  of the attempt 4 run, rerun with a `wrdata` of the inner nodes), and
  neither more bias in the detector nor a faster mirror node moved the
  worst figure by more than a few mV.

## 5. Conclusion

The drivers of attempt 5 meet load_overshoot, load_overshoot_cload and
restart_overshoot at every corner, supply, gap and load capacitance, and
cut the undershoot from 814 mV to 329 mV (load_undershoot) and from
1177 mV to 355 mV (restart_undershoot). Attempt 4 reached 262 and 284 mV
with a dead zone that mismatch can close. The undershoot rows stay out of
reach with this circuit. Their 150 mV allow 15.2 pC to leave the 101 pF of
C_L, which the 9.9 mA ramp takes in 17.5 ns, so node S must start to move
within a few ns of the edge. A detector that is off at DC needs VOUT to
fall by its dead zone and its mirror node to charge to a threshold before
any current flows, and that took 15 to 20 ns in every attempt. A driver
that acts sooner needs a standing current in the mirror, which changes the
operating point of node S, or a path from the load current itself.
