* chopper_amp: capacitively coupled chopper amplifier built from the primitive cells
.include ../primitives/pair_p.spice
.include ../primitives/pair_n_small.spice
.include ../primitives/pair_n_long.spice
.include ../primitives/pair_p_long.spice
.include ../primitives/pair_n_xl.spice
.include ../primitives/pair_p_xl.spice
.include ../primitives/mirror_n.spice
.include ../primitives/mirror_p_2.spice
.include ../primitives/tgate_large.spice
.include ../primitives/tgate_long.spice
.include ../primitives/tgate_bias.spice
.include ../primitives/tgate_min.spice
.include ../primitives/mim_array.spice
.include ../primitives/mim_array_small.spice
.include ../primitives/mim_array_10.spice

.subckt chopper_amp inp inn outp outn clk clkb rst ibias vdd vss

* bias: ibias diode, nfet replica vgn, pfet replica vgb
Xbias ibias vgn ibias ibias vdd vdd pair_p
Xrepn vgn vgn vgn vgn vss vss pair_n_long
Xsink vgb pcasc1 vgn vgn vss vss pair_n_long
Xrepp vgb ncasc1 vgb vgb vdd vdd pair_p_long
Xbiascap vgn vgb vss vss mim_array_small

* rst inverter
Xinvn rstb vss rst vss vss vss pair_n_small
Xinvp rstb vdd rst vdd vdd vdd pair_p

* input chopper, Cin and Cfb
Xchi1 inp cinp clk clkb vdd vss tgate_large
Xchi2 inn cinn clk clkb vdd vss tgate_large
Xchi3 inp cinn clkb clk vdd vss tgate_large
Xchi4 inn cinp clkb clk vdd vss tgate_large
Xcp cinp fbp vgp vss mim_array
Xcn cinn fbn vgm vss mim_array

* feedback chopper, crossed in the clk phase
Xchf1 outn fbp clk clkb vdd vss tgate_min
Xchf2 outp fbn clk clkb vdd vss tgate_min
Xchf3 outp fbp clkb clk vdd vss tgate_min
Xchf4 outn fbn clkb clk vdd vss tgate_min

* Virtual-ground bias: two switched capacitors a side, working in opposite
* phases, so that both clock edges disturb the virtual grounds alike.
Xsbp1 vgb sbpa clk clkb vdd vss tgate_bias
Xsbp2 sbpa vgp clkb clk vdd vss tgate_bias
Xsbp3 vgb sbpb clkb clk vdd vss tgate_bias
Xsbp4 sbpb vgp clk clkb vdd vss tgate_bias
Xsbn1 vgb sbma clk clkb vdd vss tgate_bias
Xsbn2 sbma vgm clkb clk vdd vss tgate_bias
Xsbn3 vgb sbmb clkb clk vdd vss tgate_bias
Xsbn4 sbmb vgm clk clkb vdd vss tgate_bias
Xsbcapp sbpa sbpb vss vss mim_array_small
Xsbcapn sbma sbmb vss vss mim_array_small

* first stage: long pfet pair into cascoded nfet loads
X1 o1n o1p vgp vgm vdd vdd pair_p_long
X1loadp nref1 o1p ncasc1 vss mirror_n
X1loadn nref1 o1n ncasc1 vss mirror_n
X1feed pref1 nref1 pcasc1 vdd mirror_p_2
X1cm pref1 vss cm1 vss vss vss pair_n_long

* first-stage common mode, sensed after the output chopper, double sampled
Xcs1p x1p x1p cm1 vss mim_array_10
Xcs1n x1n x1n cm1 vss mim_array_10
Xcr1a r1a r1b vss vss mim_array_small
Xcr1b r1c r1d vss vss mim_array_small
Xcf1a r1a x1p clk clkb vdd vss tgate_bias
Xcf1b r1b x1n clk clkb vdd vss tgate_bias
Xcf1c r1a cm1 clkb clk vdd vss tgate_bias
Xcf1d r1b cm1 clkb clk vdd vss tgate_bias
Xcf1e r1c x1p clkb clk vdd vss tgate_bias
Xcf1f r1d x1n clkb clk vdd vss tgate_bias
Xcf1g r1c cm1 clk clkb vdd vss tgate_bias
Xcf1h r1d cm1 clk clkb vdd vss tgate_bias

* output chopper
Xcho1 o1p x1p clk clkb vdd vss tgate_min
Xcho2 o1n x1n clk clkb vdd vss tgate_min
Xcho3 o1p x1n clkb clk vdd vss tgate_min
Xcho4 o1n x1p clkb clk vdd vss tgate_min

* second stage with its integrating capacitors
X2 outn outp x1p x1n vss vss pair_n_xl
X2load outn outp cm2 cm2 vdd vdd pair_p_xl
Xintp x1p x1p outn vss mim_array_10
Xintn x1n x1n outp vss mim_array_10

* second-stage common-mode feedback, double sampled
Xcs2p outp outp cm2 vss mim_array_10
Xcs2n outn outn cm2 vss mim_array_10
Xcr2a r2a r2b r2c vss mim_array_small
Xcr2b r2d r2e r2f vss mim_array_small
Xcf2a r2a outp clk clkb vdd vss tgate_bias
Xcf2b r2b outn clk clkb vdd vss tgate_bias
Xcf2c r2c cm2 clk clkb vdd vss tgate_bias
Xcf2d r2a vgn clkb clk vdd vss tgate_bias
Xcf2e r2b vgn clkb clk vdd vss tgate_bias
Xcf2f r2c vgb clkb clk vdd vss tgate_bias
Xcf2g r2d outp clkb clk vdd vss tgate_bias
Xcf2h r2e outn clkb clk vdd vss tgate_bias
Xcf2i r2f cm2 clkb clk vdd vss tgate_bias
Xcf2j r2d vgn clk clkb vdd vss tgate_bias
Xcf2k r2e vgn clk clkb vdd vss tgate_bias
Xcf2l r2f vgb clk clkb vdd vss tgate_bias

* start-up: virtual grounds, both stages and both common-mode nodes to their bias
Xr1 vgp vgb rst rstb vdd vss tgate_long
Xr2 vgm vgb rst rstb vdd vss tgate_long
Xr3 outp vgn rst rstb vdd vss tgate_long
Xr4 outn vgn rst rstb vdd vss tgate_long
Xr5 cm1 vgn rst rstb vdd vss tgate_long
Xr6 cm2 vgb rst rstb vdd vss tgate_long
Xr7 x1p vgn rst rstb vdd vss tgate_long
Xr8 x1n vgn rst rstb vdd vss tgate_long
.ends chopper_amp
