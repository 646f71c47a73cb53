# KEDRI bias-current reference datasheet

## 1 Description

KEDRI is a bias-current reference for SKY130 that sources four matched 10 uA outputs from a 1.62 to 1.98 V supply over -40 to 85 C. It needs no trim. Its temperature coefficient holds when the sheet resistances of res_high_po and res_generic_po drift apart, which a reference on a simple series pair of the two does not do.

A two-stage Miller OTA and an NMOS pass device force the external 0.45 V reference across a 44.6 kOhm composite resistor (R_A || R_B + alpha R_B, with R_A of res_generic_po and R_B of res_high_po). The composite is sized so that the first derivative of its TC against the ratio of the two sheets is zero. Both poly types have a positive TC in this PDK, so the composite's +553 ppm/C is cancelled by a PTAT current. A weak-inversion beta-multiplier, built on a second copy of the same composite, sinks m I_bm from the composite's top node, and a cascoded PMOS mirror returns q = 1/5 of the reference branch to that node. The reference branch then carries

    I_ref = (V_N / R + m V(rtop) / R) / (1 + q)

with V_N held at vref by the loop. The weight of the correction depends on neither sheet resistance, so the skew-flat TC of the composite carries through to the outputs. The same wide-swing cascoded mirror copies I_ref 1:1 into the four outputs.

The blocks are listed in the table below.

| Block | Function | Views |
| --- | --- | --- |
| kedri_rcomp | composite resistor, reference copy and beta-multiplier copy | schematic, Magic layout |
| kedri_mirror | cascoded PMOS output mirror, four outputs and outq | schematic, Magic layout |
| kedri_ota | two-stage Miller OTA with PMOS input pair | schematic |
| kedri_pass | NMOS pass device | schematic |
| kedri_bias | beta-multiplier with start-up, correction sink and cascode bias | schematic |

## 2 Pins

The pins of the top level, cells/kedri.spice, are listed in the table below.

| Pin | Direction | Description |
| --- | --- | --- |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, also the substrate of both composites |
| vref | input | 0.45 V reference, high impedance (MOS gate) |
| iout1 to iout4 | output | 10 uA sourcing current outputs |

## 3 Operating conditions

Every figure of this datasheet was simulated under the conditions in the table below.

| Parameter | Value |
| --- | --- |
| Supply | 1.62 to 1.98 V, ramped in 10 us through 1 Ohm |
| Temperature | -40 to 85 C |
| vref | 0.45 V through a 10 kOhm source impedance |
| Output voltage | 0.9 V on every output |
| Corners | tt (1.80 V, 27 C), ss (1.62 V, -40 C, res and cap high), ff (1.98 V, 85 C, res and cap low) |

The outputs stay within 1 % of their current while the voltage across them (vdd - V(iout)) is at least 0.36, 0.28 and 0.43 V at tt, ss and ff. These points come from the model's compliance, fitted by the model bench to a sweep of the extracted mirror. An output held at 0.9 V therefore keeps its accuracy down to the lowest supply.

## 4 Electrical characteristics

The binding rows of the specification are given in the table below with their limits, the worst figure over tt, ss and ff, and the corner where it occurs. Every figure comes from `signoff run signoff/kedri.toml`. In the source column, "extracted" means that kedri_rcomp and kedri_mirror were simulated from their extracted layouts (wiring capacitance only), and kedri_ota, kedri_pass and kedri_bias from their schematics with junction areas and estimated wire loads. Those three blocks are not drawn.

| Row | Limit | Figure | Worst corner | Source |
| --- | --- | --- | --- | --- |
| Output current at typical, outputs at 0.9 V | 9.7 to 10.3 uA | 10.00 uA | tt | extracted |
| Output current at every corner | 8.0 to 12.5 uA | 8.72 to 11.65 uA | ss, ff | extracted |
| Output TC, box method, -40 to 85 C | 200 ppm/C max | 34.8 ppm/C (tt 30.5, ff 29.7) | ss | extracted |
| Output TC change under opposite 20 % sheet skew, worse direction | 60 ppm/C max | 3.3 ppm/C | tt | extracted |
| The same, stretch row | 30 ppm/C max | 3.3 ppm/C | tt | extracted |
| Line regulation, 1.62 to 1.98 V, outputs at 0.9 V | 0.5 % max | 0.26 % (tt 0.17, ff 0.13) | ss | extracted |
| Output-to-output mismatch of outputs 1 and 4, sigma of 30 samples | 1 % max | 0.37 % | tt | extracted |
| OTA loop phase margin | 55 deg min | 75.8 deg (tt 78.6, ss 80.1) | ff | extracted |
| Output error 20 us after the start of a 10 us supply ramp | 1 % max | 5.1e-5 % | ss | extracted |
| Supply current, outputs included | 150 uA max | 66.4 uA | tt | extracted |
| Model against transistors, output current over -40 to 85 C | 0.5 % max | 0.0048 % (tt 0.0034, ff 0.0044) | ss | model and extracted |

A simple series pair of the two poly types, sized to the same TC at typical, changes the output TC by 23.4 ppm/C under the same skew (skew bench at tt, extracted mirror, series pair from its schematic). The composite's 3.3 ppm/C is seven times smaller.

The project's own rows guard the design margins and the drawn blocks. They are listed in the table below, with the run that made each figure.

| Row | Limit | Figure | Worst corner | Source and run |
| --- | --- | --- | --- | --- |
| Composite slope change under skew, against the series pair | 0.333 max | 0.157 | tt | extracted composite, `signoff run signoff/kedri.toml` |
| OTA input pair, Vds - Vdsat | 50 mV min | 266 mV | ff | extracted, same run |
| Output mirror, Vds - Vdsat of every main and cascode device | 50 mV min | 72.8 mV | ss | extracted, same run |
| Pass device, Vds - Vdsat | 80 mV min | 176 mV | ss | extracted, same run |
| Model output TC, box method | 200 ppm/C max | 34.8 ppm/C | ss | model, same run |
| Composite resistance at 27 C | 44.11 to 45.01 kOhm | 44.55 kOhm | tt | extracted composite, `signoff run signoff/kedri_rcomp.toml` |
| Composite TC at 27 C | 540 to 566 ppm/C | 552.8 to 553.4 ppm/C | tt, ss, ff | extracted composite, same run |
| Mirror mismatch of outputs 1 and 4, sigma of 30 samples | 0.7 % max | 0.32 % | tt | extracted mirror, `signoff run signoff/kedri_mirror.toml` |
| Mirror copy gain error | -1 to 1 % | -0.07 to 0.08 % | ss, ff | extracted mirror, same run |
| Mirror outq to input ratio | 0.195 to 0.205 | 0.2001 to 0.2003 | tt, ss, ff | extracted mirror, same run |

The reference was also run at five crossing corners (slow and cold with low resistors, fast and hot with high resistors, fast and hot at 1.62 V, fs hot at 1.62 V, sf cold at 1.98 V) by `make crossings`. Every row that applies there is met, and crossings/results.md holds the figures. The smallest mirror margin there is 67.9 mV (ss, -40 C, 1.62 V, resistors low).

## 5 Typical characteristics

The figures that an integrator also expects of a bias reference are given in the table below. They come from the noise, minsupply, vref and startup benches, `signoff sim signoff/kedri.toml noise minsupply vref startup --corner tt,ss,ff`, all extracted.

| Parameter | tt | ss | ff | Unit |
| --- | --- | --- | --- | --- |
| Output current | 10.00 | 8.72 | 11.65 | uA |
| Minimum supply for every output within 1 % of its value at the corner's supply | 1.27 | 1.39 | 1.34 | V |
| Output current noise density at 10 Hz | 53.8 | 44.7 | 64.5 | pA/sqrt(Hz) |
| Output current noise density at 1 kHz | 8.2 | 6.8 | 9.8 | pA/sqrt(Hz) |
| Output current change for a change of vref | 19.0 | 17.1 | 21.4 | uA/V |
| Normalised vref sensitivity, (dI/I)/(dV/V) | 0.85 | 0.88 | 0.83 | |
| Supply current, outputs included | 66.4 | 55.1 | 80.5 | uA |
| Loop unity-gain frequency | 673 | 520 | 860 | kHz |
| Peak output current during start-up | 11.1 | 13.8 | 11.8 | uA |
| Output resistance at 0.9 V | 55 | 24 | 98 | MOhm |

The noise figures are from .noise at the operating point, which the bench checks against a power-up transient. The bench also checks that both poly types show sqrt(4kTR) thermal noise. The PDK's poly models have no flicker noise, so the flicker noise in the 10 Hz figure comes from the MOS devices alone. The vref sensitivity is below 1 because the PTAT share of the output does not scale with vref.

During start-up the outputs overshoot before they settle. At ss the peak is 58 % above the final 8.72 uA, about 12 us after the ramp starts, and every output is within 1 % of its final value from 13.1 us on (9.9 us at tt, 7.9 us at ff). A load that must not see more than its bias current at power-up needs its own enable. The output resistance is 1 / (g I_out) from the model bench's fit g of the extracted mirror's output conductance, 0.18, 0.49 and 0.09 %/V at tt, ss and ff.

## 6 Curves

The output current over temperature at the three corners is shown in the figure below (tc bench, extracted).

![Output current over temperature](iout_temperature.png)

The output current under opposite 20 % sheet skew is shown in the figure below for the composite and for a simple series pair (skew bench at tt, extracted composite and mirror, series pair from its schematic). The composite's three curves lie within about 300 ppm of each other, while the series pair's peak moves by about 30 C.

![Skew comparison](skew.png)

Line regulation at the three corners is shown in the figure below (line bench, extracted).

![Line regulation](line.png)

Start-up from a 10 us supply ramp is shown in the figure below (startup bench, extracted).

![Start-up](startup.png)

The loop gain and phase at the three corners are shown in the figure below (loop bench, Middlebrook's method, extracted).

![Loop gain and phase](loop.png)

The mismatch of outputs 1 and 4 over 30 samples at tt is shown in the figure below (match bench, extracted). The sigma is 0.37 %.

![Mismatch histogram](mismatch.png)

The plots are drawn by `make plots` (kedri/plots.py) from fresh runs of those benches.

## 7 Layout

The composite and the mirror are drawn by Magic Tcl scripts (layout/) from the PDK's device generators. Both pass DRC (Magic and KLayout) and LVS in their own sign-off configurations, `signoff run signoff/kedri_rcomp.toml` and `signoff run signoff/kedri_mirror.toml`. Their sizes are given in the table below.

| Block | Area | Size | Wiring capacitance |
| --- | --- | --- | --- |
| kedri_rcomp | 6762 um2 | 90.7 x 74.5 um | 153 fF |
| kedri_mirror | 9522 um2 | 126.0 x 75.5 um | 1.90 pF |

Two composites are placed in the reference, so the drawn blocks take 23046 um2. The OTA, the pass device and the bias block are not drawn, so no area is given for the whole reference.

The composite holds its 25 res_generic_po units in one row and its 9 R_B and 10 alpha R_B units of res_high_po interleaved in a second row, with a dummy at each end of every row and the substrate ring tapped. The mirror holds its 26 main units in one common-centroid array inside a ring of dummies, with the input and each output centred on the array, and the 26 cascodes in two rows of their own.

![kedri_rcomp](kedri_rcomp.png)

![kedri_mirror](kedri_mirror.png)

## 8 Behavioural model

model/kedri.va is a Verilog-A model for OpenVAF with the top level's pins. It computes R(T) of the composite from each poly type's head and body and their tc1 and tc2, with the two sheet skews (gen_skew, high_skew) as parameters, then V(rtop)(T), m(T), the loop offset, q and the mirror's copy ratio, output conductance and compliance, and the equation of section 1. The supply current is (1 + q) I_ref plus the bias currents. `make model` compiles it into build/model/kedri.osdi. In ngspice it is loaded with `osdi build/model/kedri.osdi` in .spiceinit and placed as

    nkedri vdd vss vref iout1 iout2 iout3 iout4 kedri_fitted
    .model kedri_fitted kedri vrtop0=0.08947 m0=0.9463 ...

The defaults are close to tt. The model bench (`python3 -m kedri.model compare`) fits every parameter at each corner from short block runs: the composite's units over temperature and under both sheet skews, the beta-multiplier with its sink over temperature and supply, the loop without the mirror, and the mirror with its bias. It writes the card as kedri_fitted.model in its run folder. The model then agrees with the whole circuit within 0.0048 % over -40 to 85 C at tt, ss and ff.

`make records` fits the model at tt and sweeps it over opposite sheet skew of up to 30 % in each direction, three supplies and -40 to 85 C, and runs six of those points on the transistors. records/results.md holds the table, and the plot is shown below. The output TC stays between 30.6 and 34.5 ppm/C over the whole skew range. The model is within 0.14 % of the transistors at every point run on both. Its TC at 1.62 V reads 2.5 ppm/C lower than the transistors', because the supply dependence is fitted at the corner's temperature alone.

![Model records](records.png)

## 9 Verification

`signoff run` judges every row above at tt, ss and ff on each configuration in signoff/ (kedri.toml of kind models, kedri_rcomp.toml and kedri_mirror.toml of kind analog). The last run ended in SIGNOFF PASS on all three. Three planted faults are caught: itc_doubled (a doubled correction sink) fails iout_typ on the transistors and model_tc through the model, rcomp_series (the composite drawn as a series pair) fails rcomp_skew_ratio, and rcomp_dummy_strap (a dummy strapped into the string) fails LVS.

The following was not run or not covered:
- Mismatch is sampled 30 times at tt only.
- Antenna and density rules were not run on the drawn blocks.
- Wire resistance was not extracted, only capacitance.
- The OTA, the pass device and the bias block are not drawn, so their wiring is estimated.
- Power-supply rejection was run as DC line regulation only, not over frequency.
- The poly models of the PDK have no flicker noise.
