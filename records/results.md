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
| -30 | 31.3 | 31.2 | 31.2 |
| -25 | 30.2 | 30.2 | 30.1 |
| -20 | 29.3 | 29.3 | 29.2 |
| -15 | 28.6 | 28.5 | 28.5 |
| -10 | 28.0 | 28.0 | 27.9 |
| -5 | 27.6 | 27.6 | 27.5 |
| +0 | 27.4 | 27.4 | 27.3 |
| +5 | 27.4 | 27.3 | 27.3 |
| +10 | 27.6 | 27.5 | 27.5 |
| +15 | 28.0 | 27.9 | 27.9 |
| +20 | 28.6 | 28.5 | 28.5 |
| +25 | 29.5 | 29.4 | 29.4 |
| +30 | 30.7 | 30.6 | 30.6 |

The points that were also simulated on transistors, and the worst difference of the
model from them over -40 to 85 C, are listed in the table below.

| Skew (%) | Supply (V) | Worst difference (%) | Transistor box TC (ppm/C) | Model box TC (ppm/C) |
| ---: | ---: | ---: | ---: | ---: |
| -30 | 1.80 | 0.302 | 32.5 | 31.2 |
| -20 | 1.80 | 0.216 | 30.0 | 29.3 |
| +0 | 1.62 | 0.074 | 29.8 | 27.4 |
| +0 | 1.98 | 0.059 | 25.1 | 27.3 |
| +20 | 1.80 | 0.264 | 27.4 | 28.5 |
| +30 | 1.80 | 0.430 | 28.9 | 30.6 |
