* =============================================================================
* en.spice          enable input held high
* =============================================================================
* en rises with the supply, as a logic output on vdd would, through 1 kOhm
* into the pin. The power-down and enable benches drive en themselves.

ven      en_src 0   dc {vdd} pwl(0 0 10u {vdd})
ren      en_src en  1k
