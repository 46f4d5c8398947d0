* ============================================================================
* convergence.spice  Clamps that keep Newton off the false roots of the kit's
*                    res_xhigh_po model, for the regulator benches
* ============================================================================

* The res_xhigh_po model's resistance falls with the voltage across it and
* turns negative beyond about 7 V on the short RC1 and RC2 and about 70 and
* 220 V on RF1 and RF2. A Newton step that lands there finds false roots:
* FB near -250 V with VOUT at the supply, or FB near +250 V with VOUT below
* ground. Each clamp below conducts only where its node is more than 3 V
* from ground (FB) or from node S (the inner nodes of RC1 and RC2). With a
* supply of at most 1.95 V no node of the regulator reaches that, and every
* bench that includes this file stops when FB leaves 0.9 V by more than
* 0.1 V, so a clamp that conducts cannot pass unseen. The regulator is the
* instance Xdut of each bench.

Bclamp_fb  xdut.fb 0      i = max(v(xdut.fb) - 3, 0) + min(v(xdut.fb) + 3, 0)
Bclamp_rc1 xdut.n1 xdut.s i = max(v(xdut.n1, xdut.s) - 3, 0) + min(v(xdut.n1, xdut.s) + 3, 0)
Bclamp_rc2 xdut.n2 xdut.s i = max(v(xdut.n2, xdut.s) - 3, 0) + min(v(xdut.n2, xdut.s) + 3, 0)

* Under mismatch, gmin stepping still walked into the body of RF1 (136 V,
* VOUT near -2.8 V) or of RF2 (337 V, FB near -4.5 V), which the FB clamp
* cannot stop because the heads of the resistor carry the current. The
* bodies of RF1 and RF2, between the nodes t1 and t2 of the kit's model,
* are therefore clamped to 3 V as well. In regulation they see about 0.3
* and 0.9 V. A regulator netlist without these node names would leave the
* two clamps on floating nodes of their own, which upsets the transient of
* the load step, so a stand-in or an extracted divider must keep them.
Bclamp_rf1 xdut.xrfb.xrf1.x0.t1 xdut.xrfb.xrf1.x0.t2
+ i = max(v(xdut.xrfb.xrf1.x0.t1, xdut.xrfb.xrf1.x0.t2) - 3, 0) + min(v(xdut.xrfb.xrf1.x0.t1, xdut.xrfb.xrf1.x0.t2) + 3, 0)
Bclamp_rf2 xdut.xrfb.xrf2.x0.t1 xdut.xrfb.xrf2.x0.t2
+ i = max(v(xdut.xrfb.xrf2.x0.t1, xdut.xrfb.xrf2.x0.t2) - 3, 0) + min(v(xdut.xrfb.xrf2.x0.t1, xdut.xrfb.xrf2.x0.t2) + 3, 0)
