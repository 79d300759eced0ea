headroom bench: operating point of chopper_amp with rst high
* every device's drain-source voltage and its margin over vdsat
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib ibias 0 1u
R1 vdd inp 3k
R2 inp 0 3k
R3 vdd inn 3k
R4 inn 0 3k
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vrst rst 0 {vdd}

X1 inp inn outp outn clk clkb rst ibias vdd vss chopper_amp

.control
set numdgt=6
op
echo "vgn = $&v(x1.vgn)"
echo "vgb = $&v(x1.vgb)"
echo "ncasc = $&v(x1.ncasc1)"
echo "nref = $&v(x1.nref1)"
echo "pref = $&v(x1.pref1)"
echo "o1 = $&v(x1.o1p)"
echo "cm2 = $&v(x1.cm2)"
let vds = abs(@m.x1.xbias.xb1.msky130_fd_pr__pfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.xbias.xb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "bias_feed_vds = $&vds"
echo "bias_feed_margin = $&margin"
let vds = abs(@m.x1.xsink.xa1.msky130_fd_pr__nfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.xsink.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "sink_vgb_vds = $&vds"
echo "sink_vgb_margin = $&margin"
let vds = abs(@m.x1.xsink.xb1.msky130_fd_pr__nfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.xsink.xb1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "sink_pcasc_vds = $&vds"
echo "sink_pcasc_margin = $&margin"
let vds = abs(@m.x1.xrepp.xb1.msky130_fd_pr__pfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.xrepp.xb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "feed_ncasc_vds = $&vds"
echo "feed_ncasc_margin = $&margin"
let vds = abs(@m.x1.x1.xa1.msky130_fd_pr__pfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.x1.xa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "s1_pair_vds = $&vds"
echo "s1_pair_margin = $&margin"
let vds = abs(@m.x1.x1loadp.xm4.msky130_fd_pr__nfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.x1loadp.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "s1_casc_vds = $&vds"
echo "s1_casc_margin = $&margin"
let vds = abs(@m.x1.x1loadp.xm2.msky130_fd_pr__nfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.x1loadp.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "s1_mirror_vds = $&vds"
echo "s1_mirror_margin = $&margin"
let vds = abs(@m.x1.x1loadp.xm3.msky130_fd_pr__nfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.x1loadp.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "ref_casc_vds = $&vds"
echo "ref_casc_margin = $&margin"
let vds = abs(@m.x1.x1loadp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.x1loadp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "ref_mirror_vds = $&vds"
echo "ref_mirror_margin = $&margin"
let vds = abs(@m.x1.x1feed.xm4.msky130_fd_pr__pfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.x1feed.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "feed_casc_vds = $&vds"
echo "feed_casc_margin = $&margin"
let vds = abs(@m.x1.x1feed.xm2.msky130_fd_pr__pfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.x1feed.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "feed_mirror_vds = $&vds"
echo "feed_mirror_margin = $&margin"
let vds = abs(@m.x1.x1cm.xa1.msky130_fd_pr__nfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.x1cm.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "cm1_sink_vds = $&vds"
echo "cm1_sink_margin = $&margin"
let vds = abs(@m.x1.x2.xa1.msky130_fd_pr__nfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.x2.xa1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "s2_pair_vds = $&vds"
echo "s2_pair_margin = $&margin"
let vds = abs(@m.x1.x2load.xa1.msky130_fd_pr__pfet_01v8_lvt[vds])
let margin = vds - abs(@m.x1.x2load.xa1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "s2_load_vds = $&vds"
echo "s2_load_margin = $&margin"
.endc
.end
