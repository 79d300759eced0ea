<!-- written by cells/rectifier/study/study.tcl (make sizing-study) -->

## Candidates, best first

| rank | candidate | w x nf (um) | pump / storage (um) | pump plate on rf | rect8 area (um2) | rect16 860 / 960 MHz at 1.2 V (nA) | rect16 at 1.25 V (nA) | rect8 860 / 960 MHz at 1.2 V (nA) | rect8 at 1.25 V (nA) | cp16 tt / ss_cold / ff_hot (pF) | cp8 tt / ss_cold / ff_hot (pF) | rf-port DC, rect16 at 1.2 V (nA) | generator | state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b10p26 | 3 x 10 | 26 / 30 | bottom | 22344 | 9.87 / 9.85 | 9.35 / 9.31 | missing / missing | missing / missing | n/a / 0.784 / n/a | n/a / n/a / n/a | -10.94 | 481753c | incomplete: 13 runs missing, failed or unsettled |
| 2 | b12p26 | 3 x 12 | 26 / 30 | bottom | 22344 | 11.13 / 11.10 | 10.54 / 10.49 | missing / missing | missing / missing | n/a / 0.875 / n/a | n/a / n/a / n/a | -12.92 | 481753c | incomplete: 13 runs missing, failed or unsettled |
| 3 | b12p30 | 3 x 12 | 30 / 30 | bottom | 23654 | 12.00 / 11.99 | 11.38 / 11.34 | missing / missing | missing / missing | 0.882 / 0.915 / 0.989 | n/a / n/a / n/a | 0.86 | 481753c | incomplete: 9 runs missing, failed or unsettled |
| 4 | b13p28 | 3 x 13 | 28 / 30 | bottom | 22997 | 12.14 / 12.12 | 11.50 / 11.46 | missing / missing | missing / missing | 0.927 / 0.963 / 1.04 | n/a / n/a / n/a | -1.0 | 481753c | incomplete: 9 runs missing, failed or unsettled |
| 5 | b14p22 | 3 x 14 | 22 / 30 | bottom | 21098 | 11.07 / 11.05 | 10.41 / 10.39 | missing / missing | missing / missing | n/a / 0.928 / n/a | n/a / n/a / n/a | 3.54 | 481753c | incomplete: 13 runs missing, failed or unsettled |
| 6 | b14p26 | 3 x 14 | 26 / 30 | bottom | 22344 | 12.24 / 12.20 | 11.51 / 11.47 | missing / missing | missing / missing | 0.927 / 0.965 / 1.043 | n/a / n/a / n/a | -10.37 | 481753c | incomplete: 9 runs missing, failed or unsettled |
| 7 | b14p28 | 3 x 14 | 28 / 30 | bottom | 22997 | 12.92 / 12.90 | 12.16 / 12.14 | missing / missing | missing / missing | 0.949 / 0.988 / 1.071 | n/a / n/a / n/a | 2.26 | 481753c | incomplete: 9 runs missing, failed or unsettled |
| 8 | b14p30 | 3 x 14 | 30 / 30 | bottom | 23654 | 13.41 / 13.39 | 12.72 / 12.68 | missing / missing | missing / missing | 0.967 / 1.006 / n/a | n/a / n/a / n/a | -2.29 | 481753c | incomplete: 11 runs missing, failed or unsettled |
| 9 | b15p24 | 3 x 15 | 24 / 30 | bottom | 21717 | 12.18 / 12.16 | 11.47 / 11.45 | missing / missing | missing / missing | 0.962 / 1.004 / 1.08 | n/a / n/a / n/a | -19.08 | 481753c | incomplete: 10 runs missing, failed or unsettled |
| 10 | b16p26 | 3 x 16 | 26 / 30 | bottom | 22344 | 13.36 / 13.34 | 12.55 / 12.54 | missing / missing | missing / missing | n/a / 1.054 / n/a | n/a / n/a / n/a | 4.8 | 481753c | incomplete: 13 runs missing, failed or unsettled |
| 11 | b16p30 | 3 x 16 | 30 / 30 | bottom | 23654 | 14.45 / 14.43 | 13.69 / 13.65 | missing / missing | missing / missing | n/a / 1.096 / n/a | n/a / n/a / n/a | 3.08 | 481753c | incomplete: 13 runs missing, failed or unsettled |
| 12 | f12p22b | 3 x 12 | 22 / 16 | bottom | 13339 | 5.86 / 5.85 | 5.49 / 5.48 | missing / missing | missing / missing | 0.927 / 0.956 / n/a | n/a / n/a / n/a | 1.73 | 1686781 | incomplete: 11 runs missing, failed or unsettled |
| 13 | f12p30 | 3 x 12 | 30 / 16 | top | 18967 | 6.79 / 6.79 | 6.37 / 6.37 | missing / missing | missing / missing | 1.033 / 1.066 / n/a | n/a / n/a / n/a | -0.2 | 1686781 | incomplete: 10 runs missing, failed or unsettled |
| 14 | f12p30b | 3 x 12 | 30 / 16 | bottom | 19482 | 7.45 / 7.45 | 7.00 / 7.00 | missing / missing | missing / missing | 1.055 / 1.089 / 1.126 | n/a / n/a / n/a | 4.84 | 1686781 | incomplete: 10 runs missing, failed or unsettled |
| 15 | f12p30s24b | 3 x 12 | 30 / 24 | bottom | 22044 | 9.60 (unsettled) / 9.52 (unsettled) | missing / missing | missing / missing | missing / missing | 1.079 / 1.114 / n/a | n/a / n/a / n/a | 2.14 | 1686781 | incomplete: 15 runs missing, failed or unsettled |
| 16 | f12p30s30b | 3 x 12 | 30 / 30 | bottom | 24008 | 10.58 / 10.55 | 9.98 / 9.96 | missing / missing | missing / missing | n/a / 1.122 / n/a | n/a / n/a / n/a | 2.09 | 1686781 | incomplete: 13 runs missing, failed or unsettled |
| 17 | f16p30 | 3 x 16 | 30 / 16 | top | 18967 | 7.16 / 7.16 | 6.69 / 6.69 | missing / missing | missing / missing | 1.219 / 1.265 / 1.29 | n/a / n/a / n/a | 3.51 | 1686781 | incomplete: 10 runs missing, failed or unsettled |
| 18 | f16p30b | 3 x 16 | 30 / 16 | bottom | 19482 | 7.67 / 7.67 | 7.17 / 7.17 | missing / missing | missing / missing | 1.245 / 1.292 / n/a | n/a / n/a / n/a | -2.34 | 1686781 | incomplete: 11 runs missing, failed or unsettled |
| 19 | f16p30s30b | 3 x 16 | 30 / 30 | bottom | 24008 | 12.49 / 12.48 | 11.79 / 11.77 | missing / missing | missing / missing | n/a / 1.344 / n/a | n/a / n/a / n/a | 1.51 | 1686781 | incomplete: 13 runs missing, failed or unsettled |
| 20 | f24p30 | 3 x 24 | 30 / 16 | top | 21110 | 6.86 / 6.86 | 6.38 / 6.37 | missing / missing | missing / missing | 1.594 / 1.661 / n/a | n/a / n/a / n/a | 8.2 | 1686781 | incomplete: 11 runs missing, failed or unsettled |
| 21 | f8p30s30b | 3 x 8 | 30 / 30 | bottom | 24008 | 8.01 / 7.98 | 7.54 / 7.50 | missing / missing | missing / missing | n/a / 0.895 / n/a | n/a / n/a / n/a | 4.34 | 1686781 | incomplete: 12 runs missing, failed or unsettled |
| 22 | landed | 3 x 8 | 15 / 16 | top | 8924 | 3.53 / 3.53 | 3.31 / 3.31 | missing / missing | missing / missing | 0.618 / 0.638 / n/a | n/a / n/a / n/a | 1.15 | 1686781 | incomplete: 11 runs missing, failed or unsettled |
| 23 | t12p30 | 3 x 12 | 30 / 30 | top | 23126 | 11.57 / 11.58 | 10.98 / 10.97 | missing / missing | missing / missing | n/a / 0.894 / n/a | n/a / n/a / n/a | 0.04 | 481753c | incomplete: 13 runs missing, failed or unsettled |
| 24 | t14p26 | 3 x 14 | 26 / 30 | top | 21819 | 11.91 / 11.92 | 11.24 / 11.25 | missing / missing | missing / missing | n/a / 0.942 / n/a | n/a / n/a / n/a | 1.57 | 481753c | incomplete: 13 runs missing, failed or unsettled |
| 25 | w2f18p30b | 2 x 18 | 30 / 16 | bottom | 19217 | 6.36 / 6.35 | 5.95 / 5.94 | missing / missing | missing / missing | 1.08 / 1.115 / n/a | n/a / n/a / n/a | 5.06 | 1686781 | incomplete: 11 runs missing, failed or unsettled |

The held runs on record took 9.1 CPU-hours of ngspice in 139 measurements.

## Pump node capacitance of rect8 at ss_cold

| candidate | pump capacitor (fF) | loading total (fF) | wiring (fF) | device (fF) | MiM bottom plate (fF) | n-well (fF) | to rf, besides the pump capacitor (fF) |
|---|---|---|---|---|---|---|---|
| b10p26 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b12p26 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b12p30 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b13p28 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b14p22 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b14p26 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b14p28 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b14p30 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b15p24 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b16p26 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b16p30 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| f12p22b | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| f12p30 | 2039.9 | 68.8 | 14.3 | 29.6 | 19.5 | 5.4 | 81.0 |
| f12p30b | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| f12p30s24b | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| f12p30s30b | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| f16p30 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| f16p30b | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| f16p30s30b | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| f24p30 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| f8p30s30b | 2039.9 | 38.2 | 13.7 | 20.6 | 0.0 | 3.9 | 80.7 |
| landed | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| t12p30 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| t14p26 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| w2f18p30b | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
