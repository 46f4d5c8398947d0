loop_sky130_devices: operating points behind the SKY130 loop element sets
* pass device, 464 fingers of 5 by 0.35 um
XP out gp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.35 m=464
Vgp gp 0 1.0
Vout out 0 1.2

* input nfet 10/1 at 5 uA, source at 0.35 V
XN dn gn src 0 sky130_fd_pr__nfet_01v8 w=10 l=1
Vdn dn 0 1.05
Vsrc src 0 0.35
Vgn gn 0 0.9

* mirror pfet 20/1, diode at 5 uA
XM a a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
Ia a 0 5u

* second stage nfet 10/0.5 and its pfet load 20/1 at 20 uA, drains at 1.1 V
XS ds gs 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
Vds ds 0 1.1
Vgs gs 0 0.6
XL dl gl vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
Vdl dl 0 1.1
Vgl gl 0 1.0

Vdd vdd 0 1.8

.control
set num_threads=1

* pass device at 10 uA
dc vgp 0.3 1.5 0.0005
let gm_sweep = -deriv(i(vout))
meas dc vg_10ua when i(vout)=10e-6 cross=1
meas dc gm_p_10ua find gm_sweep when i(vout)=10e-6 cross=1
alter vgp dc = vg_10ua
op
let cgg_p_10ua = @m.xp.msky130_fd_pr__pfet_01v8[cgg]
echo "cgg_p_10ua = $&cgg_p_10ua"
dc vout 1.19 1.21 0.0005
let gds_sweep = -deriv(i(vout))
meas dc gds_p_10ua find gds_sweep at=1.2

* pass device at 10 mA
dc vgp 0.3 1.5 0.0005
let gm_sweep = -deriv(i(vout))
meas dc vg_10ma when i(vout)=10e-3 cross=1
meas dc gm_p_10ma find gm_sweep when i(vout)=10e-3 cross=1
alter vgp dc = vg_10ma
op
let cgg_p_10ma = @m.xp.msky130_fd_pr__pfet_01v8[cgg]
let gm_op_10ma = @m.xp.msky130_fd_pr__pfet_01v8[gm]
echo "cgg_p_10ma = $&cgg_p_10ma"
echo "gm_op_10ma = $&gm_op_10ma"
dc vout 1.19 1.21 0.0005
let gds_sweep = -deriv(i(vout))
meas dc gds_p_10ma find gds_sweep at=1.2

* first stage
dc vgn 0.3 1.2 0.0005
meas dc vg_in when i(vdn)=-5e-6 cross=1
alter vgn dc = vg_in

* second stage and its load
dc vgs 0.2 1.0 0.0005
meas dc vg_second when i(vds)=-20e-6 cross=1
alter vgs dc = vg_second
dc vgl 0.2 1.7 0.0005
meas dc vg_load when i(vdl)=20e-6 cross=1
alter vgl dc = vg_load

op
let gm_in      = @m.xn.msky130_fd_pr__nfet_01v8[gm]
let gds_in     = @m.xn.msky130_fd_pr__nfet_01v8[gds]
let gm_mirror  = @m.xm.msky130_fd_pr__pfet_01v8[gm]
let gds_mirror = @m.xm.msky130_fd_pr__pfet_01v8[gds]
let cgg_mirror = @m.xm.msky130_fd_pr__pfet_01v8[cgg]
let gm_second  = @m.xs.msky130_fd_pr__nfet_01v8[gm]
let gds_second = @m.xs.msky130_fd_pr__nfet_01v8[gds]
let cgg_second = @m.xs.msky130_fd_pr__nfet_01v8[cgg]
let gds_load   = @m.xl.msky130_fd_pr__pfet_01v8[gds]
echo "gm_in = $&gm_in"
echo "gds_in = $&gds_in"
echo "gm_mirror = $&gm_mirror"
echo "gds_mirror = $&gds_mirror"
echo "cgg_mirror = $&cgg_mirror"
echo "gm_second = $&gm_second"
echo "gds_second = $&gds_second"
echo "cgg_second = $&cgg_second"
echo "gds_load = $&gds_load"
.endc
.end
