* a sample's header for the mismatch mode's tests
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.option seed=3
