<!-- written by cells/rectifier/study/study.tcl (make sizing-study) -->

## Candidates, best first

| rank | candidate | w x nf (um) | pump / storage (um) | pump plate on rf | rect8 area (um2) | rect16 860 / 960 MHz at 1.2 V (nA) | rect16 at 1.25 V (nA) | rect8 860 / 960 MHz at 1.2 V (nA) | rect8 at 1.25 V (nA) | cp16 tt / ss_cold / ff_hot (pF) | cp8 tt / ss_cold / ff_hot (pF) | rf-port DC, rect16 at 1.2 V (nA) | generator | state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b14p26 | 3 x 14 | 26 / 30 | bottom | 22344 | 12.68 / 12.69 | 12.03 / 12.02 | 37.08 / 37.09 | 33.39 / 33.40 | 0.935 / 0.965 / 0.99 | 0.465 / 0.479 / 0.491 | 1.74 | d2c8d0c | settled |
| 2 | b13p28 | 3 x 13 | 28 / 30 | bottom | 22997 | 12.41 / 12.42 | 11.78 / 11.77 | 36.52 / 36.54 | 33.38 / 33.29 | 0.934 / 0.963 / 0.976 | 0.464 / 0.478 / 0.483 | 1.75 | d2c8d0c | settled |
| 3 | b12p30 | 3 x 12 | 30 / 30 | bottom | 23654 | 12.24 / 12.25 | 11.62 / 11.61 | 36.37 / 36.38 | 33.26 / 33.17 | 0.884 / 0.915 / 0.93 | 0.434 / 0.454 / 0.479 | 1.64 | d2c8d0c | settled |
| 4 | b14p28 | 3 x 14 | 28 / 30 | bottom | 22997 | 13.17 / 13.18 | 12.50 / 12.49 | 38.69 / 38.70 | 35.37 / 35.28 | 0.957 / 0.988 / 1.002 | 0.476 / 0.49 / 0.495 | 1.79 | d2c8d0c | settled |
| 5 | b14p28s24 | 3 x 14 | 28 / 24 | bottom | 19940 | 12.08 / 12.08 | 11.42 / 11.42 | missing / missing | missing / missing | n/a / 0.966 / n/a | n/a / n/a / n/a | 1.77 | d2c8d0c | incomplete: 12 runs missing, failed or unsettled |
| 6 | b15p27 | 3 x 15 | 27 / 30 | bottom | 22670 | 13.31 / 13.32 | 12.54 / 12.55 | missing / missing | missing / missing | n/a / 1.042 / n/a | n/a / n/a / n/a | 1.89 | d2c8d0c | incomplete: 12 runs missing, failed or unsettled |
| 7 | b16p28 | 3 x 16 | 28 / 30 | bottom | 22997 | 14.27 / 14.28 | 13.54 / 13.52 | missing / missing | missing / missing | n/a / 1.078 / n/a | n/a / n/a / n/a | 1.96 | d2c8d0c | incomplete: 12 runs missing, failed or unsettled |
| 8 | landed | 3 x 8 | 15 / 16 | top | 8663 | 4.77 / 4.77 | 4.49 / 4.49 | missing / missing | missing / missing | n/a / 0.496 / n/a | n/a / n/a / n/a | 0.89 | d2c8d0c | incomplete: 12 runs missing, failed or unsettled |
| 9 | t14p28 | 3 x 14 | 28 / 30 | top | 22471 | 12.37 / 12.38 | 11.65 / 11.66 | missing / missing | missing / missing | n/a / 0.965 / n/a | n/a / n/a / n/a | 1.75 | d2c8d0c | incomplete: 12 runs missing, failed or unsettled |
| 10 | t15p28 | 3 x 15 | 28 / 30 | top | 22471 | 12.75 / 12.76 | 12.00 / 12.01 | missing / missing | missing / missing | n/a / 1.029 / n/a | n/a / n/a / n/a | 1.87 | d2c8d0c | incomplete: 12 runs missing, failed or unsettled |
| 11 | w2f21p28b | 2 x 21 | 28 / 30 | bottom | 22878 | 11.43 / 11.44 | 10.73 / 10.74 | missing / missing | missing / missing | n/a / 1.055 / n/a | n/a / n/a / n/a | 1.92 | d2c8d0c | incomplete: 12 runs missing, failed or unsettled |
| 12 | w4f10p28b | 4 x 10 | 28 / 30 | bottom | 23285 | 6.24 (unsettled) / 6.24 (unsettled) | 5.86 (unsettled) / 5.87 (unsettled) | missing / missing | missing / missing | n/a / 0.932 / n/a | n/a / n/a / n/a | 1.67 | d2c8d0c | incomplete: 16 runs missing, failed or unsettled |
| 13 | w4f11p28b | 4 x 11 | 28 / 30 | bottom | 23285 | 6.48 (unsettled) / 6.49 (unsettled) | 6.09 (unsettled) / 6.10 (unsettled) | missing / missing | missing / missing | n/a / 1.016 / n/a | n/a / n/a / n/a | 1.82 | d2c8d0c | incomplete: 16 runs missing, failed or unsettled |

The held runs on record took 9.0 CPU-hours of ngspice in 100 measurements.

## Pump node capacitance of rect8 at ss_cold

| candidate | pump capacitor (fF) | loading total (fF) | wiring (fF) | device (fF) | MiM bottom plate (fF) | n-well (fF) | to rf, besides the pump capacitor (fF) |
|---|---|---|---|---|---|---|---|
| b14p26 | 1536.0 | 45.3 | 8.6 | 31.6 | 0.0 | 5.0 | 60.7 |
| b13p28 | 1779.0 | 43.7 | 8.4 | 30.6 | 0.0 | 4.6 | 70.2 |
| b12p30 | 2039.9 | 39.3 | 7.9 | 27.1 | 0.0 | 4.3 | 80.7 |
| b14p28 | 1779.0 | 45.3 | 8.7 | 31.6 | 0.0 | 5.0 | 70.2 |
| b14p28s24 | 1779.0 | 45.1 | 8.5 | 31.6 | 0.0 | 5.0 | 70.7 |
| b15p27 | 1655.3 | 49.7 | 9.2 | 35.2 | 0.0 | 5.3 | 65.4 |
| b16p28 | 1779.0 | 51.3 | 9.5 | 36.2 | 0.0 | 5.6 | 70.3 |
| landed | 518.3 | 31.1 | 3.0 | 18.1 | 7.1 | 3.0 | 21.5 |
| t14p28 | 1779.0 | 58.5 | 4.4 | 31.6 | 17.5 | 5.0 | 70.4 |
| t15p28 | 1779.0 | 62.9 | 4.9 | 35.2 | 17.5 | 5.3 | 70.4 |
| w2f21p28b | 1779.0 | 50.0 | 11.5 | 32.9 | 0.0 | 5.6 | 70.3 |
| w4f10p28b | 1779.0 | 41.7 | 7.2 | 30.0 | 0.0 | 4.5 | 70.2 |
| w4f11p28b | 1779.0 | 47.2 | 7.7 | 34.6 | 0.0 | 4.9 | 70.2 |
