* comp_law.sp  Comparator decision time against input difference
* ==============================================================================

VDD   vdd  0    {vdd}
VSS   vss  0    0
VCM   vcm  0    {vdd/2}
VCK   ck   0    pulse(0 {vdd} 5n 50p 50p 10n 20n)
XDUT  ck vint vcm d vdd vss kd1s_comp
CD    d    vss  20f

* VINT - VCM steps at 20 ns + k 20 ns, mid-way through CK low, so every edge sees a
* settled input. The first edge sets D high, then each difference is decided falling
* after a high decision and rising after a low one, smallest first.
VIN   vint vcm  pwl(0 1m
+                   20n 1m      20.05n -1m     40n -1m     40.05n 1m
+                   60n 1m      60.05n -3m     80n -3m     80.05n 3m
+                   100n 3m     100.05n -10m   120n -10m   120.05n 10m
+                   140n 10m    140.05n -30m   160n -30m   160.05n 30m
+                   180n 30m    180.05n -100m  200n -100m  200.05n 100m
+                   220n 100m   220.05n -300m  240n -300m  240.05n 300m)

.control
set num_threads=1
tran 5p 265n

* CK edges
meas tran ck2  when v(ck)={vdd/2} rise=2
meas tran ck3  when v(ck)={vdd/2} rise=3
meas tran ck4  when v(ck)={vdd/2} rise=4
meas tran ck5  when v(ck)={vdd/2} rise=5
meas tran ck6  when v(ck)={vdd/2} rise=6
meas tran ck7  when v(ck)={vdd/2} rise=7
meas tran ck8  when v(ck)={vdd/2} rise=8
meas tran ck9  when v(ck)={vdd/2} rise=9
meas tran ck10 when v(ck)={vdd/2} rise=10
meas tran ck11 when v(ck)={vdd/2} rise=11
meas tran ck12 when v(ck)={vdd/2} rise=12
meas tran ck13 when v(ck)={vdd/2} rise=13

* D crossings
* Each window ends at the next edge, so a wrong decision fails its measure and voids
* the run instead of timing a later edge.
meas tran d2   when v(d)={vdd/2} fall=1 from=25n  to=45n
meas tran d3   when v(d)={vdd/2} rise=1 from=45n  to=65n
meas tran d4   when v(d)={vdd/2} fall=1 from=65n  to=85n
meas tran d5   when v(d)={vdd/2} rise=1 from=85n  to=105n
meas tran d6   when v(d)={vdd/2} fall=1 from=105n to=125n
meas tran d7   when v(d)={vdd/2} rise=1 from=125n to=145n
meas tran d8   when v(d)={vdd/2} fall=1 from=145n to=165n
meas tran d9   when v(d)={vdd/2} rise=1 from=165n to=185n
meas tran d10  when v(d)={vdd/2} fall=1 from=185n to=205n
meas tran d11  when v(d)={vdd/2} rise=1 from=205n to=225n
meas tran d12  when v(d)={vdd/2} fall=1 from=225n to=245n
meas tran d13  when v(d)={vdd/2} rise=1 from=245n to=265n

* Delays
let td_fall_1mv   = (d2  - ck2)*1e9
let td_rise_1mv   = (d3  - ck3)*1e9
let td_fall_3mv   = (d4  - ck4)*1e9
let td_rise_3mv   = (d5  - ck5)*1e9
let td_fall_10mv  = (d6  - ck6)*1e9
let td_rise_10mv  = (d7  - ck7)*1e9
let td_fall_30mv  = (d8  - ck8)*1e9
let td_rise_30mv  = (d9  - ck9)*1e9
let td_fall_100mv = (d10 - ck10)*1e9
let td_rise_100mv = (d11 - ck11)*1e9
let td_fall_300mv = (d12 - ck12)*1e9
let td_rise_300mv = (d13 - ck13)*1e9
echo "td_fall_1mv_ns = $&td_fall_1mv"
echo "td_rise_1mv_ns = $&td_rise_1mv"
echo "td_fall_3mv_ns = $&td_fall_3mv"
echo "td_rise_3mv_ns = $&td_rise_3mv"
echo "td_fall_10mv_ns = $&td_fall_10mv"
echo "td_rise_10mv_ns = $&td_rise_10mv"
echo "td_fall_30mv_ns = $&td_fall_30mv"
echo "td_rise_30mv_ns = $&td_rise_30mv"
echo "td_fall_100mv_ns = $&td_fall_100mv"
echo "td_rise_100mv_ns = $&td_rise_100mv"
echo "td_fall_300mv_ns = $&td_fall_300mv"
echo "td_rise_300mv_ns = $&td_rise_300mv"
.endc
