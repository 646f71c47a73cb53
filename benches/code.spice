* =============================================================================
* code.spice          TC code bits from .param tcode
* =============================================================================
* tcode runs from -8 to +7. The offset-binary code is tcode + 8, and its top
* bit inverted is the two's complement sign bit tc3.

.param tcode   = 0
.param tcode_b = {tcode + 8}
.param tc_bit0 = {tcode_b - 2*floor(tcode_b/2)}
.param tc_bit1 = {floor(tcode_b/2) - 2*floor(tcode_b/4)}
.param tc_bit2 = {floor(tcode_b/4) - 2*floor(tcode_b/8)}
.param tc_bit3 = {1 - floor(tcode_b/8)}

vtc0     tc0_src 0  dc {tc_bit0*vdd} pwl(0 0 10u {tc_bit0*vdd})
vtc1     tc1_src 0  dc {tc_bit1*vdd} pwl(0 0 10u {tc_bit1*vdd})
vtc2     tc2_src 0  dc {tc_bit2*vdd} pwl(0 0 10u {tc_bit2*vdd})
vtc3     tc3_src 0  dc {tc_bit3*vdd} pwl(0 0 10u {tc_bit3*vdd})
rtc0     tc0_src tc0  1k
rtc1     tc1_src tc1  1k
rtc2     tc2_src tc2  1k
rtc3     tc3_src tc3  1k
