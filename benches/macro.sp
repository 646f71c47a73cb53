KEDRI macro output currents after power-up
* =============================================================================
* macro.sp          output currents of the whole extracted macro
* =============================================================================
* The macro is extracted flat, so the taps follow the flat map.

.include cells/kedri.spice
.include benches/harness.spice
.include benches/en.spice
.include benches/code.spice
.include benches/taps_flat.spice
.include benches/operating.spice
.end
