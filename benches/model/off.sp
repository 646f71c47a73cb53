KEDRI model fit, off current
* =============================================================================
* off.sp          supply current with en low at three temperatures
* =============================================================================
* The whole reference with en held low, outputs at vout. Each temperature
* gets its own transient, because a DC sweep of the off state strays into
* false operating points below 0 C once gmin is small enough for pA leakage.

vsupply  vsupply 0  dc {vdd}  pwl(0 0 10u {vdd})
vload    vload 0    dc {vout} pwl(0 0 10u {vout})
ven      en_src 0   dc 0
ren      en_src en  1k

btemp    tsense 0  v={temper}

* Leakage of a few pA per device must not drown in the default gmin, and
* the trapezoidal rule rings by tens of nA once the step grows.
.options abstol=1e-15 gmin=1e-15 method=gear

.control
set wr_vecnames
save tsense vsupply#branch vo1#branch vo2#branch vo3#branch vo4#branch
echo "temp idd iout" > off.dat
foreach temperature -40 27 85
  option temp=$temperature
  tran 100n 50u
  linearize
  let last = length(time) - 1
  let first = last - 50
  let at_temp = mean(v(tsense)[$&first,$&last])
  let at_idd = -mean(vsupply#branch[$&first,$&last])
  let at_iout = mean(vo1#branch[$&first,$&last] + vo2#branch[$&first,$&last] + vo3#branch[$&first,$&last] + vo4#branch[$&first,$&last])
  echo "$&at_temp $&at_idd $&at_iout" >> off.dat
end
.endc
.end
