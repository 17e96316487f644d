# design_vdd_099.toml  Test case of `cotilo design` and `cotilo size`
# bad: 0.99 V, just below the 1.0 V limit

[design]
name         = "kd1s_k8"
kit          = "sky130A"
paths        = 8
fs_mhz       = 50.0
osr          = 64

[supply]
vdd_min_v    = 0.99
vdd_max_v    = 1.4

[temperature]
points_c     = [-40, 27, 125]

[comparator]
offset_sigma_mv = 4.8
clock_n      = { w_um = 1.0, l_um = 0.15, fingers = 1 }
clock_p      = { w_um = 2.0, l_um = 0.35, fingers = 1 }
tail_p       = { w_um = 2.0, l_um = 0.35, fingers = 4 }
input_p      = { l_um = 0.35, fingers = 8 }
reset_n      = { w_um = 1.0, l_um = 0.15, fingers = 1 }
switch_p     = { w_um = 2.0, l_um = 0.35, fingers = 5 }
latch_tail_n = { w_um = 2.0, l_um = 0.15, fingers = 1 }
latch_n      = { w_um = 2.0, l_um = 0.7, fingers = 2 }
latch_p      = { w_um = 2.0, l_um = 0.35, fingers = 1 }
nand_n       = { w_um = 1.0, l_um = 0.15, fingers = 1 }
nand_p       = { w_um = 2.0, l_um = 0.35, fingers = 2 }

[vtoi]
native        = { w_um = 5.0, l_um = 0.9, fingers = 1 }
diode         = { w_um = 2.0, l_um = 1.0, fingers = 1 }
resistor_w_um = 0.69
window        = 4.0

[ring]
load_ff       = 30.0
trip_fraction = 0.5

[integrator]
swing_fraction     = 0.4
resistor_budget_ua = 100.0
cint_budget_um2    = 1500.0

[loop]
feedback            = "rz:3:1"
record_words        = 256
amplifier_gain      = 100.0
amplifier_unity_mhz = 500.0
headroom_v          = 0.2
