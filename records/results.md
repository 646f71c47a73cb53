# KEDRI model records

Written by make records (kedri/records.py), with records.csv (the model's mean output
current) and samples.csv (the points also run on transistors) beside it. The model is
fitted at tt by the model bench's block runs, drawn blocks extracted. Every figure below
comes from the model, except the transistor box TC and the differences of the second
table, which come from the whole circuit on transistors at the same points.

The box TC of the output over -40 to 85 C, for opposite sheet skew (res_generic_po up
by the skew and res_high_po down by it) and supply, is given in the table below.

| Skew (%) | 1.62 V (ppm/C) | 1.80 V (ppm/C) | 1.98 V (ppm/C) |
| ---: | ---: | ---: | ---: |
| -30 | 34.5 | 34.4 | 34.4 |
| -25 | 33.4 | 33.4 | 33.4 |
| -20 | 32.5 | 32.5 | 32.5 |
| -15 | 31.8 | 31.8 | 31.8 |
| -10 | 31.3 | 31.2 | 31.2 |
| -5 | 30.9 | 30.9 | 30.8 |
| +0 | 30.7 | 30.7 | 30.6 |
| +5 | 30.7 | 30.6 | 30.6 |
| +10 | 30.8 | 30.8 | 30.8 |
| +15 | 31.2 | 31.2 | 31.2 |
| +20 | 31.8 | 31.8 | 31.8 |
| +25 | 32.7 | 32.7 | 32.6 |
| +30 | 33.8 | 33.8 | 33.8 |

The points that were also simulated on transistors, and the worst difference of the
model from them over -40 to 85 C, are listed in the table below.

| Skew (%) | Supply (V) | Worst difference (%) | Transistor box TC (ppm/C) | Model box TC (ppm/C) |
| ---: | ---: | ---: | ---: | ---: |
| -30 | 1.80 | 0.080 | 34.9 | 34.4 |
| -20 | 1.80 | 0.057 | 32.7 | 32.5 |
| +0 | 1.62 | 0.071 | 33.2 | 30.7 |
| +0 | 1.98 | 0.065 | 30.6 | 30.6 |
| +20 | 1.80 | 0.086 | 31.1 | 31.8 |
| +30 | 1.80 | 0.142 | 32.8 | 33.8 |
