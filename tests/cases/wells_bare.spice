loop: Regulator bench without the junction include
* ============================================================================
* wells_bare.spice  Regulator bench without the junction include
* ============================================================================

Xdut vdd 0 vref vo vs ldo
.end
