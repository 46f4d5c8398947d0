dc: regulator output and quiescent current over supply and load
* ============================================================================
* dc.spice  Regulator output and quiescent current over supply and load
* ============================================================================

* The grid is 1.6 to 1.95 V in 50 mV steps by 0, 10u, 100u, 1m, 2m, 4m, 6m,
* 8m and 10m of load, each point an operating point of its own. A point
* off regulation (VOUT or FB more than 0.1 V from 1.2 and 0.9 V) stops
* the run, so a false root of the divider cannot pass as a figure.
* VREF is an ideal 0.9 V source of this bench. VOUT and FB at 1.8 V and
* 100 uA are printed as well, for the mismatch report, and no row uses them.

* regulator
Xdut vdd 0 vref vout vout ldo

* n-well junction on X of each SCDM unit
.include benches/scdm_wells.spice

* supply, reference and load
Vdd   vdd  0 dc {vdd}
Vref  vref 0 dc 0.9
Vset  set  0 dc 0

* The load draws the current set by Vset wherever VOUT is above 0.2 V,
* and nothing at 0 V, so no solution holds VOUT below ground through it.
Bload vout 0 i = v(set) * tanh(max(v(vout), 0) / 0.05)

.include benches/convergence.spice
.nodeset v(vout)=1.2 v(xdut.fb)=0.9

.control
set num_threads = 1
compose supplies values 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95
compose loads    values 0 10u 100u 1m 2m 4m 6m 8m 10m

* The first load is none, where the supply current is the quiescent
* current. Extremes start beyond any figure, so a point left out fails.
let vout_min_v = 10
let vout_max_v = -10
let iq_ua      = -1e9
let s = 0
while s < length(supplies)
  let supply = supplies[s]
  alter vdd dc = $&supply
  let l = 0
  while l < length(loads)
    let load = loads[l]
    alter vset dc = $&load
    op
    let vout_here = v(vout)
    let fb_here   = v(xdut.fb)
    if abs(vout_here - 1.2) gt 0.1 or abs(fb_here - 0.9) gt 0.1
      echo "error: VOUT is $&vout_here V and FB $&fb_here V at $&supply V and $&load A, not in regulation"
      quit 1
    end
    if abs(supply - 1.8) lt 1e-6 and abs(load - 1e-4) lt 1e-9
      echo "vout_op_v = $&vout_here"
      echo "fb_op_v = $&fb_here"
    end
    if vout_here lt vout_min_v
      let vout_min_v = vout_here
    end
    if vout_here gt vout_max_v
      let vout_max_v = vout_here
    end
    if l eq 0
      let iq_here = -i(vdd) * 1e6
      if iq_here gt iq_ua
        let iq_ua = iq_here
      end
    end
    destroy $curplot
    let l = l + 1
  end
  let s = s + 1
end

echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
echo "iq_ua = $&iq_ua"
.endc
.end
