.subckt qsp_ring vctrl vbp vbn vcp vtrim band0 band1 band2 r0p r0n r1p r1n r2p r2n r3p r3n vdd vss

xbias vctrl vbp vbn vcp vtrim band0 band1 band2 vdd vss qsp_bias

* STAGES
* Stage 0 takes stage 3 crossed, the one inversion of the loop.
xstage0 r3n r3p r0p r0n vbn vbp band0 band1 band2 vdd vss qsp_delay
xstage1 r0p r0n r1p r1n vbn vbp band0 band1 band2 vdd vss qsp_delay
xstage2 r1p r1n r2p r2n vbn vbp band0 band1 band2 vdd vss qsp_delay
xstage3 r2p r2n r3p r3n vbn vbp band0 band1 band2 vdd vss qsp_delay
.ends qsp_ring
