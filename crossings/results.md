Written by make crossings from build/crossings/spec/table.md.
Benches: dc tc line loop startup, at the corners ss_reslow,ff_reshigh,ff_hot_low,fs_hot_low,sf_cold_high of crossings/kedri_crossings.toml.
Netlists: Schematic of kedri_ota, kedri_pass, kedri_bias, kedri_mdac, kedri_qdac. Every other block is simulated from its extracted layout, wiring capacitance only.
iout_typ holds at tt only, so its misses here are expected; iout_all bounds these corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current at typical, every output at 0.9 V | at least 9.7, at most 10.3 | 11.742 | uA | ss_reslow | 8.6817 | 11.742 | missed on the schematic |
| Output current at every corner, every output at 0.9 V | at least 8, at most 12.5 | 8.6817 | uA | ff_reshigh | 8.6817 | 11.742 | met on the schematic |
| Output TC, box method over -40 to 85 C | at most 200 | 37.965 | ppm/C | ff_reshigh | 28.633 | 37.965 | met on the schematic |
| Line regulation over 1.62 to 1.98 V, outputs at 0.9 V | at most 0.5 | 0.27268 | % | sf_cold_high | 0.097768 | 0.27268 | met on the schematic |
| OTA loop phase margin, pass device and composite as load | at least 55 | 74.597 | deg | fs_hot_low | 74.597 | 81.368 | met on the schematic |
| Worst output error 20 us after the start of a 10 us supply ramp | at most 1 | 0.00026903 | % | sf_cold_high | 9.5413e-08 | 0.00026903 | met on the schematic |
| Supply current with every output at 0.9 V | at most 150 | 80.964 | uA | fs_hot_low | 57.121 | 80.964 | met on the schematic |
| OTA input pair, \|Vds\| - Vdsat of each side | at least 50 | 102.96 | mV | fs_hot_low | 102.96 | 672.12 | met on the schematic |
| Output mirror, \|Vds\| - Vdsat of the main and cascode devices of every branch | at least 50 | 66.634 | mV | ss_reslow | 66.634 | 753.27 | met on the schematic |
| Pass device, Vds - Vdsat | at least 80 | 132.28 | mV | ss_reslow | 132.28 | 807.32 | met on the schematic |
