# KEDRI

KEDRI is a SKY130 bias-current reference for a wearable sensing chip. It sources four 10 uA outputs from a 1.62 to 1.98 V supply over -40 to 85 C, untrimmed. Its temperature coefficient holds when the sheet resistances of res_high_po and res_generic_po drift apart, because the reference resistor is a parallel/series composite of the two types whose TC has no first derivative against their ratio. The 0.45 V reference at vref is external, and the outputs follow it (datasheet section 3 gives what it must meet).

A two-stage Miller OTA and an NMOS pass device force vref across the 44.6 kOhm composite. Both poly types have a positive TC in this kit, so no mix of them has zero TC. The composite is sized for +553 ppm/C instead, and a PTAT current from a beta-multiplier, built on a second copy of the same composite, cancels it at node N. A wide-swing cascoded PMOS mirror copies the reference branch 1:1 into the four outputs.

A signed 4-bit code on tc0 to tc3 sets the output TC for sensor compensation, from -412.8 ppm/C at code -8 to +293.4 ppm/C at code +7 at tt, in steps of 37.1 to 59.5 ppm/C over tt, ss and ff (tcode bench of `signoff run signoff/kedri.toml`, every block extracted). The m DAC sets the PTAT sink m I_bm from node N, mirrored from a diode of its own that a copy of the beta-multiplier's PMOS mirror feeds, so m holds while I_bm moves with the sheet skew. The q DAC sets the share q of the reference branch fed back to node N. Both follow the code together, so the output at 27 C stays within 0.35 % of its value at code 0. Code 0 (every pin low) is the design that the specification's rows judge.

The input en (high is on) switches the whole reference off for duty-cycled sensing. With en low every branch is cut and every node is pulled to a rail, and the supply draws 0.83 nA at typical (pd bench of `signoff run signoff/kedri.toml`, every block extracted). When en rises the reference starts through its power-up path, and every output is within 1 % within 3.6 us at every corner (enable bench of the same run). The start-up detector holds the cascode bias and the pass gate at vss until the core runs, so the outputs rise without overshoot from a supply ramp. When en rises, a pulse of 5.3, 0.63 and 9.8 uA at tt, ss and ff, and at most 0.82 pC, enters every output within the first microsecond, before the output rises (enable bench of the same run). At the fast, hot, high-resistance crossing corner (ff, 85 C, 1.98 V, resistors high) it reaches 1.17 times the final output (enable bench of `make crossings`, every block extracted). The outputs also overshoot when en rises again after a power-down as short as 0.1 us.

The controller, rtl/kedri_ctrl.sv, drives en and the code from the chip's register bank. It applies a new code or enable on one clock edge and raises ready a programmable number of clock cycles later (settle_cycles, 12 bits, 1000 for 20 us at 50 MHz), once the outputs have settled. It reaches the pins through standard cells on vdd, and is routed by the kit's stock OpenROAD flow (flow/run.sh).

```
                 ┌────────────┐    en     ┌──────────┐
 clk, rst_n ────►│            ├──►buf────►│          │
 en_req     ────►│ kedri_ctrl │  tc0..tc3 │  KEDRI   ├──► iout1..iout4
 tc_in, tc_load ►│            ├──►buf────►│reference │
 settle_cycles ─►│            │           │          │◄── vref
                 │            ├──► ready  └──────────┘
                 └────────────┘
```

The reference itself is built from the blocks below.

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

## Results

The table gives the figures of `signoff run signoff/kedri.toml` at code 0 unless a row names the codes, and the two rows marked "whole macro" those of `signoff run signoff/kedri_macro.toml`. The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 85 C, res and cap low). All eight blocks are drawn, and placed and wired as one macro by layout/kedri.tcl. The benches of kedri.toml simulate every leaf from its extracted netlist (wiring capacitance only) and join the leaves with the ideal nets of cells/kedri.spice. The macro's rows simulate the flat extraction of the whole macro, so the wiring between the leaves is in them too. The run writes this table to build/signoff/kedri/spec/table.md. The full datasheet, with the source and run of every figure, is doc/datasheet.md.

| Row | Limit | Worst | Corner | Netlist |
| --- | --- | --- | --- | --- |
| Output current at typical | 9.7 to 10.3 uA | 10.00 uA | tt | extracted blocks |
| Output current at every corner | 8.0 to 12.5 uA | 8.78 to 11.59 uA | ss, ff | extracted blocks |
| Output current at typical, whole macro | 9.7 to 10.3 uA | 10.00 uA | tt | whole extracted macro |
| Output current at every corner, whole macro | 8.0 to 12.5 uA | 8.78 to 11.59 uA | ss, ff | whole extracted macro |
| Output TC, box method, -40 to 85 C | 200 ppm/C max | 32.0 ppm/C | ff | extracted blocks |
| Output TC change under opposite 20 % sheet skew | 60 ppm/C max (stretch 30) | 4.0 ppm/C | tt | extracted blocks |
| The same for a simple series pair | printed only | 24.4 ppm/C | tt | extracted blocks, schematic series pair |
| Output TC change through m, core composite scaled by 0.859 and 1.123 | 2 ppm/C max | 0.96 ppm/C | ss | extracted blocks |
| Composite slope change under skew, against the series pair | 0.333 max | 0.157 | tt | extracted composite, schematic series pair |
| Line regulation, 1.62 to 1.98 V | 0.5 % max | 0.27 % | ss | extracted blocks |
| Mismatch of outputs 1 and 4, sigma of 30 samples | 1 % max | 0.36 % | tt | extracted blocks |
| OTA loop phase margin | 55 deg min | 74.5 deg | ff | extracted blocks |
| Output error 20 us after the start of the supply ramp, codes -8, 0 and +7 | 1 % max | 8.5e-5 % | ss | extracted blocks |
| Supply current, outputs included | 150 uA max | 69.8 uA | tt | extracted blocks |
| Mirror margin, every device above Vdsat | 50 mV min | 73.1 mV | ss | extracted blocks |
| TC slope at code -8 | -280 ppm/C max | -410.0 ppm/C | ss | extracted blocks |
| TC slope at code +7 | +240 ppm/C min | +280.2 ppm/C | ss | extracted blocks |
| TC slope step between adjacent codes | 20 to 70 ppm/C | 37.1 to 59.5 ppm/C | ss, ff | extracted blocks |
| Output at 27 C over the 16 codes, against code 0 | 1.5 % max | 0.35 % | ff | extracted blocks |
| Output error 20 us after the code steps from -8 to +7 and back | 1 % max | 0.076 % | tt | extracted blocks |
| Model against transistors, output current over -40 to 85 C | 0.5 % max | 0.056 % | ss | Verilog-A model against extracted blocks |
| The same at codes -8 and +7 | 0.5 % max | 0.075 % | ss | Verilog-A model against extracted blocks |
| Model output TC, box method | 200 ppm/C max | 31.8 ppm/C | ff | Verilog-A model |
| Supply current with en low, at typical | 10 nA max | 0.83 nA | tt | extracted blocks |
| Supply current with en low, every corner | 1000 nA max | 27.3 nA | ff | extracted blocks |
| Output error 20 us after en rises, codes -8, 0 and +7 | 1 % max | 3.1e-8 % | ss | extracted blocks |
| Peak output after en rises over its final value, codes -8, 0 and +7 | 1.2 max | 1.0000 | tt | extracted blocks |
| Peak output during start-up over its final value, codes -8, 0 and +7 | 1.2 max | 1.0024 | ff | extracted blocks |
| Controller: logic bench failures against its cycle model | 0 | 0 | none | RTL in Icarus |
| Controller: unknown outputs after reset | 0 | 0 | none | RTL in Icarus |
| Controller: routing violations after the OpenROAD flow | 0 | 0 | none | routed layout |
| Controller: worst setup or hold slack, slow and fast Liberty, 5 % derate | 0 ns min | 0.090 ns | fast hold | routed layout with its parasitics |
| Output error when ready rises, controller RTL driving the reference | 1 % max | 9.2e-6 % | ff | RTL through d_cosim, extracted blocks |

The dc bench over 30 mismatch samples at tt (`signoff sim signoff/kedri.toml dc --corner tt --samples 30`, extracted blocks) gives 120 output currents with a mean of 9.99 uA, a sigma of 0.55 % and a range of 9.85 to 10.12 uA.

Each drawn block, and the macro, has its own sign-off of kind analog, with DRC, LVS and its own rows on the extracted netlist at tt, ss and ff. The table gives the figures of `signoff run signoff/kedri_BLOCK.toml` for each block and of `signoff run signoff/kedri_macro.toml` for the macro, all from the extracted layout.

| Block | Row | Limit | Figure | Area |
| --- | --- | --- | --- | --- |
| kedri_rcomp | resistance at 27 C, tt | 44.11 to 45.01 kOhm | 44.55 kOhm | 6762 um2 |
| kedri_rcomp | TC at 27 C | 540 to 566 ppm/C | 552.8 to 553.4 ppm/C | |
| kedri_mirror | mismatch of outputs 1 and 4, sigma of 30 samples | 0.7 % max | 0.32 % | 9401 um2 |
| kedri_mirror | copy gain error of outputs 1 and 4 | -1 to 1 % | -0.07 to 0.08 % | |
| kedri_ota | input offset, sigma of 30 samples | 2.0 mV max | 1.10 mV | 5351 um2 |
| kedri_pass | gate voltage for 10 uA with 0.18 V across | 1.45 V max | 1.19 V | 137 um2 |
| kedri_bias | core current 10 us after the supply ramp, against its final value | 2 % max | 1.4e-5 % | 15404 um2 |
| kedri_mdac | least bit against the diode's current | 0.0917 to 0.1014 | 0.0964 to 0.0969 | 8654 um2 |
| kedri_qdac | least bit against the input branch's current | 0.0177 to 0.0216 | 0.0186 to 0.0204 | 3732 um2 |
| kedri_bypass | attenuation at 1 MHz | 12 dB min | 15.3 dB | 1816 um2 |
| kedri (macro) | output current of every output, whole macro, at tt | 9.7 to 10.3 uA | 10.00 uA | 62415 um2 |
| kedri (macro) | the same at every corner | 8.0 to 12.5 uA | 8.78 to 11.59 uA | |

The drawn blocks take 58019 um2 with both composites. The macro that places and wires them is 364.42 x 171.27 um, 62415 um2, which is 4.0 % above the budget of 0.06 mm2 (doc/failures.rst, entry 29). Its configuration, signoff/kedri_macro.toml, checks DRC, LVS of the flattened macro against cells/kedri.spice and its leaves, and its LEF abstract (lef/kedri.lef), and holds every output of the whole extracted macro to the output current limits at tt, ss and ff. The layouts are shown in doc/ (kedri_BLOCK.png, kedri.png and kedri_wiring.png) and in the datasheet, sections 10 and 11, which also give the macro's pins and placement rules. The five crossing corners are recorded in `crossings/results.md`, run with every block extracted, at code 0, with the start-up and enable benches at codes -8, 0 and +7 and the tcode and codestep benches at every code. Every row that applies is met there, and the code's end slopes keep at least 18.6 ppm/C of margin to their rows.

`signoff/pending` lists what is not met or not built, and every run prints it. It is empty, and `signoff run` ends in SIGNOFF PASS on each configuration. The design review's findings and their coverage are in `doc/design_review.rst`, and the design failures met on the way in `doc/failures.rst`.

## Commands

`make` builds the layouts and simulates the reference at typical (dc, tc, line, loop and startup benches), printing each row's figure. `make check` runs the measurement tests, builds the layouts, the model and the controller's Icarus image and then runs `signoff run` on each configuration in `signoff/`. CI runs `.ci/run`, which installs what the tests import and calls `make check`. It took 18 min 51 s on 8 cores in a fresh clone with an empty HOME (commit ad394ba), most of it in `signoff run signoff/kedri.toml` (700 s of rows and 393 s of planted faults), since every block is simulated from its extracted layout. The sign-offs of the blocks and of the macro start on four cores each once the reference's faults begin, and end before them.

`make layout` runs each script in `layout/` through Magic in batch and writes the views to `build/layout/`, and `make model` compiles `model/kedri.va` with OpenVAF into `build/model/`. `make rtl` lints the controller with Verilator and compiles it with Icarus for the mixed-signal bench, and `make flow` runs the OpenROAD flow into `build/flow/orfs/`. No GDS, extracted netlist or compiled model is committed.

Nine design commands are kept beside them, outside CI. `make sizing` re-derives the unit counts of the composite from the kit's resistor models, and `make crossings` runs the dc, tc, line, loop, startup, enable, tcode and codestep benches at the crossing corners and writes `crossings/results.md`. `make cards` fits the model at tt, ss and ff, writes the cards in `model/` and the tt card's values into the model's defaults, and `make loop-codes` runs the loop bench at codes -8 and +7 at every corner. `make pictures` draws the layout pictures in `doc/` with KLayout, each with a scale and a legend of the layers, and `make plots` the datasheet's curves from fresh bench runs. `make records` fits the model at tt, sweeps it over opposite sheet skew of up to 30 %, supply and temperature, runs six of those points on the transistors, and writes `records/` and `doc/records.png`. These three install matplotlib. `make macro-figures` runs the tc, line, startup, enable, skew and psrr benches at tt, ss and ff on the whole extracted macro and on the extracted leaves, and writes both side by side in `macro/results.md`. `make xschem` netlists the testbench of the macro's xschem symbol (`xschem/`) and runs it on the schematics at tt.

## Tools

The project needs ngspice 45 with d_cosim, the sky130A kit under `$PDK_ROOT`, Magic, Netgen, KLayout, xschem, OpenVAF, Icarus Verilog, Verilator, Yosys with read_slang, OpenROAD and the stock OpenROAD flow under `$FLOW_HOME`, Python 3 with numpy and pytest (and matplotlib for the plots), and `signoff`, the sign-off command, which runs the benches at every corner and judges each figure against the limits in `signoff/kedri.limits.toml`. A run ends in one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything which failed is listed as pending.

## Layout of the repository

| Path | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit for each block, and the top level kedri.spice |
| benches/ | ngspice decks, one for each row group, the shared harness and its three-code copy, the code and enable inputs, the tap map and its flat copy for the macro (written by `python3 -m kedri.taps flat`), the block decks of the model bench in benches/model, and the controller's testbenches in benches/logic |
| model/ | the Verilog-A model, its fitted cards of tt, ss and ff (generated by `make cards`), and an example deck |
| kedri/ | measurements, the logic and flow benches, the tap check, the skew, code and model benches and their fits, the model records, the plots, the layout pictures' scale and legend, and the composite sizing, in Python |
| signoff/ | the sign-off configuration of the reference, one for each drawn block, one for the macro, the locked limits and the pending list |
| layout/ | one Magic Tcl script for each block, the macro's script kedri.tcl, and the picture script |
| lef/ | the macro's LEF abstract, written by layout/kedri.tcl |
| xschem/ | the macro's xschem symbol, its testbench, an rc file and the script that netlists and runs it |
| macro/ | the configuration of `make macro-figures` and its recorded results |
| rtl/ | the controller, kedri_ctrl.sv |
| flow/ | the controller's OpenROAD flow script, its configuration, constraints and one-corner timing script |
| tests/ | pytest cases, the test inputs in tests/cases and the planted faults in tests/faults |
| crossings/ | the crossing-corner configuration and its recorded results |
| records/ | the model-records configuration and its recorded results |
| doc/ | datasheet, design review, design failures, plots and layout pictures |
