KEDRI behavioural model at tt, code 0
* =============================================================================
* example.sp          the model with its tt card, outputs at 0.9 V
* =============================================================================
* Run from the project's root after make model: ngspice -b model/example.sp.
* pre_osdi takes its path from the folder that ngspice runs in, so from any
* other folder give the absolute path of build/model/kedri.osdi.

.control
pre_osdi build/model/kedri.osdi
.endc

.include model/kedri_tt.model

nkedri   vdd 0 vref iout1 iout2 iout3 iout4 en tc0 tc1 tc2 tc3  kedri_tt
vdd      vdd 0    1.8
ven      en 0     1.8
vref     vref 0   0.45
vo1      iout1 0  0.9
vo2      iout2 0  0.9
vo3      iout3 0  0.9
vo4      iout4 0  0.9

* TC code 0: every bit low
vtc0     tc0 0    0
vtc1     tc1 0    0
vtc2     tc2 0    0
vtc3     tc3 0    0

.control
dc temp -40 85 25
print vo1#branch
.endc
.end
