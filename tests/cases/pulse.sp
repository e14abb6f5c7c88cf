pulse and rc reference for the raw reader tests

* SOURCES
v1 in 0 dc 0 ac 1 pulse(0 1.8 1n 100p 100p 2n 5n)
v2 vdd 0 dc 1.8

* LOADS
r1 in out 1k
c1 out 0 1p
r2 vdd 0 1k

.control
set num_threads=1

* Steps land on every pulse corner, so crossings of 0.9 V are exact.
tran 100p 10n 0 100p
write pulse_binary.raw
set filetype=ascii
write pulse_ascii.raw
set filetype=binary
write pulse_plots.raw

ac dec 1 1meg 1g
set appendwrite
write pulse_plots.raw
.endc
.end
