# Rectifier starting sizes

rect8 starts from pfet_01v8_lvt diodes with eight fingers of 3 um (W 24 um in total) at L 0.35 um, 15 x 15 um pump capacitors and 16 x 16 um storage capacitors. With the kit's area and perimeter coefficients that is 461 fF per pump capacitor and 524 fF per storage capacitor. The sizes are kept in `cells/rectifier/sizing.tcl`, and `cells/rectifier/rect8.spice` follows them. W/L is 69, somewhat above the value near 50 that "Integrated Voltage Rectifier-Multiplier" (section "Layout design of voltage multipliers") found best for its 180 nm process. The W 18 um candidate with the same capacitors (W/L 51) rose at 860 and 900 MHz but stalled at one node at 960 MHz (see below).

We picked the sizes from schematic runs at ss and -40 C. The rf port is driven with 375 mV, vin is tied to vss and vout carries 100 MΩ. Each run starts from a linear profile at 1.2 V (s_k at 1.2·k/8 V, p_k halfway between s_k-1 and s_k), runs 1800 RF cycles at 40 steps per cycle and compares the cycle means of every pump and storage node over cycles 1400 to 1599 (window A) and 1600 to 1799 (window B). A candidate counts as rising when every node is higher in window B. These are schematic runs with the kit's MiM model, not extracted ones. The MiM model is a plain capacitor with no bottom-plate capacitance, the pfet model has no well-to-substrate junction, and the `ss` section of the combined library keeps the MiM capacitance at its nominal value. The high-capacitance side of ss_cold is therefore not in these numbers.

## Deck

`cells/rectifier/benches/start_ss_cold.sp` is the deck of the chosen run, and `make start` runs it in `build/start/`. Its key lines are:

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../rect8.spice
.temp -40
.param freq=900e6 amp=0.375
vrf rf 0 sin(0 {amp} {freq})
x1 rf 0 vout 0 rect8
rload vout 0 100meg
.param cycles=1800 window=200
.param vstart=1.2
.ic v(x1.s1)={vstart*1/8} ... v(vout)={vstart}
.ic v(x1.p1)={vstart*1/16} ... v(x1.p8)={vstart*15/16}
.options reltol=1e-5

let step = period/40
let stop = cycles*period
tran $&step $&stop 0 $&step
```

A pulse source with its edges on the window boundaries forces time points there, so both means cover whole cycles. The means are trapezoidal over the simulator's own time points. The deck also prints Cp and Rp from the fundamental of the rf current over window B. As a second simulation of that measurement, a copy of the deck with a plain 446 kOhm resistor in parallel with 85 fF in place of the rectifier (400 cycles, the same 40 steps per cycle) returned 84.9 fF and 452 kOhm. Cp is within 0.2 % and has the right sign. Rp is 1.4 % high, because at a Q near 200 the in-phase current is only 0.5 % of the whole and a small phase error of the trapezoidal means shows up in it. The other runs used copies of this deck with the netlist sizes, `freq`, `vstart` or the step changed. The deck needs the kit's combined `spinit` as `.spiceinit`, because `ngbehavior=hsa` makes ngspice pick the model bin by the width of one finger. Without it the W 24 um, nf 8 device shows a threshold of 0.500 V instead of 0.444 V at the same bias.

Every run used ngspice-45 with one thread. CPU time is user plus system from `/usr/bin/time` and includes about 5 s of model loading.

## Results

All candidates have L 0.35 um and 16 x 16 um storage capacitors. The change is window B minus window A, and the smallest change is taken over all 16 nodes.

| run | fingers x w (um) | pump (um) | f (MHz) | start (V) | vout A (V) | vout B (V) | vout change (uV) | smallest change (uV) | falling nodes | Cp (pF) | CPU (s) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 3 x 1.5 | 10 x 10 | 900 | 1.2 | 1.1851 | 1.1835 | -1591 | -1591 (vout) | 9 | 0.016 | 14.1 | falling |
| B | 2 x 2.25 | 10 x 10 | 900 | 1.2 | 1.1846 | 1.1830 | -1648 | -1648 (vout) | 9 | 0.016 | 14.1 | falling |
| C | 3 x 3 | 10 x 10 | 900 | 1.2 | 1.1969 | 1.1965 | -336 | -336 (vout) | 8 | 0.032 | 14.6 | falling |
| E | 6 x 3 | 10 x 10 | 900 | 1.2 | 1.2088 | 1.2096 | +792 | +3.0 (p5) | 0 | 0.063 | 15.8 | rising |
| G | 8 x 3 | 10 x 10 | 900 | 1.2 | 1.2122 | 1.2133 | +1087 | +6.8 (p5) | 0 | 0.083 | 15.2 | rising |
| H | 6 x 3 | 15 x 15 | 900 | 1.2 | 1.2161 | 1.2175 | +1364 | +3.2 (s4) | 0 | 0.064 | 14.9 | rising |
| H | 6 x 3 | 15 x 15 | 860 | 1.2 | 1.2166 | 1.2180 | +1396 | +4.1 (s4) | 0 | 0.064 | 14.8 | rising |
| H | 6 x 3 | 15 x 15 | 960 | 1.2 | 1.2155 | 1.2168 | +1321 | -1.2 (p5) | 1 | 0.064 | 14.9 | mixed |
| H | 6 x 3 | 15 x 15 | 900 | 1.4 | 1.3996 | 1.3995 | -105 | -112 (p8) | 8 | 0.064 | 13.9 | falling |
| J | 8 x 3 | 15 x 15 | 900 | 1.2 | 1.2225 | 1.2244 | +1851 | +9.3 (s4) | 0 | 0.085 | 19.2 | rising |
| J | 8 x 3 | 15 x 15 | 860 | 1.2 | 1.2232 | 1.2251 | +1897 | +11.5 (s4) | 0 | 0.085 | 17.0 | rising |
| J | 8 x 3 | 15 x 15 | 960 | 1.2 | 1.2216 | 1.2234 | +1795 | +6.5 (s4) | 0 | 0.085 | 16.7 | rising |
| J | 8 x 3 | 15 x 15 | 900 | 1.4 | 1.4047 | 1.4050 | +336 | -5.9 (s6) | 4 | 0.085 | 20.2 | mixed |

J is the chosen size. Its node means at 900 MHz are below, with the change at 960 MHz beside them.

| node | window A (V) | window B (V) | change (uV) | change at 960 MHz (uV) |
|---|---|---|---|---|
| p1 | 0.079859 | 0.079989 | +130.2 | +132.3 |
| s1 | 0.152801 | 0.153006 | +205.2 | +206.4 |
| p2 | 0.226460 | 0.226656 | +195.6 | +190.5 |
| s2 | 0.300650 | 0.300792 | +141.9 | +133.1 |
| p3 | 0.375264 | 0.375348 | +83.2 | +74.1 |
| s3 | 0.450092 | 0.450132 | +40.3 | +34.1 |
| p4 | 0.525030 | 0.525048 | +18.0 | +13.6 |
| s4 | 0.600011 | 0.600020 | +9.3 | +6.5 |
| p5 | 0.675013 | 0.675026 | +13.1 | +8.6 |
| s5 | 0.750042 | 0.750076 | +34.1 | +25.8 |
| p6 | 0.825155 | 0.825250 | +94.6 | +75.9 |
| s6 | 0.900488 | 0.900712 | +224.8 | +191.3 |
| p7 | 0.976450 | 0.976933 | +483.4 | +430.4 |
| s7 | 1.053700 | 1.054590 | +882.1 | +814.9 |
| p8 | 1.133880 | 1.135280 | +1401.8 | +1334.1 |
| vout | 1.222500 | 1.224350 | +1851.1 | +1794.5 |

The narrow candidates fall from the output end. At this corner the diodes conduct in subthreshold, so the load current of 12 nA sets the drop across each of them, and a wider device carries it with less drop. Both 4.5 um candidates fell faster than the 9 um one. That is the reverse of the order the architecture notes for ideal 1 pF capacitors, so the earlier observation does not carry over to the kit's MiM sizes. The pump capacitor mainly sets how much of the 375 mV reaches the pump node against the node's own device capacitance. Going from 10 x 10 to 15 x 15 um raised the rise of vout from 0.79 to 1.36 mV per window at W 18 um and hardly changed Cp, since the input current is limited by the pump node's capacitance in series with the pump capacitor. H stalls in the middle of the chain at 960 MHz, while J rises at every node at both band edges. That is why J was chosen over H.

The finger width stays at 3 um because of the model bins. In an ngspice `.op` of one diode-connected finger at ss and -40 C, with the body at the drain and 0.375 V across it, the threshold was 0.439 V at 1 um, 0.449 V at 3 um, 0.479 V at 4.5 um and 0.499 V at 7 um. The same `.op` on the full W 24 um, nf 8 device gives 0.444 V, and `sizing.tcl` uses this as Vd. Equation (2) then gives -1.10 V, because Va is below Vd and the devices never leave subthreshold. The estimate is printed for completeness and is no bound at this amplitude.

From a 1.4 V start H falls at eight nodes, so its schematic steady state at this corner lies between 1.2 and 1.4 V. J still rises at the output end from 1.4 V while four middle nodes fall by up to 5.9 uV, so that run decides nothing about J.

## Time step and tolerance

The diode currents are about 1e-5 of the current through the pump capacitors. At the default reltol the window drift of candidate E changed sign with the time step. With reltol 1e-5 it stayed put from 40 to 640 steps per cycle. These runs used an earlier version of the deck that averaged interpolated output points (`.options interp`), with the same start, windows and load.

| E (6 x 3 um, pump 10 x 10 um), 900 MHz | steps per cycle | vout change (uV) | falling nodes | CPU (s) |
|---|---|---|---|---|
| default reltol | 40 | +787 | 0 | 14.8 |
| default reltol | 160 | -1740 | 9 | 37.2 |
| default reltol | 640 | -941 | 8 | 111.9 |
| reltol 1e-5 | 40 | +793 | 0 | 15.3 |
| reltol 1e-5 | 160 | +793 | 0 | 42.6 |
| reltol 1e-5 | 640 | +762 | 0 | 137.1 |
| reltol 1e-6 | 160 | +793 | 0 | 44.1 |

For J we repeated the 860, 900 and 960 MHz runs with the current deck at 160 steps per cycle (42.0, 42.3 and 42.3 CPU-s). No node changed sign. The changes moved by at most 1.8 uV from p1 to s7, by up to 5.7 uV on p8 and by 16 to 19 uV on vout, which is about 1 % of vout's change. Taken node by node, every change is at least 7.8 times its own step difference (p5 at 960 MHz). The bench's noise floor is the largest such difference over all nodes, though, and for J that is the 16 to 19 uV on vout, which is more than the 6.5 to 11.5 uV rise of s4. With that floor J would not count as rising from 1.2 V in 1800 cycles. The short bench therefore needs either longer windows or a start profile closer to the steady state for this size. For H at 900 MHz the largest difference was 0.54 uV against a smallest rise of 3.2 uV.

## Input capacitance

Cp comes from the fundamental of the rf current over window B. In these schematic runs J takes 0.085 pF per tile against the budget of 0.5 pF (62.5 fF per stage). The extracted tile adds the n-well of each A device and the met3 bottom plate of each pump capacitor to the pump nodes. They add to Cp in series with the pump capacitor and are expected to make up most of it. cp16 at ss_cold has not been run, since rect16 has no netlist yet and these runs keep the MiM at nominal value.
