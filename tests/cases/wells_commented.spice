loop: Regulator bench with the include commented out
* ============================================================================
* wells_commented.spice  Regulator bench with the include commented out
* ============================================================================

Xdut vdd 0 vref vo vs ldo
* .include benches/scdm_wells.spice
.end
