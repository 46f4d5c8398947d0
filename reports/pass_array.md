# Pass array of the LDO

The pass device `pass_array` is a pfet_01v8 of 864 fingers, each 5 um wide and 0.35 um long, 4320 um in all. It is sized to carry 10 mA at ss_cold with the source at the 1.388 V dropout supply, the drain at 1.188 V (1% below 1.2 V) and the gate at 0.15 V, with the resistance of its own S and D buses. The 0.15 V gate is the lowest voltage that the second stage is taken to reach at ss_cold. The second stage is not designed yet, so this floor is an assumption of the sizing, and every figure below holds only while node S reaches it.

## 1. Ports

The ports are given in the table below.

| Port | Net of the regulator | Layer |
|---|---|---|
| D | VOUT | met2, foot of the east bus |
| G | node S | met1, foot of the gate bus |
| S | VDD, and the n-well | met2, foot of the west bus |
| VSS | substrate | met1, closed p+ guard ring |

## 2. Width at the node S floor

The width study does not depend on the drawn cell, because its deck lumps the device and the buses. The width was found with the kit's continuous models (`libs.tech/combined/sky130.lib.spice`, section ss), which are the models that signoff loads, at -40 C. The deck is `benches/pass_width.spice`, run as `ngspice -b ../../benches/pass_width.spice` from `build/pass_width`, with the kit's `spinit` copied there as `.spiceinit`. It lumps the buses as a resistor `rbus` on each side of the device. The current is taken with S at 1.388 V, D at 1.188 V and G at 0.15 V. The dropout is taken with D held at 1.188 V and G at 0.15 V, sweeping S down to where the current falls to 10 mA.

The current and the dropout against width are given in the table below. A total bus resistance of 0.4 ohm (0.2 ohm on each side) is the figure of the design review, and 0.6 ohm is close to the extracted array of section 4.

| Fingers | Width (um) | I, no bus (mA) | I, 0.4 ohm (mA) | I, 0.6 ohm (mA) | Dropout, no bus (mV) | Dropout, 0.4 ohm (mV) | Dropout, 0.6 ohm (mV) |
|---|---|---|---|---|---|---|---|
| 464  | 2320 | 6.233  | 6.138  | 6.091  | 244.6 | 246.7 | 247.7 |
| 680  | 3400 | 9.134  | 8.932  | 8.835  | 207.8 | 210.0 | 211.0 |
| 720  | 3600 | 9.672  | 9.445  | 9.336  | 202.9 | 205.0 | 206.0 |
| 740  | 3700 | 9.940  | 9.701  | 9.587  | 200.5 | 202.6 | 203.7 |
| 760  | 3800 | 10.209 | 9.957  | 9.836  | 198.3 | 200.4 | 201.4 |
| 780  | 3900 | 10.478 | 10.212 | 10.086 | 196.1 | 198.2 | 199.3 |
| 800  | 4000 | 10.746 | 10.467 | 10.334 | 194.0 | 196.1 | 197.2 |
| 840  | 4200 | 11.284 | 10.977 | 10.831 | 190.0 | 192.1 | 193.2 |
| 860  | 4300 | 11.552 | 11.231 | 11.078 | 188.1 | 190.2 | 191.3 |
| 864  | 4320 | 11.606 | 11.281 | 11.127 | 187.7 | 189.9 | 190.9 |
| 900  | 4500 | 12.090 | 11.738 | 11.571 | 184.5 | 186.6 | 187.7 |
| 1000 | 5000 | 13.433 | 13.000 | 12.797 | 176.4 | 178.5 | 179.6 |

The smallest array that carries 10 mA is 760 fingers (3.8 mm) without buses and 780 fingers (3.9 mm) with 0.4 or 0.6 ohm. The design review's figures are checked against the same run in the table below.

| Case | Design review | This run |
|---|---|---|
| 3.7 mm, no bus | 200.5 mV | 200.5 mV |
| 3.7 mm, 0.4 ohm | 204.5 mV, fails | 202.6 mV, fails |
| 4.3 mm, 0.4 ohm | 192 mV | 190.2 mV |

The 3.7 mm figure without buses is confirmed. With buses, 3.7 mm still fails the 200 mV limit, but by 2.6 mV and not 4.5 mV, and 4.3 mm gives 190.2 mV rather than 192 mV. The review added the full 4 mV of I R to the dropout. With the gate held at a fixed voltage, the drain-side drop is made up by a small rise of VSD, and only the source-side drop, which lowers VSG, costs its full value, so the buses add about 2.1 mV.

Note that the kit's older binned models (`libs.tech/ngspice/sky130.lib.spice`, section ss) give about 22% less current. The same deck with its `.lib` line pointed at that library gives 4.84 mA for 464 fingers, 9.76 mA for 960 fingers with 0.4 ohm and 10.16 mA for 1000 fingers with 0.4 ohm. The sizing follows the continuous models because signoff judges with them.

## 3. Layout

The chosen array has 12 rows of 72 fingers, each row drawn as two blocks of 36 fingers in kit n-tap rings that share their middle side. The geometry is given in the table below (sizes from `design/ldo.toml`, cell size and area from `signoff run signoff/ldo.toml --only drc,lvs`).

| Item | Value |
|---|---|
| Fingers | 864, 12 rows of 72, W = 5 um, L = 0.35 um |
| Total width | 4320 um |
| Cell | 91.19 by 71.68 um, 6536.5 um2 |
| S and D buses | met2, 20 um wide, 67.7 um long |
| S and D straps | met2, 2.68 um wide, one of each on every row |
| Gate bus | met1, 1 um wide |
| Guard ring | p+ tap, li and met1, 0.6 um wide, 90.94 by 71.43 um, on VSS |

At 10 mA the buses carry 0.5 mA per um of width and each strap about 0.31 mA per um. The array is clean in DRC (KLayout deck and Magic full rules) and matches `netlist/pass_array.spice` in LVS (`signoff run signoff/ldo.toml --only drc,lvs`). `make check-guard-ring` passes with 864 devices enclosed, and the planted fault `no_guard_ring` is caught (`signoff run signoff/ldo.toml --only faults`).

The width of 4320 um leaves 11% of current above the 10 mA needed at the floor, and keeps within 0.5% of the 4.3 mm that the design review checked for the slew of node S. The margin in gate voltage is small, because the current falls by about 0.12 mA for each mV that the gate rises. The extracted cell at ss_cold carries 10.38 mA with the gate at 0.16 V and 9.78 mA at 0.165 V, so the second stage must pull node S to 0.163 V or lower (the run deck of `signoff sim signoff/ldo.toml pass_dc --corner ss_cold`, rerun by hand with those gate voltages).

## 4. Bus resistance

The resistance of the buses was estimated by hand from the met2 sheet resistance of 0.125 ohm per square (the value in the kit's Magic technology file). Each device takes an equal share of the current, so a bus or strap fed from one end has an effective resistance of a third of its end-to-end value. The working is given in the table below, for one net.

| Part | Squares | End to end (ohm) | Effective (ohm) |
|---|---|---|---|
| Bus, 67.7 by 20 um | 3.38 | 0.423 | 0.141 |
| Strap, 47.1 by 2.68 um, 12 in parallel | 17.6 each | 2.20 each | 0.061 |
| Net | | | 0.20 |

The hand estimate is 0.20 ohm a net and 0.40 ohm in all. In the rc-extraction (`signoff extract signoff/ldo.toml pass_array`), the devices were replaced by 864 equal current sources of 10 mA in all, in a one-off run that is not committed. The mean drop at the devices was 2.99 mV on S and 2.54 mV on D, so the effective resistance is 0.30 ohm on S and 0.25 ohm on D (0.55 ohm, 5.5 mV at 10 mA). The hand figure counts met2 only, which accounts for most of the difference of 0.15 ohm, the rest being in the vias, contacts and finger columns that it leaves out.

The effect of the extracted wiring at ss_cold is given in the table below (`signoff sim signoff/ldo.toml pass_vsd --corner ss_cold`, with `--schematic` for the first column).

| Figure | Schematic | Extracted | Difference |
|---|---|---|---|
| VSD at 10 mA, S at 1.388 V (mV) | 116.6 | 132.0 | 15.4 |
| Dropout at 10 mA, D at 1.188 V (mV) | 187.7 | 191.3 | 3.6 |

With S held, the source-side drop lowers VSG, and the device sits near the knee of its curve at 10 mA, so VSD grows by far more than the 5.5 mV across the wiring. In the dropout condition the difference is 3.6 mV, which matches the lumped sweep of section 2 (187.7 mV at no bus and 190.9 mV at 0.6 ohm).

## 5. Current at every corner

The row `pass_current` of `signoff/ldo.toml` holds the current at S = 1.388 V, D = 1.188 V and G = 0.15 V to at least 10 mA at every corner on the rc-extracted cell. The bench is `benches/pass_dc.spice`. The currents are given in the table below (`signoff sim signoff/ldo.toml pass_dc`, and with `--schematic`).

| Corner | Extracted (mA) | Schematic (mA) |
|---|---|---|
| tt      | 26.81 | 29.20 |
| ss_cold | 11.08 | 11.61 |
| ss_hot  | 36.92 | 41.30 |
| ff_cold | 16.75 | 17.83 |
| ff_hot  | 43.16 | 49.22 |

The signoff run of the clean-clone CI run of commit 5d25cbf gives the same extracted currents to the last digit shown. Only ss_cold is close to the limit. The row passes in `signoff run signoff/ldo.toml --only drc,lvs,pex,spec,faults` (11.0757 mA at ss_cold). The rc-extraction takes 13.3 s of wall time (`signoff extract signoff/ldo.toml pass_array`) and gives 10,839 resistors and 1806 fF of wiring. A simulation of the extracted cell at all five corners takes 35 s, extraction included.
