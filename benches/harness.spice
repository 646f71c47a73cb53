* =============================================================================
* harness.spice          KEDRI under test with its bench loads
* =============================================================================
* The deck drives nodes vsupply and vload. vref comes through its 10 kOhm
* source impedance. Every output is held at vload through its own current
* sense source. The TC pins are driven by benches/code.spice or by the deck,
* and en by benches/en.spice or by the deck.

xdut     vdd 0 vref iout1 iout2 iout3 iout4 en tc0 tc1 tc2 tc3   kedri

rsupply  vsupply vdd       1
rvref    vref_src vref     10k
vvref    vref_src 0        {vref}

vo1      iout1 vload       0
vo2      iout2 vload       0
vo3      iout3 vload       0
vo4      iout4 vload       0
