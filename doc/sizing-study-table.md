<!-- written by cells/rectifier/study/study.tcl (make sizing-study) -->

## Candidates, best first

| rank | candidate | w x nf (um) | pump / storage (um) | pump plate on rf | rect8 area (um2) | rect16 860 / 960 MHz at 1.2 V (nA) | rect16 at 1.25 V (nA) | rect8 860 / 960 MHz at 1.2 V (nA) | rect8 at 1.25 V (nA) | cp16 tt / ss_cold / ff_hot (pF) | cp8 tt / ss_cold / ff_hot (pF) | rf-port DC, rect16 at 1.2 V (nA) | generator | state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b14p28 | 3 x 14 | 28 / 30 | bottom | 22997 | 12.92 / 12.90 | 12.16 / 12.14 | 38.38 / 38.38 | 34.60 / 34.59 | 0.957 / 0.988 / 0.98 | 0.476 / 0.49 / 0.494 | 2.26 | 5cfa932 | settled |
| 2 | b14p26 | 3 x 14 | 26 / 30 | bottom | 22344 | 12.24 / 12.20 | 11.51 / 11.47 | 36.80 / 36.81 | 33.60 / 33.49 | 0.938 / 0.965 / 0.976 | 0.465 / 0.479 / 0.486 | -10.37 | 5cfa932 | settled |
| 3 | b13p28 | 3 x 13 | 28 / 30 | bottom | 22997 | 12.14 / 12.12 | 11.50 / 11.46 | 36.25 / 36.31 | 33.17 / 33.07 | 0.934 / 0.963 / 0.953 | 0.465 / 0.478 / 0.479 | -1.0 | 5cfa932 | settled |
| 4 | b12p30 | 3 x 12 | 30 / 30 | bottom | 23654 | 12.00 / 11.99 | 11.38 / 11.34 | 35.95 / 35.95 | 32.85 / 32.74 | 0.886 / 0.915 / 0.921 | 0.434 / 0.454 / 0.454 | 0.86 | 5cfa932 | settled |
| 5 | b14p28s24 | 3 x 14 | 28 / 24 | bottom | 19940 | 11.86 / 11.85 | 11.20 / 11.19 | missing / missing | missing / missing | n/a / 0.966 / n/a | n/a / n/a / n/a | -4.99 | 5cfa932 | incomplete: 12 runs missing, failed or unsettled |
| 6 | b15p27 | 3 x 15 | 27 / 30 | bottom | 22670 | 13.03 / 13.01 | 12.25 / 12.23 | missing / missing | missing / missing | n/a / 1.042 / n/a | n/a / n/a / n/a | 0.78 | 5cfa932 | incomplete: 12 runs missing, failed or unsettled |
| 7 | b16p28 | 3 x 16 | 28 / 30 | bottom | 22997 | 14.02 / 14.01 | 13.17 / 13.17 | missing / missing | missing / missing | n/a / 1.078 / n/a | n/a / n/a / n/a | 2.16 | 5cfa932 | incomplete: 12 runs missing, failed or unsettled |
| 8 | landed | 3 x 8 | 15 / 16 | top | 8663 | 4.77 / 4.77 | 4.49 / 4.49 | missing / missing | missing / missing | n/a / 0.496 / n/a | n/a / n/a / n/a | 0.89 | 5cfa932 | incomplete: 12 runs missing, failed or unsettled |
| 9 | t14p28 | 3 x 14 | 28 / 30 | top | 22471 | 12.36 / 12.37 | 11.63 / 11.64 | missing / missing | missing / missing | n/a / 0.965 / n/a | n/a / n/a / n/a | 2.27 | 5cfa932 | incomplete: 12 runs missing, failed or unsettled |
| 10 | t15p28 | 3 x 15 | 28 / 30 | top | 22471 | 12.15 / 12.14 | 11.27 / 11.28 | missing / missing | missing / missing | n/a / 1.03 / n/a | n/a / n/a / n/a | 75.22 | 5cfa932 | incomplete: 12 runs missing, failed or unsettled |
| 11 | w2f21p28b | 2 x 21 | 28 / 30 | bottom | 22878 | 11.14 / 11.12 | 10.44 / 10.42 | missing / missing | missing / missing | n/a / 1.055 / n/a | n/a / n/a / n/a | 2.39 | 5cfa932 | incomplete: 12 runs missing, failed or unsettled |
| 12 | w4f10p28b | 4 x 10 | 28 / 30 | bottom | 23285 | 5.95 (unsettled) / missing | missing / missing | missing / missing | missing / missing | n/a / 0.932 / n/a | n/a / n/a / n/a | 1.65 | 5cfa932 | incomplete: 17 runs missing, failed or unsettled |
| 13 | w4f11p28b | 4 x 11 | 28 / 30 | bottom | 23285 | 6.23 (unsettled) / missing | missing / missing | missing / missing | missing / missing | n/a / 1.016 / n/a | n/a / n/a / n/a | 1.69 | 5cfa932 | incomplete: 17 runs missing, failed or unsettled |

The held runs on record took 5.0 CPU-hours of ngspice in 94 measurements.

## Pump node capacitance of rect8 at ss_cold

| candidate | pump capacitor (fF) | loading total (fF) | wiring (fF) | device (fF) | MiM bottom plate (fF) | n-well (fF) | to rf, besides the pump capacitor (fF) |
|---|---|---|---|---|---|---|---|
| b14p28 | 1779.0 | 45.3 | 8.7 | 31.6 | 0.0 | 5.0 | 70.2 |
| b14p26 | 1536.0 | 45.3 | 8.6 | 31.6 | 0.0 | 5.0 | 60.7 |
| b13p28 | 1779.0 | 43.7 | 8.4 | 30.6 | 0.0 | 4.6 | 70.2 |
| b12p30 | 2039.9 | 39.3 | 7.9 | 27.1 | 0.0 | 4.3 | 80.7 |
| b14p28s24 | 1779.0 | 45.1 | 8.5 | 31.6 | 0.0 | 5.0 | 70.7 |
| b15p27 | 1655.3 | 49.7 | 9.2 | 35.2 | 0.0 | 5.3 | 65.4 |
| b16p28 | 1779.0 | 51.3 | 9.5 | 36.2 | 0.0 | 5.6 | 70.3 |
| landed | 518.3 | 31.1 | 3.0 | 18.1 | 7.1 | 3.0 | 21.5 |
| t14p28 | 1779.0 | 58.5 | 4.4 | 31.6 | 17.5 | 5.0 | 70.4 |
| t15p28 | 1779.0 | 62.9 | 4.9 | 35.2 | 17.5 | 5.3 | 70.4 |
| w2f21p28b | 1779.0 | 50.0 | 11.5 | 32.9 | 0.0 | 5.6 | 70.3 |
| w4f10p28b | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| w4f11p28b | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
