pass_width: pass device width at the node S floor, ss_cold
* ============================================================================
* pass_width.spice  Width study of the pass device at ss_cold
* ============================================================================

* Run with the kit's spinit copied to .spiceinit in the run folder. The S
* and D buses are lumped as rbus on each side, 0.2 ohm being the figure of
* the design review and the extracted array giving about 0.3 and 0.25 ohm.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param fingers = 464
.param rbus    = 0.2

XM1 dd g ss ss sky130_fd_pr__pfet_01v8 L=0.35 W=5 nf=1 m={fingers}
Rs  s  ss {rbus}
Rd  dd d  {rbus}
Vs  s  0  dc 1.388
Vd  d  0  dc 1.188
Vg  g  0  dc 0.15

.control
set num_threads = 1

foreach bus 1e-6 0.2 0.3
  foreach count 464 680 720 740 760 780 800 820 840 860 864 880 900 960 1000
    alterparam fingers = $count
    alterparam rbus = $bus
    reset

    * current at the dropout point
    op
    let current = i(vd) * 1e3
    set i_ma = "$&current"

    * supply down to 10 mA with the output held at 1.188 V
    dc vs 1.25 1.6 0.0002
    meas dc vs_10ma find v(s) when i(vd) = 10m
    let dropout = (vs_10ma - 1.188) * 1e3

    echo "rbus_ohm = $bus fingers = $count i_ma = $i_ma dropout_mv = $&dropout"
  end
end
.endc
.end
