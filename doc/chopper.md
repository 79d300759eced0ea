# Chopper instrumentation amplifier

chopper_amp reads the tag's strain bridge on the 1.2 V rail that also feeds the tag logic. It is a capacitively coupled chopper amplifier after Fan, Makinwa and Huijsing, "A 1.8 uW 60 nV/rtHz Capacitively-Coupled Chopper Instrumentation Amplifier in 65 nm CMOS for Wireless Sensor Nodes" (sections II and III), built only from the library's primitive cells with nfet_01v8_lvt and pfet_01v8_lvt. The netlist is `cells/chopper/chopper_amp.spice`. It instantiates the primitive cells' own subcircuits and nothing else, and signoff holds it to every row of `signoff/chopper.limits.toml` until the layout exists.

The input chopper CHin swaps the bridge outputs onto the input capacitors Cin at the clock rate. The virtual grounds behind Cin drive a long pfet pair, whose drain currents the output chopper CHout swaps back into an integrating second stage. The outputs return through the feedback chopper CHfb and the feedback capacitors Cfb to the virtual grounds, so the closed-loop gain is Cin/Cfb = 100 and the loop holds the OTA's differential DC output. The pair's own offset leaves CHout as a square wave and appears at the output as a triangular ripple whose mean is zero.

| port | direction | meaning |
|---|---|---|
| inp, inn | input | bridge outputs |
| outp, outn | output | amplified differential output, common mode at vgn |
| clk, clkb | input | chopper clock and its complement, 50 kHz |
| rst | input | high for the first clock periods after power-up: ties the virtual grounds to vgb and both stages' outputs and common-mode nodes to their bias |
| ibias | input | 1 uA drawn out of the amplifier by the bias source |
| vdd, vss | supply | 1.2 V rail and ground |

## Circuit

**Bias.** ibias is drawn from a diode-connected half of pair_p, whose other half feeds 1 uA into a replica of the nfet pairs (pair_n_long, both halves diode-connected, 0.5 uA a half). Its gate voltage vgn sets the second stage's input and both stages' output common mode. An nfet half at vgn sinks 0.5 uA from a diode-connected half of pair_p_long, whose gate voltage vgb is the bias of the virtual grounds and of the second stage's loads. The other halves of these two replicas feed the cascode bias nodes of the first stage's loads and of their feed mirror. Every bias voltage thus comes from a unit of the device it biases, at the same current density, so it follows the corner.

**First stage.** The virtual grounds vgp and vgm drive pair_p_long (8 um x 8 um units, sources on vdd). Each drain is loaded by the output of a mirror_n cell, a cascoded nfet mirror. The two mirrors share their reference node nref1, which mirror_p_2 feeds with twice the current that the first stage's common-mode sink X1cm draws from its reference. X1cm's gate is cm1, so the first stage's common mode is set by a loop of one nfet and two mirrors.

**Output chopper and second stage.** CHout (four tgate_min) connects o1p and o1n crosswise to x1p and x1n every half period. The second stage is pair_n_xl (16 um x 16 um units) into pair_p_xl loads, with Cint (mim_array_10, both groups in parallel) from each input to the opposite output, so x1p and x1n are the integrators' virtual grounds.

**Common-mode feedback.** Both stages use switched-capacitor common-mode feedback, double sampled: two sets of capacitors work in opposite phases, so each clock edge disturbs the common-mode nodes alike. The first stage is sensed at x1p and x1n, after CHout, through 2.27 pF from each to cm1 and 69 fF switched-capacitor resistors from each to cm1. The second stage's output is sensed through 2.27 pF from each output to cm2, and its refresh capacitors are charged between vgn (the output target) and vgb (the loads' nominal gate voltage).

**Virtual-ground bias.** Each virtual ground is tied to vgb through two switched capacitors of 69 fF (tgate_bias switches, 1 um long) working in opposite phases, 1/(2 f C) = 145 MOhm at 50 kHz. With Cin that is a high-pass corner of 53 Hz, which acts on the chopped signal at 50 kHz and not on the bridge's DC.

**Start-up.** rst drives eight tgate_long switches. While it is high, vgp and vgm sit at vgb, x1p, x1n, outp and outn at vgn, cm1 at vgn and cm2 at vgb, so the operating point is defined from t = 0 and the loop starts from a balanced output. A pair_n_small and pair_p half form the inverter for rstb.

### Cells and sizes

| instance | cell | size | count |
|---|---|---|---|
| CHin | tgate_large | nfet 54.4 um / 0.15 um, pfet 108.8 um / 0.35 um | 4 |
| Cin and Cfb | mim_array | 100 : 1 units of 10 um x 10 um (20.6 pF and 0.206 pF) | 2 |
| CHfb, CHout | tgate_min | nfet 1 um / 0.15 um, pfet 2 um / 0.35 um | 4 + 4 |
| bias and CMFB switches | tgate_bias | nfet 1 um / 1 um, pfet 2 um / 1 um | 28 |
| rst switches | tgate_long | nfet 4 um / 1 um, pfet 8 um / 1 um | 8 |
| first stage | pair_p_long | 2 units of 8 um x 8 um a half | 1 |
| first-stage loads | mirror_n | 7 um x 8 um mirror, 3 um x 1 um cascode, 4 units a branch | 2 |
| load feed | mirror_p_2 | 1 : 2 cascoded pfet mirror | 1 |
| second stage and loads | pair_n_xl, pair_p_xl | 2 units of 16 um x 16 um a half | 1 + 1 |
| Cint, Cs1, Cs2 | mim_array_10 | 11 units in parallel, 2.27 pF | 6 |
| CMFB and bias capacitors | mim_array_small | 2 + 2 units of 4 um x 4 um (69 fF a group) | 7 |
| replicas, sinks, feeds | pair_p, pair_n_long, pair_p_long, pair_n_small | | 7 |

The MiM unit values are the kit model's at tt: 206 fF for 10 um x 10 um and 34.4 fF for 4 um x 4 um.

### Currents

| branch | current at tt (operating point with rst high, development run) |
|---|---|
| ibias diode | 1.0 uA |
| nfet replica | 1.0 uA |
| pfet replica and mirror_n cascode feed | 0.5 + 0.5 uA |
| mirror_p_2 cascode sink | 0.5 uA |
| first stage | 1.2 uA |
| load feed: X1cm and mirror_p_2 output | 0.5 + 1.0 uA |
| second stage | 1.3 uA |

The amp bench reads 7.35 uA at tt, 6.64 uA at ss_cold and 7.76 uA at ff_hot in the signoff run of aa09b59's tree, and 7.79 uA at ff_hot in the run of "Figures", against the 10 uA stretch row. The first stage runs about 20 % above its replica's current because its drains sit 0.2 V further from the rail than the replica's.

## Headroom

At ss_cold an nfet gate-source drop and a pfet source-gate drop together need more than the 1.08 V rail, so no branch stacks the two. Every branch has one gate drop and the drain-source voltages of the devices in series with it. The table gives the operating point with rst high (`make chopper-headroom`, 2026-12-24), each device's |vds| and its margin over the model's vdsat, in volts.

| node or device | tt | ss_cold | ff_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|
| vgn (nfet replica) | 0.424 | 0.487 | 0.371 | 0.443 | 0.496 |
| vgb (pfet replica) | 0.645 | 0.339 | 0.933 | 0.285 | 0.550 |
| first-stage pair, vsd / margin | 0.776 / 0.669 | 0.586 / 0.510 | 0.949 / 0.815 | 0.637 / 0.564 | 0.583 / 0.489 |
| load cascode, vds / margin | 0.323 / 0.278 | 0.411 / 0.377 | 0.254 / 0.199 | 0.363 / 0.328 | 0.416 / 0.381 |
| load mirror device, vds / margin | 0.101 / 0.050 | 0.082 / 0.044 | 0.117 / 0.055 | 0.080 / 0.041 | 0.082 / 0.043 |
| load feed output (mirror_p_2), vsd / margin | 0.161 / -0.004 | 0.126 / 0.005 | 0.187 / -0.020 | 0.123 / 0.006 | 0.137 / -0.010 |
| X1cm sink, vds / margin | 0.564 / 0.507 | 0.276 / 0.232 | 0.835 / 0.766 | 0.223 / 0.179 | 0.480 / 0.436 |
| replica sink of vgb, vds / margin | 0.645 / 0.588 | 0.339 / 0.295 | 0.933 / 0.865 | 0.285 / 0.241 | 0.550 / 0.506 |
| second-stage pair, vds / margin | 0.424 / 0.366 | 0.484 / 0.439 | 0.371 / 0.301 | 0.442 / 0.397 | 0.492 / 0.446 |
| second-stage load, vsd / margin | 0.776 / 0.670 | 0.596 / 0.520 | 0.949 / 0.815 | 0.638 / 0.564 | 0.588 / 0.495 |

The tightest device is the mirror_n's lower device at 80 to 117 mV, 40 to 55 mV over vdsat, because the mirror's own bias device M5 sets the cascode gate with half of a branch's current. The output device of mirror_p_2, which feeds the loads' common reference, sits at its vdsat. It carries common-mode current only, and the common-mode loop takes up its error. The output swing at ss_cold runs from about 0.1 V (the second-stage pair) to 0.82 V (the load), around a common mode of 0.49 V.

## Why the first stage is a long pfet pair

The residual offset that the design has to beat is the second stage's own offset Vos2. The integrator holds x1p - x1n at Vos2, CHout shows that difference to the first stage's outputs as a square wave, and the first stage's output conductance turns it into a current that CHout demodulates to DC. The loop cancels it with an input of Vos2 / A1, where A1 is the first stage's gain gm1 / g_o1. The capacitance at o1, swapped at every edge, adds 4 f C_o1 to g_o1.

A first draft with a pseudo-differential pair_n (8 um x 2 um) on pair_p loads had A1 of about 60 (gm 13 uS against 0.22 uS of output conductance, op point at tt), and its offset over 30 samples had a sigma of 42 uV. The lvt nfet's gm/gds tops out near 200 however long it is (190 at 8 um, 205 at 16 um, 0.25 uA at 0.45 V), while the lvt pfet reaches about 500 at 8 um. So the first stage became the long pfet pair on cascoded nfet loads, which gives A1 of about 250. A 1 mV source in series with one second-stage gate moved the offset by 4.0 uV in a development run. The second stage's devices grew to 16 um x 16 um to bring Vos2 down to about 0.6 mV (sigma, by the kit's mismatch coefficients).

The common-mode nodes must not carry a component at the clock frequency. With single-sampled common-mode feedback, each refresh kicked cm1 by about 14 mV on one edge only, the outputs' common mode swung by 0.4 V every period, and the loads' 1 % mismatch turned that into a differential current in phase with CHout. A sample read 200 uV. Sensing at x1 through 2.27 pF, and refreshing in both phases, removed that path. These development runs used test copies of the netlist in a scratch folder that is not kept; the figures that count are the signoff runs below.

## Clock, gain and settling

| quantity | value |
|---|---|
| clock f | 50 kHz |
| gm1 (a half, tt / ss_cold / ff_hot, operating points with rst high, development runs) | 7.7 / 7.1 / 7.2 uS |
| Cin, Cfb | 20.6 pF, 0.206 pF (100 units to 1) |
| Ctot at a virtual ground | about 21.3 pF (Cin, Cfb and the pair's gate) |
| Cint | 2.27 pF |
| loop time constant Cint Ctot / (gm1 Cfb) | 30 us by hand, 1.5 clock periods |

The loop's time constant after rst was read from `make powerup`, whose output settles to a 1 mV bridge input: within 10 uV at the input 160 us after rst falls and within 1 uV 220 us after, about 4.6 and 6.9 time constants of 33 us. The amp bench's step response at tt, in a development run, fell by 0.55 a period, a time constant of 33 us.

The first stage's offset leaves a triangular ripple of gm1 Vos / (2 f Cint) peak to peak at the output. By hand, the pair_p_long's sigma of 1.36 mV and the two load mirrors' 1.2 % current mismatch (0.96 mV each at the input) give 1.9 mV, so a 3-sigma offset of 5.7 mV makes 190 mV peak to peak. Over the 30 samples of the signoff run of the first chopper issue's tree (aa09b59, before the ripple was added) the ripple in the second offset group averaged 36 mV and reached 116 mV at most. Its rms of 46 mV corresponds to a sigma of 1.46 mV, so a 3-sigma offset makes 140 mV. That is ±70 mV a side around the output common mode, inside the range of 0.1 V to 0.82 V at ss_cold.

## Residual offset

| source | mechanism | estimate, 1 sigma at the input |
|---|---|---|
| bias switches | the two switch sets at a virtual ground inject unequal charge, which leaves a square wave at f there: Delta Q / (4 Cin) | up to 3 uV, with Delta Q of 0.27 fC from the switches' threshold mismatch (channel charge of tgate_bias, both sides) |
| CHout injection | 2 f Delta q / gm1 | 0.5 uV, with Delta q of 0.04 fC from tgate_min |
| CHin injection | into the bridge's 1.5 kOhm: 2 f Delta q R | 45 nV, with Delta q of 0.3 fC from tgate_large |
| OTA offset through finite gain | Vos2 / A1 | 2.4 uV, with Vos2 of 0.6 mV and A1 of 250 |

The first stage's own offset drops out: it becomes the ripple, whose mean over whole periods is zero. The estimates sum to about 3.9 uV in quadrature, against the 2.87 uV sigma of the 30 samples at tt in the signoff run of aa09b59's tree. The estimates of the charge terms take half of each channel's charge to each side, which is pessimistic for 50 ns edges. Each source's simulated share, from test copies with that source's devices made unequal on purpose, is not run yet (`study:chopper_offset_shares`). In development runs on one sample of the previous revision (tgate_small in CHfb), which read -5.6 uV, each group's mismatch was kept alone in turn: the bias switches gave -1.8 uV, the second stage's load and pair -1.7 and -1.2 uV, CHout -0.5 uV and the first stage's pair -0.25 uV, and every other group under 0.04 uV.

## Gain error

The closed-loop gain reads 98.67 at tt, 90.89 at ss_cold and 98.62 at ff_hot. Part of the shortfall at tt is Ctot / (Cfb A1 A2). Most of it, and all of the ss_cold figure, comes from the chopper edges: after each edge Cin settles through CHin and Cfb through CHfb with different time constants, and the OTA integrates the virtual ground's excursion in the meantime, which costs about 4 f times the difference of the two. The error grows in proportion to the clock: in development runs at ss_cold it was 8.4 % at 25 kHz, 15.4 % at 50 kHz and 27 % at 100 kHz with a tgate_small feedback chopper. A slower feedback chopper moves it both ways: tgate_min brought 15.4 % down to 9.1 %, and the much slower tgate_bias sent it back to 15.4 %. A lower clock or a faster input chopper would bring it further down, at the cost of ripple or clock load, and the sizes of the two choppers are to be chosen again on the extracted layout. gain_error is a stretch row, and it stands in `signoff/pending` as `study:stretch_gain_error`.

## Benches

The bridge in every bench is four 3 kOhm arms on a copy of vdd. Every count is in clock periods, fixed in the deck.

**amp** (`cells/chopper/benches/amp.sp`, post script `amp.tcl`). The run starts from the operating point that ngspice solves with rst high and no `.ic`, holds rst for 5 periods, settles for 25, and averages the differential output over two groups of 4 periods by the trapezoid rule over whole periods. `offset_uv` is the second group's mean over the gain, printed only when the two groups agree within 1 uV at the input. Otherwise the bench prints vdd over the gain, the largest offset the output can show, so an unsettled run fails the row without a crash. Then a 1 kHz ripple of 10 mV (amplitude) rides on vdd and on the bridge's copy of it for two ripple periods, one to settle and one to measure, and stops at a zero crossing. The clocks follow the rippled supply, as the tag logic's would. `psrr_db` is 20 log10 of 10 mV over the 1 kHz component of the differential output in the second ripple period, referred to the input by the gain. The component is taken from the in-phase and quadrature products over whole ripple periods, which are also whole clock periods, so the chopper's own ripple drops out. Last, a 1 mV differential step of the bridge settles for 20 periods and is averaged over 4 more. The gain is the step's change over 1 mV, `gain_error_pct` is against 100 and `idd_ua` is vdd's mean current over the offset groups. A gain below 1 is taken as 1, so a broken loop prints a large offset and a low rejection. The ripple comes before the step because the step's slow tail at ss_cold, still settling when the ripple began, read as a 1 kHz component of 6.7 uV at the input (63.5 dB) in a development run. The counts come from `make powerup`: the slowest corner came within 1 uV of its level 13 periods after rst with a 1 mV input, and the 25 periods of settling leave room for the slower tail of a mismatch sample. Over the 30 samples the two offset groups differed by 0.26 uV at most.

**powerup** (`powerup.sp`, post script `powerup.tcl`, `make powerup`). vdd ramps from 0 V in 10 us with every capacitor empty (`uic`), the clocks, rst and the bias current follow the ramp, and the bridge is unbalanced by 1 mV so that the output has a level to reach. rst is high for 5 periods and the run goes on for 100. The script prints the time at which the clock-period means come, and stay, within 10 uV (the offset row) and within 1 uV of the final level, both at the input.

**headroom** (`headroom.sp`, `make chopper-headroom`). The operating point with rst high and the clocks static, with every branch device's |vds| and its margin over vdsat.

**ota** (`ota.sp`, used by `make chopper-fault`). The operating point of one mismatch sample, printing the input pair's threshold mismatch (the A halves' mean |vth| less the B halves').

`make chopper-cost` reruns signoff's deck of one amp run at each corner under `/usr/bin/time`, and `make known-input` runs the known-input checks below.

The tests of the benches' own code are `tests/chopper_benches.test`: the mean of a level with its ripple over whole periods, a window of 2.5 periods refused, groups 0.98 and 1.02 uV apart in both orders, gains on both sides of the bound, a 1 kHz tone of either phase, tone windows that are not whole ripple or clock periods refused, the rejection of a known tone, broken tables and decks, the known-input checks' deck copies, and both decks run in ngspice on stand-in cells of known gain, offset, supply sensitivity, current and time constant.

## Figures

From `signoff run signoff/chopper.toml` on the schematic (the tree of the second chopper issue, 2026-12-24):

| row | worst | where | limit | margin |
|---|---|---|---|---|
| offset | 1.6e-7 uV, with exactly complementary clocks | ff_hot | at most 10 uV | |
| offset_mc | 7.517 uV | tt sample 4 | at most 10 uV | 25 % |
| psrr | 213.4 dB, with exactly complementary clocks | ss_cold | at least 60 dB | |
| psrr_mc | 93.08 dB | sample 14 | at least 60 dB | 33 dB |
| gain_error (stretch) | 9.10 % | ss_cold | at most 1 % | missed |
| idd (stretch) | 7.79 uA | ff_hot | at most 10 uA | 22 % |
| noise (stretch) | not measured | | at most 50 nV/rtHz | |

Over 30 seeds at ss_cold and at ff_hot the schematic misses the offset_mc row.

Without mismatch and with exactly complementary clocks the circuit is symmetric: the offset reads zero and the rejection above 200 dB at every corner. A skew between clk and clkb leaves a residual offset without mismatch. Over the 30 samples the signed offset runs from -6.01 to +7.52 uV, with a mean of +0.54 uV and a sigma of 2.89 uV, the rejection from 93.1 to 123.4 dB, and the gain from 98.5 to 98.9. The first chopper issue's run, before the ripple was added and with 40 and 25 periods of settling, read 7.544 uV at the same sample.

## Supply rejection

A ripple on vdd reaches the amplifier as common mode: through the bridge, whose equal arms split it evenly, and through every device on the rail. The chopper moves whatever the OTA makes of it to the clock frequency, and only what passes CHin as a differential signal stays at 1 kHz. In a symmetric circuit nothing does, hence the 213 dB without mismatch, which is the simulator's floor rather than a property of the circuit. With mismatch the samples read 93 to 123 dB, 33 dB above the row at the least.

## Fault

The fault `static_clock` (`tests/faults/static_clock.patch`) ties the gates of CHin, CHout and CHfb to vdd and vss, the clk side high and the clkb side low, and leaves the bias and common-mode switches clocked. The loop then has no DC path, and each sample's output runs toward a rail. signoff's faults check ran the 30 samples of offset_mc under the patch and every one failed the row. The least printed figure was 3,356 uV; most samples print vdd over the gain, because their two offset groups do not agree. `make chopper-fault` lists each sample's signed offset beside the threshold mismatch of the same sample's input pair (the ota bench): their signs agree in 24 of the 30 samples. In the other six (samples 2, 8, 13, 21, 25 and 27, with pair mismatches of 0.007 to 1.76 mV) the sign differs; the first stage's offset also holds the load mirrors' mismatch, which the ota bench does not read. The fault's runs take the whole amp bench, so they cost as much as the row's own runs.

## Known inputs

`make known-input` runs copies of signoff's deck of one mismatch sample (the fourth of `signoff sim --samples 4` at tt) with a known input added by deck parameters, through the same post script:

| run | offset | psrr | gain |
|---|---|---|---|
| base | -3.967 uV | 108.24 dB | 98.569 |
| +20 uV DC at the bridge | +15.870 uV | 102.12 dB | 98.632 |
| the 20 uV source's ends swapped | -23.925 uV | 97.92 dB | 98.525 |
| 10 uV at 1 kHz, no supply ripple | -3.969 uV | 60.03 dB | 98.514 |
| step / 4, reltol 1e-4 | -4.136 uV | 110.62 dB | 98.557 |

20 uV moves the signed offset by +19.84 uV and its reversal by -19.96 uV, and 10 uV at 1 kHz reads 60.03 dB, so the bench's offset and rejection carry no factor of 2, no single-ended reading and no peak-to-peak slip. The finer step and tighter reltol move the offset by 0.17 uV, within 1 uV, but the sample's rejection by 2.38 dB against the 1 dB asked. At 108 dB the tone is 0.04 uV at the input, where the simulator's own error is of that size; the row sits 48 dB lower. This stands in `signoff/pending` as `study:chopper_known_input`.

## Noise

The `noise` bench of the plan runs `.noise` with the switches held in one phase, and it is not built. With the clocks held, the switched-capacitor bias and both stages' common-mode feedback become plain capacitors, so the virtual grounds, cm1 and cm2 have no DC path and there is no operating point to linearise around. Starting from the rst-high point and then releasing rst, ngspice's operating point put the outputs' common mode at 1.2 V at tt and 0.013 V at ff_hot (a development run), where the noise gain is meaningless. By hand, the first stage's two halves each carry the shot noise 2qI of the pair device and of its load's lower device at 0.61 uA, 1.95e-25 A^2/Hz each. Over gm1 of 7.7 uS a half and referred through Ctot / Cin = 1.035, that is about 120 nV/rtHz at the input, against the stretch row's 50. The load mirrors' reference noise is common to both halves and cancels. Meeting 50 nV/rtHz would take about six times the first stage's current. The row stands as `study:stretch_noise`.

## Power-up

| corner | within 10 uV | within 1 uV | periods after rst |
|---|---|---|---|
| tt | 260 us | 320 us | 11 |
| ss_cold | 280 us | 360 us | 13 |
| ff_hot | 240 us | 320 us | 11 |

Times are from the start of the ramp, with rst falling at 100 us (`make powerup`, 2026-12-24). Each run covers 105 clock periods; rerun alone from signoff's deck under `/usr/bin/time` it took 33.1 CPU-s at tt, 25.6 at ss_cold and 26.3 at ff_hot, with a clean-clone CI run sharing the machine.

## Cost

One amp run takes 162 clock periods (3.24 ms) at 200 steps a period. Rerun alone under `/usr/bin/time` (`make chopper-cost`, 2026-12-24, nothing else running), it took 50.7 CPU-s at tt, 41.8 at ss_cold and 36.2 at ff_hot, against the plan's cap of 60 CPU-s, which it meets by 15 % at tt. Before the ripple was added the run was 78 periods and took 16.8 to 24.5 CPU-s. The fault's 30 runs take the whole bench as well, against the plan's 30 CPU-s for runs that stop after their offset windows, and signoff's faults check also reruns offset_mc's samples without the patch. A slower clock would cut the steps a millisecond, but it doubles the ripple, and the loop's settling in periods stays the same; the ripple's two periods of 1 kHz are fixed by the row.
