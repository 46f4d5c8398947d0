loop: Regulator bench that includes the junctions twice
* ============================================================================
* wells_twice.spice  Regulator bench that includes the junctions twice
* ============================================================================

Xdut vdd 0 vref vo vs ldo
.include benches/scdm_wells.spice
.include benches/scdm_wells.spice
.end
