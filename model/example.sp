KEDRI behavioural model at tt, enable and a code step
* =============================================================================
* example.sp          the model with its tt card, outputs at 0.9 V
* =============================================================================
* From the project's root, after make model:  ngspice -b model/example.sp
* ngspice looks for both files below from the folder that it runs in, so from
* any other folder give the absolute paths of build/model/kedri.osdi and
* model/kedri_tt.model.

.control
pre_osdi build/model/kedri.osdi
.endc

.include model/kedri_tt.model

nkedri   vdd 0 vref iout1 iout2 iout3 iout4 en tc0 tc1 tc2 tc3  kedri_tt
vdd      vdd 0    1.8
vref     vref 0   0.45
vo1      iout1 0  0.9
vo2      iout2 0  0.9
vo3      iout3 0  0.9
vo4      iout4 0  0.9

* -----------------------------------------------------------------------------
* Enable and code
* -----------------------------------------------------------------------------
* en low for 10 us, then high. The code is 0 (every bit low) until 30 us and
* +7 (tc0 to tc2 high, tc3 low) after it.
ven      en 0     pwl(0 0 10u 0 10.1u 1.8)
vtc0     tc0 0    pwl(0 0 30u 0 30.1u 1.8)
vtc1     tc1 0    pwl(0 0 30u 0 30.1u 1.8)
vtc2     tc2 0    pwl(0 0 30u 0 30.1u 1.8)
vtc3     tc3 0    0

.control
tran 0.1u 50u
echo
echo "outputs and supply current (A): en low at 5 us, code 0 at 25 us, code +7 at 45 us"
meas tran iout1_off   find vo1#branch  at=5u
meas tran iout2_off   find vo2#branch  at=5u
meas tran iout3_off   find vo3#branch  at=5u
meas tran iout4_off   find vo4#branch  at=5u
meas tran idd_off     find vdd#branch  at=5u
meas tran iout1_code0 find vo1#branch  at=25u
meas tran iout2_code0 find vo2#branch  at=25u
meas tran iout3_code0 find vo3#branch  at=25u
meas tran iout4_code0 find vo4#branch  at=25u
meas tran idd_code0   find vdd#branch  at=25u
meas tran iout1_code7 find vo1#branch  at=45u
meas tran iout2_code7 find vo2#branch  at=45u
meas tran iout3_code7 find vo3#branch  at=45u
meas tran iout4_code7 find vo4#branch  at=45u
meas tran idd_code7   find vdd#branch  at=45u

* output 1 over temperature, code 0 and then +7, en high
alter ven dc = 1.8
dc temp -40 85 25
print vo1#branch
alter vtc0 dc = 1.8
alter vtc1 dc = 1.8
alter vtc2 dc = 1.8
dc temp -40 85 25
print vo1#branch
.endc
.end
