# sizing_late_garbled.toml  Test case of `cotilo loop`
# bad: a late reading that is none of held, reset_low and reset_high

[sized]
design = "kd1s_k8"
source = "designs/kd1s_k8.toml"
paths  = 8
fs_mhz = 50.0

[comparator]
clock_n      = { w_um = 1.5, l_um = 0.15, fingers = 2 }
clock_p      = { w_um = 2.0, l_um = 0.35, fingers = 1 }
tail_p       = { w_um = 2.0, l_um = 0.35, fingers = 4 }
input_p      = { w_um = 4.5, l_um = 0.35, fingers = 8 }
reset_n      = { w_um = 1.0, l_um = 0.15, fingers = 1 }
switch_p     = { w_um = 2.0, l_um = 0.35, fingers = 3 }
latch_tail_n = { w_um = 2.0, l_um = 0.15, fingers = 1 }
latch_n      = { w_um = 2.0, l_um = 0.7, fingers = 1 }
latch_p      = { w_um = 2.0, l_um = 0.35, fingers = 1 }
nand_n       = { w_um = 2.0, l_um = 0.15, fingers = 1 }
nand_p       = { w_um = 2.0, l_um = 0.35, fingers = 2 }

[offset]
target_sigma_mv = 4.0
sigma_mv        = 4.0
at              = "tt"

[vtoi]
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
rc_ns          = 3.57
r_kohm         = 1.2
rin_kohm       = 9.6
leg_kohm       = 9.6
cint_pf        = 2.973
cint_area_um2  = 1487.0
resistor_ua    = 82.4
swing_fraction = 0.6
swing_mv       = 360.5

[loop]
feedback            = "rz:2:1"
record_words        = 256
tone_bin            = 5
osr                 = 64
amplifier_gain      = 100.0
amplifier_unity_mhz = 500.0
headroom_v          = 0.2
reference_steps_mv  = []
late_decision       = "reset"

[margin]
spacing_condition    = "ss_m40"
spacing_tolerance_ps = 150.0

[[margin.decision_time]]
condition         = "tt"
law_scale         = 1.641
share_instant_pct = 28.75
share_pct         = 28.75
fall_1mv_ns       = 4.937
rise_1mv_ns       = 3.766
fall_300mv_ns     = 2.617
rise_300mv_ns     = 2.205

[[margin.decision_time]]
condition         = "ss"
law_scale         = 0.875
share_instant_pct = 29.06
share_pct         = 29.69
fall_1mv_ns       = 4.928
rise_1mv_ns       = 3.77
fall_300mv_ns     = 2.717
rise_300mv_ns     = 2.219

[[margin.decision_time]]
condition         = "ff"
law_scale         = 2.734
share_instant_pct = 26.88
share_pct         = 26.88
fall_1mv_ns       = 4.75
rise_1mv_ns       = 3.61
fall_300mv_ns     = 2.485
rise_300mv_ns     = 2.133

[[margin.decision_time]]
condition         = "ss_m40"
law_scale         = 0.656
share_instant_pct = 29.06
share_pct         = 28.44
fall_1mv_ns       = 4.455
rise_1mv_ns       = 3.506
fall_300mv_ns     = 2.217
rise_300mv_ns     = 2.89
