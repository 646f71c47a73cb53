Written by make macro-figures from build/macro-figures.
Leaves: signoff/kedri.toml, every leaf extracted, wiring capacitance only.
Macro: macro/kedri_macro_figures.toml, the whole macro extracted flat, wiring capacitance only.

6 of 57 figures moved by more than their bound (1 ppm/C for a TC, 0.1 % of a current or a charge, 0.1 points of a percentage).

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
| enable | tt | error_pct | 2.75126e-10 to 1.21625e-08 | 4.20277e-10 to 1.96867e-08 | +1.87e-08 | no |
| enable | tt | glitch_code | -8 | -8 | +0 | no bound |
| enable | tt | glitch_pc | 0.297743 | 0.29946 | +0.00172 | yes |
| enable | tt | glitch_ua | 5.25785 | 5.8693 | +0.611 | yes |
| enable | tt | peak_ratio | 1 | 1 | +0 | no bound |
| enable | tt | settle_us | 2.31901 to 2.41901 | 2.22951 to 2.32951 | -0.0895 | no bound |
| enable | ss | error_pct | 2.98577e-09 to 3.09398e-08 | 1.67734e-09 to 3.82867e-08 | +1.85e-08 | no |
| enable | ss | glitch_code | -8 | -8 | +0 | no bound |
| enable | ss | glitch_pc | 0.0635015 | 0.0685851 | +0.00508 | yes |
| enable | ss | glitch_ua | 0.625741 | 0.541768 | -0.084 | yes |
| enable | ss | peak_ratio | 1 | 1 | +0 | no bound |
| enable | ss | settle_us | 3.51144 to 3.61144 | 3.39688 to 3.49688 | -0.165 | no bound |
| enable | ff | error_pct | 3.85239e-10 to 1.02573e-08 | 1.70815e-10 to 5.2574e-09 | -8.55e-09 | no |
| enable | ff | glitch_code | -8 | -8 | +0 | no bound |
| enable | ff | glitch_pc | 0.819057 | 1.04673 | +0.228 | yes |
| enable | ff | glitch_ua | 9.82614 | 9.69907 | -0.127 | yes |
| enable | ff | peak_ratio | 1 | 1 | +0 | no bound |
| enable | ff | settle_us | 1.81011 to 1.96011 | 1.74033 to 1.89033 | -0.0698 | no bound |
| skew | tt | dtc_ppm | 0.164774 to 3.9559 | 0.164777 to 3.9559 | +3e-06 | no |
| skew | ss | dtc_ppm | 1.08782 to 3.21419 | 1.08782 to 3.21419 | -1e-05 | no |
| skew | ff | dtc_ppm | 0.127346 to 4.10575 | 0.127345 to 4.10575 | -1e-05 | no |
| psrr | tt | ripple_100khz | 0.886008 | 1.001 | +0.115 | no bound |
| psrr | tt | ripple_10mhz | 92.8104 | 98.2059 | +5.4 | no bound |
| psrr | tt | ripple_1khz | 0.474659 | 0.474678 | +1.9e-05 | no bound |
| psrr | tt | ripple_1mhz | 0.870065 | 2.08423 | +1.21 | no bound |
| psrr | ss | ripple_100khz | 1.43479 | 1.56074 | +0.126 | no bound |
| psrr | ss | ripple_10mhz | 112.673 | 118.743 | +6.07 | no bound |
| psrr | ss | ripple_1khz | 0.845445 | 0.845463 | +1.8e-05 | no bound |
| psrr | ss | ripple_1mhz | 2.05724 | 3.74799 | +1.69 | no bound |
| psrr | ff | ripple_100khz | 0.670398 | 0.77068 | +0.1 | no bound |
| psrr | ff | ripple_10mhz | 74.6206 | 79.2591 | +4.64 | no bound |
| psrr | ff | ripple_1khz | 0.343733 | 0.343751 | +1.8e-05 | no bound |
| psrr | ff | ripple_1mhz | 1.36059 | 2.09903 | +0.738 | no bound |
