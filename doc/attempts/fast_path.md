# Fast path from VOUT into node S

## 1. Design under test

The drivers of node S (`doc/design.md`, section 11, and `node_s_driver.md`
in this folder) are off at DC and act only once VOUT has fallen through
their dead zone. The attempts below add a path with a standing current, or
shorten the time the existing path needs, and keep the paper's loop for the
DC accuracy. The hand figures that size them are in `doc/design.md`,
section 14. The rows are load_undershoot, load_undershoot_cload and
restart_undershoot, all with a limit of 150 mV. No limit was changed.

Each attempt is a unified diff against the committed netlists in this
folder, applied alone. The netlists are the views that `signoff sim
--schematic` reads, so an attempt needs no rendering. The attempts are
listed in the table below.

| Patch                 | Change                                                                              |
| --------------------- | ----------------------------------------------------------------------------------- |
| fast_fvf.patch        | flipped-voltage-follower path: MC on VOUT, mirrors of gain 10, sink of 40 units at S |
| fast_fvf_light.patch  | the same path with a sink of 10 units                                               |
| fast_pass_short.patch | pass device at L = 0.18 um (240 fingers of 5 um), MA1 follows it, MUA a quarter     |
| fast_sense.patch      | fast_pass_short with a faster undershoot sense (dead-zone ratio 1.5, more bias)     |
| fast_pass_only.patch  | the pass device of fast_pass_short alone, a step of attempt 2                       |

## 2. Method

Every figure below comes from one run of `fast_path.sh` in this folder at
commit 7ae5f8f, with the scratch folder /work/fast_runs and two jobs for
each signoff call, the five runs side by side:

    doc/attempts/fast_path.sh NAME /work/fast_runs 2

for NAME baseline, fast_fvf, fast_fvf_light, fast_pass_short and
fast_sense. fast_pass_only ran the same way at commit 0d856de with three
jobs. The script copies the repository, applies the patch and runs
`signoff sim` of load_step, load_restart, loop, dc (five corners, no
samples), dc at tt with its 40 mismatch samples, dropout and line_step, all
on the schematic, and writes a waveform of the ss_hot, 1.6 V load step. The
transient benches carry the step control of commit 7ae5f8f, whose figures
lie within 1 mV of a 0.5 ns maximum step (section 5).

An exit code of 1 means a row was missed or a run gave no value. Every run
that gave no value is named below. None crashed or timed out.

## 3. Results

The worst figures of each run are given in the table below. An entry in
brackets is the worst over the runs that gave a value.

| Run | Undershoot (mV) | Restart undershoot (mV) | PM, least (deg) | PM no load, 150 pF (deg) | UGF at 10 mA (MHz) | Quiescent (uA) | Runs without a value |
|---|---|---|---|---|---|---|---|
| baseline        | 317.1 | 353.1 | 67.6 | 46.9 | 2.31 | 29.7 | none |
| fast_fvf        | (225.0) | 256.7 | (63.4) | -98.6 to 90.3, 7 of 10 below 0 | 1.54 | not measured | 1 load step, 2 loop, every dc run, 37 of 40 samples |
| fast_fvf_light  | (288.8) | 297.4 | not measured at 6 points | (-64.8 to 87.8), 6 of 9 below 0 | not measured at 2 points | (25.0 at tt) | 1 load step, 6 loop, 4 of 5 dc corners, 40 of 40 samples |
| fast_pass_short | 236.0 | 269.2 | 68.1 | 47.8 | 2.28 | 29.9 | none |
| fast_pass_only  | 268.3 | 287.9 | 71.7 | 52.1 | 1.35 (ff_cold, 1.95 V) | 29.4 | none |
| fast_sense      | (181.9) | 209.4 | 68.8 | 48.6 | 2.28 | 34.0 | 1 load step (FB guard at ss_cold, 1.95 V), every line step (FB guard) |

Every undershoot figure is at ss_hot and 1.6 V, where the bias is weakest
and the pass device's gate is largest. The least undershoot of each run is
198.5 (baseline), 129.9 (fast_fvf), 145.4 (fast_fvf_light), 158.7
(fast_pass_short) and 124.1 mV (fast_sense), each at ff_cold and 1.95 V.

### 3.1 Flipped-voltage follower

MC, a pfet of 10/0.5 um with its source on VOUT, carries the standing
current. The amplifier's output moves from node S to VC, the gate of MC,
and its inputs swap so that the loop keeps its sense. MN1 and MN2 copy the
current of MC into the pfet diode MP1, MP2 copies it ten times into node S,
and MIB sinks 40 bias units (17.5 uA at ss_hot) from node S. A fall of VOUT
lowers the current of MC, and MIB pulls node S down. RC1 and CC1 move with
the amplifier's output to VC, and the SCDM stays between node S and VOUT as
the Miller capacitor of the path.

The path cut the undershoot at ss_hot from 317.1 to 225.0 mV, and to 129.9
mV at ff_cold, but it fails as a regulator. At no load the phase margin
falls to -93 to -123 degrees at 6 of 10 points, and with 150 pF to -57 to
-99 degrees at 7 of 10, because the inner loop
through MC and the pass device crosses far above the output pole, which at
no load is gm_P / C_L of a few tens of microamperes. The DC bench finds the
output at the supply at tt and 1.7 V with no load, and 37 of 40 mismatch
samples end the same way: like every flipped-voltage follower, the circuit
has a second state in which MC carries nothing. With the sink cut to 10
units (fast_fvf_light) the margin with 150 pF at no load is still below
zero at 6 of the 9 points measured, the undershoot returns to 288.8 mV, and the second
state, now with the output at 0 V as well as at the supply, takes 6 loop
points, 4 of 5 dc corners and all 40 samples.

### 3.2 Shorter pass device

At L = 0.18 um a finger of 5 um carries 49.0 uA at ss_cold with the gate at
0.15 V, the source at 1.388 V and the drain at 1.198 V, against 13.3 uA at
0.35 um, so 240 fingers replace 864 (`pass_length.spice` in this folder).
It leaks 1.2 nA a finger at ff_hot with the gate on the source, 0.29 uA in
all, against 65 nA a finger at 0.15 um (`pass_leakage.spice`). Both decks
run as `ngspice -b` from a folder that holds the kit's spinit as
`.spiceinit`, with PDK_ROOT set. C_S falls from 5.2 to 0.98 pF at 0.1 mA
(`kensize oppoint --corner ss_hot --load 100u --vdd 1.6`, with the patched
netlists and a design file of 4 rows of 60 fingers at 0.18 um). MA1, the
replica of the pass device in the adaptive tail, must follow the length, or
its current at 10 mA drops and the unity-gain frequency at ff_cold and 1.95 V
falls to 1.35 MHz, below its 2 MHz row (fast_pass_only). MA1 then carries more, and MUA, its share in the undershoot
reference, is cut to a quarter so that the undershoot side is not held off
during the edge.

Every other row stays met. The undershoot falls to 236.0 mV at ss_hot and
the restart to 269.2 mV. The node S charge is now mostly the SCDM's (3.1 of
3.6 pC), so the detectors still act 15 to 20 ns into the edge. The recorded
line deviation rises from 26.6 to 81.8 mV (ss_cold), because the shorter
device has less output resistance.

### 3.3 Faster undershoot sense

On attempt 2 the undershoot sense carries twice the bias, its dead zone is
a ratio of 1.5 in place of 2 (19.5 mV of gate step at 125 C), MUC is four
times as wide so the sense gate follows VOUT more closely, and MUO sinks
twice as much. The undershoot falls to 181.9 mV at ss_hot and 124.1 mV at
ff_cold, but the drivers now switch on and off during the edge (a
relaxation of about 35 ns period in the waveform of the ss_hot, 1.6 V
deck), at ss_cold and 1.95 V the output rings until FB leaves 0.75 VOUT by
more than 0.1 V and the bench stops, the supply steps of the line-step
bench set it ringing the same way at every corner, and the quiescent
current rises to 34.0 uA.

## 4. Analysis

A path that is active in small signal closes a loop around the pass device
inside the paper's loop. With the SCDM as its Miller capacitor, its gain
crosses at G_1 / C_C2 and the output pole lies at gm_P / C_L. For 60
degrees of margin G_1 must stay below about 0.5 C_C2 gm_P / C_L. With a
control device in weak inversion G_1 = I_B / (n U_T), and gm_P = I_P / (n U_T)
for the pass device, so the standing current may be at most about

    I_B = 0.5 (C_C2 / C_L) I_P = 0.5 x (7.7 / 101) x 112 uA = 4.3 uA

at 0.1 mA and ss_hot (I_P is the pass current with the divider and the
output sink), and 0.4 uA at no load with 150 pF. The bound ignores the zero
of RC2. The runs agree with it: with 40 units (17.5 uA at ss_hot) the
no-load margin is negative at 6 of 10 points, and with 10 units (4.4 uA)
the margin with 150 pF at no load is still negative at 6 of the 9 points
measured. Section 14 of `doc/design.md`
gives the current that the load step needs: about 100 uA into node S within
about 10 ns of the start of the edge, and 48 uA on average over it. A
linear path is therefore short by a factor of 10 or more at the start of
the edge, and one of that size would also break the 60 uA row. What it
needs is a large-signal gain: little current and small-signal gain at DC,
and a current that grows by two decades within a few tens of millivolts.
That is the exponential of the detectors, whose dead zone must stay at
several sigma of their mismatch. Attempt 3 shows that shortening the dead
zone and the time to charge its nodes brings the undershoot down to about
180 mV at ss_hot, but turns the detector into a relaxation oscillator
before the row is reached.

Within the 100 pF of C_L the three attempts and the analysis put the rows
out of reach of this topology. The best figures that hold every other row
are those of fast_pass_short, 236.0 mV and 269.2 mV at ss_hot and 1.6 V.
Its change (the pass length and width, MA1 and MUA) is a sizing of the
existing circuit, not a fast path. The pass device's length and width are
keys of the sizer of the next step, which scores both load-step edges, so
the length is left to it and the committed design keeps 0.35 um.

## 5. Step control of the transient benches

While these attempts were run, the undershoot of the same deck moved with
the maximum time step: 214.7 mV at 10 ns and 236.1 mV at 1 ns (attempt 2,
ss_hot, 1.6 V), and 320.5 against 316.9 mV, with an overshoot of 103.5
against 117.7 mV, on the committed design. The inner nodes of the drivers
hold a few fC, below ngspice's default charge tolerance of 10 fC, so the
step control passed over their switching. With `option trtol=1
chgtol=1e-16` in the control block the figures lie within 1 mV of a 0.5 ns
maximum step at the same CPU time: 317.09 against 316.82 mV and 117.75
against 117.55 mV on the committed design, 235.95 against 236.53 mV on
attempt 2 (load step), 353.08 against 353.53 mV (restart, 0.1 us gap) and
26.64 against 26.66 mV (line step), each at ss_hot. The load-step, restart
and line-step benches carry the option since commit 7ae5f8f.
