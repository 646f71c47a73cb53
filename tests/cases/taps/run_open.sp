* garbled deck
.subckt top a
r1 a 0 1k
.end
