* settling_one_pole.spice  Step response of a one-pole amplifier in feedback
* ==============================================================================
* tests/sizing_settling.rs replaces @F_UN_HZ@ and @BETA@ before the run.

* The input step is scaled so that the output settles at exactly 1 V.
.param f_un    = @F_UN_HZ@
.param beta    = @BETA@
.param a0      = 1e5
.param c_out   = 1p
.param g_amp   = {2*3.141592653589793*f_un*c_out}
.param r_out   = {a0/g_amp}
.param v_step  = {beta + 1/a0}

* amplifier
VIN   in   0    pwl(0 0 100p 0 101p {v_step})
EFB   fb   0    out 0    {beta}
GAMP  0    out  in  fb   {g_amp}
ROUT  out  0    {r_out}
COUT  out  0    {c_out}

.control
set num_threads=1
tran 0.1p 3n 0 0.5p
meas tran t10   when v(out)=0.1 rise=1
meas tran t90   when v(out)=0.9 rise=1
meas tran final find v(out) at=3n
let tau = (t90 - t10)/ln(9)
print tau
print final
.endc

.end
