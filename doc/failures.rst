===============
Design failures
===============

Each entry gives what failed in simulation, its cause and the fix. Figures
are from the schematic at tt unless a corner is named.

1. V(rtop) of the beta-multiplier
=================================

With both NMOS bulks on VSS, V(rtop) was expected to be UT ln K. The kit's
model gave 1.25 to 1.39 times UT ln K (67 to 74 mV for K = 8 over the widths
tried), because the subthreshold slope factor of nfet_01v8 is larger than its
body-effect factor. K = 16 and the correction ratio m = 1 were therefore set
from the simulated V(rtop) of 89.4 mV, and the composite's target TC from its
simulated d ln V(rtop)/dT.

2. Supply sensitivity of the beta-multiplier
============================================

The first core moved V(rtop) by 2.9 % from 1.62 to 1.98 V against a budget of
0.6 %. DIBL in the K-times device mn2, whose drain follows the supply in weak
inversion, was the cause. Lengthening the PMOS mirror changed nothing. An NMOS
cascode on mn2, biased from a diode-connected long NMOS, brought it to 0.22 %.

3. Start-up device left on
==========================

The start-up node stayed at 1.26 V with the core running, so the injection
device kept pushing current into the core and V(rtop) read 12 % high and
supply dependent. One pull-up of W/L = 0.42/20 was stronger than a detector
of one mn1 unit. Three pull-ups in series and a detector of four units now
hold the node below 10 mV at every corner.

4. alterparam with the kit's models
===================================

An AC run after ``alterparam`` and ``reset`` stopped with an undefined
``swx_nrds`` in the kit's FET subcircuits. The loop bench runs two copies of
the circuit side by side instead, one for each Middlebrook injection.

5. OTA offset
=============

The first OTA (pair 2 x 10/8 per side, load 2/8) gave 1.30 mV of random offset
sigma over 30 samples, and the NMOS load contributed as much as the pair. The
pair went to 2 x 12/10 and the load units to 3/12, with the second-stage
driver kept at the load's current density. Sigma is 1.09 mV and the systematic
offset 0.1 mV.

6. Composite sized by the paper's equations alone
=================================================

Sized by equations 8 and 9 of the composite-resistor paper, the composite still
moved by -4.9 and -0.6 ppm/C under opposite 20 % skew. The head of
res_high_po has no TC and does not follow the body sheet, so the unit's own TC
falls with its sheet. The sizing command now moves beta from 0.730 to 0.574
until the slope with the heads included is zero. The composite moves by 2.9 and
2.8 ppm/C.

7. Zero TC at 35 C
==================

With m = 1 the output TC read 43 ppm/C at tt, with a slope of +23 ppm/C and
its zero at 35 C. The correction's weight was set from the bias block alone,
and the mirror's q leg and the composite's own curvature moved the zero. m was
lowered to 0.95 (itc units of w = 9.5 against 10). The zero moved to 22 C and
the TC fell to 29.9 ppm/C, at the cost of 0.9 % of output current.

8. Cascode bias of the output mirror
====================================

A single strong-inversion replica fed by the PTAT bias current doubled its
overdrive from ss cold to ff hot, while the window in which every mirror device
stays 50 mV above Vdsat allows about 1.6 times. A first self-cascode replica
with 20/1 cascode units set VDD - vbc to 0.92 V at ss, -40 C, 0.1 V short.
The replica is now two main units in series over a diode-connected 60/1
cascode unit, fed 0.875 I_bm. The smallest margin over the corners and the
crossings is 79 mV.

9. Input cascode of the mirror at fs hot
========================================

At fs, 85 C and 1.62 V with res and cap low, the input cascode (casc_in)
had only 34 mV above Vdsat against the 50 mV of mirror_margin, while the main
devices there kept 180 mV. The replica that sets vbc was fed 0.875 I_bm, and
the Vsd it gave the main devices grew with temperature, because their
overdrive grows while the window between the main device's Vsg and the two
saturation voltages shrinks as |Vth| falls. A smaller replica current lowers
the main devices' Vsd most where their overdrive is largest, which is hot.
The sink went to 0.725 I_bm (xmvbcs w=7.25). The smallest margin over tt, ss,
ff and the five crossings is now 68 mV (main devices at ss, res low) and
73 mV (input cascode at fs hot).

10. Output current 1 % low at typical
=====================================

The output read 9.90 uA at tt, and the dc bench over 30 mismatch samples
spread it with a sigma of 0.72 %, so one sample of 120 outputs fell below
9.7 uA. The correction ratio m is set 5 % low to put the zero TC near 22 C,
which costs 0.9 % of current. Raising m would move the zero again, so both
composites were shortened instead. The correction's weight m V(rtop) / vref
does not depend on R, so the zero stays where it was. The units went from
l = 28.25 and 28.49 um to 27.92 and 28.2 um (44.56 kOhm), and the output
reads 10.00 uA at tt.

11. Mirror bench stuck off in mismatch samples
==============================================

The mirror's own bench first drew its 10 uA input sink and the 1.45 uA vbc
sink at full value from a dead supply. The initial operating point then put
the input near -400 kV, and in 12 of 30 mismatch samples the mirror never
recovered, so its outputs read 94 % low while the nominal run was right.
Both sinks now ramp with the supply, as the bias block's currents do, and
every sample settles.

12. Mirror layout DRC
=====================

The first drawing of kedri_mirror failed DRC in four ways. The cascode rows
abutted the main array ring to ring, but their units have another pitch, so
the two rings' contacts overlapped out of step (licon.2). The ring metal of
the outer dummy columns stopped 0.05 um short of the next row's (met1.2). The
metal2 tracks ended at the last via (m2.5), and the via1 contacts sat on
stripes narrower than the contact (via.5a). The cascode rows now stand
0.45 um clear of the main ring, close enough that the n-wells still merge,
one metal1 bar joins each outer dummy column, the tracks run 0.4 um past the
array, and every via1 has a metal1 pad 0.03 um longer than the contact.

13. Mirror fit of the model bench in the wrong state
====================================================

The model bench's mirror deck first sank the input with a plain 10 uA
source. Its DC operating point then found the bias block off, with vbc near
the supply and the input far below ground, and the temperature sweep read
0.58 uA per output while the power-up transient gave 10.0 uA. The bench's
start-up check stopped the run. The sink is now a behavioural source that
fades out below 0.2 V at the input, so the off state is no longer a
solution, and every DC sweep agrees with its power-up transient.

14. Output 3 off the mirror's centre
====================================

The first placement map of kedri_mirror put Q at the array's centre and the
one spare slot in the top row. A single spare can only balance the array from
the centre, so output 3 took four units in the middle row and one below, and
its centroid sat 1.63 um below the centre. Q and the spare now stand one
column either side of the centre. The input and all four outputs sum exactly
to the centre, and Q, which moves every output alike, sits 9.93 um off.

15. m DAC units in another model bin
====================================

The first m DAC unit for m_lsb = 0.087 was a single nfet_01v8 of 3.5/2. That
width falls in the kit's 3 to 5 um model bin, while the beta-multiplier's
diode xmn1 (w = 10) sits in the bin above 7 um. Against the diode, the unit
lost 8 % at ss, gained 6 % at ff and gave m a tc1 of 6.4e-4 /C against
1.7e-4 /C for the old fixed sink. Each unit is now three devices of
10.18/2.15 in series, all in the diode's bin. The length of 2.15 um matches
the stack's tc1 to a single l = 2 device (1.65e-4 /C), and the width sets
the weight. m_base and m_lsb are within 0.03 % of their targets at tt and
move by -1.6 % at ss and +0.4 % at ff (mdac bench).

16. q DAC bench in a false operating point
==========================================

At ss, -40 C the q DAC bench's DC operating point settled with the mirror's
gate line near -4e5 V and reported no error. The bench now sets a nodeset
of vdd - 0.8 V on the gate line, and compares its operating point with the
power-up transient. At the default reltol of 1e-3 the solver's noise was as
large as the step between two codes, so the bench runs at reltol = 1e-5.

17. Gate line kicked by the q DAC's switches
============================================

With a bit's current stopped while the bit was clear, a code change moved
the mirror's gate line by 3.4 to 6.8 mV at tt, ss and ff, because the
returning units first had to charge their own mid and cascode nodes from it.
Each bit is now steered between node N and vss by an NMOS and an lvt PMOS on
the same control line, so its units always carry their current. A code
change moves the gate line by 0.1 mV at most (qdac bench).

18. Model bench too long for a sign-off run
===========================================

The first model bench with the two DACs took 6 min at tt. Its mirror deck
carried five copies of the q DAC through a 199-point load sweep, and the
new supply-headroom sweep and the transistor runs at three codes ran one
after the other. The q DAC now has its own block deck with a 5 C
temperature step, the headroom sweep takes 20 mV steps, the end codes are
compared on a 5 C grid, and the transistor runs and the headroom sweep run
beside the block fits. The bench takes about 2 min at tt.

19. Skew change tripled with the m DAC
======================================

With both DACs in, the output TC change under opposite 20 % sheet skew rose
from 3.3 to 9.3 ppm/C at tt, and the series pair's from 23.4 to 30.8 ppm/C.
The row (60 ppm/C, stretch 30) is still met. The skew bench was run twice on
a scratch copy. With the q DAC replaced by the old single mirror unit the
change was 8.4 ppm/C, and with the m DAC replaced by the old fixed sink of
four 9.5/2 devices it was 4.2 ppm/C, so the m DAC takes most of it. Skew moves R and
with it I_bm by a few percent. The m DAC's units are stacks of three devices
of l = 2.15, not copies of the diode's l = 2 unit, so their ratio to the
diode need not hold as I_bm moves, and the change of m with I_bm was not
run apart. A fix would give the units the diode's own geometry, for example
by building the diode from the same stacks. It is not made yet, because the
skew row holds with margin and the DAC is still to be drawn.

20. Start-up overshoot from a late cascode bias
===============================================

From a 10 us supply ramp at ss the outputs peaked at 1.61 times their final
value near 13 us. A start-up transient with the internal nodes saved showed
the cause. While the core was still off, the cascode replica carried no
current, so vbc rose with the supply to 1.55 V. The core started near 8 us,
and the OTA, biased from 11 us, drove the pass gate up while every cascode
was still cut off. The mirror's input branch could not conduct, node N stayed
below 0.25 V, and the OTA wound up and pulled the gate line down to 0.40 V
against its final 0.68 V. vbc only came down at the rate that xmvbcs
(1.45 uA) discharges about 14 pF of cascode gates, and near 12.5 us, with
vbc still 0.4 V high, the cascodes turned on into main devices that were
fully on.

The fix holds the loop in a known state until the core runs. The start-up
detector's node, now the port hold, stays high from power-up until the core
carries about a fifth of its current, and while en is low. While it is high
the cascode replica is cut at its top, vbc is held at vss, so every cascode
is fully on, and the pass gate is held at vss. On release the replica pulls
vbc up to its value within about 1 us, and the loop starts from vss with a
working input branch. The peak fell to 1.003, 1.000 and 1.001 times the
final value at ss, tt and ff at code 0, and to 1.000 at codes -8 and +7 at
ss (startup bench, schematic, extracted mirror and composites). The outputs
are within 1 % by 13.2, 10.7 and 9.0 us. The hold on vbc is the part that
matters. With the replica switch and the vbc pull-down tied off and the pass
gate hold kept (the planted fault vbc_released), the peak is back at 1.62
from the supply ramp and 1.59 after en at ss.

21. Output drift in an enable transient at the default reltol
=============================================================

The first enable transient at ff (en low for 30 us, then high) showed the
outputs 2.5 % low 5 us after en rose and still creeping up 0.5 % in the next
25 us, while every internal node stood still to four digits. Two runs of the
same deck with different saved vectors ended 1 % apart. At reltol = 1e-5 the
outputs settle within 2.1 us and hold, with a peak of 1.002 times the final
value. The drift was the integration error of the output sense currents at
the default reltol of 1e-3, not the circuit, so the enable and power-down
benches set their own reltol.

22. Output ripple above the loop's bandwidth
============================================

The psrr bench gave 0.46, 0.61, 4.32 and 96.4 %/V of output ripple per volt
of supply ripple at 1 kHz, 100 kHz, 1 MHz and 10 MHz at tt (0.85, 1.14,
4.83 and 117.9 at ss). AC probes of the internal nodes showed that the
mirror's gate line follows vdd to within 2 % at 1 MHz and 3.5 % at 10 MHz,
so it was not the path. The output current was split into its paths by
feeding one block at a time from a copy of vdd with the ripple filtered
off, and by holding the gate line and vbc to vdd with ideal 100 pF.

At 10 MHz about 120 fF per output inside the drawn mirror carries the
ripple straight into a held output: the cascodes' drain junctions to their
n-well, their gate overlap to vbc, and extracted wiring to vbc, the mid
nodes and vdd. With both lines held to vdd, 76 %/V remained at tt. At
1 MHz, above the loop's unity-gain frequency of 673 kHz, three paths of
similar size partly cancel: the OTA's own feed-through onto the pass gate
(about 11 %/V), the mirror's capacitance (about 7 %/V), and the m DAC's
sign inverter, which at code 0 holds the eight bit-3 switch gates at vdd
so that their gate capacitance couples vdd into node N (about 2.6 %/V).

Two changes were tried, each at tt, ss and ff.

1. Capacitors of 4 pF from the gate line and 2 pF from vbc to vdd lowered
   10 MHz by 7 to 8 % and left 1 MHz where it was (worse at ff), because
   they remove a path that partly cancels the direct one. 10 pF on the gate
   line made 1 MHz worse still (5.0 %/V at tt). Not kept.
2. kedri_bypass feeds the sign inverter through 500 kOhm of res_high_po and
   a 2.1 pF MIM capacitor, a corner near 150 kHz. The inverter draws no
   static current, so the filter drops no voltage. 1 MHz fell by a factor
   of 2.1 to 2.7, to 1.96, 1.80 and 1.51 %/V at tt, ss and ff, and 10 MHz
   by about 4 %, to 92.7, 113.6 and 74.3 %/V. The phase margin and the
   code step settling did not change. Kept.

The 10 MHz figure can only move with the mirror itself, for example with
narrower cascode drains or the cascodes in an n-well of their own fed from
a filtered supply, which needs the mirror drawn again. The OTA's path at
1 MHz would need a change inside kedri_ota.

23. Off-current fit lost to an aborted transient
================================================

The first off-current fit of the model bench ran its three transients at
reltol = 1e-4 with gmin and abstol at 1e-16. At tt and -40 C the transient
stopped at 24.9 us with a time step too small, ngspice carried on, and the
fit read the mean of the partial record. Only the temperature check caught
it. A block run now fails on any aborted analysis in its log, and the off
deck runs at the default reltol with gmin and abstol at 1e-15 and the gear
rule, as the pd bench does. The three temperatures then take 16 s at tt,
ss and ff together.

24. Flow GDS with licon.8a errors in two delay buffers
======================================================

The first run of the controller's flow closed timing and routed with no
violation, but Magic's DRC of the final GDS found 50 licon.8a errors, all
inside sky130_fd_sc_hd__clkdlybuf4s15_1 and clkdlybuf4s18_1, which hold
repair had placed. The platform's own GDS of those two cells differs from
the PDK's copy, which is clean. Both cells are now in DONT_USE_CELLS, so
repair uses other buffers. Magic then found no error in the GDS, and the
fast corner's hold slack fell from 0.127 to 0.090 ns, still positive. The
sign-off of the controller judges routing DRC and antennas from the flow's
own reports. Magic's DRC of the flow's GDS was run once outside the
sign-off and is not part of CI.

25. m DAC units mirrored from the core's diode
==============================================

Entry 19 left the skew change of the output TC at 9.3 ppm/C with the DACs
in, against 3.3 before them. The mdac bench now scales the beta-multiplier's
composite by 0.859 and 1.123, the reach of opposite 20 % sheet skew, and
prints how much the change of m and of its slope moves the output TC. On the
first DAC this gave 2.4, 8.0 and 11.8 ppm/C at codes -8, 0 and +7 (tt,
schematic), because its units of three 10.18/2.15 devices in series were
mirrored from the core's diode of 10/2, so m moved with I_bm, and m carried
a tc1 of 1.65e-4 /C that a copy of the diode would not.

The DAC now mirrors its units from a diode of its own, twelve stacks of the
units' structure fed with I_bm by xp4, a fourth copy of the core's PMOS
mirror, and widths in that one structure set the base and the bits. The
figure fell to 0.92 ppm/C and the skew change to 4.0 ppm/C (series pair
24.4) at tt, and m's tc1 to 6e-5 /C (signoff run, every block extracted).
With that tc1 gone, code 0's slope fell by 13 ppm/C and the slope at code +7
to +258 ppm/C at tt, +246 at ss and +245 at sf_cold_high, inside the
15 ppm/C margin to the +240 row (schematic DACs, before resizing). The
base was raised until code 0's slope at tt was back at +4 ppm/C (m = 0.982
against 0.944), and the bit width until the +7 slope kept 15 ppm/C of margin
at every corner and crossing (m_lsb = 0.0975 against 0.087). The q DAC's
bits and base were scaled with m_lsb and m_base, so the 27 C output stays
within 0.03 % over the 16 codes at tt and at 10.00 uA at code 0 (tcode
bench of the same run). The diode's copy adds 2 uA of supply current, and
power-down cuts it with the rest of the PMOS mirror.

The base was set at tt only. The old units' tc1 was not the same at every
corner, so code 0's slope now spreads further over the corners: +3.7, -3.0
and +12.0 ppm/C at tt, ss and ff against +4.8, +5.8 and +3.7 before, and
the box TC is 27.2, 27.0 and 32.0 ppm/C against 28.4, 29.0 and 27.9. The
row's limit is 200 ppm/C.

26. Device centres off the grid after a width trim
==================================================

The q DAC's layout passed DRC at its first widths and failed via.5a at 32
places after the bits were trimmed to 1.165 um and the base to 3.245 um. The
generator centres a device on its own origin, so a width whose half is not
a multiple of 0.005 um puts the gate pad half a grid step away from the
track that the script draws to it. Every width of the two DACs is now a
multiple of 0.01 um (bits 1.17 um, base 3.24 um, m DAC units 11.33 and
7.88 um), and the q DAC's script takes the stripe and pad heights from the
widths instead of from a table.

27. Time step lost when en rises on the extracted bias block
============================================================

With the bias block extracted, the enable and mixed benches stopped with
"Timestep too small" a few nanoseconds after en rose, at every corner. The
schematic without estimated wire loads stopped the same way, and with them
it ran. The nodes su1 and su2 between the start-up's three series pull-ups
float while en is low, and the extraction gives them 0.16 fF of wiring on
top of their small junctions. When en_n falls, the long gates above them
move these nodes faster than the solver can follow. Both benches now add
1 fF from every node to ground (cshunt). A 1 fF capacitor on su1 and su2
alone also let the bench run, which locates the cause.

28. Extracted blocks against their schematics
=============================================

The reference was run at tt, ss and ff with all eight blocks extracted
(signoff run) and with the six blocks drawn in this round simulated from
their schematics, which no longer carry estimated wire loads. The output
currents, every margin and the line regulation agree within 0.04 %, and
every TC, skew and code-slope figure within 0.03 ppm/C. These figures moved
by more than 0.1 %:

- The phase margin fell by 1.2 deg at each corner (78.5, 80.1 and 75.6 deg
  to 77.4, 78.9 and 74.5 deg). The OTA's wiring adds about 90 fF from comp
  to out beside the Miller MIM, and the q DAC's gate line in carries 270 fF
  of wiring against 20 fF estimated.
- The worst output error 20 us after the code steps rose from 0.0011,
  0.010 and 0.013 % to 0.076, 0.044 and 0.046 %, still far under its 1 %
  row. The code lines' wiring couples each step into the q DAC's gate line
  and node N.
- The start-up peak at ff rose from 1.0008 to 1.0024 of the final output.
- The off current with en low rose from 0.70 to 0.83 nA at tt and from
  0.095 to 0.32 nA at ss, and fell from 27.7 to 27.3 nA at ff. Its cause
  was not isolated.

Every row is still met, so nothing was changed.

29. Macro area above its budget
===============================

The macro's outline is 364.42 x 171.27 um, 62415 um2, against a budget of
about 60000 um2. The eight leaves alone take 58019 um2, 97 % of the budget,
and the best packing of their outlines found by a search, with 2 um
between them and the pass device in the mirror's free corner, took
62385 um2 before wiring. The leaves' own outlines hold the slack. The bias
block's holds about 4300 um2 with no shape, 2400 um2 of it in a 13 um
strip beside its main array. The fix is a denser bias block and a
floorplan built around it. It was not done, and the datasheet gives the
area as 4.0 % above the budget.

30. Enable glitch on the whole macro
====================================

The enable bench was run on the whole extracted macro and on the leaves
joined by ideal nets (make macro-figures). The current pushed into an
output in the first microsecond after en rises moved from 5.0, 0.40 and
4.2 uA to 2.6, 0.50 and 4.6 uA at tt, ss and ff, and its charge from 0.43,
0.06 and 0.78 pC to 0.27, 0.07 and 0.98 pC, so the worst output and code
changed too. Every other figure of the tc, line, startup, enable and skew
benches moved by less than 1 ppm/C or 0.1 %. The glitch is the outputs'
cascodes charging their nodes as en turns the reference on, and the macro
adds the capacitance of the en and code tracks and of the output tracks
and pins. The cause was not isolated further. The glitch has no row and
stays under 1 pC, so nothing was changed, and the datasheet gives the
macro's figures beside the leaves'.

The first comparison judged the charge, printed in pC, against a bound of
0.1 percentage points, so its move at ss, 0.060 to 0.067 pC, was not
marked. The comparison now holds a charge to 0.1 % of its value, as it
does a current, and marks 6 of the 45 figures (macro/results.md).

31. Enable pulse under-sampled by the bench's record
====================================================

The enable bench wrote its record through linearize on the 50 ns grid of
its tran step, and the simulator's own step could reach 50 ns as well. The
pulse that enters every output when en rises is 10 to 25 ns wide at half
height at tt and ff, so the record caught only part of it. The old record
gave 5.0, 0.40 and 4.2 uA at tt, ss and ff, against 5.3, 0.63 and 9.8 uA
resolved, and at the crossing corner ff, 85 C, 1.98 V, resistors high, it
gave a peak of 1.0000 times the final output, against 1.17 resolved, within
row enable_peak (1.2). The large move of the pulse from the leaves to the
macro in entry 30 came from the same sampling. Resolved, the macro's pulse
is 5.9, 0.54 and 9.7 uA and its charge 0.30, 0.069 and 1.0 pC.

Fix: a source with a corner every 10 ns over the first microsecond after en
rises holds the step to 10 ns there, where the simulator then steps by
about 1 ns through the pulse, and the record holds the simulator's points.
Corners every 2 ns moved the peak by under 0.5 % at tt and ff. The post
fails on a record that steps by more than 10 ns in that microsecond. The
start-up bench, run with a 10 ns step and the simulator's points at ff and
at the crossing corner above, gave the same peaks as its 50 ns record,
1.0024 and 1.0031.

signoff sim of the enable bench at tt, extraction included, took 2.0
minutes, against 1.6 before and 4.8 with the step held to 10 ns over the
whole run. On one machine a clean-clone .ci/run took 18 min 51 s, against
16 min 49 s before the fix, most of the difference in the planted fault
vbc_released, which runs the enable bench at tt, ss and ff.

32. Supply ripple on the whole macro
====================================

The psrr bench was run on the whole extracted macro (make macro-figures).
The worst output's ripple at 1 MHz is 2.08, 3.75 and 2.10 %/V at tt, ss and
ff, against 0.87, 2.06 and 1.36 %/V on the leaves joined by ideal nets, and
up to 15 % higher at 100 kHz and 6 % at 10 MHz. At 1 kHz the two agree. The
leaves are the same in both runs, so the extra coupling comes from the
top-level wiring's capacitance. The ripple has no row, so nothing was
changed, and the datasheet gives both.
