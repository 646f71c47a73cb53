=============
Design review
=============

The architecture (KEDRI architecture, sections 1 to 5) was reviewed before
any circuit existed. Each finding below was shown by a concrete failing case.
The table gives its severity, the fix and the run that covers it. Figures in
sections 1 to 4 are from the ``signoff run signoff/kedri.toml`` that closed
each finding, with the TC code at 0, kedri_rcomp and kedri_mirror extracted
and the other blocks from their schematics, unless another run is named or
the entry says that every block was extracted. Figures in section 5 are from
the run with every block drawn and extracted. The crossing corners come from
``make crossings`` (crossings/results.md).

1. Findings on the architecture
===============================

The first review gave these seven findings.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 30 um2 mirror unit at 0.25 V overdrive gives sigma(I1 - I4)/I near
       2.2 % over 30 samples at tt.
     - serious
     - Each output main device is five repeated units of 6.5/8.5, 276 um2 in
       all. The 7.8 pF gate line is carried in the loop and start-up benches.
     - match bench, 30 samples at tt: sigma 0.40 %. loop bench at every
       corner: at least 75.5 deg.
   * - R2
     - At ff, 85 C the PMOS pair with its n-well on its source sits in triode
       against the NMOS load, and the error at node N shows only when hot.
     - serious
     - The pair's n-well goes to VDD.
     - Row ota_pair_margin (dc bench, every corner): at least 266 mV at ff.
       loop bench DC gain 86.7 dB at ff. make crossings at ff, 85 C,
       1.62 V: 213 mV.
   * - R3
     - At ff, 85 C, 1.62 V the input cascode of the wide-swing mirror leaves
       saturation, and no single PTAT cascode bias holds at both ss cold and
       ff hot.
     - moderate
     - Cascodes of 60/1 stay in weak inversion (overdrive below -0.04 V).
       vbc comes from a replica of one mirror branch (two main units in series
       and a diode-connected cascode unit) fed 0.725 I_bm.
     - Row mirror_margin (dc bench, every corner): at least 71.9 mV (ss).
       make crossings: at least 66.6 mV (ss with low resistors).
   * - R4
     - Sized for V(rtop) = n UT ln K, m I_bm comes out near 1.5 uA, I_ref is
       9.6 uA and the output TC near 100 ppm/C.
     - moderate
     - K = 16 and m are set from the simulated V(rtop). The composite's target
       TC comes from the simulated d ln V(rtop)/dT. V(rtop) is in fact 1.25
       times UT ln K (see doc/failures.rst).
     - dc bench at tt: V(rtop) 89.5 mV against UT ln K of 71.7 mV,
       iout_ua 10.00. tc bench at tt: 28.4 ppm/C.
   * - R5
     - The box TC is blind to sign. A real slope change of 80 ppm/C on
       40 ppm/C of curvature reads as 39 to 55 ppm/C and passes 60 ppm/C.
     - moderate
     - dtc_ppm is printed for each direction as the change of the
       least-squares slope and of the box TC, both magnitudes, and the worst of
       the four is judged.
     - tests/test_measure.py: parabola plus tilts of +40 and -40 ppm/C, sweeps
       given in both orders, garbled and missing tables.
   * - R6
     - With the zero at 27 C the curvature alone gives 47 ppm/C, because
       -40 to 85 C is lopsided about 27 C.
     - moderate
     - m is set about 5 % low (0.944 at code 0), which moves the zero from
       35 C to 22 C and I_ref at 27 C by 0.9 %.
     - tc bench: 28.4, 29.1 and 27.9 ppm/C at tt, ss and ff. rskew bench for
       the composite alone.
   * - R7
     - The architecture gave the composite as 3.6 times 45 kOhm of
       resistance.
     - minor
     - Corrected. The kit's units give 1.84 times, because the heads of
       res_high_po lower its TC to 490 ppm/C at 27 C.
     - make sizing. The drawn area is not known until the composite is drawn.

2. Second review
================

One further case was found by reading the architecture and the
specification.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A simple series pair changes the output TC by at most about 38 ppm/C
       under opposite 20 % skew, so tc_skew (60) and its stretch row (30)
       cannot tell a wrongly sized or wired composite from the required one.
     - moderate
     - Project row rcomp_skew_ratio on kedri_rcomp alone: under each skew
       direction its slope change must be at most one third of the series
       pair's. The series pair is planted as the fault rcomp_series.
     - rskew bench at tt: 2.93 and 2.77 ppm/C against 22.7 and 17.7 ppm/C,
       ratio 0.157. The fault reads 1.0 and fails the row.

3. Review of the drawing and model plans
========================================

Four cases were found in the plans to draw the composite and the mirror and
to build the model.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The dc bench read the mirror's margins through @m probes, which stop
       with "no such vector" once the mirror is extracted and renumbered,
       and that would void every dc run.
     - serious
     - The margins are read from shadow devices in the bench, driven by
       copies of the mirror's net voltages (mid_in, mid1 to mid4, in, vbc and
       the outputs), which survive extraction. At tt on the schematic they
       gave the same 117.8 to 890.1 mV as the probes. E3 extends this to
       every margin.
     - signoff run signoff/kedri.toml, dc bench at tt, ss and ff on the
       extracted mirror: mirror_margin at least 71.9 mV (ss). make
       crossings for the fs crossing.
   * - D2
     - A fault on a drawn block that patches only its schematic is not
       simulated, because the extraction is.
     - serious
     - rcomp_series patches cells/kedri_rcomp.spice and
       layout/kedri_rcomp.tcl together and is built by make layout. The
       layout fault rcomp_dummy_strap patches the layout script alone.
     - signoff run signoff/kedri.toml, faults group: rcomp_series fails
       rcomp_skew_ratio on the extracted composite. signoff run
       signoff/kedri_rcomp.toml: rcomp_dummy_strap fails LVS.
   * - D3
     - A model bench that fits R(T), V(rtop), the mirror and the offset,
       but not the correction ratio m, leaves every model figure unchanged
       when the sink is doubled.
     - moderate
     - The model bench also simulates the bias block with the m DAC and fits
       m = I(itc)/I_bm over temperature, now for the base and each bit
       (0.944 at code 0, tt, 27 C).
     - signoff run signoff/kedri.toml, faults group: itc_doubled_model fails
       the project row model_tc, with the model's box TC at 387 to 406 ppm/C
       against 28 to 29 ppm/C without the patch.
   * - D4
     - make crossings listed its corners in the Makefile and called every
       figure schematic.
     - minor
     - The corner list is read from crossings/kedri_crossings.toml, the
       layouts are built first, and the header names the netlists that
       signoff sim reports.
     - make crossings, crossings/results.md.

4. Review of the modes, controller and macro plans
==================================================

Four cases were found in the plans for power-down, the programmable TC, the
controller and the whole core drawn (KEDRI architecture, section 8), and a
fifth, E5, in the enable bench's record. The TC
code, the power-down, the start-up repair and the controller are built, so
every finding is covered. The controller drives en and the code through
standard cells in the mixed-signal run, which was E2's last check.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - An 8-bit settle_cycles counts 5.1 us at 50 MHz, so ready rises
       before the outputs settle on any clock above 12.75 MHz.
     - serious
     - settle_cycles is 12 bits.
     - logic bench: cases count_20us_50mhz (settle_cycles 1000) and
       largest_count (4095) against the bench's cycle model, no failure
       (row logic_bench). mixed bench at tt, ss and ff, the RTL through
       d_cosim driving the reference at 1 MHz with settle_cycles 20: ready
       rises 20.0 us after each change, with every output within 9.2e-6 %
       of its final value with every block extracted (row mixed_ready, 1 %).
       ready_early fault: ready one cycle early fails logic_bench.
   * - E2
     - With en low and vbc parked at vdd every cascode is off and the loop
       winds up, so the outputs overshoot by several times when en rises.
       The supply-ramp start-up already peaks at 1.58 times its final value
       at ss.
     - serious
     - In power-down the cascode replica is cut at its top and vbc pulled to
       vss, and the loop gets an anti-windup measure.
     - startup bench at tt, ss and ff, codes -8, 0 and +7 in one deck: peak
       1.000 to 1.0009 times the final output (row startup_peak, 1.2).
       enable bench, en rising 20 us after the supply, same corners and
       codes: peak 1.0001 at most, every output within 2.1e-8 % of its
       final value 20 us after en (rows enable_peak and enable_settle). pd bench: 0.69,
       0.092 and 26.8 nA off current at tt, ss and ff (rows pd_idd_typ and
       pd_idd_all). make crossings: both peaks at most 1.0006 at the five
       crossing corners. The vbc parked at vdd of the failing case is not
       built. vbc is held at vss with the replica cut, and the cause of the
       old overshoot is doc/failures.rst, entry 20. mixed bench at tt, ss
       and ff: en driven by the controller through sky130_fd_sc_hd__buf_2
       cells at vdd (row mixed_ready).
   * - E3
     - The restructuring voids checks: dc.sp tapped xmirror.mid_q, which
       left with outq, @ probes of blocks to be drawn stop with "no such
       vector", and itc_doubled patched the sink that the m DAC replaces.
     - serious
     - Every margin is read on a shadow device driven through the one tap
       map benches/taps.spice, and the dc bench's post fails on any tapped
       net missing from the simulated netlist. itc_doubled patches
       kedri_mdac.
     - dc bench at tt, ss and ff with the DACs in: every margin row met.
       tests/test_taps.py: a missing net, a missing instance and a deck
       without taps fail. dc bench at tt, ss and ff after each block was
       drawn, every margin read through the tap map on the extracted
       blocks. Faults group: itc_doubled, now the count slip of G4, fails
       iout_typ at 11.64 uA and itc_doubled_model fails model_tc at 387 to
       395 ppm/C.
   * - E4
     - The steps shrink toward code +7, and with m_lsb = 0.083 the slope at
       +7 is +249 ppm/C at ff against +240, so m 2 % low fails.
     - moderate
     - m_lsb = 0.087 with code 0 at m = 0.944, q_lsb = 0.01747 and
       q_min = 0.0599, every bit sized from runs of its DAC block at tt, ss
       and ff.
     - tcode bench at tt, ss and ff after the m DAC's repair (section 5):
       slope -410 to -413 ppm/C at code -8 and +280 to +307 ppm/C at +7,
       steps 37.1 to 59.5 ppm/C, output at 27 C within 0.35 % over the 16
       codes (signoff run, every block extracted). The lsb is now 0.0975
       with code 0 at m = 0.982, because the repaired units lost the tc1
       that lifted the old +7 slope.
   * - E5
     - A 50 ns record under-reads the 10 to 25 ns pulse into the outputs
       after en rises.
     - moderate
     - 10 ns step there, simulator's points recorded.
     - enable bench, make crossings: peak 1.17 at ff_reshigh (row
       enable_peak).

5. Review of the m DAC repair and the drawing plan
==================================================

Four cases were found in the plan to repair the m DAC's units and to draw
every remaining block (KEDRI architecture, sections 8.2.1 and 8.4). The
repair is built and every block is drawn, so every finding is covered. The
runs named below are `signoff run signoff/kedri.toml` with every block
extracted unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 9 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Whole unit counts fed by a 1 : 1 copy cannot give m0 = 0.944 and
       m_lsb = 0.087 together, and the nearest counts take the +7 slope
       inside the 15 ppm/C margin.
     - serious
     - The DAC's diode and its units share one stack (three nfet_01v8 of
       l = 2.15 um in series), and widths in that stack set the base and
       the lsb. The end slopes keep 15 ppm/C of margin.
     - tcode bench at tt, ss and ff: +280.2 ppm/C at worst at +7 (ss) and
       -410.0 at -8. make crossings, tcode bench at the five crossing
       corners: +258.6 ppm/C at worst at +7 (sf cold, resistors high) and
       -402.5 at -8, so both ends keep at least 18.6 ppm/C of margin
       (crossings/results.md).
   * - G2
     - A single l = 2 unit of 0.087 I_bm is 3.5 um wide, in the 3 to 5 um
       bin that failure 15 showed to be off by -8 and +6 % over process.
     - serious
     - Not used. Every unit and the diode are stacks of 7.88 to 11.33 um,
       in the bin above 7 um.
     - mdac bench at tt, ss and ff: m_lsb 0.0975, 0.0974 and 0.0976 at
       27 C, within 0.2 % of tt. signoff run signoff/kedri_mdac.toml: lsb 0.0964 to
       0.0969 against the ideal diode current (row mdac_lsb).
   * - G3
     - Opposite 20 % skew moves I_bm by +16.4 and -11.0 %, and a check at
       5 % or at one temperature misses most of the m error.
     - serious
     - The mdac bench scales the beta-multiplier's composite by 0.859 and
       1.123 over -40 to 85 C and prints the change of the output TC
       carried by m and its slope, at codes -8, 0 and +7.
     - row mdac_skew (2 ppm/C): 0.92, 0.96 and 0.92 ppm/C at tt, ss and ff,
       against 11.8 ppm/C at tt on the first DAC (doc/failures.rst, entry
       25). skew bench at tt: 4.0 ppm/C, series pair 24.4 ppm/C.
       tests/test_measure.py and tests/test_post.py hold the figure's
       known-answer cases.
   * - G4
     - Once diode and units share one structure, a doubled unit width
       doubles the diode too, so itc_doubled no longer moves m.
     - serious
     - itc_doubled becomes a count slip, the diode drawn with six stacks in
       place of twelve, patched in the schematic and the layout script.
     - faults group: itc_doubled fails iout_typ at 11.64 uA (tt),
       itc_doubled_model fails model_tc at 387 to 395 ppm/C, and in
       signoff/kedri_mdac.toml the same patch fails mdac_lsb.
