Written by make crossings from build/crossings/spec/table.md, on the schematic,
at the corners ss_reslow, ff_reshigh and ff_hot_low of crossings/kedri_crossings.toml.
iout_typ holds at tt only, so its misses here are expected; iout_all bounds these corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current at typical, every output at 0.9 V | at least 9.7, at most 10.3 | 11.526 | uA | ss_reslow | 8.6456 | 11.526 | missed on the schematic |
| Output current at every corner, every output at 0.9 V | at least 8, at most 12.5 | 8.6456 | uA | ff_reshigh | 8.6456 | 11.526 | met on the schematic |
| Output TC, box method over -40 to 85 C | at most 200 | 32.051 | ppm/C | ss_reslow | 29.131 | 32.051 | met on the schematic |
| Line regulation over 1.62 to 1.98 V, outputs at 0.9 V | at most 0.5 | 0.206 | % | ss_reslow | 0.12375 | 0.206 | met on the schematic |
| OTA loop phase margin, pass device and composite as load | at least 55 | 75.216 | deg | ss_reslow | 75.216 | 81.614 | met on the schematic |
| Worst output error 20 us after the start of a 10 us supply ramp | at most 1 | 8.5266e-06 | % | ss_reslow | 3.2846e-08 | 8.5266e-06 | met on the schematic |
| Supply current with every output at 0.9 V | at most 150 | 79.167 | uA | ff_hot_low | 60.209 | 79.167 | met on the schematic |
| OTA input pair, \|Vds\| - Vdsat of each side | at least 50 | 213.37 | mV | ff_hot_low | 213.37 | 511.79 | met on the schematic |
| Output mirror, \|Vds\| - Vdsat of the main and cascode devices of every branch | at least 50 | 79.388 | mV | ff_reshigh | 79.388 | 947.85 | met on the schematic |
| Pass device, Vds - Vdsat | at least 80 | 135.95 | mV | ss_reslow | 135.95 | 808.42 | met on the schematic |
