Written by make crossings from build/crossings/spec/table.md.
Benches: dc tc line loop startup enable, at the corners ss_reslow,ff_reshigh,ff_hot_low,fs_hot_low,sf_cold_high of crossings/kedri_crossings.toml.
Netlists: Schematic of kedri_ota, kedri_pass, kedri_bias, kedri_mdac, kedri_bypass and 1 more. Every other block is simulated from its extracted layout, wiring capacitance only.
iout_typ holds at tt only, so its misses here are expected; iout_all bounds these corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current at typical, every output at 0.9 V | at least 9.7, at most 10.3 | 11.743 | uA | ss_reslow | 8.6816 | 11.743 | missed on the schematic |
| Output current at every corner, every output at 0.9 V | at least 8, at most 12.5 | 8.6816 | uA | ff_reshigh | 8.6816 | 11.743 | met on the schematic |
| Output TC, box method over -40 to 85 C | at most 200 | 37.99 | ppm/C | ff_reshigh | 28.641 | 37.99 | met on the schematic |
| Line regulation over 1.62 to 1.98 V, outputs at 0.9 V | at most 0.5 | 0.26985 | % | sf_cold_high | 0.094742 | 0.26985 | met on the schematic |
| OTA loop phase margin, pass device and composite as load | at least 55 | 74.596 | deg | fs_hot_low | 74.596 | 81.368 | met on the schematic |
| Worst output error 20 us after the start of a 10 us supply ramp | at most 1 | 0.00014353 | % | ff_reshigh | 4.346e-10 | 0.00014353 | met on the schematic |
| Supply current with every output at 0.9 V | at most 150 | 80.978 | uA | fs_hot_low | 57.121 | 80.978 | met on the schematic |
| Peak of any output during start-up over its final value, codes -8, 0 and +7 | at most 1.2 | 1.0006 |  | ff_reshigh | 1 | 1.0006 | met on the schematic |
| Worst output error 20 us after en rises, codes -8, 0 and +7 | at most 1 | 1.8476e-08 | % | ff_reshigh | 1.7069e-10 | 1.8476e-08 | met on the schematic |
| Peak of any output after en rises over its final value, codes -8, 0 and +7 | at most 1.2 | 1.0006 |  | ss_reslow | 1 | 1.0006 | met on the schematic |
| OTA input pair, \|Vds\| - Vdsat of each side | at least 50 | 102.96 | mV | fs_hot_low | 102.96 | 672.12 | met on the schematic |
| Output mirror, \|Vds\| - Vdsat of the main and cascode devices of every branch | at least 50 | 68.216 | mV | ss_reslow | 68.216 | 752.44 | met on the schematic |
| Pass device, Vds - Vdsat | at least 80 | 132.34 | mV | ss_reslow | 132.34 | 807.33 | met on the schematic |
