* sim_rate.sp  Eight comparators on eight phases
* ==============================================================================
* `make rate` adds the models and sets the step.

.include ../extracted/kd1s_comp.spice
.temp 27
.param vdd=1.2

VDD   vdd  0    {vdd}
VSS   vss  0    0
VCM   vcm  0    {vdd/2}
VIN   vint vcm  sin(0 50m 1meg)

* phases
VCK0  ck0  0    pulse(0 {vdd} 0.0n 50p 50p 9.9n 20n)
VCK1  ck1  0    pulse(0 {vdd} 2.5n 50p 50p 9.9n 20n)
VCK2  ck2  0    pulse(0 {vdd} 5.0n 50p 50p 9.9n 20n)
VCK3  ck3  0    pulse(0 {vdd} 7.5n 50p 50p 9.9n 20n)
VCK4  ck4  0    pulse(0 {vdd} 10.0n 50p 50p 9.9n 20n)
VCK5  ck5  0    pulse(0 {vdd} 12.5n 50p 50p 9.9n 20n)
VCK6  ck6  0    pulse(0 {vdd} 15.0n 50p 50p 9.9n 20n)
VCK7  ck7  0    pulse(0 {vdd} 17.5n 50p 50p 9.9n 20n)

* comparators
X0    ck0 vint vcm d0 vdd vss kd1s_comp
X1    ck1 vint vcm d1 vdd vss kd1s_comp
X2    ck2 vint vcm d2 vdd vss kd1s_comp
X3    ck3 vint vcm d3 vdd vss kd1s_comp
X4    ck4 vint vcm d4 vdd vss kd1s_comp
X5    ck5 vint vcm d5 vdd vss kd1s_comp
X6    ck6 vint vcm d6 vdd vss kd1s_comp
X7    ck7 vint vcm d7 vdd vss kd1s_comp

.control
set num_threads=1
tran @STEP@ 1u
meas tran d0_mean avg v(d0)
.endc
