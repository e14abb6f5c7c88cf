* one minimum nfet in each of two cells, for the kit mismatch test
.subckt held d g s
xn d g s s sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends held

.subckt sampled d g s
xn d g s s sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sampled
