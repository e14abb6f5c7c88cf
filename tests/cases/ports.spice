.subckt cell_a in out vdd vss
r1 in out 1k
.ends cell_a

.subckt cell_b ref fb
+ up dn vdd vss w=1
r1 ref fb 1k
.ends cell_b

.subckt qsp_pfd ref fb preset vcp up upb dn dnb vdd vss
r1 ref fb 1k
.ends qsp_pfd
