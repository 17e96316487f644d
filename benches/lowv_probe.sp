* lowv_probe.sp  Input-device currents at mid-supply bias
* ==============================================================================
* `make probe` adds the models at ss.

.temp -40
.param vdd=1.0

VG    g    0    {vdd/2}
VDN   dn   0    {vdd/2}
VDP   dp   0    {vdd/2}
VB    b    0    {vdd}
XN    dn g 0 0  sky130_fd_pr__nfet_01v8_lvt W=4.5 L=0.35
XP    dp g b b  sky130_fd_pr__pfet_01v8_lvt W=4.5 L=0.35

.control
set num_threads=1
op
let nfet = -i(vdn)/4.5*1e9
let pfet = i(vdp)/4.5*1e9
echo "id_nfet_na_um = $&nfet"
echo "id_pfet_na_um = $&pfet"
.endc
