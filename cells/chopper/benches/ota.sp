ota bench: threshold mismatch of chopper_amp's input pair in one sample
* The A halves drive o1n from vgp and the B halves o1p from vgm. The figure
* is the A halves' mean |vth| less the B halves', in mV.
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
let vth_a1 = abs(@m.x1.x1.xa1.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_a2 = abs(@m.x1.x1.xa2.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_b1 = abs(@m.x1.x1.xb1.msky130_fd_pr__pfet_01v8_lvt[vth])
let vth_b2 = abs(@m.x1.x1.xb2.msky130_fd_pr__pfet_01v8_lvt[vth])
let pair_offset = ((vth_a1 + vth_a2) - (vth_b1 + vth_b2)) / 2 * 1e3
echo "pair_offset_mv = $&pair_offset"
.endc
.end
