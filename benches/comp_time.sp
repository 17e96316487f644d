* comp_time.sp  Comparator decision time for a 1 mV input
* ==============================================================================

VDD   vdd  0    {vdd}
VSS   vss  0    0
VCM   vcm  0    {vdd/2}
* the first edge sets D high, the second makes it fall and the third rise
VIN   vint vcm  pulse(1m -1m 24n 50p 50p 20n 40n)
VCK   ck   0    pulse(0 {vdd} 5n 50p 50p 10n 20n)
XDUT  ck vint vcm d vdd vss kd1s_comp
CD    d    vss  20f

.control
set num_threads=1
tran 5p 65n
meas tran tck_fall when v(ck)={vdd/2} rise=2
meas tran td_fall  when v(d)={vdd/2}  fall=1 from=25n
meas tran tck_rise when v(ck)={vdd/2} rise=3
meas tran td_rise  when v(d)={vdd/2}  rise=1 from=45n
let fall = (td_fall - tck_fall)*1e9
let rise = (td_rise - tck_rise)*1e9
echo "tdec_fall_ns = $&fall"
echo "tdec_rise_ns = $&rise"
.endc
