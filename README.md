# kensize

## 1. Design

kensize sizes capless low-dropout regulators on SKY130 1.8 V devices and builds the first of them, a 1.2 V regulator for fast digital loads. It regulates from a 0.9 V reference, runs from a 1.6 to 1.95 V supply and delivers 0 to 10 mA. Its compensation and its output capacitor are MOS capacitors only, so no MiM layer is needed. The circuit is the one of *Area-Efficient Low-Cost Low-Dropout Regulators Using MOS Capacitors* (Aminzadeh, Lotfi, Mafinezhad), section II, moved from a 0.18 um digital process to SKY130. The specification is `signoff/ldo.limits.toml`, a locked copy that is never edited.

The regulator has three gain stages. A differential first stage compares the divided output with VREF, a second stage drives node S, the gate of the PMOS pass device, and the pass device drives VOUT with its on-chip capacitor C_L. CC2 (an SCDM stack) splits the poles from node S to VOUT, and CC1 (a single MOSCAP in depletion) sets a zero that follows the load. The 0.9 V reference is an ideal source of the testbenches, and every report says so.

The four central cells are drawn and clean in DRC, LVS and extraction. kensize holds the paper's printed loop equations beside a circuit model of the same loop that an ngspice deck of ideal sources confirms, and the C-V extraction of the MOS capacitors. The error amplifier, the resistors, the top cell, the benches and the sizer are not built yet, and each stands as a row of `signoff/pending`.

## 2. Cells

Every cell is drawn by a Magic Tcl generator in `layout/`, run in batch with the kit's device generators. Every size is read from `layout/params.tcl`, which the sizer will write later. Each cell has a SPICE schematic in `netlist/`, written apart from the layout, with the same ports labelled on metal in the top cell. The cells are listed in the table below. Each area is the lvs figure `CELL.area_um2` of the `signoff run signoff/ldo.toml` made by `.ci/run` on a clean clone of commit cf74fe2 on 2026-12-24.

| Cell | Ports | Devices | Area (um2) |
|---|---|---|---|
| `pass_array` | D, G, S, VSS | pfet_01v8, 464 fingers of 5 by 0.35 um (W = 2320 um) in 8 rows in one n-well tied to S, met2 S and D buses 10 um wide, closed p+ guard ring on VSS | 3025.3 |
| `cc1` | G, B | pfet_01v8 MOSCAP, 8 fingers of 10 by 5.5 um (440 um2), gate on G, n-well with source and drain on B | 568.2 |
| `scdm` | P, N, VSS | two pfet_01v8 MOSCAPs of 8 fingers of 10 by 8 um (640 um2 each), wells on P and N, gates joined and tied to VSS through 13 segments of res_xhigh_po_0p35, 20.9 um each (2.0 Mohm) | 2197.3 |
| `cout` | TOP, VSS | nfet_01v8 MOSCAP unit, 9 fingers of 24 by 6 um (1296 um2), gate on TOP, source, drain and body on VSS, tile 58.5 by 26.4 um that abuts into an array | 1565.7 |

The pass array splits each row into two blocks of 29 fingers with a shared n-tap between them, so no p-diffusion lies more than 15 um from a well tap. Each row carries its own met2 S and D straps (2.68 um, at most 1.25 mA), and the buses that carry all 10 mA are 10 um wide. Ten `cout` units make the 100 pF of C_L in about 15,400 um2.

The SCDM stack holds two MOSCAPs in anti-series and the resistor that biases their joined gates, so the paper's third transistor, the large resistance, is the res_xhigh_po here. With the gates at 0 V and the wells near the 1.2 V output, both devices sit in inversion. Below the corner frequency f_c = 1/(2 pi R C_x), with C_x the capacitance at the joined gates, the resistor shunts the inner node and the stack stops coupling P to N. By hand, 2.0 Mohm and C_x = 8.2 pF (two devices of 640 um2 at 6.4 fF/um2) give 9.7 kHz, more than two decades below the 2 MHz loop unity-gain frequency.

The capacitances below were measured on the extracted netlists at 1 MHz by the benches `benches/cc1_ac.spice`, `benches/cout_ac.spice` and `benches/scdm_ac.spice`, each run as `signoff sim signoff/ldo.toml BENCH --corner CORNER` at commit 3e25fd5 on 2026-12-24. Each bench takes the capacitance as the capacitive part of the AC current into the held plate, Im(I) / (2 pi f), as `kensize cv` does. The well of `cc1` is held at 0.75 V, because in the regulator it sits on node A, which lies at 0.74 V at tt. The corner f_c is where the SCDM capacitance has fallen to half its value at 1 MHz, which for Im(I) marks 1/(2 pi R C_x). These benches carry no row of the specification, so `signoff run` lists them without running them. The figures are given in the table below.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| cc1 at Vgb = -0.8 V (pF) | 1.16 | 0.82 | 1.74 | 0.85 | 1.81 |
| cc1 at Vgb = -0.5 V (pF) | 0.84 | 0.85 | 1.00 | 0.85 | 1.02 |
| cc1 at Vgb = 0 V (pF) | 1.49 | 2.10 | 1.18 | 1.93 | 1.15 |
| cc1 at Vgb = +0.4 V, near no load (pF) | 3.17 | 3.28 | 2.89 | 3.26 | 2.81 |
| scdm, both wells at 1.2 V (pF) | 2.06 | 1.91 | 2.13 | 1.98 | 2.15 |
| scdm, well of P at 0.6 V (pF) | 0.94 | 0.89 | 1.19 | 0.89 | 1.22 |
| scdm corner frequency f_c (kHz) | 9.6 | 9.0 | 8.1 | 11.8 | 10.8 |
| cout at 1.2 V (pF) | 10.13 | 10.19 | 10.02 | 10.21 | 10.05 |
| cout at 0 V (pF) | 3.02 | 3.00 | 3.41 | 2.97 | 3.53 |

Note that the SCDM stack falls to about 0.9 pF when the well on the node S side drops to 0.6 V, as it will near full load, because that device then sits near its depletion minimum. The C-V study of the next step measures this over the whole range.

## 3. Getting started

The project needs the tools below, all of which are installed on the project's machines.

| Tool | Use |
|---|---|
| `signoff` | the sign-off command of the project: DRC, LVS, extraction, the specification, the lock and the planted faults |
| Magic 8.3, Netgen | layout generators, extraction and LVS (through `signoff`) |
| KLayout with its Python module (`$PYTHON_EXE`) | the kit's DRC deck (through `signoff`) and the guard ring check |
| ngspice 45 | benches |
| SKY130A in `$PDK_ROOT` | device generators, models and rule decks |
| Python 3.11 | the project's environment (`make setup`, pinned in `requirements.txt`) |

Two commands after a clone do all the work. `make` builds the Python environment and every layout, then runs `signoff run signoff/ldo.toml`. `make test` runs the pytest suite, then `signoff run`.

```
make
make test
```

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

## 4. Verification

`signoff run signoff/ldo.toml` judges the design. It runs DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and Netgen, extraction, the specification on the extracted netlists at every corner, the lock of the specification, and the planted faults. The project writes no check of its own for what signoff judges.

The guard ring of the pass array is checked by `checks/guard_ring.py`, run by `$PYTHON_EXE` (`make check-guard-ring`). It passes only where a closed ring of p+ tap, licon and li1 encloses every pfet gate in the n-well, with no stretch of ring longer than 1.0 um between contacts, on one net labelled VSS. Its tests in `tests/test_guard_ring.py` build small layouts in Python. The planted fault `no_guard_ring` applies `tests/faults/no_guard_ring.patch`, which deletes the ring from `layout/pass_array.tcl`, rebuilds the layouts in a copy of the project, and must be caught by that check.

The status of each check in the CI run named in section 2 is given in the table below.

| Check | Status |
|---|---|
| lock | passed |
| drc | passed, four cells |
| lvs | passed, four cells with their port order |
| pex | passed, four cells |
| faults | passed, `no_guard_ring` caught by the guard ring check |
| spec | open, every binding row, because the regulator and its benches are not written yet |

`signoff/pending` is the one list of what is not built or not met: every binding row, every stretch row not measured, every cell, fault and study of the plan not built, and the cases of the second plan review. `.ci/run` prints it. `doc/design_review.rst` is the project's review table: each finding of the plan reviews with its severity, its fix and the test or run that covers it.

`.ci/run` installs what it uses, builds every layout from source, runs `make test`, prints the pending list and fails when `signoff run` fails. It passes with an empty HOME. On this machine (8 cores) the clean-clone run of commit cf74fe2 took 73 s of wall time with an empty HOME.

## 5. Sizing tool

kensize is a Python package, installed into `.venv` by `make setup` with every dependency pinned in `pyproject.toml` and `requirements.txt`. Its commands are listed in the table below.

| Command | Result |
|---|---|
| `kensize loop FILE` | the printed model and the circuit model side by side for the element values in a TOML file: LG0, zeros, poles, every crossing of unity, unity-gain frequency and phase margin, with the gap between them |
| `kensize loop --report OUT FILE...`, run by `make loop` | both models against the ideal-source deck and the closed forms against the exact roots for several element sets, written to `reports/loop.md` |
| `kensize cv`, run by `make cv` | C-V sweeps in ngspice of nfet_01v8, pfet_01v8, `cc1`, `scdm` and `cout` at every corner of the specification, from the schematics and the extracted netlists, with the bias points of CC1 and the fits over the span it sees, written to `reports/cv.md` with plots |

`kensize/loop.py` holds two models of the loop. The printed model is equations (1) to (8) of the paper in sympy, kept for reference, with g_mL of equation (2) read as gm_P. The circuit model is the paper's small-signal circuit solved by nodal analysis in sympy, with every node (the first-stage output O1, the mirror diode A, node S, VOUT and the inner nodes of both compensation branches) and the current of CC1 into the first stage, which the paper neglects. Its poles and zeros are the numeric roots of the exact expression. The mirror copies the current of its diode into O1, so a current that CC1 pushes into node A is drawn out of O1. The model takes a non-inverting second stage with the feedback device on the diode side, so that this current is negative feedback and CC1 acts as a Miller capacitor around the second stage. With an inverting second stage the same current is positive feedback, and the SKY130 set at 10 mA has open-loop poles in the right half plane. The sizer and the agreement study stand on the circuit model, and every comparison prints both.

`benches/loop_model.spice` is the same circuit in ideal controlled sources, a bench of the model only. The circuit model and the deck solve one linear circuit, so the tests hold them within 1% of unity-gain frequency and 0.2 degrees of phase margin on five element sets: a SKY130 set at 10 mA (gm_P and r_ds of the 2320/0.35 um pass device and the figures of the other devices from a tt simulation of `tests/cases/loop_sky130_devices.spice`), the same at 10 uA, the 10 mA set with RC2 of zero, the illustrative `loop_ldo_10ma.toml` and the two-pole case. In the `make loop` run of commit 3eaa11e they agree within 0.002% and 0.001 degrees. The printed model misses the deck on every set, by -50% and +104 degrees at 10 mA and by -75% and +123 degrees on the illustrative set, and each miss is a listed test case. The corrected closed forms and their comparison with the exact roots are in `reports/loop.md`. The SKY130 sets, which carry the compensation of the drawn cells (CC1 about 1 pF, the SCDM about 2 pF), cross unity near 68 MHz at 10 mA with a phase margin of -102 degrees, so that compensation does not stabilise a loop with these devices. In those sets the CC1 term, not CC2, sets the dominant pole.

Every crossing of |T| = 1 is found on a logarithmic grid of 200 points a decade from 1 Hz to 10 GHz. Each local peak of |T| and each dip is refined first, so a hump that clears unity inside one grid step still gives both of its crossings, and each crossing is then refined by a root finder. The phase is unwrapped from three decades below the lowest root, so a phase below -360 degrees is never wrapped. A loop with no crossing, or with more than one, gives no single unity-gain frequency, and its least phase margin over the crossings is printed. The miss listed before in `test_narrow_hump_on_the_default_grid`, a hump that clears unity by 1e-9 inside one grid step, now passes, and a loop that crosses down at 228 kHz and comes back to 1 + 1e-6 at 8.36 MHz gives all three of its crossings.

The C-V extraction (`kensize/cv.py`) takes the capacitance as the capacitive part of the AC current at 1 MHz, Im(I) / (2 pi f), with the gate swept from -1.8 to +1.8 V about its body in 25 mV steps. Every pfet well is held at 0.75 V, near node A at tt, because CC1's well sits on node A. CC1 has its gate on node S and its well on node A, so its Vgb is V_SG of the 20/1 um mirror diode (5 uA) less V_SG of the pass device, and `kensize/bias.py` takes both from ngspice operating points at each corner. The pass device carries 5 uA at no load, taken as the divider current, and 10 mA at full load, with its drain at 1.2 V. `kensize/moscap.py` holds equations (10) to (13), Vgb with a threshold of its own for each device, and the fit C = a(Vgb + b)^2 + c over the span from the full-load Vgb to the no-load Vgb of each corner. That span lies on the wall above the depletion minimum, so the vertex is not required inside it. The report uses this span fit for CC1. The earlier fit over the whole depletion valley stays in `moscap.py`, where `depletion_check` takes its region edges, and no longer enters the report, because CC1 never works on the far wall of the valley.

A fit whose RMS residual exceeds 5% is refused. Such a residual miss stands only at a corner that `signoff/pending` lists as `kensize:study:cv_fits_CORNER`, and its parabola is then kept in the report as the best figure. Every other refusal, a residual miss at a corner that is not listed, a failed simulation and a failed `git` call when the run is named make `kensize cv` exit non-zero and leave `reports/` as it was. The main results of `reports/cv.md`, from the `make cv` run of commit babffd5 on 2026-12-24, are given in the table below.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nfet_01v8 at Vgb = 1.8 V, ratio to Cox W L | 0.952 | 0.956 | 0.945 | 0.958 | 0.947 |
| pfet_01v8 at Vgb = 1.8 V, ratio to Cox W L | 1.036 | 1.037 | 1.033 | 1.037 | 1.033 |
| CC1 Vgb at no load, simulated (V) | +0.406 | +0.329 | +0.460 | +0.351 | +0.485 |
| CC1 Vgb at 10 mA, simulated (V) | -0.083 | -0.091 | -0.102 | -0.065 | -0.070 |
| CC1 Vgb at no load, equation (12) as printed (V) | +0.083 | +0.073 | +0.098 | +0.072 | +0.096 |
| CC1 Vgb at 10 mA, equation (12) as printed (V) | -0.127 | -0.112 | -0.150 | -0.110 | -0.148 |
| cc1 schematic span fit a (pF/V2), b (V), c (pF) | -4.782, -0.653, 3.572 (over limit) | -16.200, -0.248, 3.173 | 4.875, 0.234, 0.887 | -15.517, -0.275, 3.175 | 4.340, 0.262, 0.803 |
| cc1 span fit residual, schematic (%) | 6.11 | 3.41 | 3.02 | 2.91 | 3.15 |
| cc1 span fit residual, extracted (%) | 6.00 | 3.37 | 2.98 | 2.88 | 3.10 |
| cc1 extracted, no load over 10 mA | 2.54 | 2.12 | 2.92 | 2.07 | 2.88 |
| cc1 least C, extracted against schematic (%) | +3.54 | +3.79 | +3.22 | +3.79 | +3.21 |
| scdm flatness over node S of 0.3 to 1.5 V, extracted (%) | 83.6 | 91.3 | 72.8 | 91.4 | 72.3 |
| single MOSCAP with its well at VOUT, flatness over the same span, extracted (%) | 160.9 | 157.5 | 111.1 | 159.7 | 100.8 |

Equation (12) as printed puts the no-load point at +0.07 to +0.10 V against a simulated +0.33 to +0.49 V, because at 5 uA the pass device runs 0.2 to 0.3 V below its threshold, where no square law holds. With a threshold of its own for each device the gap narrows by about a quarter but stays, so the span is always taken from the operating points. At tt the no-load point lies on the knee towards accumulation, and the span parabola misses by 6.1% RMS, so that fit stands in `signoff/pending`. The fit at ss_cold, which missed over the whole valley, meets the limit over its span. The SCDM stack is only 1.4 to 1.9 times as flat as a single MOSCAP with its well at VOUT over the swing of node S, which is also listed there.

## 6. Listed misses

The test cases below fail and stay in the suite as expected failures, so CI does not fail on them.

| Test | Miss |
|---|---|
| `tests/test_loop_circuit.py::test_printed_model_against_the_deck`, all five sets | the printed equations (1) to (8) miss the deck's unity-gain frequency by 3 to 83% and its phase margin by 1.7 to 123 degrees (`reports/loop.md`, section 3) |
| `tests/test_cv.py::test_depletion_parabola_holds_at_ss_cold` | the parabola over the whole depletion valley misses the pfet C-V at ss_cold by about 7% RMS, over the 5% limit of the fit (the report fits over the span CC1 sees instead) |
| `tests/test_cv.py::test_span_parabola_holds_at_tt` | over the span from 10 mA to no load at tt the parabola misses the C-V by about 6% RMS, over the 5% limit, because the no-load point lies on the knee towards accumulation |

## 7. Repository

The folders are listed in the table below. GDS, waveforms and extraction output are never committed, and `build/` holds all of them.

| Path | Contents |
|---|---|
| `kensize/` | the Python package: loop models and their report, MOS capacitor equations and fits, ngspice runner, CC1 bias points, C-V extraction |
| `reports/` | reports generated by kensize (`loop.md`, `cv.md` and its plots) |
| `layout/` | Magic generators of the cells, `lib.tcl` and `devices.tcl` with shared procedures, `params.tcl` with every size |
| `netlist/` | SPICE schematics of the cells, written by hand |
| `benches/` | ngspice decks for `signoff sim` and `signoff run`, and `loop_model.spice`, the ideal-source deck of the loop model |
| `checks/` | the guard ring check |
| `signoff/` | the locked specification, the sign-off configuration `ldo.toml` and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the project's review table, `design_review.rst` |
| `.ci/run` | the CI job |
