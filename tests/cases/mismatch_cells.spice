* cells for the kit mismatch helper's tests
.subckt ring_leaf in out vdd vss
* PAIR
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ minimum size
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4
XP2 out vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 mult={units}

* LOADS
XR1 in mid vss sky130_fd_pr__res_high_po W=0.5 L=33 m=66
xc1 mid vss sky130_fd_pr__cap_mim_m3_1
+ w=10 l=10 MULT = 2
r1 out vss 1k
xinner in out vdd vss sensing_leaf
.ends ring_leaf

.subckt sensing_leaf in out vdd vss
xn1 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2
xr1 in out vss sky130_fd_pr__res_xhigh_po w=0.35 l=9
.ends sensing_leaf
