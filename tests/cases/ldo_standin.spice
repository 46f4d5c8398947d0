* ============================================================================
* ldo_standin.spice  Behavioural regulator for the regulator bench tests
* ============================================================================

* Every ldo_ parameter is a global .param that the test sets ahead of this
* file, so a parameter left out stops ngspice. With I the load current and
* L its first-order lag (ldo_tau_up while I rises, ldo_tau_down while it
* falls), the output is the softer minimum of
*
*   VREF / 0.75 + ldo_slope (VDD - 1.8) - ldo_rout L - ldo_rfast (I - L) - dip
*   VDD - ldo_ron I
*
* where dip is ldo_dip at exactly one point of the supply and load grid
* (ldo_dip_vdd, ldo_dip_load) and nothing at its neighbours. The supply
* draws ldo_iq + ldo_iq_slope (VDD - 1.8) + I. FB is 0.75 VSENSE plus
* ldo_fb_offset between supplies of ldo_fb_above and ldo_fb_below, plus ldo_fb_kick for each
* 10 mA of I - L, plus ldo_fb_late in a transient only. S is half the supply.
*
* In a transient the output is held at 0 V from the first step until
* ldo_start, and the regulated branch carries a 100 kHz sine of amplitude
* ldo_ripple and a step of ldo_bump from ldo_bump_from to ldo_bump_to. X of
* the first SCDM cell is ldo_x_bias at the operating point and ldo_x_bias +
* ldo_x_offset + ldo_x_drift t in a transient. RST is at the supply from the
* first step until ldo_release, and ldo_rst_floor times the supply otherwise.

* inner node X of an SCDM cell
.subckt ldo_scdm VSS
Bx X VSS v = ldo_x_bias + (time > 0) * (ldo_x_offset + ldo_x_drift * time)
.ends

.subckt ldo VDD VSS VREF VOUT VSENSE

* load current and its lag, 1 V for each 10 mA
Biout  iout VSS  v = 100 * i(Vmeter)
Cilag  ilag VSS  1n
* The falling rate is written as the whole term so the lag keeps a
* conductance where I and L meet, and the operating point is not singular.
Bilag  VSS  ilag i = 1n * (v(iout, ilag) / ldo_tau_down + max(v(iout, ilag), 0) * (1 / ldo_tau_up - 1 / ldo_tau_down))

* regulated and dropout branches
Breg   reg  VSS  v = v(VREF, VSS) / 0.75 + ldo_slope * (v(VDD, VSS) - 1.8)
+                    + ldo_ripple * sin(2 * pi * 100k * time)
+                    + ldo_bump * (time > ldo_bump_from) * (time < ldo_bump_to)
+                    - ldo_rout * v(ilag, VSS) / 100 - ldo_rfast * v(iout, ilag) / 100
+                    - ldo_dip * exp(-((v(VDD, VSS) - ldo_dip_vdd) / 0.01) ** 2
+                                    - ((v(iout, VSS) / 100 - ldo_dip_load) / 0.5e-3) ** 2)
Bdrop  drop VSS  v = v(VDD, VSS) - ldo_ron * v(iout, VSS) / 100

* The log term rounds the corner of the minimum over 2 mV, so Newton sees
* a smooth output through the edge of dropout.
Bout   out  VSS  v = (1 - (time > 0) * (time < ldo_start))
+                    * (min(v(reg), v(drop)) - 2e-3 * ln(1 + exp(-abs(v(reg, drop)) / 2e-3)))
Vmeter out  VOUT dc 0

* supply current
Bsupply VDD VSS  i = ldo_iq + ldo_iq_slope * (v(VDD, VSS) - 1.8) + i(Vmeter)

* feedback, gate drive and the compensation nets
Bfb    fb   VSS  v = 0.75 * v(VSENSE, VSS)
+                    + ldo_fb_offset * 0.5 * (1 - tanh((v(VDD, VSS) - ldo_fb_below) / 0.01))
+                                    * 0.5 * (1 + tanh((v(VDD, VSS) - ldo_fb_above) / 0.01))
+                    + ldo_fb_kick * v(iout, ilag)
+                    + (time > 0) * ldo_fb_late
Bs     s    VSS  v = 0.5 * v(VDD, VSS)
Rn1    n1   s    1k
Rn2    n2   s    1k
Xscdm1 VSS  ldo_scdm
Brst   rst  VSS  v = v(VDD, VSS) * max((time > 0) * (time < ldo_release), ldo_rst_floor)

* body ends of RF1 and RF2 under the kit's node names, for the clamps
Rf1a   xrfb.xrf1.x0.t1 VSENSE 1k
Rf1b   xrfb.xrf1.x0.t2 fb     1k
Rf2a   xrfb.xrf2.x0.t1 fb     1k
Rf2b   xrfb.xrf2.x0.t2 VSS    1k

.ends
