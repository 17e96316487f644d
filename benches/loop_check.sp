* loop_check.sp  Eight comparators around a behavioural integrator
* ==============================================================================
* `make loop-check` adds the models and the comparator, and sets the parameters.

.temp 27
.options klu

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------

.param vdd       = 1.2
.param fs        = 50meg
.param rin       = 8k
.param rleg      = 64k
.param cint      = 2.5p
.param gm        = 1m
.param a0        = 1000
.param fun       = 1g
.param words     = 512
.param bin       = 7
.param phase_deg = 0
.param settle    = 24
.param tfirst    = 1n
.param step      = 100p
* return-to-zero timing, in phase intervals. `make TIMING=rz` sets rz = 1 and also
* swaps in the lines marked *rz, which setting rz by hand does not do.
.param rz        = 0
.param delay     = 3
.param width     = 1

.param period    = {1/fs}
.param amp       = {pwr(10, -6/20)*vdd/2}
.param fin       = {bin*fs/words}
.param tstart    = {tfirst + settle*period}
.param tstop     = {tstart + words*period}
* one more period, so that the last word has its two capture edges
.param tend      = {tstop + period}
.param pw        = {period/2 - 50p}
* With return to zero, width legs conduct at a time, so Rin = 8R / width keeps the
* full scale at VCM +/- VDD/2.
.param rin_used  = {rz ? rleg/width : rin}
.param pw_leg    = {width*period/8 - 50p}
.func  slot(i)   {tfirst + (i + delay - 8*floor((i + delay)/8))*period/8}

.csparam vhalf   = {vdd/2}
.csparam fs_hz   = {fs}
.csparam words   = {words}
.csparam bin     = {bin}
.csparam tstart  = {tstart}
.csparam tstop   = {tstop}
.csparam tend    = {tend}
.csparam step    = {step}
.csparam period  = {period}
.csparam amp     = {amp}
.csparam fin     = {fin}
.csparam phase   = {phase_deg}
.csparam rin     = {rin_used}
.csparam rleg    = {rleg}
.csparam rz      = {rz}
.csparam delay   = {delay}
.csparam width   = {width}

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------

VDD   vdd  0    {vdd}
VSS   vss  0    0
VCM   vcm  0    {vdd/2}
VIN   vin  vcm  sin(0 {amp} {fin} 0 0 {phase_deg})

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

VP0   p0   0    pulse(0 {vdd} {tfirst + 0*period/8} 50p 50p {pw} {period})
VP1   p1   0    pulse(0 {vdd} {tfirst + 1*period/8} 50p 50p {pw} {period})
VP2   p2   0    pulse(0 {vdd} {tfirst + 2*period/8} 50p 50p {pw} {period})
VP3   p3   0    pulse(0 {vdd} {tfirst + 3*period/8} 50p 50p {pw} {period})
VP4   p4   0    pulse(0 {vdd} {tfirst + 4*period/8} 50p 50p {pw} {period})
VP5   p5   0    pulse(0 {vdd} {tfirst + 5*period/8} 50p 50p {pw} {period})
VP6   p6   0    pulse(0 {vdd} {tfirst + 6*period/8} 50p 50p {pw} {period})
VP7   p7   0    pulse(0 {vdd} {tfirst + 7*period/8} 50p 50p {pw} {period})

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------

X0    p0   vint vcm d0 vdd vss kd1s_comp
X1    p1   vint vcm d1 vdd vss kd1s_comp
X2    p2   vint vcm d2 vdd vss kd1s_comp
X3    p3   vint vcm d3 vdd vss kd1s_comp
X4    p4   vint vcm d4 vdd vss kd1s_comp
X5    p5   vint vcm d5 vdd vss kd1s_comp
X6    p6   vint vcm d6 vdd vss kd1s_comp
X7    p7   vint vcm d7 vdd vss kd1s_comp

* return to zero: the comparators drive C[i], and the latches below drive D[i]
*rz X0    p0   vint vcm c0 vdd vss kd1s_comp
*rz X1    p1   vint vcm c1 vdd vss kd1s_comp
*rz X2    p2   vint vcm c2 vdd vss kd1s_comp
*rz X3    p3   vint vcm c3 vdd vss kd1s_comp
*rz X4    p4   vint vcm c4 vdd vss kd1s_comp
*rz X5    p5   vint vcm c5 vdd vss kd1s_comp
*rz X6    p6   vint vcm c6 vdd vss kd1s_comp
*rz X7    p7   vint vcm c7 vdd vss kd1s_comp

* ------------------------------------------------------------------------------
* Return-to-zero retiming and leg drivers
* ------------------------------------------------------------------------------

*rz VW0   w0   0    pulse(0 {vdd} {slot(0)} 50p 50p {pw_leg} {period})
*rz VW1   w1   0    pulse(0 {vdd} {slot(1)} 50p 50p {pw_leg} {period})
*rz VW2   w2   0    pulse(0 {vdd} {slot(2)} 50p 50p {pw_leg} {period})
*rz VW3   w3   0    pulse(0 {vdd} {slot(3)} 50p 50p {pw_leg} {period})
*rz VW4   w4   0    pulse(0 {vdd} {slot(4)} 50p 50p {pw_leg} {period})
*rz VW5   w5   0    pulse(0 {vdd} {slot(5)} 50p 50p {pw_leg} {period})
*rz VW6   w6   0    pulse(0 {vdd} {slot(6)} 50p 50p {pw_leg} {period})
*rz VW7   w7   0    pulse(0 {vdd} {slot(7)} 50p 50p {pw_leg} {period})

* latch of path i, clocked by the rising edge of its window W[i], which is the edge
* of P[(i + delay) mod 8]
*rz AIN   [c0 c1 c2 c3 c4 c5 c6 c7 w0 w1 w2 w3 w4 w5 w6 w7]
*rz +     [cq0 cq1 cq2 cq3 cq4 cq5 cq6 cq7 wq0 wq1 wq2 wq3 wq4 wq5 wq6 wq7] to_logic
*rz AFF0  cq0  wq0  NULL NULL q0 NULL retime
*rz AFF1  cq1  wq1  NULL NULL q1 NULL retime
*rz AFF2  cq2  wq2  NULL NULL q2 NULL retime
*rz AFF3  cq3  wq3  NULL NULL q3 NULL retime
*rz AFF4  cq4  wq4  NULL NULL q4 NULL retime
*rz AFF5  cq5  wq5  NULL NULL q5 NULL retime
*rz AFF6  cq6  wq6  NULL NULL q6 NULL retime
*rz AFF7  cq7  wq7  NULL NULL q7 NULL retime
*rz AOUT  [q0 q1 q2 q3 q4 q5 q6 q7] [d0 d1 d2 d3 d4 d5 d6 d7] to_level

* leg switches, closed while W[i] is above VDD/2
*rz SL0   d0   l0   w0   0    leg
*rz SL1   d1   l1   w1   0    leg
*rz SL2   d2   l2   w2   0    leg
*rz SL3   d3   l3   w3   0    leg
*rz SL4   d4   l4   w4   0    leg
*rz SL5   d5   l5   w5   0    leg
*rz SL6   d6   l6   w6   0    leg
*rz SL7   d7   l7   w7   0    leg

* The bridges and the flip-flop are given 1 ps delays and 10 ps ramps, so D[i] crosses
* VDD/2 about 9 ps after its window opens. The XSPICE defaults of 1 ns would drive the
* first ns of every window with the previous bit.
*rz .model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
*rz .model retime   d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
*rz .model to_level dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
*rz .model leg      sw(vt={vdd/2} vh=0 ron=1 roff=1e12)

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------

RIN   vin  sum  {rin}
RL0   d0   sum  {rleg}
RL1   d1   sum  {rleg}
RL2   d2   sum  {rleg}
RL3   d3   sum  {rleg}
RL4   d4   sum  {rleg}
RL5   d5   sum  {rleg}
RL6   d6   sum  {rleg}
RL7   d7   sum  {rleg}
*rz RIN   vin  sum  {rin_used}
*rz RL0   l0   sum  {rleg}
*rz RL1   l1   sum  {rleg}
*rz RL2   l2   sum  {rleg}
*rz RL3   l3   sum  {rleg}
*rz RL4   l4   sum  {rleg}
*rz RL5   l5   sum  {rleg}
*rz RL6   l6   sum  {rleg}
*rz RL7   l7   sum  {rleg}
CINT  sum  vint {cint}

* One pole: X = a0 (VCM - SUM) / (1 + s a0 / (2 pi fun)), VINT = VCM + X. No clipping.
GAMP  0    x    vcm  sum  {gm}
RX    x    0    {a0/gm}
CX    x    0    {gm/(2*3.141592653589793*fun)}
EOUT  vint vcm  x    0    1

* The amplifier has no DC feedback, so the operating point would leave VINT hundreds of
* volts off. SUM is held at VCM for it, which starts the integrator empty at VCM.
.ic v(sum)={vdd/2}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

save p0 p1 p2 p3 p4 p5 p6 p7 d0 d1 d2 d3 d4 d5 d6 d7 vint vin sum vcm
if $&rz > 0
  save c0 c1 c2 c3 c4 c5 c6 c7
end
tran $&step $&tend 0 $&step

* first recorded rising edge of P[0], at VDD/2
let tfind = tstart - period/4
meas tran tedge when v(p0)=$&vhalf rise=1 td=$&tfind
meas tran vmax max v(vint) from=$&tedge to=$&tstop
meas tran vmin min v(vint) from=$&tedge to=$&tstop
let swing = (vmax - vmin)*1e3

let cko = v(p0)
wrdata loop.txt cko v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
if $&rz > 0
  wrdata comp.txt cko v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7)
end

echo "start_s = $&tedge"
echo "vint_max_v = $&vmax"
echo "vint_min_v = $&vmin"
echo "swing_mv = $&swing"
echo "threshold_v = $&vhalf"
echo "fs_hz = $&fs_hz"
echo "words = $&words"
echo "tone_bin = $&bin"
echo "stop_s = $&tstop"
echo "vin_amp_v = $&amp"
echo "fin_hz = $&fin"
echo "phase_deg = $&phase"
echo "rin_ohm = $&rin"
echo "rleg_ohm = $&rleg"
echo "step_s = $&step"
if $&rz > 0
  echo "rz = $&rz"
  echo "delay_phases = $&delay"
  echo "width_phases = $&width"
end
.endc
