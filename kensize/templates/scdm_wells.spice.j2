* {{ generated }}
* ============================================================================
* scdm_wells.spice  N-well junction on X of each SCDM unit of the regulator
* ============================================================================

* Magic extracts no well diode, so every regulator bench adds the kit's
* junction from X of each SCDM unit of Xdut to the substrate, node 0. The
* well is the drawn one of layout/scdm.tcl. As in the SCDM cell benches,
* the perimeter is folded into the area by jsw / js, because the kit's
* sidewall term stops a transient at 0.27 V of forward bias.
{% set well = scdm_well(scdm) %}
.param scdm_drawn_area      = {{ well.area }}
.param scdm_drawn_perimeter = {{ well.perimeter }}
.param scdm_well_area       = {scdm_drawn_area + {{ sidewall }} * scdm_drawn_perimeter}

{% for unit in range(ldo.scdm_units | count) %}
Xwell_scdm{{ loop.index }} 0 xdut.xscdm{{ loop.index }}.x sky130_fd_pr__model__parasitic__diode_pd2nw area={scdm_well_area} perim=0
{% endfor %}
