* tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.option seed=1 
.temp 27
