# kensize LDO: design review coverage

## 1. Findings of the plan review

The plan of the regulator was reviewed before any cell was drawn, and twelve findings (R1 to R12) were written into the plan with their fixes. The table below names, for each finding, the test or run of this repository that covers it. A finding whose part is not built yet is marked "later", with the step of the work plan that covers it, and its open item stands in `signoff/pending`.

| No. | Finding | Covered by | Status |
|---|---|---|---|
| R1 | The loop cannot be broken inside a four-port cell | loop bench on the extracted `ldo` at every corner, with VSENSE and VOUT separate ports in LVS | later (steps 3, 4 and 7), `kensize:cell:ldo`, `ldo:spec:phase_margin` |
| R2 | The sizer stops on a limit at one corner, before extraction | sizer test on an infeasible specification (non-zero exit, design file unchanged), and the sizer's confirmation run at every corner | later (step 3), `kensize:study:sizer` |
| R3 | The xschem netlist holds an absolute path | netlisting test from two folders, and `[[rebuilt]]` in signoff | later (step 3), with the first xschem netlist |
| R4 | An ideal 10 mA sink breaks the start-up bench | startup bench with a resistive load, converging at every corner | later (step 4), `ldo:spec:startup_low`, `ldo:spec:startup_high` |
| R5 | The CI time budget is wrong by its own arithmetic | `.ci/run` wall time on this machine, given in the README (section 4); the run pinned to two cores is due before steps 5 and 7 | partly now, rest later |
| R6 | Overshoot is read against an output that has not settled | load_step bench test with a slow-tail waveform, read against the DC output at 0.1 mA; settling measures in `may_fail` | later (step 4), `ldo:spec:load_overshoot` |
| R7 | Zero load is never checked for stability | startup rows at zero load, and the no-load phase margin recorded as a stretch row | later (step 4), `ldo:spec:startup_low`, `kensize:stretch:phase_margin_no_load` |
| R8 | Agreement misses could fall outside the locked pending list | signoff's `lock` check in every CI run: the project's pending rows narrow `ldo:*` and `kensize:*` of the locked list | now |
| R9 | Headroom is budgeted at 1.6 V, but dropout runs the block at 1.388 V | dropout row at ss_cold and ss_hot, and the first-stage gain at 1.388 V recorded by the sizer | later (steps 3 and 4), `ldo:spec:dropout` |
| R10 | A class-A second stage cannot meet the load step | load-step rows at every corner | later (steps 3 and 4), `ldo:spec:load_undershoot` |
| R11 | The sizer's run count takes all of a work step | sizer report counting invocations per trial | later (step 3), `kensize:study:sizer` |
| R12 | Steps 4 and 5 do not fit in three hours | issue sizes of the work plan, one step per issue | now, by the issue list |

## 2. Cases of the second review

A second reading of the plan and the specification found the three cases below. Nothing was simulated for them, because the regulator they concern is not designed yet. The figures were recomputed from the plan's own numbers, C2 with a short two-pole calculation in Python, and each case holds for the plan as written. Each stands as a row of `signoff/pending` until its bench exists, and the rule it adds is given here so the regulator is designed to it.

| No. | Case | Rule for the regulator and its benches | Pending row |
|---|---|---|---|
| C1 | A load of 10 mA that stops and restarts 1 us later collapses the output | The load_step bench also runs 0-10-0-10 mA with gaps of 0.1, 1 and 10 us and 100 ns edges, held to the same 150 mV limits. The rise of node S above its no-load value is limited, or the output has a pull-down. | `kensize:case:load_restart` |
| C2 | Stability is signed off with no load capacitance | The port table and the datasheet state a maximum load capacitance on VOUT. The loop, load_step and startup benches run at zero and at that maximum, held to the existing limits. | `kensize:case:load_capacitance` |
| C3 | A regulator that oscillates at no load can pass the start-up rows | A project check on the extracted netlist at every corner holds the no-load phase margin to at least 45 degrees, and the start-up ripple to a few millivolts over a late window of at least 20 us. | `kensize:case:no_load_stability` |

The hand checks behind each case are summarised below.

- C1. With the pass device off and only the divider (5 uA) on 100 pF, an output 100 mV high takes 2 us to fall. Node S, driven to VDD, must fall about 0.5 V on 15 pF at 35 uA before the pass device conducts, which takes 214 ns. A 100 ns edge to 10 mA draws the 130 pC held on C_L (1.3 V on 100 pF) within 51 ns, so the output can collapse before the loop acts.
- C2. In a two-pole loop that has exactly 45 degrees with its output pole at the unity-gain frequency, the DC gain times the dominant pole is the square root of 2 times that output pole. Dividing the output pole by 2 (100 pF more) or by 5 (400 pF more) and solving |T| = 1 again leaves 33.0 and 21.3 degrees, with the crossover allowed to move.
- C3. A no-load cycle between 1.175 and 1.225 V lies inside the 1.164 to 1.236 V band of the start-up rows, so both rows pass while the loop oscillates.
