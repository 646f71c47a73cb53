* The cells of a tap test
.subckt leaf a b
r1 a mid 1k
m1 mid b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ends leaf
.subckt flat a b
r1 a x1_mid 1k
r2 x1_mid b 1k
.ends flat
