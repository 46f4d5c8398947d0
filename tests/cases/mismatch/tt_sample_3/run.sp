* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=1
.option seed=3
.include cells.spice
.param MC_MM_SWITCH=1
.end
