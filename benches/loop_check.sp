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

.param period    = {1/fs}
.param amp       = {pwr(10, -6/20)*vdd/2}
.param fin       = {bin*fs/words}
.param tstart    = {tfirst + settle*period}
.param tstop     = {tstart + words*period}
* one more period, so that the last word has its two capture edges
.param tend      = {tstop + period}
.param pw        = {period/2 - 50p}

.csparam vhalf   = {vdd/2}
.csparam fs_hz   = {fs}
.csparam words   = {words}
.csparam bin     = {bin}
.csparam tstart  = {tstart}
.csparam tstop   = {tstop}
.csparam tend    = {tend}
.csparam period  = {period}
.csparam amp     = {amp}
.csparam fin     = {fin}
.csparam phase   = {phase_deg}
.csparam rin     = {rin}
.csparam rleg    = {rleg}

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
tran 100p $&tend 0 100p

* first recorded rising edge of P[0], at VDD/2
let tfind = tstart - period/4
meas tran tedge when v(p0)=$&vhalf rise=1 td=$&tfind
meas tran vmax max v(vint) from=$&tedge to=$&tstop
meas tran vmin min v(vint) from=$&tedge to=$&tstop
let swing = (vmax - vmin)*1e3

let cko = v(p0)
wrdata loop.txt cko v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)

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
.endc
