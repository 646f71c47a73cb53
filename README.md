# KEDRI

KEDRI is a SKY130 bias-current reference for a wearable sensing chip. It sources four 10 uA outputs from a 1.62 to 1.98 V supply over -40 to 85 C, untrimmed. Its temperature coefficient holds when the sheet resistances of res_high_po and res_generic_po drift apart, because the reference resistor is a parallel/series composite of the two types whose TC has no first derivative against their ratio.

A two-stage Miller OTA and an NMOS pass device force the 0.45 V reference across the 45 kOhm composite. Both poly types have a positive TC in this kit, so no mix of them has zero TC. The composite is sized for +553 ppm/C instead, and a PTAT current from a beta-multiplier, built on a second copy of the same composite, cancels it at node N. A wide-swing cascoded PMOS mirror copies the reference branch 1:1 into the four outputs and returns one fifth of it to node N.

```
                    vref (0.45 V)
                         │
 ┌────────────┐ ibias ┌──▼─────────┐ gate ┌────────────┐ mirror_in ┌──────────────┐
 │ kedri_bias ├──────►│ kedri_ota  ├─────►│ kedri_pass ├──────────►│ kedri_mirror ├──► iout1..iout4
 │ beta-mult. │       └──▲─────────┘      └─────┬──────┘           │  1:1 (x4)    │
 │ start-up   │          │ inn                  │ source           │  1/5 (outq)  │
 │            ├─ vbc ────┼──────────────────────┼─────────────────►│              │
 │ rtop   itc │          │                      │                  └──────┬───────┘
 └──┬──────▲──┘          └──────────────── n_top (0.45 V) ◄──────────────┘ outq
    │      └──────────── m I_bm ──────────────────┤
 kedri_rcomp (replica)                     kedri_rcomp (45 kOhm)
    │                                             │
   VSS                                           VSS
```

## Results

The table gives the figures of `signoff run signoff/kedri.toml` on the schematic, with every block as transistors and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is not built yet. The corners are tt (1.80 V, 27 C), ss (1.62 V, -40 C, res and cap high) and ff (1.98 V, 85 C, res and cap low).

| Row | Limit | Worst | Corner | Netlist |
| --- | --- | --- | --- | --- |
| Output current at typical | 9.7 to 10.3 uA | 9.90 uA | tt | schematic |
| Output current at every corner | 8.0 to 12.5 uA | 8.64 to 11.53 uA | ss, ff | schematic |
| Output TC, box method, -40 to 85 C | 200 ppm/C max | 33.1 ppm/C | ss | schematic |
| Output TC change under opposite 20 % sheet skew | 60 ppm/C max (stretch 30) | 3.4 ppm/C | tt | schematic |
| The same for a simple series pair | printed only | 23.6 ppm/C | tt | schematic |
| Line regulation, 1.62 to 1.98 V | 0.5 % max | 0.22 % | ss | schematic |
| Mismatch of outputs 1 and 4, sigma of 30 samples | 1 % max | 0.42 % | tt | schematic |
| OTA loop phase margin | 55 deg min | 75.8 deg | ff | schematic |
| Output error 20 us after the start of the supply ramp | 1 % max | below 1e-5 % | ss | schematic |
| Supply current, outputs included | 150 uA max | 66.0 uA | tt | schematic |
| Model against transistors | 0.5 % max | not built | | |

Rows that are not met or not built yet are listed in `signoff/pending`, which every run prints. The design review's findings and their coverage are in `doc/design_review.rst`, and the design failures met on the way in `doc/failures.rst`.

## Commands

`make` simulates the reference at typical (dc, tc, line, loop and startup benches) and prints each row's figure. `make check` runs the measurement tests and then `signoff run` on each configuration in `signoff/`. CI runs `.ci/run`, which installs what the tests import and calls `make check`.

Two design commands are kept beside them. `make sizing` re-derives the unit counts of the composite from the kit's resistor models, and `make crossings` runs the shortest benches at the crossing corners and writes `crossings/results.md`.

## Tools

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the sign-off command, which runs the benches at every corner and judges each figure against the limits in `signoff/kedri.limits.toml`. A run ends in one verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything which failed is listed as pending.

## Layout of the repository

| Path | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit for each block, and the top level kedri.spice |
| benches/ | ngspice decks, one for each row group, and the shared harness |
| kedri/ | measurements, the skew runs and the composite sizing, in Python |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, the test inputs in tests/cases and the planted faults in tests/faults |
| crossings/ | the crossing-corner configuration and its recorded results |
| doc/ | design review and design failures |
