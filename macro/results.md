Written by make macro-figures from build/macro-figures.
Leaves: signoff/kedri.toml, every leaf extracted, wiring capacitance only.
Macro: macro/kedri_macro_figures.toml, the whole macro extracted flat, wiring capacitance only.

6 of 45 figures moved by more than their bound (1 ppm/C for a TC, 0.1 % of a current or a charge, 0.1 points of a percentage).

| Bench | Corner | Figure | Leaves | Macro | Largest change | Finding |
|---|---|---|---|---|---|---|
| tc | tt | slope_ppm | 4.01767 | 4.01767 | +0 | no |
| tc | tt | tc_ppm | 27.2181 | 27.2181 | +0 | no |
| tc | ss | slope_ppm | -2.77693 | -2.77693 | +0 | no |
| tc | ss | tc_ppm | 26.9811 | 26.9811 | +0 | no |
| tc | ff | slope_ppm | 12.1991 | 12.1991 | +0 | no |
| tc | ff | tc_ppm | 31.964 | 31.964 | +0 | no |
| line | tt | line_pct | 0.172414 | 0.172414 | +0 | no |
| line | ss | line_pct | 0.266537 | 0.266537 | +0 | no |
| line | ff | line_pct | 0.135006 | 0.135006 | +0 | no |
| startup | tt | error_pct | 4.16946e-08 to 2.49516e-05 | 1.10623e-06 to 2.72632e-05 | +2.31e-06 | no |
| startup | tt | idd_ua | 69.8313 | 69.8313 | +0 | no |
| startup | tt | peak_ratio | 1 | 1 | +0 | no bound |
| startup | tt | peak_ua | 9.99492 to 9.99965 | 9.99492 to 9.99965 | +0 | no |
| startup | tt | settle_us | 10.1 to 10.15 | 10.15 to 10.3 | +0.15 | no bound |
| startup | ss | error_pct | 1.75189e-07 to 8.47899e-05 | 4.80396e-06 to 9.01678e-05 | +5.39e-06 | no |
| startup | ss | idd_ua | 57.9835 | 57.9835 | +0 | no |
| startup | ss | peak_ratio | 1 | 1 | +0 | no bound |
| startup | ss | peak_ua | 8.63677 to 8.98998 | 8.63677 to 8.98998 | +0 | no |
| startup | ss | settle_us | 12.55 to 12.6 | 12.6 to 12.7 | +0.1 | no bound |
| startup | ff | error_pct | 1.04686e-09 to 3.71468e-06 | 2.28565e-08 to 4.18657e-06 | +4.81e-07 | no |
| startup | ff | idd_ua | 84.7618 | 84.7618 | +0 | no |
| startup | ff | peak_ratio | 1 to 1.00242 | 1 to 1.00246 | -8e-05 | no bound |
| startup | ff | peak_ua | 11.3493 to 11.7925 | 11.3493 to 11.7929 | -0.001 | no |
| startup | ff | settle_us | 8.5 to 8.6 | 8.6 to 8.7 | +0.15 | no bound |
| enable | tt | error_pct | 3.38985e-14 to 7.06231e-09 | 3.20003e-10 to 1.09556e-08 | +1.1e-08 | no |
| enable | tt | glitch_code | -8 | -8 | +0 | no bound |
| enable | tt | glitch_pc | 0.428867 | 0.270325 | -0.159 | yes |
| enable | tt | glitch_ua | 5.03848 | 2.57313 | -2.47 | yes |
| enable | tt | peak_ratio | 1 | 1 | +0 | no bound |
| enable | tt | settle_us | 2.275 to 2.375 | 2.225 to 2.325 | -0.1 | no bound |
| enable | ss | error_pct | 1.20126e-09 to 2.82043e-08 | 1.10991e-11 to 3.77576e-08 | +1.67e-08 | no |
| enable | ss | glitch_code | -8 | 7 | +15 | no bound |
| enable | ss | glitch_pc | 0.0598292 | 0.0665119 | +0.00668 | yes |
| enable | ss | glitch_ua | 0.3978 | 0.501266 | +0.103 | yes |
| enable | ss | peak_ratio | 1 | 1 | +0 | no bound |
| enable | ss | settle_us | 3.525 to 3.625 | 3.375 to 3.475 | -0.15 | no bound |
| enable | ff | error_pct | 8.49767e-11 to 7.33096e-09 | 2.58743e-10 to 5.90343e-09 | -5.61e-09 | no |
| enable | ff | glitch_code | -8 | 7 | +15 | no bound |
| enable | ff | glitch_pc | 0.778897 | 0.977934 | +0.199 | yes |
| enable | ff | glitch_ua | 4.18721 | 4.5948 | +0.408 | yes |
| enable | ff | peak_ratio | 1 | 1 | +0 | no bound |
| enable | ff | settle_us | 1.775 to 1.925 | 1.725 to 1.875 | -0.05 | no bound |
| skew | tt | dtc_ppm | 0.164774 to 3.9559 | 0.164777 to 3.9559 | +3e-06 | no |
| skew | ss | dtc_ppm | 1.08782 to 3.21419 | 1.08782 to 3.21419 | -1e-05 | no |
| skew | ff | dtc_ppm | 0.127346 to 4.10575 | 0.127345 to 4.10575 | -1e-05 | no |
