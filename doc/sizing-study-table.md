<!-- written by cells/rectifier/study/study.tcl (make sizing-study) -->

## Candidates, best first

| rank | candidate | w x nf (um) | pump / storage (um) | pump plate on rf | rect8 area (um2) | rect16 860 / 960 MHz at 1.2 V (nA) | rect16 at 1.25 V (nA) | rect8 860 / 960 MHz at 1.2 V (nA) | rect8 at 1.25 V (nA) | cp16 tt / ss_cold / ff_hot (pF) | cp8 tt / ss_cold / ff_hot (pF) | rf-port DC, rect16 at 1.2 V (nA) | generator | state |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | b12p30k | 3 x 12 | 30 / 30 stacked | bottom | 25182 | 12.62 (pumps +8.5 uV) / 12.52 (pumps +10.0 uV) | missing / missing | 39.07 (pumps +1.3 uV) / 39.05 (pumps +1.7 uV) | missing / missing | 0.907 / 0.929 / 0.962 | 0.443 / 0.461 / 0.454 | -0.63 | 0a54092+ | settled |
| 2 | b14p26 | 3 x 14 | 26 / 30 | bottom | 22344 | 12.43 (pumps +4.8 uV) / 12.38 (pumps +5.6 uV) | 11.76 (pumps +5.1 uV) / 11.70 (pumps +5.9 uV) | 37.03 (pumps +0.5 uV) / 37.03 (pumps +0.7 uV) | 33.44 (pumps +0.7 uV) / 33.43 (pumps +1.0 uV) | 0.938 / 0.965 / 0.995 | 0.458 / 0.479 / 0.479 | -0.32 | 0a54092 | settled |
| 3 | b12p22kk | 3 x 12 | 22 stacked / 30 stacked | bottom | 23346 | 12.63 (pumps +9.5 uV) / 12.54 (pumps +10.0 uV) | missing / missing | missing / missing | missing / missing | 0.916 / 0.938 / 0.973 | 0.448 / n/a / 0.46 | -0.74 | 0a54092+ | incomplete: rect8_ss_cold_860_1.2: no result; rect8_ss_cold_960_1.2: no result |
| 4 | b12p26kk | 3 x 12 | 26 stacked / 30 stacked | bottom | 24692 | 13.07 (unsettled) (pumps +3.4 uV) / 12.84 (lower_bound) (pumps +10.3 uV) | missing / missing | missing / missing | missing / missing | 0.959 / 0.981 / 1.023 | n/a / n/a / 0.49 | -0.34 | 0a54092+ | incomplete: 4 runs missing, failed or unsettled |
| 5 | b12p28k | 3 x 12 | 28 / 30 stacked | bottom | 24502 | 12.36 (pumps +7.0 uV) / 12.28 (pumps +8.4 uV) | missing / missing | missing / missing | missing / missing | 0.886 / 0.909 / 0.942 | 0.433 / n/a / 0.445 | -0.47 | 0a54092+ | incomplete: rect8_ss_cold_860_1.2: no result; rect8_ss_cold_960_1.2: no result |
| 6 | b14p24k | 3 x 14 | 24 / 30 stacked | bottom | 23155 | 12.86 (pumps +3.6 uV) / 12.80 (pumps +4.6 uV) | missing / missing | missing / missing | missing / missing | 0.939 / 0.966 / 0.997 | 0.458 / n/a / 0.479 | -0.2 | 0a54092+ | incomplete: rect8_ss_cold_860_1.2: no result; rect8_ss_cold_960_1.2: no result |
| 7 | b14p26k | 3 x 14 | 26 / 30 stacked | bottom | 23826 | 13.44 (pumps +4.6 uV) / 13.37 (pumps +5.8 uV) | missing / missing | missing / missing | missing / missing | 0.949 / 0.976 / 1.005 | 0.463 / n/a / 0.481 | -0.29 | 0a54092+ | incomplete: rect8_ss_cold_860_1.2: no result; rect8_ss_cold_960_1.2: no result |
| 8 | b14p26kk | 3 x 14 | 26 stacked / 30 stacked | bottom | 24692 | 14.91 (unsettled) (pumps +2.5 uV) / 14.79 (unsettled) (pumps +3.4 uV) | missing / missing | missing / missing | missing / missing | 1.048 / 1.074 / 1.121 | n/a / n/a / 0.532 | -0.27 | 0a54092+ | incomplete: 4 runs missing, failed or unsettled |

The held runs on record took 12.9 CPU-hours of ngspice in 84 measurements.

## Pump node capacitance of rect8 at ss_cold

| candidate | pump capacitor (fF) | loading total (fF) | wiring (fF) | device (fF) | MiM bottom plate (fF) | n-well (fF) | to rf, besides the pump capacitor (fF) |
|---|---|---|---|---|---|---|---|
| b12p30k | 2039.9 | 39.4 | 8.0 | 27.1 | 0.0 | 4.3 | 80.4 |
| b14p26 | 1536.0 | 45.3 | 8.6 | 31.6 | 0.0 | 5.0 | 60.7 |
| b12p22kk | 2207.0 | 41.4 | 10.0 | 27.1 | 0.0 | 4.3 | 85.4 |
| b12p26kk | 3072.0 | 41.6 | 10.1 | 27.1 | 0.0 | 4.3 | 117.0 |
| b12p28k | 1779.0 | 39.4 | 8.0 | 27.1 | 0.0 | 4.3 | 70.1 |
| b14p24k | 1310.8 | 45.6 | 8.9 | 31.6 | 0.0 | 5.0 | 51.7 |
| b14p26k | 1536.0 | 45.4 | 8.7 | 31.6 | 0.0 | 5.0 | 60.6 |
| b14p26kk | 3072.0 | 47.6 | 10.9 | 31.6 | 0.0 | 5.0 | 117.0 |
