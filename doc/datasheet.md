# KEDRI bias-current reference datasheet

## 1 Description

KEDRI is a bias-current reference for SKY130 that sources four matched 10 uA outputs from a 1.62 to 1.98 V supply over -40 to 85 C. It needs no trim. Its temperature coefficient holds when the sheet resistances of res_high_po and res_generic_po drift apart, which a reference on a simple series pair of the two does not do. A signed 4-bit code sets the output TC from -412.8 to +293.4 ppm/C at tt for sensor compensation, while the output at 27 C stays put. An enable input switches the whole reference off for duty-cycled sensing, where it draws under 1 nA at typical, and back on within 5 us at every corner.

A two-stage Miller OTA and an NMOS pass device force the external 0.45 V reference across a 44.6 kOhm composite resistor (R_A || R_B + alpha R_B, with R_A of res_generic_po and R_B of res_high_po). The composite is sized so that the first derivative of its TC against the ratio of the two sheets is zero. Both poly types have a positive TC in this PDK, so the composite's +553 ppm/C is cancelled by a PTAT current. A weak-inversion beta-multiplier, built on a second copy of the same composite, makes I_bm = V(rtop) / R. The m DAC sinks m I_bm from the composite's top node N, mirrored from a diode of its own that a copy of the beta-multiplier's PMOS mirror feeds with I_bm, and the q DAC returns a share q of the reference branch to that node. The reference branch then carries

    I_ref = (V_N / R + m V(rtop) / R) / (1 + q)

with V_N held at vref by the loop. The weight of the correction depends on neither sheet resistance, so the skew-flat TC of the composite carries through to the outputs. A wide-swing cascoded PMOS mirror copies I_ref 1:1 into the four outputs.

The beta-multiplier's start-up detector drives a node hold, which is high from power-up until the core carries about a fifth of its current, and whenever en is low. While hold is high the cascode replica is cut at its top, vbc is held at vss so that every cascode is fully on, and the OTA's output, the pass gate, is held at vss. The loop therefore starts from a known state with a working input branch, and the outputs rise from a supply ramp without overshoot. When en rises, a pulse of 5.3, 0.63 and 9.8 uA at tt, ss and ff enters every output within the first microsecond, before the output rises, and at the fast, hot, high-resistance crossing corner it reaches 1.17 times the final output (enable bench of `signoff run signoff/kedri.toml` and of `make crossings`, every block extracted, section 6). The outputs also overshoot when en rises again after a power-down as short as 0.1 us. With en low the core, the OTA bias and the mirror's gate line are pulled to their off rails as well (section 6).

The blocks are listed in the table below.

| Block | Function | Views |
| --- | --- | --- |
| kedri_rcomp | composite resistor, reference copy and beta-multiplier copy | schematic, Magic layout |
| kedri_mirror | cascoded PMOS output mirror, four outputs | schematic, Magic layout |
| kedri_ota | two-stage Miller OTA with PMOS input pair, its output held at vss while hold is high | schematic, Magic layout |
| kedri_pass | NMOS pass device | schematic, Magic layout |
| kedri_bias | beta-multiplier with start-up and hold, OTA bias, cascode bias, the m DAC's copy of I_bm and the power-down switches | schematic, Magic layout |
| kedri_mdac | PTAT sink m I_bm, a diode of its own and a base and four binary bits of the same three-device stack | schematic, Magic layout |
| kedri_qdac | cascoded PMOS source q I_ref into node N, a base and four binary bits on the mirror's gate line, and the gate line's pull-up with en low | schematic, Magic layout |
| kedri_bypass | RC filter on the supply of the m DAC's sign inverter | schematic, Magic layout |
| kedri_ctrl | enable, TC code and ready controller (section 7) | SystemVerilog RTL, routed by the OpenROAD flow |

The controller drives the reference's en and code pins from the chip's register bank through standard cells on vdd, as shown in the diagram below.

```
                 ┌────────────┐    en     ┌──────────┐
 clk, rst_n ────►│            ├──►buf────►│          │
 en_req     ────►│ kedri_ctrl │  tc0..tc3 │  KEDRI   ├──► iout1..iout4
 tc_in, tc_load ►│            ├──►buf────►│reference │
 settle_cycles ─►│            │           │          │◄── vref
                 │            ├──► ready  └──────────┘
                 └────────────┘
```

The blocks of the reference are connected as shown in the diagram below.

```
                          vref (0.45 V)
                               │
       ┌────────────┐ ibias ┌──▼─────────┐ gate ┌────────────┐ mirror_in ┌──────────────┐
 en ──►│ kedri_bias ├──────►│ kedri_ota  ├─────►│ kedri_pass ├─────┬────►│ kedri_mirror ├──► iout1..iout4
       │ beta-mult. │ hold  │            │      └─────┬──────┘     │     │  1:1 (x4)    │
       │ start-up   ├──────►│            │            │            │     │              │
       │ power-down │       └──▲─────────┘            │            │     │              │
       │            ├─ vbc ────┼──────────────────────┼─────────┬──┼────►│              │
       │            │          │ inn                  │         │  │     └──────────────┘
       │rtop dac_ref│          │                      │ source ┌▼──▼──────────┐
       └──┬─────┬───┘          │                      │        │ kedri_qdac   │◄── tc0..tc3, en
          │     │              │                      │        │ q I_ref      │
          │  ┌──▼───────────┐  │                      │        └──────┬───────┘
          │  │ kedri_mdac   │◄─┼──── tc0..tc3         │               │
          │  │ m I_bm       │◄─┼──── kedri_bypass     │               │
          │  └──────┬───────┘  │                      │               │
          │         └──────────┴──── n_top (0.45 V) ◄─┴───────────────┘
          │                                │
       kedri_rcomp (replica)          kedri_rcomp (44.6 kOhm)
          │                                │
         VSS                              VSS
```

## 2 Pins

The pins of the top level, cells/kedri.spice, are listed in the table below.

| Pin | Direction | Description |
| --- | --- | --- |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, also the substrate of both composites |
| vref | input | 0.45 V reference, the gate of the OTA's PMOS input pair |
| iout1 to iout4 | output | 10 uA sourcing current outputs |
| en | input | enable, 1.8 V CMOS levels, high is on; low switches the reference off |
| tc0 to tc3 | input | TC code, two's complement with tc3 the sign bit, 1.8 V CMOS levels; every pin low is code 0 |

## 3 Operating conditions

Every figure of this datasheet was simulated under the conditions in the table below.

| Parameter | Value |
| --- | --- |
| Supply | 1.62 to 1.98 V, ramped in 10 us through 1 Ohm |
| Temperature | -40 to 85 C |
| vref | 0.45 V through a 10 kOhm source impedance |
| Output voltage | 0.9 V on every output |
| TC code | code 0 unless a row names another, each pin driven from 0 or vdd through 1 kOhm |
| en | high, rising with the supply through 1 kOhm, unless a row names another |
| Corners | tt (1.80 V, 27 C), ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 85 C, res and cap low) |

The outputs stay within 1 % of their current while the voltage across them (vdd - V(iout)) is at least 0.36, 0.28 and 0.43 V at tt, ss and ff. These points come from the model's compliance, fitted by the model bench to a sweep of the extracted mirror. An output held at 0.9 V therefore keeps its accuracy down to the lowest supply.

vref sets the outputs directly. The output moves by 19.0, 17.3 and 21.4 uA per volt of vref at tt, ss and ff, a normalised sensitivity of 0.86, 0.89 and 0.83 (vref bench, extracted). The sensitivity is below 1 because the PTAT share of the output does not follow vref. A vref error of 1 % therefore moves the outputs by about 0.86 %, and the 9.7 to 10.3 uA window at typical leaves room for a vref within about 3 % of 0.45 V. vref noise reaches the outputs with the same 19 uA/V, so 100 nV/sqrt(Hz) of vref noise adds 1.9 pA/sqrt(Hz) to the 7.1 pA/sqrt(Hz) of the reference itself at 1 kHz (section 8). The pin is the gate of the OTA's input pair, 240 um2 of thin-oxide gate, and draws no DC current, so any source impedance serves at DC. A source impedance R adds a time constant of R times about 2 pF (estimated from the gate area, not simulated) to the start-up, 0.2 us for 100 kOhm. The benches use 10 kOhm. Before vref is present the outputs carry almost nothing. With vref at 0 V each output carries 0.20 uA, and at 0.2 V it carries 5.25 uA (dc bench at tt with vref set to 0 and 0.2 V, extracted), so the outputs follow vref up and reach their value once it has settled.

The TC code pins and en are MOS gates that draw no DC current. Each DAC decodes the code itself, so a code is applied by driving the four pins together. A code change settles to 1 % of the new output within 20 us (section 5). The controller (section 7) holds the code in its registers, so it survives power-down.

## 4 Electrical characteristics

The binding rows of the specification are given in the table below with their limits, the worst figure over tt, ss and ff at code 0, and the corner where it occurs. Every figure comes from `signoff run signoff/kedri.toml`, which writes the table to build/signoff/kedri/spec/table.md and prints no figure itself; `signoff sim signoff/kedri.toml BENCH --corner tt,ss,ff` prints each bench's figures. In the source column, "extracted" means that all eight blocks (kedri_rcomp, kedri_mirror, kedri_ota, kedri_pass, kedri_bias, kedri_mdac, kedri_qdac and kedri_bypass) were simulated from their extracted layouts, wiring capacitance only. The rows of kedri.toml join the extracted leaves with the ideal nets of cells/kedri.spice, and the macro's rows (section 11) run on the whole extracted macro, with the wiring between the leaves.

| Row | Limit | Figure | Worst corner | Bench | Source |
| --- | --- | --- | --- | --- | --- |
| Output current at typical, outputs at 0.9 V | 9.7 to 10.3 uA | 10.00 uA | tt | dc | extracted |
| Output current at every corner | 8.0 to 12.5 uA | 8.78 to 11.59 uA | ss, ff | dc | extracted |
| Output TC, box method, -40 to 85 C | 200 ppm/C max | 32.0 ppm/C (tt 27.2, ss 27.0) | ff | tc | extracted |
| Output TC change under opposite 20 % sheet skew, worse direction | 60 ppm/C max | 4.0 ppm/C | tt | skew | extracted |
| The same, stretch row | 30 ppm/C max | 4.0 ppm/C | tt | skew | extracted |
| Line regulation, 1.62 to 1.98 V, outputs at 0.9 V | 0.5 % max | 0.27 % (tt 0.17, ff 0.14) | ss | line | extracted |
| Output-to-output mismatch of outputs 1 and 4, sigma of 30 samples | 1 % max | 0.36 % | tt | match | extracted |
| OTA loop phase margin | 55 deg min | 74.5 deg (tt 77.4, ss 78.9) | ff | loop | extracted |
| Output error 20 us after the start of a 10 us supply ramp, codes -8, 0 and +7 | 1 % max | 8.5e-5 % | ss | startup | extracted |
| Supply current, outputs included | 150 uA max | 69.8 uA | tt | startup | extracted |
| Model against transistors, output current over -40 to 85 C | 0.5 % max | 0.056 % (tt 0.014, ff 0.016) | ss | model | model and extracted |

The measures are defined as follows. The box TC is (I_max - I_min) / (I_mean x 125 C), each output on its own. The TC change under skew is taken for each skew direction both as the change of the least-squares slope of I(T) / I(27 C) and as the change of the box TC, both as magnitudes, and the row judges the largest of the four. Line regulation is (I_max - I_min) / I_mean over the supply sweep. Mismatch is 2 (I1 - I4) / (I1 + I4) in each sample. The output errors are |I(t) - I_final| / I_final, with I_final the mean of the last 5 us of the start-up and enable records and of the last 10 us before each code step.

A simple series pair of the two poly types, sized to the same TC at typical, changes the output TC by 24.4 ppm/C under the same skew (skew bench at tt, extracted blocks, series pair from its schematic). The composite's 4.0 ppm/C is six times smaller. With the first m DAC, whose units were mirrored from the beta-multiplier's own diode, the figures were 9.3 and 30.8 ppm/C, and before any DAC 3.3 and 23.4 ppm/C; doc/failures.rst, entries 19 and 25, give the cause and the repair.

Under mismatch the outputs spread as well as differ. The dc bench over 30 samples at tt (`signoff sim signoff/kedri.toml dc --corner tt --samples 30`, extracted) gives 120 output currents with a mean of 9.99 uA, a sigma of 0.55 % and a range of 9.85 to 10.12 uA.

The project's own rows guard the design margins, the drawn blocks, the model, power-down and start-up. They are listed in the table below, with the run that made each figure. The rows of the TC code are in section 5.

| Row | Limit | Figure | Worst corner | Source and run |
| --- | --- | --- | --- | --- |
| Composite slope change under skew, against the series pair | 0.333 max | 0.157 | tt | extracted composite, rskew bench, `signoff run signoff/kedri.toml` |
| Output TC change through m with the core's composite scaled by 0.859 and 1.123, codes -8, 0 and +7 | 2 ppm/C max | 0.96 ppm/C (tt 0.92, ff 0.92) | ss | extracted, mdac bench, same run |
| OTA input pair, Vds - Vdsat | 50 mV min | 266 mV | ff | extracted, dc bench, same run |
| Output mirror, Vds - Vdsat of every main and cascode device | 50 mV min | 73.1 mV | ss | extracted, dc bench, same run |
| Pass device, Vds - Vdsat | 80 mV min | 175 mV | ss | extracted, dc bench, same run |
| Model output TC, box method | 200 ppm/C max | 31.8 ppm/C | ff | model, model bench, same run |
| Supply current with en low, at typical | 10 nA max | 0.83 nA | tt | extracted, pd bench, same run |
| Supply current with en low, every corner | 1000 nA max | 27.3 nA | ff | extracted, pd bench, same run |
| Output error 20 us after en rises, codes -8, 0 and +7 | 1 % max | 3.1e-8 % | ss | extracted, enable bench, same run |
| Peak output after en rises over its final value, codes -8, 0 and +7 | 1.2 max | 1.0000 | tt | extracted, enable bench, same run |
| Peak output during start-up over its final value, codes -8, 0 and +7 | 1.2 max | 1.0024 | ff | extracted, startup bench, same run |
| Composite resistance at 27 C | 44.11 to 45.01 kOhm | 44.55 kOhm | tt | extracted composite, `signoff run signoff/kedri_rcomp.toml` |
| Composite TC at 27 C | 540 to 566 ppm/C | 552.8 to 553.4 ppm/C | tt, ss, ff | extracted composite, same run |
| Mirror mismatch of outputs 1 and 4, sigma of 30 samples | 0.7 % max | 0.32 % | tt | extracted mirror, `signoff run signoff/kedri_mirror.toml` |
| Mirror copy gain error | -1 to 1 % | -0.07 to 0.08 % | ss, ff | extracted mirror, same run |
| OTA input offset, sigma of 30 samples | 2.0 mV max | 1.10 mV | ss | extracted OTA, `signoff run signoff/kedri_ota.toml` |
| Pass gate voltage for 10 uA, node N at 0.45 V, 0.18 V across the device | 1.45 V max | 1.19 V | ss | extracted pass device, `signoff run signoff/kedri_pass.toml` |
| Beta-multiplier current 10 us after the supply ramp, against its final value | 2 % max | 1.4e-5 % | ss | extracted bias block, `signoff run signoff/kedri_bias.toml` |
| m DAC least bit against the diode's current | 0.0917 to 0.1014 | 0.0964 to 0.0969 (tt 0.0967) | ss, ff | extracted m DAC, `signoff run signoff/kedri_mdac.toml` |
| q DAC least bit against the input branch's current | 0.0177 to 0.0216 | 0.0186 (tt 0.0196, ff 0.0204) | ss | extracted q DAC, `signoff run signoff/kedri_qdac.toml` |
| Supply filter attenuation at 1 MHz, vdd to the sign inverter's supply | 12 dB min | 15.3 dB (tt 17.1, ss 18.6) | ff | extracted filter, `signoff run signoff/kedri_bypass.toml` |

Every margin is read on a shadow device in the dc bench, a copy of the real device whose terminals follow its nets through unity buffers. The nets are named in one map, benches/taps.spice, and the bench fails when a net it names is missing from the simulated netlist.

The reference was also run at five crossing corners (slow and cold with low resistors, fast and hot with high resistors, fast and hot at 1.62 V, fs hot at 1.62 V, sf cold at 1.98 V) by `make crossings`, with every block extracted, at code 0 and, for the startup and enable benches, at codes -8, 0 and +7, with the tcode and codestep benches at every code. Every row that applies there is met, and crossings/results.md holds the figures. The smallest mirror margin there is 68.1 mV (ss, -40 C, 1.62 V, resistors low) and the smallest OTA pair margin 103 mV (fs, 85 C, 1.62 V). The slope at code +7 is +258.6 ppm/C at worst (sf, -40 C, 1.98 V, resistors high), 18.6 ppm/C above its row, and the slope at code -8 is -402.5 ppm/C at worst (fs hot), 122 ppm/C beyond its row.

## 5 Programmable TC

The code on tc3 to tc0 is a two's complement number from -8 to +7. Each DAC inverts tc3 with its own inverter, which turns the code into the offset-binary count b = code + 8, and sets

    m = 0.202 + 0.0975 b        q = 0.0510 + 0.0196 b

so that m is 0.982 and q 0.208 at code 0 (mdac and qdac_block benches at tt, extracted). q follows m as q = 0.0101 + 0.2008 m, which keeps (1 + m V(rtop) / V_N) / (1 + q) and with it the output at 27 C constant at tt. The m DAC's units are stacks of three nfet_01v8 of l = 2.15 um in series, mirrored from a diode of twelve such stacks that xp4, a fourth copy of the beta-multiplier's PMOS mirror, feeds with I_bm. Each bit is switched on its drain side. m is then a width ratio within one structure and holds while I_bm moves with the sheet skew, which the mdac bench checks by scaling the beta-multiplier's composite by 0.859 and 1.123 (row mdac_skew). The q DAC's units are stacks of two pfet_01v8_lvt on the mirror's gate line under their own cascodes, and each bit's current is steered either into node N by an NMOS or into vss by a PMOS, so the gate line does not move when the code changes.

The rows of the TC code are given in the table below. They come from the tcode bench (the tc deck run at each of the 16 codes on a 25 C grid), the codestep bench and the model bench of `signoff run signoff/kedri.toml`, all extracted.

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| TC slope at code -8, least squares over -40 to 85 C | -280 ppm/C max | -412.8 | -410.0 | -413.2 |
| TC slope at code +7 | +240 ppm/C min | +293.4 | +280.2 | +307.2 |
| Smallest step of the TC slope between adjacent codes | 20 ppm/C min | 37.9 | 37.1 | 38.6 |
| Largest step | 70 ppm/C max | 58.2 | 56.9 | 59.5 |
| Output at 27 C over the 16 codes, largest change from code 0 | 1.5 % max | 0.028 % | 0.34 % | 0.35 % |
| Output error 20 us after the code steps from -8 to +7 and back | 1 % max | 0.076 % | 0.044 % | 0.046 % |
| Model against transistors at codes -8 and +7 | 0.5 % max | 0.048 % | 0.075 % | 0.060 % |

The least-squares TC slope and the 27 C output of every code are given in the table below (mean of the four outputs, tcode bench of `signoff run signoff/kedri.toml`, extracted). The 27 C output moves with the code at ss and ff because the q DAC's narrow units track the mirror's units to -5.4 and +3.8 % there, against -0.3 and +0.2 % for the m DAC, whose units follow a diode of their own (least bit against tt, qdac_block and mdac_block benches of their own configurations, extracted).

| Code | Slope tt (ppm/C) | Slope ss | Slope ff | Output at 27 C, tt (uA) | ss | ff |
| --- | --- | --- | --- | --- | --- | --- |
| -8 | -412.8 | -410.0 | -413.2 | 9.999 | 8.777 | 11.663 |
| -7 | -354.6 | -353.1 | -353.7 | 9.998 | 8.781 | 11.657 |
| -6 | -298.3 | -298.1 | -296.2 | 9.998 | 8.785 | 11.652 |
| -5 | -243.8 | -244.9 | -240.6 | 9.997 | 8.789 | 11.647 |
| -4 | -191.1 | -193.5 | -186.8 | 9.997 | 8.793 | 11.641 |
| -3 | -140.1 | -143.6 | -134.7 | 9.997 | 8.797 | 11.636 |
| -2 | -90.6 | -95.3 | -84.3 | 9.996 | 8.800 | 11.632 |
| -1 | -42.7 | -48.4 | -35.4 | 9.996 | 8.804 | 11.627 |
| +0 | +3.7 | -3.0 | +12.0 | 9.996 | 8.807 | 11.623 |
| +1 | +48.8 | +41.0 | +58.0 | 9.995 | 8.810 | 11.618 |
| +2 | +92.6 | +83.8 | +102.6 | 9.995 | 8.814 | 11.614 |
| +3 | +135.1 | +125.4 | +145.9 | 9.995 | 8.817 | 11.610 |
| +4 | +176.3 | +165.7 | +187.9 | 9.995 | 8.820 | 11.606 |
| +5 | +216.4 | +205.0 | +228.8 | 9.994 | 8.823 | 11.602 |
| +6 | +255.4 | +243.1 | +268.5 | 9.994 | 8.825 | 11.598 |
| +7 | +293.4 | +280.2 | +307.2 | 9.994 | 8.828 | 11.594 |

The loop stays stable at the end codes. The loop bench at codes -8 and +7 (`make loop-codes`, every block extracted) gives a phase margin of 77.9 and 77.0 deg at tt, 79.3 and 78.6 deg at ss, and 75.2 and 74.0 deg at ff, against 77.4, 78.9 and 74.5 deg at code 0 (`signoff run signoff/kedri.toml`).

The output against temperature at five codes, and the TC slope against the code at the three corners, are shown in the figures below (tcode bench of `make plots`, every block extracted).

![Output over temperature at five codes](code_temperature.png)

![TC slope against the code](code_slope.png)

## 6 Power-down

With en low no branch of the reference conducts and no node floats. The start-up's pull-up chain and its injection are cut, the core's gates and the OTA bias are pulled to their off rails, hold is pulled high, and the mirror's gate line is pulled to vdd. The switches are listed in the table below. Each is a long, narrow kit device, so in normal operation it leaks a few pA against microamps.

| Node | With en low | Device |
| --- | --- | --- |
| start-up pull-up chain | cut, its gates on the inverse of en | xmsupu1 to xmsupu3 in kedri_bias |
| start-up injection | cut in series | xmsuen in kedri_bias |
| hold | vdd | xpdhold in kedri_bias |
| nbias, the core and its mirrors | vss | xpdnbias in kedri_bias |
| p2, and with it xp4, the m DAC's copy of I_bm | vdd | xpdp2 in kedri_bias |
| ibias, the OTA bias | vdd | xpdibias in kedri_bias |
| cascode replica and vbc | replica cut at its top, vbc at vss | xrepsw and xholdvbc in kedri_bias |
| OTA output, the pass gate | vss | xhold in kedri_ota |
| mirror_in, the mirror's gate line | vdd | xpdin in kedri_qdac |

vbc is held at vss and not at vdd. With vbc at vdd every cascode would be off, node N would sit at 0, the OTA would wind up to its rail and every main device would be fully on, so the outputs would overshoot when the cascodes came back. When en rises, the reference starts through the same path as at power-up, and the code applied during power-down takes effect at once.

The figures of power-down and enable are given in the table below, at codes -8, 0 and +7 where a bench runs them, from `signoff run signoff/kedri.toml` with every block extracted. The off current comes from the pd bench, which ramps the supply with en held low and takes the mean supply current over the last 10 us of a 50 us transient, with the outputs at 0.9 V. The leakage nodes are still discharging then, so the current still falls slowly and the figure bounds the settled value from above. The enable bench holds en low for 20 us after the supply is up and then raises it with a 5 ns edge through 1 kOhm. Each row can also be run on its own. `signoff sim signoff/kedri.toml pd --corner tt` runs pd_idd_typ, and `signoff sim signoff/kedri.toml enable startup --corner tt,ss,ff` the enable and start-up rows. pd_idd_all is judged at every corner only by `signoff run signoff/kedri.toml` (or its spec group alone, `--only spec`), because `signoff sim` at ss or ff also judges the tt-only pd_idd_typ there and exits 1 at ff, where the off current is 27 nA.

| Parameter | Limit | tt | ss | ff | Bench and figure |
| --- | --- | --- | --- | --- | --- |
| Supply current with en low | 10 nA at tt, 1000 nA at every corner | 0.83 | 0.32 | 27.3 | pd, idd_na (nA) |
| Time from en rising to every output within 1 % | | 2.4 | 3.6 | 2.0 | enable, settle_us (us) |
| Worst output error 20 us after en rises | 1 % | 1.2e-8 | 3.1e-8 | 1.0e-8 | enable, error_pct (%) |
| Peak output after en rises, over its final value | 1.2 | 1.0000 | 1.0000 | 1.0000 | enable, peak_ratio |
| Peak output during start-up from the supply ramp, over its final value | 1.2 | 1.0000 | 1.0000 | 1.0024 | startup, peak_ratio |
| Largest current into an output in the first 1 us after en rises | | 5.3 | 0.63 | 9.8 | enable, glitch_ua (uA) |
| Largest charge into an output in the same microsecond | | 0.30 | 0.064 | 0.82 | enable, glitch_pc (pC) |

The off current is leakage and rises steeply with temperature. The model bench's off run at tt gives 0.44, 0.77 and 5.6 nA at -40, 27 and 85 C (benches/model/off.sp in the run of `make cards`, extracted, 50 us after the supply ramp, gmin lowered to 1e-15 S). At the five crossing corners (`make crossings`, crossings/results.md) the start-up peak stays at 1.0031 or below and every output is within 4e-8 % of its value 20 us after en rises. At ff, 85 C, 1.98 V with the resistors high, the pulse when en rises is 9.9 uA and 0.61 pC, while the output settles to 8.5 uA, so the outputs peak at 1.17 times their final value there (row enable_peak, 1.2). At the other four crossing corners the pulse is 0.80 to 3.7 uA and at most 0.82 pC, and the peak after en rises is 1.0000.

Before the outputs rise, a short pulse enters each output when hold falls and vbc rises from vss, because the cascodes' gate capacitance couples that step into the output nodes. At tt and ff it is 10 to 25 ns wide at half height and peaks 75 to 150 ns after en rises. At ss it is smaller and wider. The enable bench holds its step to 10 ns over the first microsecond after en rises and records the simulator's own points, so the pulse is resolved. It prints the largest current and charge that any output takes in that microsecond, with the outputs held at 0.9 V, and the code at which the current is largest. It is code -8 at every corner, and the figures are in the table above. At tt, ss and ff the pulse stays below the final output, so the peak ratio there is 1.0000. On the whole macro the pulse is 5.9, 0.54 and 9.7 uA and 0.30, 0.069 and 1.0 pC at tt, ss and ff, also at code -8 (section 11).

The enable bench holds en low for 20 us. After a power-down as short as 0.1 us the outputs overshoot when en rises again. No bench runs so short a power-down, so no figure is given. The outputs after en rises at the three corners are shown in the figure below (enable bench of `make plots`).

![Outputs after en rises](enable.png)

## 7 Controller

The controller, rtl/kedri_ctrl.sv, is one synthesisable SystemVerilog module in the clock domain of the chip's register bank. It holds the TC code, drives en and tc0 to tc3 of the reference from registers that all change on one clock edge, and raises ready once the outputs have settled. Its outputs reach the reference through standard cells on vdd, so the DAC switches see full-swing edges.

The ports are listed in the table below.

| Port | Direction | Width | Description |
| --- | --- | --- | --- |
| clk | in | 1 | register bank clock, 32 kHz to 50 MHz, rising edge |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released through a two-stage synchroniser |
| en_req | in | 1 | reference wanted on, sampled on clk |
| tc_in | in | 4 | new TC code, two's complement |
| tc_load | in | 1 | load strobe, high for one clock cycle |
| settle_cycles | in | 12 | clock cycles from a change of en or tc to ready, held steady while en is high |
| en | out | 1 | to en of the reference |
| tc | out | 4 | to tc3 to tc0 of the reference |
| ready | out | 1 | high once the outputs have settled, low while en is low |

After reset en, tc and ready are low. The registers first respond on the third rising edge of clk after rst_n is released. en takes the value of en_req on every rising edge. A load stores tc_in on the edge where tc_load is high. With en_req high the code is applied to tc on that same edge, and with en_req low it is kept and applied on the edge where en rises. The edge that changes en or tc, or that takes a load while en_req is high, restarts the count, even when the code is the same. ready rises exactly settle_cycles edges after that edge and stays high until the next change. It falls on the edge where en falls or a load is taken. tc keeps its value while en is low. A settle_cycles of 0 acts as 1.

The outputs need 20 us after en rises or the code changes to settle within 1 % (sections 5 and 6), so settle_cycles must cover 20 us at the chip's clock. Typical settings are given in the table below. The largest count, 4095, gives 81.9 us at 50 MHz.

| Clock | settle_cycles | Wait |
| --- | --- | --- |
| 32.768 kHz | 1 | 30.5 us |
| 1 MHz | 20 | 20 us |
| 10 MHz | 200 | 20 us |
| 50 MHz | 1000 | 20 us |

The module goes through the kit's stock OpenROAD flow on sky130hd by flow/run.sh at 50 MHz, with timing repaired at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together. Each corner is then timed alone on the routed layout with its extracted parasitics and a 5 % derate. Input and output delays of 30 % of the period are set at the ports (flow/kedri_ctrl.sdc). The results of the flow bench of `signoff run signoff/kedri.toml` are given in the table below. The flow was run at 50 MHz only, so 50 MHz is the largest clock shown to close.

| Parameter | Value |
| --- | --- |
| Standard cells, without fill, taps and decaps | 152 |
| Core area | 4086 um2 |
| Routing DRC and antenna violations | 0 |
| Worst setup slack, slow and fast | 10.05 and 12.77 ns |
| Worst hold slack, slow and fast | 0.266 and 0.090 ns |

The sign-off rows of the controller are given in the table below, from `signoff run signoff/kedri.toml`. The logic bench holds the RTL in Icarus against a cycle model written in the testbench, over directed cases (reset, enable, loads while off, on and settling, en falling mid-count, reset while on, settle_cycles of 0, 1000 and 4095) and a random sequence of 12000 cycles with a fixed seed, 21423 cycles in all. The reset test checks every output bit for x and z after reset with and without a running clock. The mixed bench runs the RTL in ngspice through d_cosim, with the whole reference on transistors (every block extracted). Its outputs drive en and tc0 to tc3 through sky130_fd_sc_hd__buf_2 cells from the kit's SPICE at vdd. The clock is 1 MHz and settle_cycles is 20. The bench resets the controller during the supply ramp, enables the reference at code 0, loads +7 and then -8, and waits for ready after each change.

| Row | Limit | tt | ss | ff | Bench and figure |
| --- | --- | --- | --- | --- | --- |
| Logic bench failures | 0 | 0 | | | logic, failures |
| Unknown outputs after reset | 0 | 0 | | | logic, reset_unknown |
| Routing violations after the flow | 0 | 0 | | | flow, violations |
| Worst setup or hold slack, slow and fast, 5 % derate | 0 ns min | 0.090 | | | flow, slack_ns (ns) |
| Worst output error when ready rises | 1 % | 3.6e-6 | 2.4e-6 | 9.2e-6 | mixed, ready_error_pct (%) |
| Time from the last pin change to ready | | 20.0 | 20.0 | 20.0 | mixed, ready_delay_us (us) |

The logic and flow rows have no process corner and are judged once. The planted slip ready_early, in which ready rises one cycle early, is caught by the logic bench. The gate-level netlist of the flow was not simulated, and the controller's layout is not yet placed beside the reference.

## 8 Typical characteristics

The figures that an integrator also expects of a bias reference are given in the table below at code 0 unless a row names the codes. They come from the noise, minsupply, vref and psrr benches, `signoff sim signoff/kedri.toml noise minsupply vref psrr --corner tt,ss,ff`, and from the dc, startup, loop and model benches of `signoff run signoff/kedri.toml`, all with every block extracted. Each bench prints the figures named in the last column. Every one of these benches joins the extracted leaves with the ideal nets of cells/kedri.spice, so the supply-ripple rows are those of the leaves. The whole macro's ripple is higher above 1 kHz and is given after the table.

| Parameter | tt | ss | ff | Unit | Bench and figure |
| --- | --- | --- | --- | --- | --- |
| Output current | 10.00 | 8.78 | 11.59 | uA | dc, iout_ua |
| Minimum supply for every output within 1 % of its value at the corner's supply | 1.27 | 1.39 | 1.34 | V | minsupply, vdd_min_v |
| Output current noise density at 10 Hz | 30.1 | 26.5 | 34.8 | pA/sqrt(Hz) | noise, noise_10hz_pa |
| Output current noise density at 1 kHz | 5.0 | 4.3 | 5.8 | pA/sqrt(Hz) | noise, noise_1khz_pa |
| Output current change for a change of vref | 18.9 | 17.2 | 21.2 | uA/V | vref, diout_dvref_ua_per_v |
| Output ripple per volt of supply ripple at 1 kHz | 0.47 | 0.85 | 0.34 | %/V | psrr, ripple_1khz |
| Output ripple per volt of supply ripple at 100 kHz | 0.89 | 1.43 | 0.67 | %/V | psrr, ripple_100khz |
| Output ripple per volt of supply ripple at 1 MHz | 0.87 | 2.06 | 1.36 | %/V | psrr, ripple_1mhz |
| Output ripple per volt of supply ripple at 10 MHz | 92.8 | 112.7 | 74.6 | %/V | psrr, ripple_10mhz |
| Normalised vref sensitivity, (dI/I)/(dV/V) | 0.85 | 0.88 | 0.82 | | vref, vref_sensitivity |
| Supply current, outputs included | 69.8 | 58.0 | 84.8 | uA | startup, idd_ua |
| Loop unity-gain frequency | 640 | 497 | 811 | kHz | loop, ugf_khz |
| Peak over the final output during start-up, codes -8, 0 and +7 | 1.0000 | 1.0000 | 1.0024 | | startup, peak_ratio |
| Time from the start of the supply ramp to every output within 1 %, codes -8, 0 and +7 | 10.2 | 12.6 | 8.6 | us | startup, settle_us |
| Output resistance at 0.9 V | 55.9 | 23.5 | 98.9 | MOhm | model, rout_mohm |

The noise figures are from .noise at the operating point, which the bench checks against a power-up transient. The bench also checks that both poly types show sqrt(4kTR) thermal noise. The PDK's poly models have no flicker noise, so the flicker noise in the 10 Hz figure comes from the MOS devices alone.

The supply ripple is 100 |i_out(f)| / I_out for 1 V of AC on the supply, with every output held at 0.9 V by an ideal source, and the worst of the four outputs is given. Its operating point is checked against a power-up transient as well. At 1 kHz it is close to the DC line regulation, and it stays near 1 %/V at worst up to 100 kHz. Above the loop's unity-gain frequency the loop no longer holds node N, and above a few MHz each output follows the supply through about 120 fF inside the mirror. That capacitance is the cascodes' drain junctions to their n-well, their gate overlap to vbc, and wiring to vbc, the mid nodes and vdd, all of which move with the supply. A load with its own impedance sees less of this current. kedri_bypass feeds the m DAC's sign inverter through about 517 kOhm (500 um of res_high_po in 20 segments) and 2.1 pF, because at code 0 that inverter holds the bit-3 switch gates at the supply and coupled its ripple into node N. Without the filter the figures at 1 MHz were 4.32, 4.83 and 3.20 %/V at tt, ss and ff.

On the whole extracted macro the same bench (psrr bench of `make macro-figures`, macro/results.md) gives the worst output's ripple in the table below, with the wiring between the leaves. The top-level wiring's capacitance couples more of the supply into the outputs, so the ripple near 1 MHz is 1.5 to 2.4 times that of the leaves. At 1 kHz the two agree.

| Parameter | tt | ss | ff | Unit |
| --- | --- | --- | --- | --- |
| Output ripple per volt of supply ripple at 1 kHz, whole macro | 0.47 | 0.85 | 0.34 | %/V |
| Output ripple per volt of supply ripple at 100 kHz, whole macro | 1.00 | 1.56 | 0.77 | %/V |
| Output ripple per volt of supply ripple at 1 MHz, whole macro | 2.08 | 3.75 | 2.10 | %/V |
| Output ripple per volt of supply ripple at 10 MHz, whole macro | 98.2 | 118.7 | 79.3 | %/V |

The outputs rise without overshoot from the supply ramp. Before the start-up was repaired they peaked at 1.14, 1.61 and 1.02 times their final value at tt, ss and ff (doc/failures.rst, entry 20). The output resistance is 1 / (g I_out), with g the model bench's fit of the extracted mirror's output conductance.

## 9 Curves

The curves below come from `make plots`, which runs the benches afresh with every block extracted. The output current over temperature at the three corners is shown in the figure below (tc bench).

![Output current over temperature](iout_temperature.png)

The output current under opposite 20 % sheet skew is shown in the figure below for the composite and for a simple series pair (skew bench at tt, series pair from its schematic).

![Skew comparison](skew.png)

Line regulation at the three corners is shown in the figure below (line bench).

![Line regulation](line.png)

Start-up from a 10 us supply ramp at code 0 is shown in the figure below (startup bench).

![Start-up](startup.png)

The output ripple per volt of supply ripple at the three corners is shown in the figure below (psrr bench, worst of the four outputs at code 0).

![Supply ripple](ripple.png)

The loop gain and phase at the three corners are shown in the figure below (loop bench, Middlebrook's method).

![Loop gain and phase](loop.png)

The mismatch of outputs 1 and 4 over 30 samples at tt is shown in the figure below (match bench).

![Mismatch histogram](mismatch.png)

The plots are drawn by `make plots` (kedri/plots.py) from fresh runs of those benches.

## 10 Layout

Every block is drawn by its own Magic Tcl script (layout/) from the PDK's device generators, with straight metal tracks and no router. Each passes DRC (Magic and KLayout) and LVS in its own sign-off configuration, signoff/kedri_BLOCK.toml, which also judges one row on that block alone at tt, ss and ff (section 4). Their sizes are given in the table below, from the same runs.

| Block | Area | Size | Wiring capacitance |
| --- | --- | --- | --- |
| kedri_rcomp | 6762 um2 | 90.7 x 74.5 um | 153 fF |
| kedri_mirror | 9401 um2 | 124.4 x 75.5 um | 1.83 pF |
| kedri_ota | 5351 um2 | 142.6 x 37.5 um | 614 fF |
| kedri_pass | 137 um2 | 11.4 x 12.0 um | 21 fF |
| kedri_bias | 15404 um2 | 94.7 x 162.6 um | 1.18 pF |
| kedri_mdac | 8654 um2 | 82.9 x 104.4 um | 645 fF |
| kedri_qdac | 3732 um2 | 112.9 x 33.1 um | 973 fF |
| kedri_bypass | 1816 um2 | 56.1 x 32.4 um | 109 fF |

Two composites are placed in the reference, so the drawn blocks take 58019 um2 (0.058 mm2). Section 11 places and wires them as one macro.

The composite holds its 25 res_generic_po units in one row and its 9 R_B and 10 alpha R_B units of res_high_po interleaved in a second row, with a dummy at each end of every row and the substrate ring tapped. The mirror holds its 25 main units in one common-centroid array inside a ring of dummies, with the input and each output centred on the array and two dummies one column either side of the centre, and the 25 cascodes in two rows of their own. The OTA's input pair is a common-centroid quad in one n-well with a dummy at each end, its NMOS load pair is a common-centroid row beside it, the bias mirror's 15 units share one row with the diodes at its centre, and the Miller capacitor is a MIM of 32 x 32 um with its bottom plate on the output. The pass device's four units sit in one p-tap ring. The bias block holds the 1 : 16 pair in one common-centroid array of 5 x 15 units inside a ring of dummies, with xmn1's four units about the centre, and the PMOS mirror in one row (dummy, xp3, xp2, xp1, xp4, dummy), so that the m DAC's copy xp4 sits beside the diode xp1. The m DAC's diode, base and bits are one array of three-device stacks inside a dummy ring, each group spread about the centre, and the q DAC's base and bits one array of two-device stacks inside a dummy ring, with the cascodes in a row of their own. The supply filter's 500 um resistor is folded into 20 equal segments beside its MIM.

The blocks are shown in the figures below, each with its scale in um and the layers drawn (`make pictures`).

![kedri_rcomp](kedri_rcomp.png)

![kedri_mirror](kedri_mirror.png)

![kedri_ota](kedri_ota.png)

![kedri_pass](kedri_pass.png)

![kedri_bias](kedri_bias.png)

![kedri_mdac](kedri_mdac.png)

![kedri_qdac](kedri_qdac.png)

![kedri_bypass](kedri_bypass.png)

## 11 Macro

The macro, cell kedri, is drawn by layout/kedri.tcl, which places the nine leaf instances of cells/kedri.spice and wires them with straight tracks. It passes DRC (Magic and KLayout), and LVS against cells/kedri.spice and the schematics of its leaves, in its own configuration, signoff/kedri_macro.toml, which also checks its LEF abstract and judges the output current on the whole extracted macro. Its size is given in the table below (`signoff run signoff/kedri_macro.toml`).

| Parameter | Value |
| --- | --- |
| Size | 364.42 x 171.27 um |
| Area | 62415 um2 (0.0624 mm2), 4.0 % above the 0.06 mm2 budget |
| Leaves | 58019 um2, 93 % of the outline |
| Wiring capacitance, leaves and top level | 6.14 pF |
| Devices | 378 after LVS merges parallel units |

The leaves stand 2 um apart. The two composites sit side by side at the lower left, mirrored about their common edge, and the bias block lies above them, over the replica composite whose top it reads. The m DAC lies beside the reference composite at node N, with the mirror above it and the pass device in the mirror's free upper corner beside its input. The OTA, the supply filter and the q DAC take the columns at the right. The q DAC was planned between the bias block and node N, but its long outline fits only the right-hand column, so its lines to node N, vbc and the mirror's input run up to 240 um on metal5. The area is above the budget because the leaves alone fill 97 % of it, and the gaps and unequal outlines of the leaves take the rest. The bias block's outline holds about 4300 um2 with no shape, 2400 um2 of it in a 13 um strip beside its main array, so a denser bias block is where the budget can be met. It was not redrawn (doc/failures.rst, entry 29).

Every net of the top level runs on one metal5 track, 1.6 um wide, and each leaf port reaches its track through a via stack and a straight metal4 drop. The leaves use metal4 only over their MIM capacitors, at the foot of the OTA and of the supply filter, and no drop crosses them. The supply straps are 5 um of metal5 across the full width, vss at y = 58 to 63 um and vdd at y = 166 to 171 um. At the supply current of 69.8 uA at tt and 84.8 uA at ff (startup bench, `make macro-figures`) a strap drops at most 0.25 mV end to end, and the drop from the reference composite to the vss strap, 59 um of 0.6 um metal4, raises the composite's foot by about 55 uV, which lowers the output by about 0.012 %. These are estimates from the drawn widths and Magic's sheet resistance at the high corner (56 mOhm/sq on metal4, 36 mOhm/sq on metal5), since the macro is extracted with its wiring capacitance only.

The pins are listed in the table below, from lef/kedri.lef. The signal pins end at the right edge, each on its own metal5 track, and the supply pins are the whole straps. Positions are in um from the lower-left corner.

| Pin | Direction | Layer | x | y |
| --- | --- | --- | --- | --- |
| vdd | supply | met5 | 0 to 364.42 | 166.0 to 171.0 |
| vss | ground | met5 | 0 to 364.42 | 58.0 to 63.0 |
| vref | input | met5 | 315.97 to 364.42 | 128.8 to 130.4 |
| iout1 | output | met5 | 255.60 to 364.42 | 162.2 to 163.8 |
| iout2 | output | met5 | 284.60 to 364.42 | 65.2 to 66.8 |
| iout3 | output | met5 | 282.60 to 364.42 | 68.4 to 70.0 |
| iout4 | output | met5 | 280.60 to 364.42 | 71.6 to 73.2 |
| en | input | met5 | 333.05 to 364.42 | 104.0 to 105.6 |
| tc0 | input | met5 | 335.35 to 364.42 | 91.2 to 92.8 |
| tc1 | input | met5 | 334.89 to 364.42 | 94.4 to 96.0 |
| tc2 | input | met5 | 334.43 to 364.42 | 97.6 to 99.2 |
| tc3 | input | met5 | 333.97 to 364.42 | 100.8 to 102.4 |

The macro uses every layer from li1 to met5, and the LEF obstructs li1 to met4 over the whole outline and met5 over its tracks, so no layer is left free above it. The following rules apply when the macro is placed:
- Route no net over the macro, and keep clocks and other switching nets at least 10 um from its outline. The mirror's gate line (mirror_in, about 10 pF of gate) and the cascode bias vbc (about 14 pF) run across the middle of the macro on metal5, and vbc also runs along the top edge in the bias block, 15 um inside the outline.
- Connect vdd and vss to the chip's grid at either end of their straps or along them. Each strap is 5 um wide and carries under 0.1 mA.
- Route each output from the right edge to its load on metal4 or metal5, away from switching nets. An output is a cascoded current source, so the resistance of its route does not matter, but the load must keep vdd - V(iout) above 0.43 V (section 3).
- Place the controller beside the right edge, where en and tc0 to tc3 end, and drive those pins from buffers on the macro's own vdd and vss, so that a high level is the macro's vdd.

The output current of the whole extracted macro, with the wiring between the leaves, is 10.00 uA at tt and 8.78 to 11.59 uA over tt, ss and ff (rows macro_iout_typ and macro_iout_all of `signoff run signoff/kedri_macro.toml`, macro bench). They agree with the figures of the leaves in kedri.toml's dc bench to six digits at tt and ff and within 0.006 % at ss (8.7823 to 8.7826 against 8.7821 to 8.7822 uA in one clean-clone run of `make check`), since the macro adds only wiring capacitance and no DC path, and the difference is well inside ngspice's default relative tolerance of 1e-3.

`make macro-figures` runs the tc, line, startup, enable, skew and psrr benches once at tt, ss and ff on the whole extracted macro and on the extracted leaves joined by ideal nets, and writes every figure of both in macro/results.md. The main figures are given in the table below, leaves first and macro second. The skew bench is run on the composite alone in the macro, since the series pair cannot be swapped into a flat netlist.

| Figure | Bench | tt | ss | ff |
| --- | --- | --- | --- | --- |
| Output TC, box method (ppm/C) | tc | 27.2 / 27.2 | 27.0 / 27.0 | 32.0 / 32.0 |
| Output TC change under 20 % sheet skew, worse direction (ppm/C) | skew | 4.0 / 4.0 | 3.2 / 3.2 | 4.1 / 4.1 |
| Line regulation (%) | line | 0.17 / 0.17 | 0.27 / 0.27 | 0.14 / 0.14 |
| Supply current (uA) | startup | 69.8 / 69.8 | 58.0 / 58.0 | 84.8 / 84.8 |
| Output error 20 us after the supply ramp starts, worst (%) | startup | 2.5e-5 / 2.7e-5 | 8.5e-5 / 9.0e-5 | 3.7e-6 / 4.2e-6 |
| Peak output during start-up over its final value | startup | 1.0000 / 1.0000 | 1.0000 / 1.0000 | 1.0024 / 1.0025 |
| Time from en rising to every output within 1 % (us) | enable | 2.4 / 2.3 | 3.6 / 3.5 | 2.0 / 1.9 |
| Peak output after en rises over its final value | enable | 1.0000 / 1.0000 | 1.0000 / 1.0000 | 1.0000 / 1.0000 |
| Largest current into an output in the first 1 us after en rises (uA) | enable | 5.3 / 5.9 | 0.63 / 0.54 | 9.8 / 9.7 |
| Largest charge into an output in the same microsecond (pC) | enable | 0.30 / 0.30 | 0.064 / 0.069 | 0.82 / 1.0 |
| Output ripple per volt of supply ripple at 100 kHz (%/V) | psrr | 0.89 / 1.00 | 1.43 / 1.56 | 0.67 / 0.77 |
| Output ripple per volt of supply ripple at 1 MHz (%/V) | psrr | 0.87 / 2.08 | 2.06 / 3.75 | 1.36 / 2.10 |
| Output ripple per volt of supply ripple at 10 MHz (%/V) | psrr | 92.8 / 98.2 | 112.7 / 118.7 | 74.6 / 79.3 |

Every TC, skew, line and supply-current figure is the same on the macro to five significant digits, the start-up error and peak moved by less than 0.1 %, and the settling times by up to 0.17 us. Two groups of figures moved by more than 0.1 %. The pulse into the outputs when en rises moved by -13 to +12 % in current and by up to +28 % in charge (doc/failures.rst, entries 30 and 31). The supply ripple above 1 kHz rose, to 1.5 to 2.4 times the leaves' at 1 MHz, from the top-level wiring's capacitance (section 8, and doc/failures.rst, entry 32). Neither has a row.

The macro is shown in the figures below (`make pictures`): the whole layout, and the top-level wiring over the outlines of the leaves.

![kedri](kedri.png)

![kedri top-level wiring](kedri_wiring.png)

For integrators who draw in xschem, xschem/kedri.sym is a symbol of the macro with the pins of cells/kedri.spice in their order, and xschem/kedri_tb.sch a testbench that feeds it as the dc bench does and prints the settled output currents. `make xschem` netlists the testbench and runs it on the schematics at tt, and gives 9.99686 uA on every output, as the dc bench does. The views of the macro are cells/kedri.spice with its leaves (SPICE), layout/kedri.tcl (layout, built by `make layout`), lef/kedri.lef (LEF), model/kedri.va (Verilog-A) and xschem/kedri.sym (symbol).

## 12 Behavioural model

model/kedri.va is a Verilog-A model for OpenVAF with the top level's pins, en and tc0 to tc3 included (a pin above vdd / 2 reads 1). It computes R(T) of the composite from each poly type's head and body and their tc1 and tc2, with the two sheet skews (gen_skew, high_skew) as parameters, then V(rtop)(T), m and q of the code from a base and four bit weights each with its own tc1 and tc2, the loop offset, and the mirror's copy ratio, output conductance and compliance, and the equation of section 1. Every current falls as tanh((vdd - v_floor) / v_soft) below the knee of the supply, so the outputs fall below the fitted minimum supply of the corner. The supply current is (1 + q) I_ref plus the bias currents. With en low the outputs carry nothing and the supply draws i_off exp(off_tc1 dt + off_tc2 dt^2), the off current fitted at the corner's supply.

The model bench fits every parameter at each corner from short block runs: the composite's units over temperature and under both sheet skews, the beta-multiplier with one m DAC stepped through its base and each bit over temperature, and over the supply, the loop without the mirror, the mirror with its bias, the mirror with five copies of the q DAC, the whole circuit against a falling supply for the headroom, and the whole circuit with en low at -40, 27 and 85 C for the off current. It then compares the model with the transistors at codes 0, -8 and +7. The model agrees within 0.056 % at code 0 and within 0.075 % at the end codes over tt, ss and ff (model bench of `signoff run signoff/kedri.toml`, extracted). Its off current at the corner is 0.77, 0.31 and 27.3 nA at tt, ss and ff (model bench, off_na), fitted to the off run and within 0.001 % of it at each of the three temperatures (off_error_pct). Its supply current with en high is the reference branch with its q share plus the OTA and bias branches in units of I_bm, fitted from the loop run. It is not fitted to the whole circuit, and it lies within 2.2, 2.0 and 2.4 % of the transistors' supply current over -40 to 85 C at code 0 at tt, ss and ff (model bench, idd_error_pct), below them at every point.

The fitted cards of tt, ss and ff are committed as model/kedri_tt.model, model/kedri_ss.model and model/kedri_ff.model, each with the name of the run that wrote it. `make cards` writes them again from fresh runs of the model bench, and writes the tt card's values into model/kedri.va as its defaults, so a bare `.model NAME kedri` is the tt fit. From a fresh clone the model runs as

    make model
    ngspice -b model/example.sp

in the project's root. The example deck loads the compiled model with `pre_osdi build/model/kedri.osdi`, includes model/kedri_tt.model and places

    nkedri vdd 0 vref iout1 iout2 iout3 iout4 en tc0 tc1 tc2 tc3 kedri_tt

It holds en low for 10 us, raises it, steps the code from 0 to +7 at 30 us, and prints every output and the supply current with en low, at code 0 and at code +7, and then output 1 over temperature at both codes. ngspice looks for build/model/kedri.osdi and model/kedri_tt.model from the folder that it runs in, so from any other folder both absolute paths must be given. The model bench itself runs inside the sign-off, as `make layout model` and then `signoff sim signoff/kedri.toml model --corner tt`.

The model gives output current against temperature, supply, vref, sheet skew, code and output voltage at DC, and the off current with en low. It has no start-up, no enable timing, no noise, no loop dynamics and no mismatch, and its supply headroom is a fit of the falling supply on a 20 mV grid, which puts the 99 % point at 1.28, 1.39 and 1.34 V at tt, ss and ff against the minsupply bench's 1.27, 1.39 and 1.34 V.

`make records` fits the model at tt and sweeps it over opposite sheet skew of up to 30 % in each direction, three supplies and -40 to 85 C, and runs six of those points on the transistors. records/results.md holds the table, and the plot is shown below. They were run again with the DACs in and every block extracted. The model's output TC stays between 27.3 and 31.3 ppm/C over the whole skew range and the three supplies, and the model is within 0.43 % of the transistors at every point run on both, worst at +30 % skew. Before the DACs were added that difference was at most 0.14 %, and it grows with the skew, so the model is best used within the 20 % of the specification's skew row, where it is within 0.26 %.

![Model records](records.png)

## 13 Verification

`signoff run` judges every row above at tt, ss and ff on each configuration in signoff/: kedri.toml of kind models, one configuration of kind analog for each of the eight drawn blocks, and kedri_macro.toml for the whole macro. The controller's logic and flow rows have no process corner and are judged once. The last runs ended in SIGNOFF PASS on all ten, with signoff/pending empty. Ten planted faults are caught:

| Fault | Patch | Caught by |
| --- | --- | --- |
| itc_doubled | the m DAC's diode drawn with six stacks in place of twelve, schematic and layout | iout_typ (11.64 uA at tt) |
| itc_doubled_model | the same, through the model bench | model_tc (387 to 395 ppm/C) |
| itc_doubled_block | the same, in the m DAC's own configuration | mdac_lsb |
| qdac_msb_half | the q DAC's top bit with four units in place of eight, schematic and layout | iout_typ (10.70 uA at tt, since code 0 sets bit 3), and qdac_lsb in the q DAC's own configuration |
| vbc_released | the cascode replica never cut and vbc never held, schematic and layout | enable_peak (1.31 at ss) |
| rcomp_series | the composite drawn as a series pair | rcomp_skew_ratio |
| rcomp_dummy_strap | a dummy strapped into the composite's string | LVS of kedri_rcomp |
| ready_early | ready one clock cycle early | logic_bench (372 failures) |
| mirror_supply_open | the drop from the mirror's supply rail to the vdd strap left out of the macro's wiring | LVS of the macro (the mirror's sources and n-well on a net of their own) |

The whole reference was run with every block extracted and again with the six blocks drawn in this round from their schematics (no estimated wire loads), at tt, ss and ff. The DC figures agree within 0.01 %, and every TC figure within 0.03 ppm/C. The figures that moved are listed in doc/failures.rst, entry 28: the phase margin fell by 1.2 deg, the error after a code step rose from 0.013 % to 0.076 % at worst, the start-up peak at ff from 1.0008 to 1.0024, and the off current rose by 0.13 nA at tt.

The following was not run or not covered:
- Mismatch is sampled 30 times at tt only, and the TC code's rows are judged without mismatch.
- Antenna and density rules were not run on the drawn blocks or the macro.
- The macro's row and its comparison with the leaves (section 11) are simulated with the wiring capacitance of the whole macro, but neither the macro nor the leaves with their wire resistance.
- Supply rejection over frequency has no limit. It was run at code 0 only, into outputs held by ideal sources, on the leaves joined by ideal nets and on the whole macro (`make macro-figures`, outside CI).
- The enable bench holds en low for 20 us. No bench runs a shorter power-down, after which the outputs overshoot (section 6).
- The off current is read 40 to 50 us after the supply ramp, while the leakage nodes still discharge. It was not run to its settled value in CI, and the model's off current is fitted to the same reading.
- Only the mixed bench drives en and the code from the controller through standard cells. Every other bench drives them from ideal sources through 1 kOhm.
- The enable and mixed benches add 1 fF from every node to ground (doc/failures.rst, entry 27).
- The controller's gate-level netlist was not simulated, and Magic's DRC of its routed GDS is not part of CI. Its timing was judged at the slow and fast Liberty corners only.
- The poly models of the PDK have no flicker noise.
