# Hand design of the 1.2 V capless LDO

## 1. Circuit

The regulator is the three-stage loop of the plan, with the amplifier built as a symmetric OTA. An NMOS pair (M1 on FB, M2 on VREF) over a tail M5 works into two lvt PMOS diodes, M3 on node A and M4 on O1. Node S, the gate of the pass device, is driven by two current mirrors: M9 copies the diode on A and pushes S up, and M6 copies the diode on O1 into the NMOS diode M7, which M8 copies to pull S down. A rise of VOUT raises the current of M1, so M9 pushes harder and M8 pulls less, node S rises and the pass device gives less current. The OTA is the second stage, and its output current is the difference of the two mirrored pair currents, so the amplifier from FB to node S is one transconductance with its gain at node S only. The sizes are in `design/ldo.toml`, tables `[ea]`, `[rc1]`, `[rc2]`, `[rfb]` and `[ldo]`.

The second stage is adaptively biased. MA1 is a 25 um copy of the pass device with its gate on node S, and its current, halved by the mirror MA2 to MA3, is added to the tail. At no load the tail carries about 0.3 uA, so the transconductance and the unity-gain frequency are low where the output pole of the pass device is lowest, and at 10 mA the copy adds about 23 uA and the loop crosses at 2 MHz or more. The output sink XML draws 5 to 13 uA from VOUT at every load, which raises the transconductance of the pass device at no load and with it the output pole.

A beta-multiplier (MB1 to MB4 with the res_xhigh_po XRB) sets every bias current. Its PMOS pair is lvt, so that no branch stacks a regular PMOS diode on an NMOS diode. The start-up path is a 60 um long PMOS stack (MS1, MS4, MS5) that pulls node z up while MS2, a copy of the bias diode, is off, and MS3 then pulls the PMOS gate of the core down. Once the core runs, MS2 holds z near VSS and MS3 is off. The same z clears the regulation detector, and so the reset of the SCDM: MD1 copies the current of M1 and MD2 sinks a fixed fraction of the bias current, so node nd is high only while M1 carries its share of the tail, that is while VOUT is in regulation. The inverter MD3, MD4 turns nd into nb, and through node rq and the inverter MD13, MD14 into RST, which holds the reset nfets of the three SCDM cells on until then. While the supply rises, the capacitor MD7 and the mirror MD8, MD9 hold rq low as well, and MD11 with MD12 delays the release (section 9.1). Once released the hold draws no current.

Two detectors of VOUT drive node S, and VOUT itself, during fast load edges and are off at DC (section 11).

The compensation is the SCDM (three `scdm` cells in parallel, 7.4 pF at the op) with RC2 (0.4 um, 2.7 kohm at tt) from node S to VOUT, and CC1 with RC1 from node S to node A. C_L is ten `cout` units, 101 pF, and the load may add up to 150 pF (section 10). The ports of the top cell `ldo` are given in the table below.

| Port | Direction | Range |
|---|---|---|
| VDD | supply | 1.6 to 1.95 V, down to 1.388 V in dropout |
| VSS | ground | 0 V |
| VREF | input | 0.9 V, an ideal source in every testbench |
| VOUT | output | 1.2 V, 0 to 10 mA, 0 to 150 pF of load capacitance |
| VSENSE | input | top of the divider, tied to VOUT except in the loop bench |

## 2. Compensation

The first draft followed the paper's drawing literally: a PMOS mirror as the load of the pair, a class-A second stage from O1, and CC1 through RC1 into node A. Its loop had two high-impedance nodes ahead of node S. CC1 then made the first two stages one integrator that drove node S as a voltage, so the SCDM could no longer split the poles of node S and VOUT, and the loop crossed unity on a slope of two poles. At tt it gave a phase margin of -113 degrees at 62 MHz at 10 mA and +34 degrees at no load. Neither a smaller RC1 nor four SCDM cells moved the crossing at 10 mA below 50 MHz.

With the OTA, node S is the only high-impedance node, and the SCDM makes it the dominant pole by the Miller effect of the pass device. The output pole then lies near gm_P C_C2 / (C_L (C_S + C_C2)), which falls with the load, while the unity-gain frequency follows the tail. The adaptive tail ties the two together, so the phase margin stays above 60 degrees from no load to 10 mA. RC2 adds a zero that lifts the phase at light load but flattens the gain near 10 MHz at 10 mA, so it is short. It was first 0.8 um (5.7 kohm at tt) with four SCDM cells, and section 10 gives the reason for the present 0.4 um and three cells. The lvt mirror devices are 2 um long, because at 0.5 um their leakage at ff_hot with no gate drive (1 uA) held node S 0.45 V below VDD and the no-load output at 1.39 V. These steps were taken on netlists of the draft before it was rendered, with a Tian probe like that of `benches/loop.spice`, and those netlists are not kept, so their figures are not reproduced here.

## 3. Headroom at 1.388 V

The dropout row puts VOUT at 1.188 V with VDD at 1.388 V and 10 mA, and ss_cold is the corner with the least headroom. The node voltages and the drain-source voltages at that point are given in the table below, from `kensize oppoint --corner ss_cold --load 10m --vdd 1.388` at commit ee1bef0.

| Node or device | Figure | Note |
|---|---|---|
| node S | 0.163 V | the lowest V(S) the second stage reaches here; M8 has 0.163 V across it and is in triode |
| node A, O1 | 0.598 V, 0.586 V | V_SG of the lvt diodes is 0.79 to 0.80 V at 10 to 12 uA |
| tail node T | 0.149 V | M5 and MA3 have 0.149 V across them |
| M1, M2 | V_DS 0.448, 0.437 V | saturated |
| FB | 0.8915 V | 8.5 mV below VREF, the loop still regulates |
| pass device | V_SD 0.200 V | 10.0 mA |

The first stage is loaded by diodes, so its gain from FB to node A is only gm1 / gm3, 199.6 over 141.4 uS or 1.4, and the amplifier's gain is taken at node S. There the pair's transconductance of 211.7 uS works into R_S of 68.6 kohm, which is low because M8 is in triode with 13.7 uS of output conductance, and the gain from FB to node S is 211.7 uS times 68.6 kohm, 14.5 or 23 dB (the same command, rerun at commit e08be5c). The loop gain at DC is 42 dB at this point against 67 dB at 1.6 V (loop bench at ss_cold, 10 mA), because M8 and the pass device leave saturation. The pass device is the 4320 um array of the previous step. Its own row holds 10 mA with the gate at 0.15 V, the drain at 1.188 V and the source at 1.388 V, and the extracted array gives 11.08 mA at ss_cold. The regulator reaches 0.163 V on node S here, so the pass device is near the edge of its row, and the dropout bench gives the figure of section 7.

## 4. Quiescent current

The table of this section predates the drivers of node S, which add 8.5 uA at ff_hot and 1.95 V (section 11.2).

The quiescent current is greatest at ff_hot and 1.95 V, because the beta-multiplier current rises with temperature. The branches are given in the table below, from `kensize oppoint --corner CORNER --load 0 --vdd VDD` at commit ee1bef0. The pass device carries the divider and the output sink, which reach VDD through it.

| Branch (uA) | ss_cold, 1.6 V | tt, 1.8 V | ff_hot, 1.95 V |
|---|---|---|---|
| bias core | 0.54 | 0.80 | 1.28 |
| start-up | 0.11 | 0.21 | 0.30 |
| first stage | 0.23 | 0.35 | 0.57 |
| second stage | 0.25 | 0.40 | 0.71 |
| adaptive tail copy | 0.07 | 0.09 | 0.13 |
| reset detector | 0.09 | 0.13 | 0.19 |
| divider | 3.38 | 3.91 | 4.64 |
| output sink | 5.67 | 8.39 | 13.39 |
| total, at the VDD source | 10.34 | 14.28 | 21.22 |

The limit is 60 uA, so 39 uA are unspent at the worst corner. A larger bias was tried (section 5) and bought 6% of undershoot for 67.7 uA.

## 5. Current into node S

Node S carries the gate of the pass device and the rest of C_S (5.4 pF at 0.1 mA and 8.4 pF at 10 mA, where the pass gate is in strong inversion), the SCDM (10.2 pF) and CC1 (0.82 pF). From 0.1 mA to 10 mA it moves from 1.010 to 0.717 V at tt (`kensize oppoint --corner tt --load 100u` and `--load 10m`, rerun at commit e08be5c). To hold VOUT within 150 mV while node S falls 0.293 V, the driver must take 8.37 pF times 0.293 V (2.45 pC) from C_S and 10.17 pF times 0.143 V (1.45 pC) from the SCDM, 3.9 pC within the 100 ns edge, about 39 uA from its start. The plan's 25 to 35 uA leaves out the SCDM's share. The stage is class A with an adaptive tail. The most it can pull S down is the tail current steered fully to M2, and the most it can push S up is the same current through M3 and M9. At 0.1 mA the tail carries 0.68 uA (M5 and MA3), 57 times short, and even at 10 mA its 22.9 uA would need 170 ns.

A load step therefore leaves node S where it was until VOUT has moved it through the SCDM. With C_S and C_C2 as a divider, node S falls 0.293 V only when VOUT has fallen 0.293 V times 18.54 / 10.17, or 0.53 V at tt, and RC2 with the two capacitances in series (26 ns) delays it further. C_L alone holds 150 mV for the first 17.5 ns of the ramp, and a pass current that lagged the load by more than 1.5 ns would already exceed the row, which a single-pole loop would need about 100 MHz of unity-gain frequency to achieve. The bench gives 682 mV of undershoot at tt.

Five single changes of `design/ldo.toml` were run at every corner and both supplies with the load-step, loop and dc benches. The patches, the scripts that ran them and the full analysis are in `doc/attempts/`, and the worst figures are given in the table below.

| Attempt | Change | Undershoot (mV) | Overshoot (mV) | Other rows |
|---|---|---|---|---|
| none | RC2 0.8 um, four SCDM cells | 814.2 | 510.9 | all met |
| 1 | tail three times wider | 815.5 | 508.0 | phase margin falls to 62.6 degrees |
| 2 | C_L doubled to 20 cout units | 795.8 | 459.3 | phase margin 16.2 degrees at ss_cold, 10 mA |
| 3 | bias currents 3.7 times higher (XRB 7 um) | 766.5 | 499.3 | quiescent current 67.7 uA at ff_hot |
| 4 | SCDM doubled to 8 cells | 759.7 | 471.7 | phase margin 28.1 degrees, unity gain down to 1.16 MHz |
| 5 | RC2 cut from 0.8 to 0.2 um | 505.7 | 479.9 | unity gain down to 1.72 MHz at ss_hot |

No attempt meets either row at any corner, and only the shorter RC2, which speeds the SCDM path, moves the undershoot, at the cost of the unity-gain row. Sizing this topology does not reach the rows. A driver of node S that sinks and sources tens of microamperes within nanoseconds of the edge while drawing little at no load, a class-AB second stage or a tail boost triggered by VOUT, is the next change of the circuit. A larger static bias breaks the 60 uA row first. Section 11 describes the drivers of node S that were added for this reason.

## 6. Poles and zeros

The loop elements at tt and 10 uA, 1 mA and 10 mA come from `kensize oppoint` and feed the circuit model of `kensize.loop`. The lowest poles and zeros of the model, and its figures beside the Tian probe, are given in the table below, from the `make agreement` run of commit 1849fa4 (`reports/agreement.md`), with the n-well junctions of section 9.3 in every deck.

| Load | LG0 (dB) | Dominant pole | Next poles | Lowest zeros | Model PM, UGF | Probe PM, UGF |
|---|---|---|---|---|---|---|
| 10 uA | 63.9 | 51.7 Hz | 331 kHz, 604 kHz | 864 kHz, 2.68 MHz | 69.8 deg, 78.7 kHz | 69.7 deg, 78.6 kHz |
| 1 mA | 64.6 | 357 Hz | 3.11 MHz, 12.2 MHz, a pair at 14.1 MHz (Q 0.81) | 5.78 MHz, 7.61 MHz | 80.9 deg, 599 kHz | 81.0 deg, 600 kHz |
| 10 mA | 69.2 | 1.01 kHz | 9.55 MHz, a pair at 33.4 MHz (Q 1.4) | 7.52 MHz, 17.9 MHz | 89.3 deg, 3.02 MHz | 90.1 deg, 3.02 MHz |

Node S sets the dominant pole at every load, and the output pole rises with the load from 331 kHz to 9.6 MHz. The zero of RC2 with the SCDM, near 7.5 MHz with RC2 of 0.4 um, lies above the crossing at 10 mA, and the output pole lies above it too, so the loop crosses on one pole with about 90 degrees of margin. The complex pair at 34 MHz sets the gain margin, which `doc/attempts/gain_margin.py` takes from the loop curves (section 10).

The OTA departs from the paper's circuit, and the model now holds each departure as an element of its own. O1 is a diode and not the output of a mirror of node A, M9 carries node A to node S beside the path through O1, and the adaptive tail closes a second loop from node S through the common mode of both diodes. That second loop loads node S by about 1.1 uS at 10 mA, against 1.5 uS of output conductance, and it is why the dominant pole lies near 1 kHz and LG0 is 4.7 dB lower than the first and second stages alone give (README, section 5). The pass device's gate-drain capacitance is a bridge from node S to VOUT beside RC2, and the divider tap carries the gate of M1. With these the model lies within 0.8 degrees, 0.3% and 0.25 dB of the probe on this design at tt and ss_hot, and within 1.8 degrees and 2.0% on six detuned designs, one of which crosses at 18.6 MHz.

## 7. Rows on the schematic

Every binding row with a bench, every stretch row with a bench and every own row of the regulator runs on the schematic netlists at the five corners, the loop, load-step and restart rows at both supply ends. The worst figure of each row at each corner is given in the table below, from `signoff run signoff/ldo.toml` in the `.ci/run` of a clean clone of commit 1849fa4, pinned to two cores (README, section 4), with the n-well junctions of section 9.3, the step control of section 14.3 and the reset of section 9.1. The dc row takes the extremes over supplies of 1.6 to 1.95 V in 50 mV steps and loads of 0, 10 uA, 100 uA and 1 to 10 mA. The phase margin is the least over 10 uA to 10 mA, and each row named `_cload` the worst with none and with 150 pF at VOUT (section 10).

| Row (limit) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| vout_low, V (at least 1.164) | 1.197 | 1.195 | 1.199 | 1.196 | 1.200 |
| vout_high, V (at most 1.236) | 1.214 | 1.209 | 1.219 | 1.210 | 1.221 |
| quiescent, uA (at most 60) | 19.95 | 14.74 | 20.88 | 20.74 | 29.68 |
| dropout, mV (at most 200) | 118.5 | 173.0 | 88.1 | 156.7 | 88.6 |
| phase_margin, reset released, deg (at least 45) | 69.6 | 68.4 | 71.1 | 67.1 | 70.1 |
| unity_gain at 10 mA, MHz (at least 2) | 2.98 | 3.39 | 2.37 | 3.55 | 2.49 |
| load_undershoot, mV (at most 150) | 264.2 | 240.4 | 332.0 | 215.2 | 305.5 |
| load_overshoot, mV (at most 150) | 103.6 | 108.1 | 117.6 | 94.4 | 95.4 |
| startup_low, V (at least 1.164) | 1.199 | 1.195 | 1.199 | 1.200 | 1.203 |
| startup_high, V (at most 1.236) | 1.211 | 1.203 | 1.213 | 1.210 | 1.221 |
| psrr_1mhz, dB (stretch, at least 30) | 8.1 | 9.0 | 7.3 | 7.7 | 7.0 |
| settle_rise, us (stretch, at most 2) | 0.282 | 0.278 | 0.435 | 0.228 | 0.353 |
| settle_fall, us (stretch, at most 2) | 1.994 | 2.185 | 2.457 | 1.597 | 1.922 |
| line_deviation at 10 mA, mV (stretch, recorded) | 22.9 | 21.4 | 27.7 | 21.3 | 27.2 |
| startup_time, us (stretch, recorded) | 50.4 | 97.6 | 52.3 | 54.5 | 45.9 |
| phase_margin_no_load, reset released, deg (stretch, recorded) | 64.1 | 61.6 | 66.0 | 61.3 | 66.0 |
| restart_undershoot, mV (own, at most 150) | 311.0 | 294.0 | 358.6 | 260.6 | 321.2 |
| restart_overshoot, mV (own, at most 150) | 104.2 | 109.0 | 118.5 | 95.5 | 96.1 |
| phase_margin_cload, reset released, deg (own, at least 45) | 49.3 | 46.7 | 51.7 | 46.2 | 51.6 |
| unity_gain_cload, MHz (own, at least 2) | 2.98 | 3.39 | 2.37 | 3.55 | 2.49 |
| load_undershoot_cload, mV (own, at most 150) | 272.0 | 240.4 | 332.0 | 219.7 | 307.0 |
| load_overshoot_cload, mV (own, at most 150) | 103.6 | 108.1 | 117.6 | 94.4 | 95.4 |
| startup_low_cload, V (own, at least 1.164) | 1.199 | 1.195 | 1.199 | 1.200 | 1.203 |
| startup_high_cload, V (own, at most 1.236) | 1.211 | 1.203 | 1.213 | 1.210 | 1.221 |
| phase_margin_no_load_min, reset released, deg (own, at least 45) | 64.1 | 61.6 | 66.0 | 61.3 | 66.0 |
| startup_ripple, mV (own, at most 5) | 0.000 | 0.000 | 0.001 | 0.000 | 0.000 |
| scdm_x_startup, mV (own, at most 50) | 0.59 | 0.59 | 0.32 | 1.23 | 0.30 |

The same run gives 1.1869 V (sample 3) and 1.2265 V (sample 34) for vout_low_mismatch and vout_high_mismatch over the 40 samples at tt (section 13, whose figures predate the junctions, which change the draws). The loop bench solves its operating point with the reset of the SCDM released, and in that state every binding row is met at every corner except load_undershoot, which is missed at every corner by a factor of 1.4 to 2.2 (sections 11 and 14). While RST holds the reset, after every power-up until the release of section 9.1 and after every trip of the regulation detector, phase_margin is missed at 10 uA and 100 uA at every corner and both supply ends, and met at 1 mA and 10 mA. The reset nfet then ties X to VSS near the light-load crossing, so the SCDM no longer acts as a floating capacitor from node S to VOUT. No bench of the project holds the reset in the loop, so this state has no figure here. It was seen with a Tian probe between VOUT and VSENSE and RST held at the supply, which also found phase_margin_cload missed at 10 uA with 150 pF at VOUT, and the no-load rows were not run in it. Of the own rows only restart_undershoot and load_undershoot_cload are missed with the reset released, for the same cause as load_undershoot. The stretch rows psrr_1mhz and settle_fall are missed, the latter by 0.5 us at ss_hot (section 12). With the reset released the phase margin with 150 pF at no load is least, 46.2 degrees at ff_cold and 1.95 V.

The dropout at ss_cold leaves 27 mV of margin, and there node S has fallen to 0.130 V (the dropout bench at commit eba0d1f), below the 0.15 V that the pass array was sized for, so the second stage reaches further down than the assumption of the previous step. With the pass array cut to 0.6 of its width (the planted fault `pass_w_cut`), the dropout row catches the fault at ss_cold, in every CI run. On the sizing before section 10 the bench gave 213.2 mV at ss_cold and 166.4, 133.4, 195.6 and 131.1 mV at tt, ss_hot, ff_cold and ff_hot (README, section 2.3), and those four were not run again on the present sizing. The phase margin is least at light load, where the adaptive tail is idle, and the unity-gain frequency at 10 mA is least at ss_hot and 1.6 V, 0.37 MHz above its limit.

Every regulator bench starts each operating point from a nodeset of 1.2 V on VOUT and 0.9 V on FB and includes `benches/convergence.spice`. The kit's res_xhigh_po model loses resistance as the voltage across it grows and turns negative beyond about 7 V on RC1 and RC2 and beyond 70 and 220 V on RF1 and RF2. Without help, Newton steps reached that region at ss_cold and ff_cold and settled on false roots, with FB near -250 V and VOUT at the supply, or FB near +250 V and VOUT below ground. The file clamps FB to within 3 V of ground, the inner nodes of RC1 and RC2 to within 3 V of node S, and the bodies of RF1 and RF2 (the nodes t1 and t2 inside the kit's model) to 3 V, which no node reaches with a supply of 1.95 V, and each bench stops where FB leaves 0.75 VOUT (or 0.9 V in regulation) by more than 0.1 V.

The body clamps were added for the mismatch samples. signoff runs ngspice in HSPICE compatibility mode, and every `op` of the dc bench starts afresh from the nodeset in either mode. Where Newton fails within its iteration limit, dynamic gmin stepping takes over, and in 6 of the 40 samples at tt it walked into the body of a divider resistor. In four of them RF1 holds about 136 V across its body, with VOUT near -2.8 V and FB near 3.6 V, and in two RF2 holds about 337 V, with VOUT near 1.6 V and FB near -4.5 V. The FB clamp cannot stop that, because the heads of the resistor carry the current. The mismatch itself is drawn once for each sample and stays the same over all 72 points. A `.dc` sweep differs between the modes: in HSPICE mode ngspice solves every point of it from the start, where its default mode starts each point from the one before, so only the former jumps between neighbouring points. The default mode also draws other mismatch values for the same seed, so a run in it is not the same sample. With the body clamps every sample runs at all five corners. The mismatch figures are in section 13.

## 8. Area

The area of each cell against the stretch row of 40,000 um2 is given in the table below. The drawn cells take the lvs figure of the CI run; the amplifier and the resistors have no layout yet, and their figure is three times the sum of their gate and resistor areas.

| Cell | Instances | Area each (um2) | Area (um2) |
|---|---|---|---|
| `pass_array` | 1 | 6536.5 | 6536.5 |
| `scdm` | 3 | 2242.9 | 6728.7 |
| `cc1` | 1 | 591.4 | 591.4 |
| `cout` | 10 | 1565.7 | 15657.0 |
| `ea` | 1 | about 6300 (gate area 1778, resistors 313) | 6300 |
| `rc1`, `rc2`, `rfb` | 3 | about 900 in all (resistors 296) | 900 |
| sum before routing | | | 36714 |

The sum leaves about 8% for routing within the stretch row. The gate and resistor areas are summed from `netlist/ea.spice`, `rc1.spice`, `rc2.spice` and `rfb.spice` at commit 8941a4b. The capacitor of the power-up timer takes 256 um2 of the amplifier's gate area, the coupling capacitors of the drivers of node S 400 um2, and the divider on res_xhigh_po_1p41 296 um2.

## 9. Power-up

The startup bench ramps the supply from 0 V to the corner supply in 10 us into a resistor that draws 0 or 10 mA at 1.2 V, and compares the output and X of the first SCDM cell with an operating point at the same load. Its figures are given in the table below, from `signoff sim signoff/ldo.toml startup --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at iload=0,10m` at commit 61dba46. That is the sizing before section 10, whose start-up rows are given there. The lowest and highest output over the last microsecond agree to 0.1 mV, so one row gives both.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output over the last microsecond, no load (V) | 1.2106 | 1.2024 | 1.2124 | 1.2093 | 1.2202 |
| output over the last microsecond, 10 mA (V) | 1.1987 | 1.1945 | 1.1981 | 1.1993 | 1.2024 |
| settling time to 1%, no load (us) | 92.5 | 110.0 | 87.6 | 84.1 | 68.2 |
| settling time to 1%, 10 mA (us) | 10.96 | 10.84 | 11.57 | 10.61 | 11.23 |
| highest output, no load (V) | 1.800 | 1.600 | 1.600 | 1.950 | 1.949 |
| highest output, 10 mA (V) | 1.249 | 1.241 | 1.253 | 1.249 | 1.266 |
| lowest output after it first comes within 1%, no load (V) | 0.960 | 1.015 | 1.049 | 0.925 | 0.959 |
| lowest output after it first comes within 1%, 10 mA (V) | 1.188 | 1.187 | 1.187 | 1.192 | 1.191 |
| X from its operating point, no load (mV) | 4.4 | 0.006 | 0.32 | 7.1 | 4.5 |
| X from its operating point, 10 mA (mV) | 0.64 | 0.51 | 0.60 | 0.68 | 0.73 |
| ripple from 200 to 300 us, no load (mV) | 0 | 0 | 0 | 0 | 0 |

The output reaches a steady state well before 200 us, and ngspice then returns the same solution at every step, so the ripple is exactly zero. The start-up rows, the X row (50 mV) and the ripple row (5 mV) are met at every corner.

The table above predates the drivers of node S (section 11) and the compensation of section 10. With both, in the CI run of section 7, the output over the last microsecond and the X row are those of section 7, the settling time at no load falls to 45.9 to 97.5 us (14.5 to 24.4 us at 10 mA), and at no load the output peaks at 1.255 to 1.314 V and then dips to 1.115 to 1.203 V before it settles, with and without 150 pF at VOUT. The overshoot side of the drivers holds the output down while the supply rises, where it followed the supply to 1.60 to 1.95 V before.

### 9.1 Reset of X

The same command with `netlist/ea.spice` of commit d1bace6, before the timer, started the regulator at every corner and load, but RST never rose. During the ramp node A trails the supply, so MD1 conducts while M1 is still off, and MD2 and MD5 stay off until the bias core starts with the supply near 1.4 V. Node z of the start-up path stays near VSS and never clears nd. X then ended 513 to 1108 mV from its operating point (577.7 to 957.6 mV at 10 mA), and the X row was missed at every corner. A detector that releases the reset at regulation cannot meet the row either, because the output reaches 1.2 V before the supply is up, and node S, which X follows, keeps rising with the supply. The reset must therefore stay on until node S has settled. A timer counted from the bias core did that for a 10 us ramp (commits d1bace6 to 49742dc), and the release described at the end of this section replaced it.

At no load the held reset slows node S. With X on VSS the P side of the SCDM loads node S with its full capacitance, so the output follows the supply to its peak and then falls to 0.92 to 1.05 V before it settles, when the reset is released. Without the timer the output fell from a peak of 1.55 to 1.84 V with at most 9 mV of undershoot and settled within 22.4 to 29.2 us. With the drivers the peak and the dip are those given in section 9, and no row bounds the output during power-up, so the case stands in `signoff/pending` as `kensize:case:startup_transient`.

The timer was counted from the start of the bias core, so a slow supply ramp released the reset before the supply was up. X after ramps of 10 to 100 us at no load is given in the table below, from `signoff sim signoff/ldo.toml startup --schematic --corner tt,ss_cold,ff_hot --at iload=0 --at ramp=30u,50u,100u` at commit 61dba46 and the table above for 10 us.

| Ramp | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| 10 us | 4.4 | 0.006 | 4.5 |
| 30 us | 0.96 | 3.7 | 0.22 |
| 50 us | 8.0 | 6.3 | 21.7 |
| 100 us | 15.1 | 1.7 | 136.1 |

With the drivers and the compensation of section 10 the same 100 us ramp at ff_hot and no load left X 27.9 mV off with no added capacitance and 93.7 mV off with 150 pF (`signoff sim signoff/ldo.toml startup --schematic --corner tt,ss_cold,ff_hot --at iload=0 --at ramp=10u,100u` at commit 8941a4b).

The reset is now released when the loop is in regulation and the supply has stopped rising. The regulation detector is that of the first draft: MD1, a copy of the mirror diode on node A, against the weak reference MD2, with MD5 clearing node nd from the start-up path, and the inverter MD3 and MD4 gives nb, high while the loop is out of regulation. nb holds node rq at VSS through MD6. MD7, a pfet of 16 by 16 um in accumulation with its gate on VDD and its well on node rs, passes the displacement current of a rising supply into the nfet diode MD8, and MD9 copies it sixteen times onto rq through MD10, whose gate is RST, so the rise holds rq down only while the reset is still on, and a supply step at 10 mA leaves X alone. Once both let go, MD11, a long lvt pfet on bp, charges MD12, a 5 by 5 um MOS capacitor on rq, and the inverter MD13 and MD14 releases RST when rq crosses its threshold. A 1 ms ramp moves VDD at 1.8 V/ms, enough for MD7 and MD9 to outweigh MD11, so the reset is held until the ramp ends at every ramp from 10 us to 1 ms.

The start-up bench runs at ramps of 10 us, 100 us and 1 ms, with and without 150 pF and at no load and 10 mA, and judges X only once RST has fallen. The release and X after each ramp, the extremes over the five corners, both loads and both load capacitances, are given in the table below, from the run logs of the startup bench in the two-core CI run of commit 1849fa4.

| Ramp | Release after the end of the ramp (us) | X from its operating point (mV) |
|---|---|---|
| 10 us | 138.8 to 318.7 | 0.59 at most |
| 100 us | 135.4 to 316.3 | 1.23 at most (ff_cold, 150 pF) |
| 1 ms | 105.7 to 292.8 | 0.48 at most |

The release comes latest at ss_cold, where the bias that charges MD12 is weakest, and X stays within 1.3 mV of its operating point against the 50 mV of scdm_x_startup, so `kensize:case:startup_slow_ramp` left `signoff/pending`. The held reset still lets the output peak at no load before it settles, to 1.635 V after a 100 us ramp at ff_hot, and dip to 0.971 V after it at ff_cold with 150 pF. No row bounds that, and `kensize:case:startup_transient` stays open.

At no load a supply step from 1.6 to 1.95 V and back with 1 us edges takes the output out of regulation, and the detector asserts the reset again, with the low phase margin at light load that section 7 gives while the reset is held. A likely cause is node S, which at no load sits near VDD less a threshold and is driven by a second stage that carries little current, so it cannot follow a falling supply, the pass device turns off and VOUT discharges.

### 9.2 Loop with X off its reset value

Without the reset X sits at 0.77 V (10 mA) and 0.82 V (no load) in the regulator at tt (the run of commit d1bace6 above), and at 1.5 to 1.7 V in the SCDM's own power-up bench, where node S rises to the supply (README, section 2.2). `doc/attempts/loop_x_forced.spice` is the loop bench with X of the four SCDM cells held at a set voltage through 1 TH inductors, which set the operating point and leave the AC coupling of the SCDM as it is. With X at 0 V it gives the loop bench's figures within 0.02 degrees and 0.1%. The figures at tt and 1.8 V are given in the table below, from `signoff sim signoff/ldo.toml loop_x_forced --schematic --corner tt --at iload=10u,10m --at xforce=0,0.8,1.62` and `signoff sim signoff/ldo.toml loop --schematic --corner tt --at vdd=1.8 --at iload=10u,10m` at commit 253d5bd.

| X | PM at 10 uA (deg) | UGF at 10 uA (kHz) | PM at 10 mA (deg) | UGF at 10 mA (MHz) |
|---|---|---|---|---|
| reset, loop bench | 76.2 | 60.3 | 115.3 | 3.18 |
| held at 0.8 V | 73.7 | 68.9 | 103.1 | 4.47 |
| held at 1.62 V | 35.1 | 173.3 | 68.8 | 7.93 |

With X at 1.62 V the SCDM gives about a quarter of its value, node S loses most of its Miller capacitance, and the unity-gain frequency rises 2.5 to 2.9 times. The margin at 10 uA falls to 35.1 degrees, below the 45 degrees of the phase_margin row. At 0.8 V the margin falls by 2.5 degrees at 10 uA and by 12.2 degrees at 10 mA, and the row is still met.

### 9.3 N-well junction of X

The n-well of each SCDM unit lies on X, and its junction to the substrate is not in the schematic of `scdm` and is not extracted by Magic. Every regulator bench therefore includes `benches/scdm_wells.spice`, which `kensize render` writes from `design/ldo.toml` with one kit junction (sky130_fd_pr__model__parasitic__diode_pd2nw) from the substrate to X of each of the `scdm_units` instances (`xdut.xscdm1.x` and onwards). The drawn well is a rectangle whose sides follow the sizes of `[scdm]`, width fingers x (finger_l + 0.29 um) + 1.67 um and height p_finger_w + n_finger_w + well_gap + 3.68 um, which gives 2055.3 um2 and 196.4 um for the committed sizes, the figures that the SCDM cell benches type. `tests/test_scdm_wells.py` compares this outline with Magic layouts of three sizes. The perimeter is folded into the area as in the cell benches. Each detuned design of `kensize agree` receives its own include under `build/agree/designs/NAME/render/benches/`, and the Tian deck is refused when its junctions and the SCDM units of the netlist differ. At 125 C each junction conducts 19.1 nS at zero bias, and at tt about 1 pS.

The loop and load-step figures at the hot corners without and with the junctions are given in the table below. They come from `signoff sim signoff/ldo.toml loop --schematic --corner ss_hot,ff_hot --at iload=10u,10m --at vdd=1.6,1.95 -j 2` and `signoff sim signoff/ldo.toml load_step --schematic --corner ss_hot,ff_hot -j 2`, run at commit 49742dc (without) and at commit 23dca89 (with). Each figure is taken at the corner supply (1.6 V at ss_hot, 1.95 V at ff_hot) with no added capacitance.

| Figure | ss_hot, without | ss_hot, with | ff_hot, without | ff_hot, with |
|---|---|---|---|---|
| phase margin at 10 uA (deg) | 72.4 | 71.5 | 70.8 | 70.1 |
| unity-gain frequency at 10 uA (kHz) | 63.8 | 64.6 | 94.0 | 94.8 |
| phase margin at 10 mA (deg) | 87.5 | 88.2 | 83.7 | 84.1 |
| unity-gain frequency at 10 mA (MHz) | 2.313 | 2.372 | 2.502 | 2.544 |
| load-step undershoot (mV) | 320.6 | 322.5 | 280.2 | 289.0 |
| load-step overshoot (mV) | 103.4 | 111.9 | 92.3 | 95.2 |
| settling after the rise (us) | 0.335 | 0.435 | 0.275 | 0.355 |
| settling after the fall (us) | 2.475 | 2.456 | 1.915 | 1.929 |

The loop moves by less than 1 degree and 3%, because the junction acts on X well below the crossing. The load step moves more. When node S falls with the load, X follows it to -0.30 V, and at 125 C the forward-biased junction charges X during the 20 us at 10 mA. After the load falls back X stands 0.13 V above VSS, against 12 mV without the junction, and returns with the junction's time constant of about half a millisecond. These figures of X were measured by adding measures of `v(xdut.xscdm1.x)` to the two signoff decks at ss_hot, 1.6 V and no added capacitance and running them with `ngspice -b`. With 150 pF at VOUT the undershoot at ss_hot and 1.6 V rises from 320.4 to 328.7 mV, the worst figure of `load_undershoot_cload`.

Every regulator bench was also run at all five corners without and with the junctions (`signoff sim signoff/ldo.toml dc dropout line_step load_step load_restart loop startup psrr --schematic -j 2` at commits 49742dc and 23dca89). No row crosses its limit. The worst figures that move are given in the table below. The junction's capacitance acts at every temperature, so the cold corners move as well.

| Row (limit) | Without | With | Worst point |
|---|---|---|---|
| phase_margin, deg (at least 45) | 67.6 | 67.1 | ff_cold, 10 uA, 1.95 V |
| unity_gain, MHz (at least 2) | 2.313 | 2.372 | ss_hot, 1.6 V |
| load_undershoot, mV (at most 150, missed) | 320.6 | 322.5 | ss_hot, 1.6 V |
| load_overshoot, mV (at most 150) | 114.2 | 113.0 | ss_cold, 1.6 V |
| phase_margin_cload, deg (at least 45) | 46.9 | 46.2 | ff_cold, no load, 1.95 V, 150 pF |
| load_undershoot_cload, mV (at most 150, missed) | 320.6 | 328.7 | ss_hot, 1.6 V, none added without and 150 pF with |
| load_overshoot_cload, mV (at most 150) | 117.3 | 117.7 | ss_hot, 1.6 V, 150 pF |
| phase_margin_no_load_min, deg (at least 45) | 61.9 | 61.3 | ff_cold, 1.95 V |
| restart_overshoot, mV (at most 150) | 115.0 | 115.2 | ss_cold without, ss_hot with |
| vout_high_mismatch, V (at most 1.236) | 1.2217 | 1.2250 | tt, sample 32 without, sample 6 with |
| vout_low_mismatch, V (at least 1.164) | 1.1885 | 1.1878 | tt, sample 3 without, sample 20 with |
| psrr_1mhz, dB (stretch, at least 30, missed) | 7.2 | 7.0 | ff_hot, 10 uA |
| settle_rise, us (stretch, at most 2) | 0.335 | 0.435 | ss_hot |
| line_deviation, mV (stretch, recorded) | 26.6 | 27.7 | ss_hot |
| startup_ripple, mV (at most 5) | 0 | 0.003 | ss_hot and ff_hot, no load, 150 pF |

The mismatch samples change because the added junctions change the draws of the run, so the two columns of those rows are not the same samples. The ripple of a few microvolts is the drift of X under the junction from 200 to 300 us. Sign-off reads such a small figure as one printed without its unit prefix, so the startup bench lists `ripple_mv` in `as_printed`. The restart undershoot stays at 347.1 mV and `scdm_x_startup` at 1.65 mV at most.

The circuit model of `kensize agree` takes its elements from `kensize oppoint`. While its decks carried no junction, `kensize agree --workers 2 --report build/wellx/agreement.md --runs build/wellx/agree` at commit e169c58 gave gaps of up to 7.7% in unity-gain frequency (rc2_x2, tt, 10 mA) and one miss, rc2_x4 at ss_hot and 10 mA, where the model's phase margin lay 7.3 degrees above the probe's. `kensize oppoint` now adds the same junctions to its op and probe decks, and the `make agreement` run of commit 1849fa4 puts every one of the 42 points within 1.8 degrees, 2.0% and 0.25 dB (`reports/agreement.md`). `tests/test_scdm_wells.py` holds rc2_x4 at ss_hot and 10 mA within the tolerance.

## 10. Load capacitance

VOUT may carry up to 150 pF of load capacitance beside the on-chip C_L, and the C2 rows (`phase_margin_cload`, `unity_gain_cload` and the load-step and start-up rows with `_cload`) run with none and with 150 pF. With RC2 of 0.8 um and four SCDM cells, 100 pF at VOUT dropped the phase margin at ss_cold, 10 mA, 1.95 V from 117.9 to 14.6 deg, and raised the unity-gain frequency from 5.7 to 16.6 MHz (`signoff sim signoff/ldo.toml loop --schematic --corner ss_cold --at iload=10m --at vdd=1.6,1.95 --at cload=0,100p,200p -j 3` at commit 40e2320).

Above the zero of RC2 and the SCDM, the amplifier's current into node S flows through RC2 to VOUT, so the pass device with RC2 as its shunt feedback is a transimpedance, and the loop gain flattens at beta gm_i R_C2. With the elements of `kensize oppoint --corner ss_cold --load 10m --vdd 1.95` (gm_i 212.4 uS, R_C2 6.53 kohm) that is 0.75 x 212.4 uS x 6.53 kohm = 1.04. The flat stretch ends at a complex pair of the local loop of the pass device, C_L, RC2 and C_S, which `kensize loop` on the same elements puts at 23.9 MHz (Q 2.3), and at 14.9 MHz (Q 1.8) with C_L raised by 150 pF. With no added capacitance |T| stays within 1 dB of 0 dB from 5 to 20 MHz, and the gain margin is 2.3 dB. The added capacitance moves the pair down and lifts the stretch above 0 dB, and the last fall of |T| through 0 dB, which the row takes, moves to 17 MHz with the phase near -165 deg. The input pair has its greatest transconductance at ss_cold and 1.95 V, so that point fails first.

The stretch must therefore lie well below 0 dB at ss_cold, while the crossing below the zero, beta gm_i / (2 pi C_C2), must stay above 2 MHz at the hot corners at 1.6 V, where gm_i is least (153.7 uS at ss_hot). RC2 was shortened to 0.4 um for the first condition, and one SCDM cell was removed for the second, which C_C2 sets without changing the first. The elements at ss_cold, 10 mA, 1.95 V and at ss_hot, 10 mA, 1.6 V on the netlists of commits 40e2320 and 2dcc0e5 give the figures in the table below.

| Figure | RC2 0.8 um, four cells | RC2 0.4 um, three cells |
|---|---|---|
| R_C2, C_C2 at ss_cold | 6.53 kohm, 10.26 pF | 3.14 kohm, 7.77 pF |
| zero of RC2 and C_C2 | 2.38 MHz | 6.55 MHz |
| flat stretch, beta gm_i R_C2 | 1.04 (+0.3 dB) | 0.50 (-6.0 dB) |
| complex pair, no added capacitance | 23.9 MHz, Q 2.32 | 34.7 MHz, Q 1.97 |
| complex pair, 150 pF added | 14.9 MHz, Q 1.84 | 22.1 MHz, Q 1.40 |
| beta gm_i / (2 pi C_C2) at ss_hot, 1.6 V | 1.84 MHz | 2.42 MHz |

The twelve attempts behind the choice, with their worst figures, are in `doc/attempts/load_capacitance.md`. The rows with the chosen sizing, before the drivers of node S of section 11, are given in the table below, from `signoff sim signoff/ldo.toml BENCH --schematic -j 3` for the loop, load-step and start-up benches at commit eba0d1f. The rows of the design with the drivers are those of section 7. The gain margin is taken by `doc/attempts/gain_margin.py` from the loop curves of every point (`doc/attempts/cload.sh chosen ""` at the same commit).

| Row or figure (limit) | With no added capacitance | With 150 pF | Worst point |
|---|---|---|---|
| phase_margin_cload, 10 uA to 10 mA, deg (at least 45) | 67.6 | 54.5 | ff_cold, 10 uA, 1.95 V |
| phase_margin_cload, no load, deg (at least 45) | 61.9 | 46.9 | ff_cold, 1.95 V |
| unity_gain_cload, MHz (at least 2) | 2.31 | 2.32 | ss_hot, 1.6 V |
| gain margin, dB (no row) | 10.0 | 9.1 | ss_cold, 10 mA, 1.95 V |
| startup_low_cload, V (at least 1.164) | 1.195 | 1.195 | ss_cold, 10 mA |
| startup_high_cload, V (at most 1.236) | 1.221 | 1.221 | ff_hot, no load |
| load_undershoot_cload, mV (at most 150) | 629.8 | 646.9 | ss_hot |
| load_overshoot_cload, mV (at most 150) | 521.2 | 487.6 | ss_hot, 1.95 V |

The margin falls with the added capacitance at light load, where the output pole is lowest. From 10 uA to 10 mA it holds 46.3 deg with 300 pF and misses with 400 pF (42.4 deg), but at no load it falls to 43.7 deg with 200 pF (attempt 4 of the attempts file, the same sizing on commit 40e2320), so 150 pF is the rating. The start-up rows, the X row (6.5 mV at most, ss_cold, no load) and the ripple row are met, and the dc and dropout rows move by less than 1 mV (section 7). Against the former sizing the undershoot falls from 814 to 630 mV and the overshoot rises from 511 to 521 mV at the worst corner, and both rows stay missed. In the restart bench (`signoff sim signoff/ldo.toml load_restart --schematic -j 3` at the same commit) the worst undershoot falls from 1177 to 924 mV and the worst overshoot rises from 620 to 670 mV, and both rows stay missed. The light-load margin with no added capacitance falls from 74.2 to 67.6 deg, because the output pole at light load falls with C_C2.

Removing the output capacitor in favour of the load's was tried with one `cout` unit in place of ten. Every loop row is then met with more margin (54.7 deg at worst), but with no added capacitance the load-step bench leaves regulation at ss_cold and ss_hot, so the ten units stay.

## 11. Drivers of node S

### 11.1 Circuit

Two detectors in the amplifier watch VOUT through MOS capacitors and drive node S, and VOUT itself, only while VOUT has left its DC value by more than a dead zone. At DC each detector's reference current exceeds its sense current, so its mirror carries no current and the operating point, the dc rows and the small-signal loop are those of the amplifier without them.

On the undershoot side, MUR is a pfet diode fed with two bias units by MUB, and RU, 175 um of res_xhigh_po_0p35, carries its gate voltage gu0 to gu, the gate of the sense pfet MUS. MUC, a pfet MOSCAP from gu to VOUT, couples VOUT into gu. MUS has twice the width of MUR and carries four units against the eight of the reference MUN, which then sits in triode and holds node nu near VSS. When VOUT falls, gu falls with it, MUS carries more than MUN and MUA together, and the excess flows into the diode MUD. MUO copies it six times out of node S, and MUX, MUY and MUZ copy it sixty times from VDD into VOUT. MUA is a copy of the adaptive-tail diode MA2 that adds half the current of MA1 to the reference, so the undershoot side needs a larger excursion the larger the load.

The overshoot side is its mirror image. MOR is an nfet diode fed with two units by MOB, RO (700 um) holds the sense gate go, MOC couples it to VOUT, and MOS carries four units against the eight of the pfet reference MON. The excess flows into the pfet diode MOD, MOO copies it eight times into node S, and MOQ, MOE and MOF copy it 192 times out of VOUT. The pull-down keeps VOUT from staying high after a load release while the pass device is off, so node S returns to its no-load value within the gap of the load_restart bench. The devices are listed in the table below, with the sizes of `design/ldo.toml`, table `[ea]`.

| Device | Kind | W/L (um) x fingers | Drain, gate, source | Role |
|---|---|---|---|---|
| MUR | pfet_01v8 | 4/1 x 2 | gu0, gu0, VDD | replica diode of the undershoot sense |
| MUB | nfet_01v8 | 2/4 x 2 | gu0, bn, VSS | two bias units into MUR |
| RU | res_xhigh_po_0p35 | 0.35 x 175 | gu0 to gu | hold of the sense gate |
| MUC | pfet_01v8 | 30/10 | VOUT, gu, VOUT | coupling of VOUT into gu, well on VOUT |
| MUS | pfet_01v8 | 4/1 x 4 | nu, gu, VDD | undershoot sense |
| MUN | nfet_01v8 | 2/4 x 8 | nu, bn, VSS | reference, eight units |
| MUA | nfet_01v8 | 2/1 | nu, ad, VSS | reference share that follows the load |
| MUD, MUO | nfet_01v8 | 1/0.5 x 1, x 6 | nu, nu / S, nu | diode and sink of node S |
| MUX | nfet_01v8 | 1/0.5 x 6 | nv, nu, VSS | copy into the pull-up diode |
| MUY, MUZ | pfet_01v8 | 5/0.35 x 1, x 10 | nv, nv / VOUT, nv | diode and output pull-up |
| MOR | nfet_01v8 | 1/0.5 x 2 | go0, go0, VSS | replica diode of the overshoot sense |
| MOB | pfet_01v8_lvt | 4/4 x 2 | go0, bp, VDD | two bias units into MOR |
| RO | res_xhigh_po_0p35 | 0.35 x 700 | go0 to go | hold of the sense gate |
| MOC | pfet_01v8_lvt | 10/10 | VOUT, go, VOUT | coupling of VOUT into go, well on VOUT |
| MOS | nfet_01v8 | 1/0.5 x 4 | no, go, VSS | overshoot sense |
| MON | pfet_01v8_lvt | 4/4 x 8 | no, bp, VDD | reference, eight units |
| MOD, MOO | pfet_01v8 | 4/0.5 x 1, x 8 | no, no / S, no | diode and source into node S |
| MOQ | pfet_01v8 | 4/0.5 x 3 | pd, no, VDD | copy into the pull-down diode |
| MOE, MOF | nfet_01v8 | 1/0.5 x 1, x 64 | pd, pd / VOUT, pd | diode and output pull-down |

The sense gates are held by resistors because MOS devices do not serve. A long pfet with its gate on VSS left gu floating at ss_cold, where gu0 is only 0.54 V, and the dc bench found a false operating point with VOUT at 1.56 V. An nfet with its gate on VDD couples the supply into the sense gate through its channel, and a line step then fired the drivers (`doc/attempts/node_s_driver.md`, section 4.1).

### 11.2 Sizing

A bias unit, the current of a 2/4 nfet on bn or a 4/4 lvt pfet on bp, is 0.42 uA at tt and 0.67 uA at ff_hot (the 20 units of the bleed draw 8.39 and 13.39 uA, section 4). In weak inversion a sense device must raise its current by the ratio r of reference to sense current before its mirror conducts, which takes a gate step of n U_T ln r. With r = 2 on both sides and n about 1.3, the dead zone is

    1.3 x 25.9 mV x ln 2 = 23.3 mV at 27 C,   1.3 x 34.3 mV x ln 2 = 30.9 mV at 125 C

of gate voltage. A smaller dead zone acts earlier. With r = 4/3 and MUS and MUR at 2/0.5 um, 3 of 40 mismatch samples at tt tripped the undershoot side at DC, and MUZ then held VOUT at 1.32 V, so the dead zone of 9.7 mV was about 1.4 sigma of the mismatch between MUS and MUR. Sense and replica devices of 4 um2 in place of 1 um2 halve that sigma, and r = 2 puts the dead zone at about five of the new sigma.

The fraction of a VOUT step that reaches a sense gate is C_MUC / (C_MUC + C_gu), where C_gu is the rest of the capacitance at gu, most of it the gate of MUS. In the load_step deck at ss_hot and 1.6 V of the run in section 11.3, rerun with a `wrdata` of the inner nodes, VOUT falls 109 mV in the first 15 ns of the edge, gu falls 97 mV and go 105 mV, so the fractions are 0.89 and 0.96. The undershoot side therefore acts once VOUT has fallen 23.3 / 0.89 = 26 mV at tt and 35 mV at 125 C, and the overshoot side once VOUT has risen 24 mV and 32 mV.

At 10 mA MA1 carries about 45 uA (MA3 carries 22.63 uA, half of it, section 5), so MUA adds about 23 uA to the 3.4 uA of MUN at tt, and MUS must rise from 1.7 uA to 26 uA before node S is pulled. That takes a gate step of 1.3 x 25.9 mV x ln(26 / 1.7) = 92 mV. Without MUA, a sink gain of 10 or more set the two drivers oscillating at 10 mA with a period near 40 ns, where the transconductance of the pass device is highest.

The holds must outlast the event and follow the supply. RU has 500 squares and RO 2000 squares of res_xhigh_po_0p35, about 1.2 and 5 Mohm at tt by the 2.49 kohm per square of RC2 (5.686 kohm over 2.29 squares). With 700 um on gu, gu trailed gu0 during the 1 us line step and line_deviation rose from 33.8 to 81.6 mV, and with 175 um on go the overshoot side let go of VOUT before it had come back after a release at ss_cold. The coupling capacitors were sized in the bench, 30 by 10 um on the undershoot side and 10 by 10 um of lvt pfet on the overshoot side.

The quiescent current of the drivers is given in the table below, from `kensize oppoint --corner ff_hot --load 0 --vdd 1.95` at commit cab073c. The mirrors and the output devices carry leakage only.

| Branch at ff_hot, 1.95 V, no load | Current |
|---|---|
| undershoot driver, from VDD | 4.07 uA |
| overshoot driver, from VDD | 4.41 uA |
| MUS against MUN and MUA | 2.73 uA against 2.69 and 0.05 uA |
| MOS against MON | 3.10 uA against 3.11 uA |
| MUO, sink of node S | 0.42 nA |
| MOO, source into node S | 15 pA |
| MUZ, pull-up into VOUT | 5.2 nA |
| MOF, pull-down from VOUT | 2.4 nA |
| quiescent current at the VDD source | 29.68 uA |

### 11.3 Figures

The drivers were sized on the compensation of RC2 0.8 um and four SCDM cells (branch commits d3739c9 to cab073c, `doc/attempts/node_s_driver.md`) and merged with the compensation of section 10 in commit 38439ff. The rows of the merged design are those of section 7. The overshoot rows are met at every corner, supply, gap and load capacitance, 117.3 mV at worst (load_overshoot_cload, ss_hot, 150 pF), against 521 mV without the drivers. The undershoot rows are missed at every point, 203.7 to 320.6 mV for the load step and 226.6 to 347.1 mV for the restart, against 405 to 647 mV and 662 to 924 mV without them. The worst case is ss_hot at 1.6 V, where VOUT falls 109 mV in the first 15 ns of the edge while node S moves 18 mV (the load_step deck at commit cab073c rerun with a `wrdata` of the inner nodes), because the undershoot side conducts only once VOUT has fallen past its dead zone and nu has charged to the threshold of MUD. C_L alone holds 150 mV for 17.5 ns of the edge (section 5), so a detector that is off at DC has about 2 ns left to act. A dead zone small enough for that is closed by mismatch, as attempt 4 showed with 3 samples of 40 tripped at DC. The five attempts and the reasons the undershoot rows stay out of reach are in `doc/attempts/node_s_driver.md`.

The drivers draw 8.5 uA at ff_hot and 1.95 V, so the quiescent current rises from 21.2 to 29.7 uA. The phase margin of section 7 lies within 0.1 degree of the figures without the drivers on each sizing (74.1 against 74.2 degrees at commit cab073c, and 67.6 degrees at 8941a4b as at eba0d1f), so the detectors leave the small-signal loop alone.

### 11.4 Load restart

The load_restart bench (case C1 of the second plan review) takes the load from nothing to 10 mA at 5 us, to nothing at 25 us, and to 10 mA again after a gap of 0.1, 1 or 10 us, each edge 100 ns long, and compares the lowest and highest output with the DC output at 0.1 mA. Without the drivers node S sat near its no-load value, close to VDD less a threshold, after the release, and only the weak second stage pulled it down at the next edge. The output then collapsed to 0.06 V at worst (930.6 to 1177.3 mV of undershoot and 384.6 to 621.1 mV of overshoot, `signoff sim signoff/ldo.toml load_restart --schematic --at gap=0.1u,1u,10u --at vdd=1.6,1.95` at commit 87c6dec). The output pull-down MOF now brings VOUT back within the 0.1 us gap, so node S never rises far above its no-load value, and the undershoot sink MUO pulls it down at the next edge. The restart then costs little more than a single step, 347.1 mV against 320.6 mV at ss_hot and 1.6 V.

During such a collapse FB trails 0.75 VOUT by up to 0.12 V through the capacitance of the divider, so the bench holds FB to 0.75 VOUT only over its last microsecond and to the rails throughout. A false root of the divider puts FB beyond the 3 V of its clamp or VOUT below ground, which the rails check stops.

The start-up bench prints X of the SCDM in mV, and with the drivers its figure falls below 1 mV at most corners, which signoff takes for a figure without its unit prefix. The bench therefore lists `x_error_mv` under `as_printed` in `signoff/ldo.toml`.

## 12. Supply steps and rejection

The line_step bench steps the supply from 1.6 to 1.95 V and back at 10 mA with edges of 1 us, and takes the largest distance of the output from its DC value at the corner's supply, so the line regulation from that supply to either end of the range counts in it. The psrr bench drives the supply with a 1 V AC source at the operating point of 10 uA and of 10 mA and writes the curve, which `make psrr` turns into the datasheet table and plot of `reports/psrr.md`. Their figures at each corner are those of section 7.

Below the loop's unity-gain frequency the loop holds VOUT against the supply, and the rejection is 34 to 41 dB. Above it node S does not follow the supply, so the V_SG of the pass device carries the ripple into its current, and only C_L and the loop's falling gain filter it. The rejection at 10 uA falls to about 0 dB at 100 kHz, near where the loop crosses unity at light load. At 10 mA it falls below 0 dB near 10 MHz, above the crossing of the loop at 2.3 to 3.5 MHz, and has its least between the decades above that, several dB below the 10 MHz column of the decade table in `reports/psrr.md`, so supply ripple there reaches the output amplified. At 1 MHz it is 7.2 to 11.0 dB against the 30 dB of the stretch row psrr_1mhz. A rejection of 30 dB at 1 MHz needs node S to follow the supply up to there, for example a second stage referred to VDD with its own capacitance from S to VDD, which this design does not have.

The curve also predicts the line step. At tt and 10 mA the rejection falls 19.1 dB from 100 kHz to 1 MHz, close to the 20 dB a decade of a derivative, and its 28.7 dB at 100 kHz is |H| = 0.037, a time constant of 0.037 / (2 pi x 100 kHz) = 58 ns. A ramp of 0.35 V in 1 us then moves VOUT by 58 ns x 0.35 V/us = 20.4 mV, and the DC rejection of 39.6 dB adds 2.1 mV between 1.8 and 1.6 V. The sum, about 20 mV either way, lies within 10% of the 22.1 mV of the bench. A second simulation holds the AC bench itself. A 10 mV sine of 1 MHz on the supply at tt and 10 mA gives 9.60 dB in time against 9.61 dB from the AC bench (the two decks of `tests/test_psrr_transient.py`, run at commit 8941a4b, and the test holds them within 1 dB).

## 13. Mismatch

The dc bench runs under the 40 fixed-seed mismatch samples of the rows vout_low_mismatch and vout_high_mismatch at tt, and `make mismatch` reads the run logs into `reports/mismatch.md`. The figures below are those of the report, made at commit 38439ff, and they agree with the CI run of section 7 to the printed digits.

| Figure | Mean | Sigma | Worst (sample) |
|---|---|---|---|
| least VOUT over the supply and load grid (V) | 1.19710 | 3.39 mV | 1.18848 (3) |
| greatest VOUT over the grid (V) | 1.21351 | 4.06 mV | 1.22167 (32) |
| VOUT at 1.8 V and 100 uA (V) | 1.20769 | 4.03 mV | 1.21594 (32) |

Both rows are met, the high one with 14.3 mV to spare. The hand figure takes the threshold mismatch of the input pair, the diode loads and the mirrors from the kit's matching coefficients (3.356 mV um for nfet_01v8, 10.89 mV um for pfet_01v8_lvt), weighs each by its transconductance against the gain from the input to the current balance at node S, and adds the divider's resistor mismatch. It gives 2.94 mV at FB and 4.34 mV at VOUT, against 3.07 and 4.03 mV from the samples (`reports/mismatch.md`, sections 3 and 4). The amplifier's offset is the larger part, 3.92 mV at VOUT, and the divider adds 1.87 mV. The drivers of node S are off at DC and add no offset, but a sample whose mismatch closed the dead zone of the undershoot side would hold VOUT high. With the dead zone of section 11.2 no sample of the 40 comes near that.

## 14. Fast path into node S

### 14.1 Hand figures

A path from VOUT into node S that acts at once must carry a standing current, and it must move the charge of node S faster than the drivers of section 11 do. The figures below are at ss_hot and 1.6 V, the worst corner of the undershoot rows, from `kensize oppoint --corner ss_hot --vdd 1.6` with `--load 100u`, `--load 10m` and `--load 0` at commit 0d856de, and `--corner ff_hot --vdd 1.95 --load 0` for the bias at ff_hot.

| Figure | 0.1 mA | 10 mA |
|---|---|---|
| node S (V) | 1.0037 | 0.6575 |
| VOUT (V) | 1.2094 | 1.1988 |
| C_S, less the pass device's C_gd (pF) | 5.197 | 7.965 |
| C_C2 + C_GD, from node S to VOUT (pF) | 7.694 | 7.572 |
| gm_P (mS) | 1.811 | 91.36 |
| pass current into VOUT (uA) | 112.4 | 10012 |

Node S falls 0.346 V from 0.1 to 10 mA while VOUT falls 10.6 mV. The charge that node S must lose on each edge is the node's own and that of the bridge to VOUT:

    Q_S      = 6.58 pF x 0.346 V           = 2.28 pC   (mean of C_S)
    Q_bridge = 7.63 pF x (0.346 - 0.011) V = 2.56 pC   (mean of C_C2 + C_GD)
    Q        = 4.84 pC, or 48 uA on average over the 100 ns edge

The average is not what the row needs. C_L alone holds 150 mV for 17.5 ns of the edge (section 5), so the pass current must reach about 2 mA by 20 ns. With gm/Id of 16.1 /V at 0.1 mA (62 mV for each factor e), node S must fall about 62 mV x ln 20 = 186 mV for that, an upper figure because gm/Id falls as the device leaves weak inversion. That is 12.9 pF x 0.186 V = 2.40 pC, less the 7.7 pF x 0.15 V = 1.15 pC that a fall of VOUT by the full 150 mV returns through the bridge, or 1.25 pC. Moved within about 10 ns, that is 125 uA into node S.

In a flipped-voltage-follower path (section 14.2) the sink I_B at node S is the pull-down, and node S slews at I_B / 12.9 pF. The control device MC carries I_B / k, and the mirror that copies it into node S carries the same again, so the path draws I_B (1 + 2/k) from the supply. With the mirror gain k of 10:

| Sink I_B at ss_hot | Slew of node S | 186 mV takes | Path current at ss_hot | Path current at ff_hot | Quiescent at ff_hot |
|---|---|---|---|---|---|
| 125 uA | 9.7 V/us | 19 ns | 150 uA | 223 uA | 253 uA |
| 48 uA | 3.7 V/us | 50 ns | 58 uA | 86 uA | 115 uA |
| 17.5 uA (40 units, attempt 1) | 1.36 V/us | 137 ns | 21 uA | 31 uA | 61 uA |
| 4.4 uA (10 units) | 0.34 V/us | 545 ns | 5.3 uA | 7.8 uA | 37.5 uA |

The currents at ff_hot scale with the bias unit, 0.650 uA against 0.438 uA at ss_hot (XMB1), and the quiescent current adds the 29.7 uA of today's design. Only the two smallest sinks stay near the 60 uA row, and they slew node S 7 to 30 times too slowly.

The same sink sets the gain of a small-signal loop through MC and the pass device, in which C_C2 + C_GD acts as the Miller capacitor. It crosses at G_1 / (C_C2 + C_GD), with G_1 = I_B / (n U_T) for MC in weak inversion, and the output pole lies at gm_P / C_L = I_P / (n U_T C_L). For 60 degrees of margin the crossing must stay below about half the output pole, so

    I_B < 0.5 x (C_C2 + C_GD) / C_L x I_P
        = 0.5 x 7.69 / 101.3 x 112.4 uA = 4.3 uA    at 0.1 mA
        = 0.5 x 7.69 / 251.3 x 12.4 uA  = 0.19 uA   at no load with 150 pF

where I_P is the pass current with the divider and the output sink (12.4 uA at no load). The zero of RC2 raises the bound somewhat, but not by the factor of 30 to 650 that the slew asks for. A standing current large enough to move node S within 10 ns therefore breaks both the quiescent row and the no-load stability, and a path small enough for both moves node S no faster than the drivers.

### 14.2 Attempts

Three attempts were run at every corner and both supply ends on the schematic (`doc/attempts/fast_path.md`, run of `doc/attempts/fast_path.sh` at commit 7ae5f8f). Their worst figures are given in the table below.

| Attempt | Change | Undershoot (mV) | Restart undershoot (mV) | Other rows |
|---|---|---|---|---|
| none | committed design | 317.1 | 353.1 | all met |
| 1 | flipped-voltage follower on VOUT, mirror gain 10, sink of 40 units | 225.0 over the runs that regulate | 256.7 | no-load margin below 0 at 6 of 10 points, a second DC state at the supply or at 0 V in every dc run |
| 1, light | the same with a sink of 10 units | 288.8 over the runs that regulate | 297.4 | margin with 150 pF below 0 at 6 of 9 points, the second state in all 40 samples |
| 2 | pass device at L = 0.18 um, 240 fingers, with MA1 and MUA resized | 236.0 | 269.2 | all met |
| 3 | attempt 2 with a faster undershoot sense | 181.9 over the runs that regulate | 209.4 | the drivers ring at ss_cold and 1.95 V, and in the line step at every corner, until the FB guard stops the bench |

Attempt 1 confirms the bound of section 14.1 from both sides: its sink of 17.5 uA is too small to move node S in time and too large for the loop at no load. Attempt 2 is a sizing of the existing circuit, and it lowers the charge of node S from 4.84 to 3.57 pC, most of what remains being the SCDM's. The rows stay out of reach of this topology with 100 pF of C_L, and they stand in `signoff/pending` with the best figures. The pass device's length and width are keys of the sizer of the next step, which scores both load-step edges, so the committed design keeps L = 0.35 um.

### 14.3 Step control

The inner nodes of the drivers hold a few fC, below ngspice's default charge tolerance of 10 fC, so the step control of the transient benches passed over their switching, and the undershoot moved with the maximum time step, by up to 21 mV on attempt 2. The load-step, restart and line-step benches therefore set `trtol=1` and `chgtol=1e-16`, and their figures lie within 1 mV of a 0.5 ns maximum step at the same CPU time (`doc/attempts/fast_path.md`, section 5). On the committed design without the n-well junctions the undershoot at ss_hot moved from 320.6 to 317.1 mV and the overshoot from 103.4 to 117.8 mV (baseline of `doc/attempts/fast_path.md` against the CI run of commit 8941a4b). The rows of section 7 carry the tight control.
