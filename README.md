# kensize

## 1. Design

kensize sizes capless low-dropout regulators on SKY130 1.8 V devices and builds the first of them, a 1.2 V regulator for fast digital loads. It regulates from a 0.9 V reference, runs from a 1.6 to 1.95 V supply and delivers 0 to 10 mA. Its compensation and its output capacitor are MOS capacitors only, so no MiM layer is needed. The circuit is the one of *Area-Efficient Low-Cost Low-Dropout Regulators Using MOS Capacitors* (Aminzadeh, Lotfi, Mafinezhad), section II, moved from a 0.18 um digital process to SKY130. The specification is `signoff/ldo.limits.toml`, a locked copy that is never edited.

The regulator has three gain stages. A differential first stage compares the divided output with VREF, a second stage drives node S, the gate of the PMOS pass device, and the pass device drives VOUT with its on-chip capacitor C_L. CC2 (an SCDM stack) splits the poles from node S to VOUT, and CC1 (a single MOSCAP in depletion) sets a zero that follows the load. The 0.9 V reference is an ideal source of the testbenches, and every report says so.

The central cells are drawn and clean in DRC, LVS and extraction, and their own rows hold them at every corner on the extracted netlists. The whole regulator exists as schematics: the error amplifier, the resistors and the top cell are rendered from the same design file but have no layout yet. On the schematic netlists every binding row is met at every corner and both supply ends except the load-step undershoot, which is missed at every corner by a factor of 1.4 to 2.2, and the phase margin at light load while the reset of the SCDM is held (section 2.3). The regulator's own rows for the cases of the second plan review (a load that stops and restarts, up to 150 pF of load capacitance at VOUT, and stability at no load) are met except the two undershoot rows of the same cause and, while the reset is held, the phase margin with load capacitance. The hand design and these figures are in `doc/design.md`. Every size of every cell lives in one file, `design/ldo.toml`, from which `kensize render` writes the layout parameters and the xschem schematics, and `make netlist` the SPICE netlists. kensize holds the paper's printed loop equations beside a circuit model of the same loop that an ngspice deck of ideal sources confirms, the C-V extraction of the MOS capacitors, the operating point of the regulator and the agreement of the model with the transistor-level loop. The sizer is not built. Everything not built or not met stands as a row of `signoff/pending`.

## 2. Cells

Each cell of the first table below is drawn by a Magic Tcl generator in `layout/`, run in batch with the kit's device generators, and has an xschem schematic in `xschem/` with the same ports labelled on metal in the top cell. Every size is in `design/ldo.toml`, which is written by hand today and by the sizer later. `kensize render` writes `layout/params.tcl`, the schematics and symbols and the bench include `benches/scdm_wells.spice` from it, and `make netlist` writes `netlist/*.spice` from the schematics with the xschem netlister. Each generated file says so in its first line, and sign-off checks that the committed views equal a fresh build (`[[rebuilt]]`). Each drawn cell carries its own substrate tie to VSS. The drawn cells are listed in the table below. Each area is the lvs figure `CELL.area_um2` of the `signoff run` made by `.ci/run` on a clean clone of commit 5d25cbf on 2026-12-24, the run that every figure of sections 2.1 and 2.2 comes from.

| Cell | Ports | Devices | Area (um2) |
|---|---|---|---|
| `pass_array` | D, G, S, VSS | pfet_01v8 finger array in one n-well tied to S, rows of two blocks around a shared n-tap, met2 S and D buses, closed p+ guard ring on VSS | 6536.5 |
| `cc1` | G, B, VSS | pfet_01v8 MOSCAP, gate on G, n-well with source and drain on B, p-tap strip on VSS | 591.4 |
| `scdm` | P, N, RST, VSS | two pfet_01v8 MOSCAPs with gates on P and N and their wells and diffusions joined on X in one n-well, nfet in cut-off holding X at VSS, reset nfet from X to VSS with its gate on RST | 2242.9 |
| `scdm_joined` | P, N, RST, VSS | the same devices with the gates joined on X and the wells on P and N, the measured alternative | 2363.4 |
| `cout` | TOP, VSS | nfet_01v8 MOSCAP unit, gate on TOP, source, drain and body on VSS, a tile that abuts into an array | 1565.7 |

The cells in the table below have a schematic and no layout yet. Their sizes are the tables `[ea]`, `[rc1]`, `[rc2]`, `[rfb]` and `[ldo]` of `design/ldo.toml`, and `signoff/ldo.toml` lists them with `layout = ""`, so that DRC and LVS note them as not laid out. The top cell repeats the SCDM stack and the output capacitor unit as `scdm_units` and `cout_units` separate instances, never with m=. The load may add up to 150 pF at VOUT to the 101 pF of the ten `cout` units, and the loop rows hold with none and with that capacitance (`doc/design.md`, section 11).

| Cell | Ports | Devices |
|---|---|---|
| `ea` | VDD, VSS, VREF, FB, A, S, RST, VOUT | bias core with a res_xhigh_po_0p35 source resistor and a start-up, nfet input pair with pfet_01v8_lvt diode loads (A and O1), class-AB second stage driving node S, adaptive tail fed by a pfet on node S, bleed nfet on VOUT, regulation detector driving RST with a hold while the supply rises, and two detectors of VOUT, each a sense device whose gate is coupled to VOUT by a MOS capacitor and held by a res_xhigh_po_0p35 resistor, that sink or source node S and pull VOUT up or down only beyond a dead zone |
| `rc1` | P, N, VSS | RC1, one res_xhigh_po_0p35 with its body on VSS |
| `rc2` | P, N, VSS | RC2, one res_xhigh_po_0p35 with its body on VSS |
| `rfb` | TOP, FB, VSS | RF1 from TOP to FB and RF2 from FB to VSS, both res_xhigh_po_0p35 |
| `ldo` | VDD, VSS, VREF, VOUT, VSENSE | `ea`, `pass_array` from VDD to VOUT with its gate on S, `rc1` and `cc1` from S to A, `rc2` and the SCDM stacks from S to VOUT, the `cout` units on VOUT, `rfb` from VSENSE |

Every cell symbol is an xschem primitive, so the netlist of a cell that instantiates others holds only their instance lines, and a deck includes the netlist of each cell it uses from `netlist/`. Inner nets of the top cell keep their names (S, A, FB, RST, n1, n2), so benches probe them as `v(xdut.s)` or `xdut.xea.xm1`.

### 2.1 Pass array

The pass array is sized to carry 10 mA with its source at the 1.388 V dropout supply, its drain at 1.188 V and its gate, node S, at 0.15 V at ss_cold. That floor of node S is an assumption until the second stage is designed. It is extracted with wire resistance (`parasitics = "rc"`), and the own row `pass_current` (`benches/pass_dc.spice`) holds the current at those voltages to at least 10 mA at every corner. The width study, the bus resistance by hand and extracted, and the check of the design review's figures are in `reports/pass_array.md`. The current of the extracted array is given in the table below.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| current at S = 1.388 V, D = 1.188 V, G = 0.15 V (mA) | 26.81 | 11.08 | 36.92 | 16.75 | 43.16 |

Note that the margin at ss_cold is small in gate voltage: the extracted array falls to 10 mA with its gate near 0.163 V (`reports/pass_array.md`, section 3), so the second stage must pull node S at least that low.

### 2.2 SCDM stack

The SCDM stack couples node S (P) to VOUT (N) through two MOSCAPs in anti-series. The paper's section II joins their gates on the inner node X and holds X at ground through a large resistance. The chosen cell departs from that wording: the gates face outward on P and N, and the two wells with their diffusions are joined on X, which an nfet in cut-off, the paper's third transistor, holds at VSS. Both devices then stay in accumulation over the whole swing of node S, while with the gates joined on X the node S device passes through its depletion minimum. The node S device is the larger of the two, so the knee of its C-V near Vgb = 0.3 V at 125 C moves the series value less. Its own rows (`benches/scdm_ac.spice`, `scdm_reset.spice` and `scdm_step.spice`) hold the variation over P of 0.3 to 1.6 V with N at 1.2 V to 15% of the mean, the mean to at least the 2 pF of C_C2 in the SKY130 loop element sets, the high-pass corner to 100 Hz, a decade below the least dominant pole, and X after power-up to within 50 mV of its operating point. The benches instantiate both arrangements, and the gates-joined one is judged by stretch rows only.

Magic extracts no junction diode for the n-well, so every bench adds the kit's n-well junction on X of `scdm` with the drawn well (2055.3 um2 and 196.4 um of perimeter). The regulator benches take one junction for each SCDM unit from `benches/scdm_wells.spice`, which `kensize render` writes from the sizes and `scdm_units` of `design/ldo.toml`, so the list follows the design and each detuned design of `kensize agree` gets its own (`doc/design.md`, section 9.3). At 125 C its zero-bias conductance sets the high-pass corner near 300 Hz, against 0.03 Hz at tt, where the cut-off nfets set it. Both the well and the capacitance scale with the MOSCAP area, so no size of this arrangement meets the 100 Hz row at the hot corners, and the row stands in `signoff/pending` with its best figure. With the gates joined on X the corner stays below 20 Hz, because X then carries no well.

X has no DC path that sets it quickly. At power-up it follows P and N by charge sharing, and without the reset it stays near 1.5 V, where the stack gives about a quarter of its value. The reset nfet, held on after power-up until the loop regulates and the supply has stopped rising (`doc/design.md`, section 9.1), keeps X within 1 mV of VSS. The regulation detector turns it on again whenever VOUT leaves regulation. While it is on, its on-resistance lies far below the impedance of the capacitance on X near the light-load crossing of the loop (tens of kHz) and ties X to VSS there as well. The SCDM then no longer acts as a floating capacitor from node S to VOUT, and the loop has its rated phase margin only once the reset is released (section 2.3). When node S falls 0.4 V in 100 ns, X follows it by charge sharing to about -0.29 V, which forward-biases the well diode of X by that much, short of the 0.3 V of its row. At 125 C the diode and the hold nfet, whose gate then lies 0.29 V above its source, bring X back within a millisecond. The figures of both arrangements at every corner are given in the table below. Each is printed by the benches in the run named above.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| variation over node S, wells on X (%) | 5.4 | 4.4 | 12.4 | 4.5 | 14.1 |
| variation over node S, gates on X (%) | 47.7 | 50.4 | 42.6 | 51.0 | 42.6 |
| mean C, wells on X (pF) | 2.42 | 2.45 | 2.36 | 2.45 | 2.37 |
| mean C, gates on X (pF) | 1.66 | 1.53 | 1.78 | 1.57 | 1.81 |
| high-pass corner f_c, wells on X (Hz) | 0.028 | 5.4e-5 | 292 | 2.4e-4 | 308 |
| high-pass corner f_c, gates on X (Hz) | 0.060 | 1.6e-4 | 13.4 | 6.1e-4 | 19.6 |
| X after a 0.4 V fall of node S, wells on X (V) | -0.292 | -0.293 | -0.285 | -0.294 | -0.287 |
| X after a 0.4 V fall of node S, gates on X (V) | -0.252 | -0.209 | -0.278 | -0.214 | -0.280 |
| X 1 ms after that fall, change, wells on X (mV) | +40 | +2 | +276 | +10 | +278 |
| X after power-up with the reset, wells on X (mV) | -0.6 | -0.5 | -0.5 | -0.7 | -0.7 |
| X after power-up with the reset, gates on X (mV) | -0.7 | -0.6 | -0.7 | -0.8 | -0.8 |
| X after power-up without the reset, wells on X (V) | 1.62 | 1.48 | 1.41 | 1.79 | 1.70 |
| X after power-up without the reset, gates on X (V) | 1.56 | 1.46 | 1.47 | 1.64 | 1.66 |
| C after power-up with the reset, wells on X (pF) | 2.47 | 2.48 | 2.40 | 2.49 | 2.41 |
| C after power-up without the reset, wells on X (pF) | 0.68 | 0.83 | 0.60 | 0.65 | 0.67 |

The same benches on the schematic netlists (`signoff sim signoff/ldo.toml BENCH --corner CORNER --schematic` at commit b1d35d5) give the figures in the table below. The schematic nfets carry no drain area, and the kit's model then gives their junctions a floor of conductance, so the corner at the cold corners reads higher than after extraction. The wiring capacitance on X of the extracted cell lowers the excursion of X by about 5 mV.

| Figure, schematic | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| variation over node S, wells on X (%) | 5.2 | 4.2 | 12.0 | 4.3 | 13.6 |
| variation over node S, gates on X (%) | 48.2 | 50.9 | 42.9 | 51.6 | 43.0 |
| high-pass corner f_c, wells on X (Hz) | 0.036 | 0.0097 | 295 | 0.010 | 312 |
| high-pass corner f_c, gates on X (Hz) | 0.078 | 0.023 | 4.0 | 0.024 | 10.3 |
| X after a 0.4 V fall of node S, wells on X (V) | -0.297 | -0.298 | -0.290 | -0.299 | -0.292 |
| X after power-up without the reset, wells on X (V) | 1.67 | 1.52 | 1.47 | 1.84 | 1.76 |

The variation is (C max - C min) / C mean at 1 MHz over P of 0.3 to 1.6 V in steps of 0.1 V. The corner f_c is where the capacitance has fallen to half its value at 1 MHz, which for Im(I) marks G / (2 pi C_X), taken at the higher of P = 0.3 V and 1.6 V. A hand value of G / (2 pi C_X), from the conductances and capacitances at X in an ngspice operating point, agrees with the bench within 3% at tt and ff_hot (`tests/test_scdm_corner.py`). In the power-up bench P rises to the corner supply and N to 1.2 V in 10 us, and the reset is released at 20 us. The capacitance after power-up is the charge of a 10 mV step of P. The leakage drift of X over 1 ms after the reset is released, with P at 0.3 and 1.6 V, is below 1 mV at every corner.

### 2.3 Regulator

The ports of the top cell `ldo` are given in the table below.

| Port | Direction | Range |
|---|---|---|
| VDD | supply | 1.6 to 1.95 V, down to 1.388 V in dropout |
| VSS | ground | 0 V |
| VREF | input | 0.9 V, an ideal source in every testbench |
| VOUT | output | 1.2 V, 0 to 10 mA, up to 150 pF of load capacitance beside the 101 pF on chip |
| VSENSE | input | top of the divider, tied to VOUT except in the loop bench |

The regulator benches (`benches/dc.spice`, `dropout.spice`, `loop.spice`, `load_step.spice`, `load_restart.spice`, `line_step.spice`, `startup.spice` and `psrr.spice`) run on the schematic netlist of `ldo` at every corner, the loop, load-step and restart rows at supplies of 1.6 and 1.95 V. The worst figure of each row over the corners is given in the table below, from the `signoff run` of the two-core CI run of commit 1849fa4 (section 4), with the n-well junctions on X (`doc/design.md`, section 9.3), the step control of the transient benches (section 14.3) and the reset released at regulation (section 9.1). The rows with `_cload` run with no added capacitance and with 150 pF at VOUT, and the start-up rows with `_cload` and the ripple and X rows at supply ramps of 10 us, 100 us and 1 ms as well. The figures at each corner, and the hand design behind them, are in `doc/design.md`, section 7.

| Row | Kind | Limit | Worst figure | Where |
|---|---|---|---|---|
| vout_low | binding | at least 1.164 V | 1.1954 V | ss_cold |
| vout_high | binding | at most 1.236 V | 1.2210 V | ff_hot |
| quiescent | binding | at most 60 uA | 29.7 uA | ff_hot, 1.95 V |
| dropout | binding | at most 200 mV | 173.0 mV | ss_cold |
| phase_margin | binding | at least 45 deg | 67.1 deg with the reset released; missed at 10 uA and 100 uA while it is held | ff_cold, 10 uA, 1.95 V |
| unity_gain | binding | at least 2 MHz | 2.37 MHz | ss_hot, 1.6 V |
| load_undershoot | binding | at most 150 mV | 332.1 mV, missed | ss_hot, 1.6 V |
| load_overshoot | binding | at most 150 mV | 117.6 mV | ss_hot, 1.6 V |
| startup_low | binding | at least 1.164 V | 1.1952 V | ss_cold, 10 mA |
| startup_high | binding | at most 1.236 V | 1.2210 V | ff_hot, no load |
| vout_low_mismatch | binding | at least 1.164 V | 1.1869 V | tt, sample 3 of 40 |
| vout_high_mismatch | binding | at most 1.236 V | 1.2265 V | tt, sample 34 of 40 |
| psrr_1mhz | stretch | at least 30 dB | 7.0 dB, missed | ff_hot, 10 uA |
| settle_rise | stretch | at most 2 us | 0.435 us | ss_hot |
| settle_fall | stretch | at most 2 us | 2.457 us, missed | ss_hot |
| line_deviation | stretch | recorded | 27.7 mV at 10 mA | ss_hot |
| startup_time | stretch | recorded | 97.6 us | ss_cold, no load |
| phase_margin_no_load | stretch | recorded | 61.3 deg | ff_cold, 1.95 V |
| restart_undershoot | own, C1 | at most 150 mV | 358.6 mV, missed | ss_hot, 0.1 us gap, 1.6 V |
| restart_overshoot | own, C1 | at most 150 mV | 118.5 mV | ss_hot, 0.1 us gap, 1.6 V |
| phase_margin_cload | own, C2 | at least 45 deg | 46.2 deg with the reset released; missed at 10 uA and 100 uA while it is held | ff_cold, 150 pF, no load, 1.95 V |
| unity_gain_cload | own, C2 | at least 2 MHz | 2.37 MHz | ss_hot, none added, 1.6 V |
| load_undershoot_cload | own, C2 | at most 150 mV | 332.1 mV, missed | ss_hot, none added, 1.6 V |
| load_overshoot_cload | own, C2 | at most 150 mV | 117.6 mV | ss_hot, none added, 1.6 V |
| startup_low_cload | own, C2 | at least 1.164 V | 1.1952 V | ss_cold, 10 mA, 10 us ramp |
| startup_high_cload | own, C2 | at most 1.236 V | 1.2210 V | ff_hot, no load, 10 us ramp |
| phase_margin_no_load_min | own, C3 | at least 45 deg | 61.3 deg with the reset released; not run while it is held | ff_cold, 1.95 V |
| startup_ripple | own, C3 | at most 5 mV | 0.001 mV | ss_hot, no load, 10 us ramp |
| scdm_x_startup | own, P1 | at most 50 mV | 1.23 mV | ff_cold, no load, 150 pF, 100 us ramp |

The undershoot rows are out of reach of this circuit: the drivers of node S act only once VOUT has left a dead zone that mismatch must not close, while the on-chip capacitance alone holds 150 mV for the first 17.5 ns of a 100 ns edge. Ten recorded attempts, five of sizing and five of drivers, are in `doc/attempts/`, and the analysis in `doc/design.md`, sections 5 and 11. A path with a standing current does not help either: one that moves node S within 10 ns needs about 125 uA, which breaks the quiescent row and the loop at no load, and three attempts of such a path (`doc/attempts/fast_path.md`, `doc/design.md`, section 14) left the best undershoot that keeps every other row at 236.0 mV, with the pass device at 0.18 um.

The loop rows are judged with the reset of the SCDM released, the state in which the loop bench solves its operating point. The reset is held until 105.7 to 318.7 us after the end of each supply ramp (`doc/design.md`, section 9.1) and again after every trip of the regulation detector (section 2.2), and the regulator serves its load in that state, so the rows bind there as well. With the reset held the phase margin falls below 45 degrees at 10 uA and 100 uA at every corner and both supply ends, and stays above it at 1 mA and 10 mA. This was seen with a Tian probe between VOUT and VSENSE with RST held at the supply, which no bench of the project runs, so no figure is given here, and the misses stand in `signoff/pending` as `kensize:reset:phase_margin` and `kensize:reset:phase_margin_cload`.

The line step runs at 10 mA only. At no load the same 1 us step of the supply takes the output out of regulation, and the regulation detector asserts the reset of the SCDM again (`doc/design.md`, section 9.1). No row limits a line transient, so no row is missed.

The loop bench breaks the loop between VOUT and VSENSE by Tian's double injection. `make check-tian` compares it at tt, 10 uA and 1.8 V with a second break, a 1 GH inductor from VOUT to VSENSE and a 1 F capacitor from the AC source, with a replica of the divider loading VOUT (`benches/loop_lc.spice`), and fails unless the phase margin agrees within 2 degrees, the unity-gain frequency within 5% and the gain at 10 Hz within 1 dB. The two agree to 0.01 degrees and 0.01 dB there and at 10 mA. The light load is the point where a swapped current injection shows, by 6.3 dB of low-frequency gain.

Each regulator bench includes `benches/convergence.spice`, whose clamps keep Newton away from the false roots of the kit's res_xhigh_po model (FB near 250 V, VOUT at the supply or below ground), and stops where FB leaves 0.75 VOUT by more than 0.1 V. Every load is drawn through a source that falls to zero as VOUT falls to ground. `doc/design.md`, section 7, gives the reason.

The planted fault `pass_w_cut` narrows every finger of the pass array from 5 to 3 um, 0.6 of its width. With it the dropout bench gave the figures in the table below (`signoff sim signoff/ldo.toml dropout --schematic` on a copy with the patch applied and the views rebuilt, on the sizing before commit 2dcc0e5, which left the dropout within 0.6 mV), so the dropout row catches it at ss_cold only. The faults check of every CI run applies it again.

| Figure, pass array at 0.6 of its width | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| dropout at 10 mA (mV) | 166.4 | 213.2 | 133.4 | 195.6 | 131.1 |
| V(S) at the dropout point (V) | 0.205 | 0.137 | 0.257 | 0.169 | 0.314 |

## 3. Getting started

The project needs the tools below, all of which are installed on the project's machines.

| Tool | Use |
|---|---|
| `signoff` | the sign-off command of the project: DRC, LVS, extraction, the specification, the lock and the planted faults |
| Magic 8.3, Netgen | layout generators, extraction and LVS (through `signoff`) |
| xschem | cell schematics and their netlists (`make netlist`) |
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

A size is changed in `design/ldo.toml` only. `make render netlist layout` then rebuilds the parameter file, the schematics, the netlists and the layouts, and the changed files are committed together. A garbled or missing design file stops `kensize render` with a one-line error before any file is written.

## 4. Verification

`signoff run signoff/ldo.toml` judges the design. It runs DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and Netgen, extraction, the specification and the project's own rows on the extracted netlists at every corner, the lock of the specification, the comparison of the committed views with a fresh build, and the planted faults. The project writes no check of its own for what signoff judges.

The guard ring of the pass array is checked by `checks/guard_ring.py`, run by `$PYTHON_EXE` (`make check-guard-ring`). It passes only where a closed ring of p+ tap, licon and li1 encloses every pfet gate in the n-well, with no stretch of ring longer than 1.0 um between contacts, on one net labelled VSS. Its tests in `tests/test_guard_ring.py` build small layouts in Python. The planted faults are listed in the table below. Each is applied by signoff to a copy of the project and must turn a passing item into a failing one.

| Fault | Patch | Caught by |
|---|---|---|
| `no_guard_ring` | `tests/faults/no_guard_ring.patch` deletes the ring from `layout/pass_array.tcl` | the guard ring check |
| `pass_w_cut` | `tests/faults/pass_w_cut.patch` cuts the fingers of the pass array in `design/ldo.toml` to 0.6 of their width, and the views are rebuilt | the row `dropout` at ss_cold (section 2.3) |
| `pass_w_cut_current` | the same patch | the row `pass_current` at ss_cold |
| `tian_swapped` | `tests/faults/tian_swapped.patch` reverses the current injection of `benches/loop.spice` | `make check-tian` |
| `load_step_window` | `tests/faults/load_step_overshoot_window.patch` opens the overshoot window of `benches/load_step.spice` at 5 us in place of 25 us | `make check-load-step-window`, the window tests of `tests/test_regulator_benches.py` |

No row catches the planted window of `load_step_window`, because the regulator's output rose at most 0.017 mV above its DC value from 5 to 25 us in a scratch run of the bench at the five corners and 1.6 V (not committed). The window tests on the bench place steps of the stand-in's output just inside and just outside each window, and `tests/test_regulator_benches.py` also applies the patch to a copy of the bench, on which a step just before the fall of the load is counted as overshoot.

The status of each check in the two-core CI run of commit 1849fa4 is given in the table below.

| Check | Status |
|---|---|
| lock | passed |
| rebuilt | passed, parameter file, schematics, symbols, netlists and the junction include of the benches |
| drc | passed, five cells |
| lvs | passed, five cells with their port order |
| pex | passed, five cells, the pass array with wire resistance |
| faults | passed, all five caught |
| spec | open: the own rows of the pass array and the SCDM pass except the SCDM corner at ss_hot and ff_hot; every regulator row runs on the schematic and waits for the layout, and the undershoot rows of the load step and the load restart are missed (section 2.3) |

`signoff/pending` is the one list of what is not built or not met: every binding row, every stretch row not measured, the SCDM corner row, every cell, fault and study of the plan not built, and the cases of the second plan review. `.ci/run` prints it. `doc/design_review.rst` is the project's review table: each finding of the plan reviews with its severity, its fix and the test or run that covers it.

`.ci/run` installs what it uses, builds every layout from source, runs `make test`, prints the pending list and fails when `signoff run` fails. It passes with an empty HOME. The clean-clone runs with an empty HOME took the wall times given in the table below, each from the `time` of the whole job. The two-core runs were pinned with `taskset -c 0,1` while nothing else ran on those cores.

| Run | Wall time | pytest | spec | faults | CPU time |
|---|---|---|---|---|---|
| commit 8941a4b, two cores (`taskset -c 0,1 .ci/run`) | 12 min 37 s | 117 s | 454 s | 135 s | 20.6 min |
| commit 8941a4b, eight cores (`.ci/run`) | 6 min 32 s | 106 s | 144 s | 98 s | 23.2 min |
| commit b628baa, two cores (`taskset -c 0,1 .ci/run`) | 22 min 25 s | 212 s | 860 s | 189 s | 37.5 min |
| commit 5f301a3, eight cores (`.ci/run`) | 12 min 0 s | 212 s | 281 s | 133 s | 43.6 min |
| commit 1849fa4, two cores (`taskset -c 0,1 .ci/run`) | 25 min 48 s | 213 s | 1189 s | 88 s | 46.2 min |

The machine of the later runs was slower: the pytest suite of commit 3edc49a took 160 s on it against 106 s before. The circuit model's tests and the agreement tests of commit a70bea9 add about 40 s of pytest on that machine. Both lie well within the 60 minutes of the job and the 90 CPU-minutes of its parallel parts, so no count was cut. The start-up rows at ramps of up to 1 ms more than doubled the time of the spec check in commit 1849fa4, which is why the bench steps a slow ramp at a ten-thousandth of its length.

## 5. Sizing tool

kensize is a Python package, installed into `.venv` by `make setup` with every dependency pinned in `pyproject.toml` and `requirements.txt`. Its commands are listed in the table below.

| Command | Result |
|---|---|
| `kensize loop FILE` | the printed model and the circuit model side by side for the element values in a TOML file: LG0, zeros, poles, every crossing of unity, unity-gain frequency and phase margin, with the gap between them |
| `kensize loop --report OUT FILE...`, run by `make loop` | both models against the ideal-source deck and the closed forms against the exact roots for several element sets, written to `reports/loop.md` |
| `kensize cv`, run by `make cv` | C-V sweeps in ngspice of nfet_01v8, pfet_01v8, `cc1`, both SCDM stacks and `cout` at every corner of the specification, from the schematics and the extracted netlists, with the bias points of CC1 and the fits over the span it sees, written to `reports/cv.md` with plots |
| `kensize oppoint --corner CORNER --load I [--netlist DIR] [--out FILE]` | the operating point of the regulator in ngspice at one corner and load: gm, gds and BSIM4 capacitances of the amplifier and pass devices, CC1 and the SCDM at their bias, CC1's Vgb beside equation (12), and the loop elements of the circuit model, written with `--out` as a TOML file for `kensize loop` |
| `kensize mismatch --report OUT --csv OUT`, run by `make mismatch` | the spread of the dc bench's figures over the 40 samples of a signoff mismatch run at tt, read from its run logs, with the worst sample of each row, against a hand figure from the kit's matching coefficients and the operating point at tt and 100 uA, written to `reports/mismatch.md` and `reports/mismatch_samples.csv`; any other entry of the run folder, a sample past the count or a run of another corner, stops it |
| `kensize psrr --report OUT --plot OUT`, run by `make psrr` | the PSRR curves of a signoff run of the psrr bench at every corner and load, read from the curves each run writes, as a table at each decade and a plot, with the least figure at 1 MHz, written to `reports/psrr.md` and `reports/psrr.png`; an entry of the run folder not named CORNER_iload_LOAD, such as a run at another supply, stops it |
| `kensize agree [--corners LIST] [--loads LIST] [--detuned LIST] --report OUT`, run by `make agreement` | the circuit model and the printed model, fed with the elements of `kensize oppoint`, against the Tian probe of `benches/loop.spice` on the committed design and on detuned copies of it (by default the six of `kensize/detune.py`), at tt and ss_hot and 10 uA, 1 mA and 10 mA, with the loop gain at 10 Hz and a decade below the crossing and the poles and zeros of the circuit model, written to `reports/agreement.md` |
| `kensize render [--design FILE] [--out DIR]`, run by `make render` | `layout/params.tcl`, the xschem schematics and symbols of the cells and `benches/scdm_wells.spice` from `design/ldo.toml`, through the jinja2 templates in `kensize/templates/` |

`kensize/loop.py` holds two models of the loop. The printed model is equations (1) to (8) of the paper in sympy, kept for reference, with g_mL of equation (2) read as gm_P. The circuit model is the paper's small-signal circuit solved by nodal analysis, with every node (the first-stage output O1, the mirror diode A, node S, VOUT, the inner nodes of both compensation branches and the divider tap FB) and the current of CC1 into the first stage, which the paper neglects. Its poles and zeros are the numeric roots of the exact expression, whose determinants are taken in exact rational arithmetic on the element values. The mirror copies the current of its diode into O1, so a current that CC1 pushes into node A is drawn out of O1. The model takes a non-inverting second stage with the feedback device on the diode side, so that this current is negative feedback and CC1 acts as a Miller capacitor around the second stage. With an inverting second stage the same current is positive feedback, and the SKY130 set at 10 mA has open-loop poles in the right half plane. The sizer and the agreement study stand on the circuit model, and every comparison prints both.

The regulator's error amplifier is not the paper's, and the circuit model holds its departures as further elements. An element set may leave them out, and their defaults then give the paper's circuit. They are listed in the table below.

| Element | Default | Meaning |
|---|---|---|
| `k_M` | 1 | share of node A's current that a mirror copies into O1; 0 for this amplifier, whose O1 is the diode of M4 |
| `gm_SA` | 0 | transconductance from node A into node S (the push device M9) |
| `C_SA` | 0 | current into node S per unit of s V_A from the drain charge of M9, against gm_SA |
| `tau_S` | 0 | delay of the path from O1 into node S by the diode node D7 of the mirror M7 and M8 |
| `tau_Z` | 0 | lead of the same path by the drain charge of M6 and M8, a zero in the right half plane |
| `gm_T` | 0 | transconductance from node S into the tail current (the adaptive tail MA1, MA2 and MA3) |
| `tau_T` | 0 | delay of the adaptive tail by its diode node AD |
| `d_T` | 0 | share of a change of the tail current that node A takes beyond one half |
| `d_i` | 0 | share of the input current that node A takes beyond one half |
| `C_GD` | 0 | gate-drain capacitance of the pass device, from node S to VOUT beside the RC2 branch |
| `C_X1`, `C_X2` | 0 | capacitance to ground of the inner nodes of the RC1 and RC2 branches |
| `C_F` | 0 | capacitance of the divider tap FB, with the gate of M1 and half of each divider resistor |

`benches/loop_model.spice` is the same circuit in ideal controlled sources, a bench of the model only. The circuit model and the deck solve one linear circuit, so the tests hold them within 1% of unity-gain frequency and 0.2 degrees of phase margin on seven element sets: a SKY130 set at 10 mA (gm_P and r_ds of the earlier 2320/0.35 um pass device, kept for these sets, and the figures of the other devices from a tt simulation of `tests/cases/loop_sky130_devices.spice`), the same at 10 uA, the 10 mA set with RC2 of zero, the illustrative `loop_ldo_10ma.toml`, the two-pole case, and the elements that `kensize oppoint` writes for the committed design at tt and 10 mA and 10 uA (`loop_regulator_10ma.toml` and `loop_regulator_10ua.toml`), which set every element of the table above. In the `make loop` run of commit 8f50048 they agree within 0.002% and 0.001 degrees. The printed model misses the deck on every set, by -50% and +104 degrees at 10 mA, by -75% and +123 degrees on the illustrative set and by -43% and -64 degrees on the regulator at 10 mA, and each miss is a listed test case. The corrected closed forms, which describe the paper's circuit, and their comparison with the exact roots are in `reports/loop.md`. The SKY130 sets, which carry compensation near that of the drawn cells (CC1 about 1 pF, the SCDM about 2 pF), cross unity near 68 MHz at 10 mA with a phase margin of -102 degrees, so that compensation does not stabilise a loop with these devices. In those sets the CC1 term, not CC2, sets the dominant pole.

Every crossing of |T| = 1 is found on a logarithmic grid of 200 points a decade from 1 Hz to 10 GHz. Each local peak of |T| and each dip is refined first, so a hump that clears unity inside one grid step still gives both of its crossings, and each crossing is then refined by a root finder. The phase is unwrapped from three decades below the lowest root, so a phase below -360 degrees is never wrapped. A loop with no crossing, or with more than one, gives no single unity-gain frequency, and its least phase margin over the crossings is printed. The miss listed before in `test_narrow_hump_on_the_default_grid`, a hump that clears unity by 1e-9 inside one grid step, now passes, and a loop that crosses down at 228 kHz and comes back to 1 + 1e-6 at 8.36 MHz gives all three of its crossings.

The C-V extraction (`kensize/cv.py`) takes the capacitance as the capacitive part of the AC current at 1 MHz, Im(I) / (2 pi f), with the gate swept from -1.8 to +1.8 V about its body in 25 mV steps. Every pfet well is held at 0.75 V, near node A at tt, because CC1's well sits on node A. CC1 has its gate on node S and its well on node A, so its Vgb is V_SG of the 20/1 um mirror diode (5 uA) less V_SG of the pass device, and `kensize/bias.py` takes both from ngspice operating points at each corner. The pass device carries 5 uA at no load, taken as the divider current, and 10 mA at full load, with its drain at 1.2 V. `kensize/moscap.py` holds equations (10) to (13), Vgb with a threshold of its own for each device, and the fit C = a(Vgb + b)^2 + c over the span from the full-load Vgb to the no-load Vgb of each corner. That span lies on the wall above the depletion minimum, so the vertex is not required inside it. The report uses this span fit for CC1. The earlier fit over the whole depletion valley stays in `moscap.py`, where `depletion_check` takes its region edges, and no longer enters the report, because CC1 never works on the far wall of the valley.

A fit whose RMS residual exceeds 5% is refused. Such a residual miss stands only at a corner that `signoff/pending` lists as `kensize:study:cv_fits_CORNER`, and its parabola is then kept in the report as the best figure. Every other refusal, a residual miss at a corner that is not listed, a failed simulation and a failed `git` call when the run is named make `kensize cv` exit non-zero and leave `reports/` as it was. The main results of `reports/cv.md`, from the `make cv` run of commit 78f8a89 on 2026-12-24, are given in the table below.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| nfet_01v8 at Vgb = 1.8 V, ratio to Cox W L | 0.952 | 0.956 | 0.945 | 0.958 | 0.947 |
| pfet_01v8 at Vgb = 1.8 V, ratio to Cox W L | 1.036 | 1.037 | 1.033 | 1.037 | 1.033 |
| CC1 Vgb at no load, simulated (V) | +0.433 | +0.357 | +0.491 | +0.380 | +0.516 |
| CC1 Vgb at 10 mA, simulated (V) | -0.019 | -0.034 | -0.025 | -0.010 | +0.004 |
| CC1 Vgb at no load, equation (12) as printed (V) | +0.084 | +0.074 | +0.099 | +0.073 | +0.098 |
| CC1 Vgb at 10 mA, equation (12) as printed (V) | -0.070 | -0.062 | -0.083 | -0.061 | -0.081 |
| cc1 span fit residual, schematic (%) | 3.42 | 3.50 | 3.88 | 3.05 | 3.80 |
| cc1 span fit residual, extracted (%) | 3.36 | 3.46 | 3.81 | 3.02 | 3.74 |
| cc1 extracted, no load over 10 mA | 2.25 | 1.77 | 2.72 | 1.74 | 2.68 |
| cc1 least C, extracted against schematic (%) | +3.54 | +3.79 | +3.22 | +3.79 | +3.21 |
| SCDM variation over node S of 0.3 to 1.6 V, extracted (%) | 5.2 | 4.2 | 11.8 | 4.4 | 13.5 |
| gates-joined SCDM, the same, extracted (%) | 47.9 | 50.6 | 42.6 | 51.2 | 42.6 |
| single MOSCAP with its well at VOUT, the same, extracted (%) | 154.1 | 150.8 | 137.7 | 152.7 | 132.5 |

Equation (12) as printed puts the no-load point at +0.07 to +0.10 V against a simulated +0.36 to +0.52 V, because at 5 uA the pass device runs well below its threshold, where no square law holds. With a threshold of its own for each device the gap narrows by about a quarter but stays, so the span is always taken from the operating points. With the wider pass device of this step the full-load point moves up by about 0.06 V, the span no longer reaches the knee towards accumulation, and the span parabola meets the 5% limit at every corner. The C-V sweep of the SCDM stacks has no well diode and steps P by 25 mV, so its variation differs from that of `benches/scdm_ac.spice` by up to 0.6 points.

`kensize oppoint` reads `ldo.spice` and every other netlist of its folder (`netlist/` by default), and finds the error amplifier, the pass array, CC1, the SCDM and the output capacitor units by their cells, several CC1 or SCDM cells counting as one in parallel. A missing file, a subcircuit defined twice, a cell or device that is not found, an amplifier wired otherwise than the circuit model takes it (M4 as a second diode, for example) and a garbled design file stop it before ngspice runs. The op deck places nodesets of 1.2 V on VOUT and VSENSE and 0.9 V on FB, because the kit's res_xhigh_po model folds over near 250 V and the op otherwise lands on a false solution with FB far outside the rails, as the test copy of the draft in `tests/cases/oppoint_draft/` does at tt and 10 uA. An op that does not converge, or has VOUT more than 100 mV from 1.2 V or any node more than 100 mV outside the rails, makes the command exit non-zero, and no file is written.

The device table gives the BSIM4 values as ngspice reports them. Its cgg, cgs, cgd and cdb are intrinsic and leave out the overlap and junction parts, so the loop elements take no capacitance from them. Each node capacitance of the model is instead measured at 1 MHz on copies of every element on the node, driven, with every other net held at its op voltage. C_C1, the SCDM and the pass device's C_gd are the couplings between their own two nets in the same run, and each is taken out of the node capacitances it bridges. M9's C_SA is its coupling from A into node S held, a forward term only, because its coupling from S back into A reads below 5 fF. The lead tau_Z is the coupling of M6 from O1 into D7 over gm6 plus that of M8 from D7 into node S over gm8. R_C1, R_C2, R_F1 and R_F2 are copies of the resistors driven at one end. R_S takes the gds of every device that drains into node S (M8, M9 and the two drivers MUO and MOO) and R_L that of every device that drains into VOUT with its source elsewhere. The MOS coupling capacitors of the drivers carry their drain and source on VOUT, so their gds loads nothing. The same deck measures two transfers at 1 Hz on copies of the two stages. With A and O1 held and FB driven, the currents drawn from A and O1 give gm_i and d_i, so the finite output conductance of the tail, whose adaptive device sits in its linear region, unbalances the pair as it does in the amplifier. With node S held and a current drawn less from the tail node T, the current drawn out of S gives d_T. Equation (12) takes mu_p Cox from the square law of M3, and the table also gives it with each device's own threshold. Every element of the TOML file is preceded by a comment that says how it is formed. In the tests, gm of the pass device, M1 and M8 agrees with a finite difference of drain current at the same op within 2%, and both transfers agree with the whole regulator held at the same nets within 1%.

The common-mode loop through the adaptive tail set the low-frequency gain. Node S drives MA1, whose current through MA2 and MA3 sets the tail current, so a rise of S lowers the current of both diodes A and O1. A reaches S through M9 and O1 through M6, M7 and M8, and the two paths nearly cancel. What is left, 0.0059 A of S current per ampere of tail current at tt and 10 mA and 0.0121 A/A at 1 mA, loads node S by gm_T times that, 1.08 uS at 10 mA against the 1.48 uS of 1/R_S. That closed loop lowered the probe's loop gain by 4.7 dB at 10 mA and 7.9 dB at 1 mA, which a netlist copy with the gate of MA1 held at its op voltage by 1 F showed (a scratch run, not committed). The gds of M9 and the ratios of the two paths from BSIM4 alone give 0.0093 A/A at 10 mA and the wrong sign at 1 mA, because the share is a difference of two nearly equal gains, so d_T is measured. At 10 uA the gap had a second cause of the opposite sign: R_L counted the gds of the two coupling capacitors, which carry no current, and read 71.7 kohm where the output conductance gives 122.7 kohm.

The elements of the regulator that the circuit model still lumps or leaves out are listed in the table below with their size at tt and 10 mA, from the probe deck of `kensize oppoint`.

| Element | Size at 10 mA | Treatment and reason |
|---|---|---|
| the tail node T, the gds of M1 and M2 and their body effect | T moves 0.36 V per volt at FB | no node; the two measured splits d_i and d_T carry their effect on A, O1 and S at 1 Hz |
| the diode node D7 | 84.3 fF on gm7 of about 108 uS | no node; the delay tau_S (0.78 ns) and the lead tau_Z (0.77 ns) to first order |
| the drain charge of the pass device from node S into VOUT | 2.86 pF, against the 288 fF of C_GD the other way | left out; at 3 MHz its current is 54 uS against the 110 mS of gm_P |
| M1's gate to A and to T | 18.9 fF and 27.0 fF | counted in C_F as capacitance to ground |
| the coupling capacitors of the drivers from VOUT to their sense gates | 579 fF and 418 fF | counted in C_L; the paths through the sense devices into node S and VOUT are left out, and with both couplings held off VOUT in a scratch copy of the netlist the probe at tt moved by 0.08 degrees at 10 uA and less than 0.01 degrees at 1 and 10 mA |
| the gains that `kensize oppoint` prints as not in the model | MD1 from A to ND (0.96 uS), MUA from AD to NU (3.7 uS) | left out; neither drives a node of the loop |
| the n-well junction of X in each SCDM | 19 nS at zero bias at 125 C, one for each unit | not a node of the model; `kensize oppoint` adds the junctions of the benches to its op and probe decks, so they enter C_C2, C_X2 and C_L as measured at 1 MHz. Without them the model missed RC2 at four times at ss_hot and 10 mA by 7.3 degrees, and a test holds it within the tolerance there with them |

`kensize agree` builds each detuned design with `kensize/detune.py`, which writes a copy of `design/ldo.toml` with the changed keys into its own folder under `build/agree/designs/`, renders and netlists it there, and never writes the committed views. It feeds the elements of `kensize oppoint` to both models and compares them with the Tian probe at the same corner and load, by phase margin, unity-gain frequency and the loop-gain magnitude at 10 Hz and a decade below the probe's crossing, which `benches/loop.spice` prints as `lg0_db` and `lg_decade_db`. The circuit model agrees where it lies within 5 degrees, 20% and 2 dB. The detuned designs take CC2 at a third (one SCDM unit) and at half (half the finger width), RC2 at two and four times its length, RC1 at four times and the pass width at 0.7. A design that does not regulate at a point stops the command with the design named, and no report is written. A corner or load given twice, or two loads that print alike in a run folder name, stop it before any run, because the points run in parallel and would share a folder. In the `make agreement` run of commit 1849fa4 the circuit model lies within the tolerance at all 42 points, the committed design and six detuned designs at tt and ss_hot and three loads, by 1.8 degrees, 2.0% and 0.25 dB at worst (`reports/agreement.md`). On the committed design it lies within 0.8 degrees, 0.3% and 0.25 dB. The model of commit 3edc49a, run by `kensize agree` of that commit on the netlists of the same one-SCDM design, missed it at tt and 10 mA by 11.0 degrees, and its LG0 on the committed design (73.9 dB at 10 mA and 72.5 dB at 1 mA in `reports/agreement.md` of commit 2fb5c7e) lay 4.7 and 7.9 dB above the probe's `lg0_db` at that commit. With the pass device's C_gd put back into C_C2 in series with RC2, as before, it misses RC2 at four times at tt and 10 mA by 41 degrees, which a test holds. The printed model misses the probe by 45 to 65 degrees and 22 to 52% at every point of the committed design.

## 6. Listed misses

The test cases below fail and stay in the suite as expected failures, so CI does not fail on them.

| Test | Miss |
|---|---|
| `tests/test_loop_circuit.py::test_printed_model_against_the_deck`, all seven sets | the printed equations (1) to (8) miss the deck's unity-gain frequency by 3 to 83% and its phase margin by 1.7 to 123 degrees (`reports/loop.md`, section 3) |
| `tests/test_cv.py::test_depletion_parabola_holds_at_ss_cold` | the parabola over the whole depletion valley misses the pfet C-V at ss_cold by about 7% RMS, over the 5% limit of the fit (the report fits over the span CC1 sees instead) |

## 7. Repository

The folders are listed in the table below. GDS, waveforms and extraction output are never committed, and `build/` holds all of them.

| Path | Contents |
|---|---|
| `kensize/` | the Python package: loop models and their report, MOS capacitor equations and fits, ngspice runner, CC1 bias points, C-V extraction, the regulator's operating point and loop elements, detuned copies of the design for the agreement study, rendering of the cell views with its templates |
| `reports/` | reports generated by kensize (`loop.md`, `cv.md` and its plots, `agreement.md`, `mismatch.md` with its samples, `psrr.md` with its plot) and the pass array study (`pass_array.md`) |
| `design/` | `ldo.toml`, every size of the cells |
| `layout/` | Magic generators of the cells, `lib.tcl` and `devices.tcl` with shared procedures, and `params.tcl`, rendered from `design/ldo.toml` |
| `xschem/` | schematics and symbols of the cells, rendered from `design/ldo.toml`, and `xschemrc` |
| `netlist/` | SPICE netlists of the cells, written by `make netlist` from the schematics |
| `scripts/` | `netlist.py`, the netlisting script behind `make netlist` |
| `benches/` | ngspice decks for `signoff sim` and `signoff run`, `convergence.spice` included by the regulator benches, `loop_lc.spice`, the second loop break, `pass_width.spice` of the pass array study, and `loop_model.spice`, the ideal-source deck of the loop model |
| `checks/` | the guard ring check and the comparison of the two loop breaks (`tian.py`) |
| `signoff/` | the locked specification, the sign-off configuration `ldo.toml` and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the hand design (`design.md`), the attempts on the load step, the load capacitance, the drivers of node S and a fast path into node S, and the loop deck with X of the SCDM held off reset (`attempts/`), and the project's review table, `design_review.rst` |
| `.ci/run` | the CI job |
