* =============================================================================
* kedri_pass.spice           NMOS pass device of the regulation loop
* =============================================================================

.subckt kedri_pass drain gate source sub

* -----------------------------------------------------------------------------
* Pass device
* -----------------------------------------------------------------------------
* A total W/L of 40/1 holds 10 uA near weak inversion. Vdsat is about 0.05 V
* at ss, -40 C, and the device stays saturated with 0.18 V across it. source
* is node N, the sense node of the loop, and its strap should stay short.

xpass1  drain  gate  source  sub  sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58   $ 2.5 uA, wide for low Vdsat
xpass2  drain  gate  source  sub  sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58   $ 2.5 uA, wide for low Vdsat
xpass3  drain  gate  source  sub  sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58   $ 2.5 uA, wide for low Vdsat
xpass4  drain  gate  source  sub  sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58   $ 2.5 uA, wide for low Vdsat

.ends kedri_pass
