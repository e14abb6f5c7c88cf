* a bench deck for the deck helper's tests
.include ../build/header.spice
.include ../build/cells.spice
.include lib/drivers.spice
.include /opt/absolute.spice
.param vdd=1.8 band=4 width={2*vdd}
.param ceiling=5p
.csparam ceiling={ceiling}
vsupply vdd 0 {vdd}
.end
