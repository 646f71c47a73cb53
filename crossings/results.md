Written by make crossings from build/crossings/spec/table.md.
Benches: dc tc line loop startup, at the corners ss_reslow,ff_reshigh,ff_hot_low,fs_hot_low,sf_cold_high of crossings/kedri_crossings.toml.
Netlists: Schematic of kedri_ota, kedri_pass, kedri_bias. Every other block is simulated from its extracted layout, wiring capacitance only.
iout_typ holds at tt only, so its misses here are expected; iout_all bounds these corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current at typical, every output at 0.9 V | at least 9.7, at most 10.3 | 11.641 | uA | fs_hot_low | 8.7344 | 11.641 | missed on the schematic |
| Output current at every corner, every output at 0.9 V | at least 8, at most 12.5 | 8.7344 | uA | ff_reshigh | 8.7344 | 11.641 | met on the schematic |
| Output TC, box method over -40 to 85 C | at most 200 | 33.953 | ppm/C | ss_reslow | 29.362 | 33.953 | met on the schematic |
| Line regulation over 1.62 to 1.98 V, outputs at 0.9 V | at most 0.5 | 0.26982 | % | sf_cold_high | 0.10075 | 0.26982 | met on the schematic |
| OTA loop phase margin, pass device and composite as load | at least 55 | 74.883 | deg | fs_hot_low | 74.883 | 81.647 | met on the schematic |
| Worst output error 20 us after the start of a 10 us supply ramp | at most 1 | 0.00013797 | % | ss_reslow | 8.5127e-08 | 0.00013797 | met on the schematic |
| Supply current with every output at 0.9 V | at most 150 | 79.621 | uA | fs_hot_low | 55.926 | 79.621 | met on the schematic |
| OTA input pair, \|Vds\| - Vdsat of each side | at least 50 | 102.96 | mV | fs_hot_low | 102.96 | 672.12 | met on the schematic |
| Output mirror, \|Vds\| - Vdsat of the main and cascode devices of every branch | at least 50 | 67.885 | mV | ss_reslow | 67.885 | 1197.2 | met on the schematic |
| Pass device, Vds - Vdsat | at least 80 | 133.71 | mV | ss_reslow | 133.71 | 806.12 | met on the schematic |
