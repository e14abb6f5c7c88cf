.subckt ring_parent in out vdd vss
xleaf in out vdd vss ring_leaf
xkeeper out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ring_parent
