* a nominal header for the mismatch mode's tests
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.option seed=1
