# sizing_garbled.toml  Test case of `cotilo netlist` and `cotilo predict`
# bad: a table header is not closed

[sized]
design = "kd1s_k8"
source = "designs/kd1s_k8.toml"
paths  = 8
fs_mhz = 50.0

[comparator]
clock_n      = { w_um = 1.0, l_um = 0.15, fingers = 1 }
clock_p      = { w_um = 2.0, l_um = 0.35, fingers = 1 }
tail_p       = { w_um = 2.0, l_um = 0.35, fingers = 4 }
input_p      = { w_um = 4.89, l_um = 0.35, fingers = 8 }
reset_n      = { w_um = 1.0, l_um = 0.15, fingers = 1 }
switch_p     = { w_um = 2.0, l_um = 0.35, fingers = 4 }
latch_tail_n = { w_um = 2.0, l_um = 0.15, fingers = 1 }
latch_n      = { w_um = 2.0, l_um = 1.0, fingers = 1 }
latch_p      = { w_um = 2.0, l_um = 0.35, fingers = 1 }
nand_n       = { w_um = 1.0, l_um = 0.15, fingers = 1 }
nand_p       = { w_um = 2.0, l_um = 0.35, fingers = 2 }

[offset]
target_sigma_mv = 4.0
sigma_mv        = 4.0
at              = "tt"

[vtoi

native        = { w_um = 5.0, l_um = 0.9, fingers = 1 }
diode         = { w_um = 2.0, l_um = 1.0, fingers = 1 }
resistor_w_um = 0.69
resistor_l_um = 5.0
r_kohm        = 15.77
mirror_ratio  = 3
high_at       = "fs, 1 V, -40 C, R high"
low_at        = "sf, 1 V, 125 C, R low"
window        = 4.2
high_margin   = 1.78
low_margin    = 2.35

[ring]
delays_per_period = 8
load_ff           = 30.0
trip_fraction     = 0.5

[integrator]
rc_ns          = 22.95
r_kohm         = 8.0
leg_kohm       = 64.0
cint_pf        = 2.868
cint_area_um2  = 1434.0
resistor_ua    = 98.9
swing_fraction = 0.4
