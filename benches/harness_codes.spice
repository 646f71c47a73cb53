* =============================================================================
* harness_codes.spice          KEDRI at codes -8, 0 and +7 side by side
* =============================================================================
* Three copies with the loads of benches/harness.spice, one for each code,
* because alterparam does not work with the kit's models. The deck drives
* nodes vsupply, vload and en_src.

vvref    vref_src 0  {vref}

* code pins high rise with the supply
vtc_high tc_high 0   pwl(0 0 10u {vdd})

* -----------------------------------------------------------------------------
* Code -8
* -----------------------------------------------------------------------------
xlow     vdd_low 0 vref_low iout1_low iout2_low iout3_low iout4_low en_low
+        tc0_low tc1_low tc2_low tc3_low   kedri

vsup_low  vsupply supply_low   0
rsup_low  supply_low vdd_low   1       $ supply source resistance
rvref_low vref_src vref_low    10k     $ vref source impedance
vo1_low   iout1_low vload      0
vo2_low   iout2_low vload      0
vo3_low   iout3_low vload      0
vo4_low   iout4_low vload      0
ren_low   en_src en_low        1k      $ logic drive
rtc0_low  0 tc0_low            1k      $ logic drive, low
rtc1_low  0 tc1_low            1k      $ logic drive, low
rtc2_low  0 tc2_low            1k      $ logic drive, low
rtc3_low  tc_high tc3_low      1k      $ logic drive, high

* -----------------------------------------------------------------------------
* Code 0
* -----------------------------------------------------------------------------
xzero    vdd_zero 0 vref_zero iout1_zero iout2_zero iout3_zero iout4_zero en_zero
+        tc0_zero tc1_zero tc2_zero tc3_zero   kedri

vsup_zero  vsupply supply_zero  0
rsup_zero  supply_zero vdd_zero 1      $ supply source resistance
rvref_zero vref_src vref_zero   10k    $ vref source impedance
vo1_zero   iout1_zero vload     0
vo2_zero   iout2_zero vload     0
vo3_zero   iout3_zero vload     0
vo4_zero   iout4_zero vload     0
ren_zero   en_src en_zero       1k     $ logic drive
rtc0_zero  0 tc0_zero           1k     $ logic drive, low
rtc1_zero  0 tc1_zero           1k     $ logic drive, low
rtc2_zero  0 tc2_zero           1k     $ logic drive, low
rtc3_zero  0 tc3_zero           1k     $ logic drive, low

* -----------------------------------------------------------------------------
* Code +7
* -----------------------------------------------------------------------------
xhigh    vdd_high 0 vref_high iout1_high iout2_high iout3_high iout4_high en_high
+        tc0_high tc1_high tc2_high tc3_high   kedri

vsup_high  vsupply supply_high  0
rsup_high  supply_high vdd_high 1      $ supply source resistance
rvref_high vref_src vref_high   10k    $ vref source impedance
vo1_high   iout1_high vload     0
vo2_high   iout2_high vload     0
vo3_high   iout3_high vload     0
vo4_high   iout4_high vload     0
ren_high   en_src en_high       1k     $ logic drive
rtc0_high  tc_high tc0_high     1k     $ logic drive, high
rtc1_high  tc_high tc1_high     1k     $ logic drive, high
rtc2_high  tc_high tc2_high     1k     $ logic drive, high
rtc3_high  0 tc3_high           1k     $ logic drive, low
