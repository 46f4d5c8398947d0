loop: Regulator bench with the junction include
* ============================================================================
* wells_included.spice  Regulator bench with the junction include
* ============================================================================

Xdut vdd 0 vref vo vs ldo
.include benches/scdm_wells.spice
.end
