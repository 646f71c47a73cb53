Written by make crossings from build/crossings/spec/table.md and the enable lines of build/crossings.log.
Benches: dc tc line loop startup enable tcode codestep, at the corners ss_reslow,ff_reshigh,ff_hot_low,fs_hot_low,sf_cold_high of crossings/kedri_crossings.toml.
Netlists: Configured netlists, as signoff sim reports them. Every block listed in signoff/kedri.toml with a layout is simulated from its extracted layout, wiring capacitance only.
iout_typ holds at tt only, so its misses here are expected; iout_all bounds these corners.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output current at typical, every output at 0.9 V | at least 9.7, at most 10.3 | 11.753 | uA | ss_reslow | 8.6633 | 11.753 | missed |
| Output current at every corner, every output at 0.9 V | at least 8, at most 12.5 | 8.6633 | uA | ff_reshigh | 8.6633 | 11.753 | met |
| Output TC, box method over -40 to 85 C | at most 200 | 41.282 | ppm/C | fs_hot_low | 27.299 | 41.282 | met |
| Line regulation over 1.62 to 1.98 V, outputs at 0.9 V | at most 0.5 | 0.27405 | % | sf_cold_high | 0.10265 | 0.27405 | met |
| OTA loop phase margin, pass device and composite as load | at least 55 | 73.725 | deg | fs_hot_low | 73.725 | 80.393 | met |
| Worst output error 20 us after the start of a 10 us supply ramp | at most 1 | 0.00028862 | % | ff_reshigh | 8.7266e-11 | 0.00028862 | met |
| Supply current with every output at 0.9 V | at most 150 | 84.049 | uA | fs_hot_low | 58.732 | 84.049 | met |
| TC slope at code -8, least squares over -40 to 85 C | at most -280 | -402.5 | ppm/C | fs_hot_low | -418.03 | -402.5 | met |
| TC slope at code +7, least squares over -40 to 85 C | at least 240 | 258.57 | ppm/C | sf_cold_high | 258.57 | 326.61 | met |
| Smallest TC slope step between adjacent codes | at least 20 | 36.278 | ppm/C | sf_cold_high | 36.278 | 39.188 | met |
| Largest TC slope step between adjacent codes | at most 70 | 60.093 | ppm/C | fs_hot_low | 55.898 | 60.093 | met |
| Output at 27 C over the 16 codes against code 0, worst output | at most 1.5 | 0.77481 | % | ff_reshigh | 0.14494 | 0.77481 | met |
| Worst output error 20 us after the code steps from -8 to +7 and back | at most 1 | 0.083338 | % | sf_cold_high | 1.3433e-05 | 0.083338 | met |
| Peak of any output during start-up over its final value, codes -8, 0 and +7 | at most 1.2 | 1.0031 |  | ff_reshigh | 1 | 1.0031 | met |
| Worst output error 20 us after en rises, codes -8, 0 and +7 | at most 1 | 3.8585e-08 | % | ff_reshigh | 1.4427e-14 | 3.8585e-08 | met |
| Peak of any output after en rises over its final value, codes -8, 0 and +7 | at most 1.2 | 1.1653 |  | ff_reshigh | 1 | 1.1653 | met |
| OTA input pair, \|Vds\| - Vdsat of each side | at least 50 | 102.96 | mV | fs_hot_low | 102.96 | 672.12 | met |
| Output mirror, \|Vds\| - Vdsat of the main and cascode devices of every branch | at least 50 | 68.101 | mV | ss_reslow | 68.101 | 752.42 | met |
| Pass device, Vds - Vdsat | at least 80 | 132.2 | mV | ss_reslow | 132.2 | 807.75 | met |

The enable bench's figures at each corner, codes -8, 0 and +7, as signoff sim prints them. glitch_ua and glitch_pc are the largest current and charge into an output in the first microsecond after en rises, and glitch_code the code of the largest current.

    enable ss_reslow: error_pct=4.3103e-10..1.3966e-08, peak_ratio=1, settle_us=2.7796..2.8296, glitch_ua=0.79615, glitch_pc=0.065041, glitch_code=-8
    enable ff_reshigh: error_pct=2.4884e-09..3.8585e-08, peak_ratio=1.1229..1.1653, settle_us=2.1685..2.3185, glitch_ua=9.9221, glitch_pc=0.6058, glitch_code=-8
    enable ff_hot_low: error_pct=1.4427e-14..5.9541e-09, peak_ratio=1, settle_us=2.068..2.168, glitch_ua=3.6722, glitch_pc=0.70083, glitch_code=-8
    enable fs_hot_low: error_pct=7.1866e-11..1.3274e-08, peak_ratio=1, settle_us=2.2798..2.4298, glitch_ua=3.0331, glitch_pc=0.82413, glitch_code=-8
    enable sf_cold_high: error_pct=1.2007e-09..2.6933e-08, peak_ratio=1, settle_us=2.648..2.748, glitch_ua=1.2169, glitch_pc=0.04168, glitch_code=-8
