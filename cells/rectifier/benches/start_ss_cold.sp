rect8 start from a 1.2 V linear profile at ss, -40 C
* run with `make start`, which gives it the kit's combined spinit as .spiceinit

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../rect8.spice
.temp -40

* source, load
.param freq=900e6 amp=0.375
.csparam freq={freq}
.csparam amp={amp}
vrf rf 0 sin(0 {amp} {freq})
x1 rf 0 vout 0 rect8
rload vout 0 100meg

* run length and windows, in RF cycles
.param cycles=1800 window=200
.csparam cycles={cycles}
.csparam window={window}

* The edges of this pulse put time points exactly on the window boundaries,
* so that both means cover whole cycles.
vedge edge 0 pulse(0 1 0 1p 1p {window/(2*freq)} {window/freq})

* linear start profile
.param vstart=1.2
.ic v(x1.s1)={vstart*1/8} v(x1.s2)={vstart*2/8} v(x1.s3)={vstart*3/8} v(x1.s4)={vstart*4/8}
.ic v(x1.s5)={vstart*5/8} v(x1.s6)={vstart*6/8} v(x1.s7)={vstart*7/8} v(vout)={vstart}
.ic v(x1.p1)={vstart*1/16} v(x1.p2)={vstart*3/16} v(x1.p3)={vstart*5/16} v(x1.p4)={vstart*7/16}
.ic v(x1.p5)={vstart*9/16} v(x1.p6)={vstart*11/16} v(x1.p7)={vstart*13/16} v(x1.p8)={vstart*15/16}

* The diode currents are about 1e-5 of the pump capacitor currents. At the default
* reltol the window drifts changed sign with the time step, so it is tightened here.
.options reltol=1e-5
.save v(rf) i(vrf) v(vout) v(x1.s1) v(x1.s2) v(x1.s3) v(x1.s4) v(x1.s5) v(x1.s6) v(x1.s7)
+ v(x1.p1) v(x1.p2) v(x1.p3) v(x1.p4) v(x1.p5) v(x1.p6) v(x1.p7) v(x1.p8)

.control
set num_threads=1

* transient, 40 steps per cycle
let period = 1/freq
let step = period/40
let stop = cycles*period
tran $&step $&stop 0 $&step

* cycle means of two windows at the end, trapezoidal
let t0 = (cycles - 2*window)*period
let t1 = (cycles - window)*period
let last = length(time) - 1
let prev = last - 1
let dt = time[1,$&last] - time[0,$&prev]
let mid = (time[1,$&last] + time[0,$&prev])/2
let in_a = dt*(mid gt t0)*(mid lt t1)
let in_b = dt*(mid gt t1)
echo node window_a window_b change_mv
foreach node x1.p1 x1.s1 x1.p2 x1.s2 x1.p3 x1.s3 x1.p4 x1.s4 x1.p5 x1.s5 x1.p6 x1.s6 x1.p7 x1.s7 x1.p8 vout
  let vm = (v($node)[1,$&last] + v($node)[0,$&prev])/2
  let mean_a = mean(vm*in_a)/mean(in_a)
  let mean_b = mean(vm*in_b)/mean(in_b)
  let change = 1000*(mean_b - mean_a)
  echo "$node $&mean_a $&mean_b $&change"
end

* input admittance, fundamental over the last window
let omega = 2*pi*freq
let current = -(i(vrf)[1,$&last] + i(vrf)[0,$&prev])/2
let in_phase = 2*mean(current*sin(omega*mid)*in_b)/mean(in_b)
let quadrature = 2*mean(current*cos(omega*mid)*in_b)/mean(in_b)
let cp_pf = 1e12*quadrature/(amp*omega)
let rp_kohm = 1e-3*amp/in_phase
echo "cp_pf $&cp_pf rp_kohm $&rp_kohm"
rusage totcputime
.endc
.end
