KEDRI output current noise of iout1
* =============================================================================
* noise.sp          output current noise density of iout1
* =============================================================================

.include cells/kedri.spice
.include benches/harness.spice
.include benches/en.spice
.include benches/code.spice

vsupply  vsupply 0  dc {vdd}  pwl(0 0 10u {vdd})
vload    vload 0    dc {vout} pwl(0 0 10u {vout})

* output current sense, 1 V/A
hsense   isense 0  vo1 1

btemp    tsense 0  v={temper}

* -----------------------------------------------------------------------------
* Poly thermal noise check
* -----------------------------------------------------------------------------
* One unit of each poly type, fed by a noiseless current source, must show
* sqrt(4kTR) at its top node. A silent resistor model would make the output
* noise read low without any other sign.
ihigh    0 rhigh    dc 10u
xrhigh   rhigh 0 0  sky130_fd_pr__res_high_po     w=1 l=100
igeneric 0 rgeneric dc 100u
xrgen    rgeneric 0 sky130_fd_pr__res_generic_po  w=1 l=20

* KLU aborts .noise, so the sparse solver is named.
.options sparse

.control
set wr_singlescale
set wr_vecnames

* -----------------------------------------------------------------------------
* Power-up reference
* -----------------------------------------------------------------------------
* The .noise operating point is checked against a power-up transient, because
* a DC solution of a self-biased circuit can land in another state.
save vo1#branch vo2#branch vo3#branch vo4#branch
tran 200n 40u
linearize
let last = length(time) - 1
let first = last - 50
let settle1 = mean(vo1#branch[$&first,$&last])
let settle2 = mean(vo2#branch[$&first,$&last])
let settle3 = mean(vo3#branch[$&first,$&last])
let settle4 = mean(vo4#branch[$&first,$&last])
echo "iout1 iout2 iout3 iout4" > settle.dat
echo "$&settle1 $&settle2 $&settle3 $&settle4" >> settle.dat

* -----------------------------------------------------------------------------
* Operating point
* -----------------------------------------------------------------------------
save vo1#branch vo2#branch vo3#branch vo4#branch tsense rhigh rgeneric
op
let point1 = vo1#branch
let point2 = vo2#branch
let point3 = vo3#branch
let point4 = vo4#branch
echo "iout1 iout2 iout3 iout4" > op.dat
echo "$&point1 $&point2 $&point3 $&point4" >> op.dat
let temp = v(tsense)
let high_ohm = v(rhigh) / 10u
let generic_ohm = v(rgeneric) / 100u
echo "temp high_ohm generic_ohm" > poly.dat
echo "$&temp $&high_ohm $&generic_ohm" >> poly.dat

* -----------------------------------------------------------------------------
* Output noise
* -----------------------------------------------------------------------------
* The harness gives vvref no AC value, which .noise needs of its input source.
* The save list is cleared, because .noise writes nothing under one.
alter @vvref[acmag] = 1
save all
noise v(isense) vvref dec 10 1 1meg
setplot previous
wrdata noise.dat onoise_spectrum

* -----------------------------------------------------------------------------
* Poly noise
* -----------------------------------------------------------------------------
alter @ihigh[acmag] = 1
noise v(rhigh) ihigh dec 10 100 10k
setplot previous
let high_noise = onoise_spectrum
wrdata poly_high.dat high_noise
alter @igeneric[acmag] = 1
noise v(rgeneric) igeneric dec 10 100 10k
setplot previous
let generic_noise = onoise_spectrum
wrdata poly_generic.dat generic_noise
.endc
.end
