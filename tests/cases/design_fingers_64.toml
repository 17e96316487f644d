# design_fingers_64.toml  Test case of `cotilo design` and `cotilo size`
# good: the input pair at the most fingers a device takes

[design]
name         = "kd1s_k8"
kit          = "sky130A"
paths        = 8
fs_mhz       = 50.0
osr          = 64

[supply]
vdd_min_v    = 1.0
vdd_max_v    = 1.4

[temperature]
points_c     = [-40, 27, 125]

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# Sizes per finger. `cotilo size` sets the input finger width from the offset
# target (Pelgrom sigma at tt, 1.2 V, 27 C); the other devices are set here. A
# PMOS input pair is used because at ss, 1.0 V and -40 C an nfet_01v8_lvt at
# VGS = 0.5 V conducts about a third of a pfet_01v8_lvt of the same size. The
# target is half the specification's 10 mV, less the quarter that extraction
# added to the measured sigma of the first layout. Three switch fingers, the
# latch nfet at L = 0.7 um, the wider clock nfet and the NAND set-reset latch
# were chosen for decision time at ss, 1.0 V, -40 C ("kd1s_comp: clocked
# comparator", section 8); they raise the latch's share of the offset.

[comparator]
offset_sigma_mv = 4.8
clock_n      = { w_um = 1.5, l_um = 0.15, fingers = 2 }
clock_p      = { w_um = 2.0, l_um = 0.35, fingers = 1 }
tail_p       = { w_um = 2.0, l_um = 0.35, fingers = 4 }
input_p      = { l_um = 0.35, fingers = 64 }
reset_n      = { w_um = 1.0, l_um = 0.15, fingers = 1 }
switch_p     = { w_um = 2.0, l_um = 0.35, fingers = 5 }
latch_tail_n = { w_um = 2.0, l_um = 0.15, fingers = 1 }
latch_n      = { w_um = 2.0, l_um = 0.7, fingers = 2 }
latch_p      = { w_um = 2.0, l_um = 0.35, fingers = 1 }
nand_n       = { w_um = 2.0, l_um = 0.15, fingers = 1 }
nand_p       = { w_um = 2.0, l_um = 0.35, fingers = 2 }

# ------------------------------------------------------------------------------
# V-to-I stage and ring
# ------------------------------------------------------------------------------
# `cotilo size` sets the resistor's length and the mirror ratio so that the least
# frequency at Vctl = VDD and the greatest at Vctl = 0.3 V, over every corner,
# temperature, supply and resistor corner, differ by at least `window`. The
# native device is drawn long: at ff and 125 C its threshold is -0.34 V at
# L = 0.5 um against -0.02 V at 0.9 um, and the short device leaves no window of
# 4. The ring load is the estimate of one starved stage (next stage's gates,
# drains and wiring) until the clock cells are drawn.

[vtoi]
native        = { w_um = 5.0, l_um = 0.9, fingers = 1 }
diode         = { w_um = 2.0, l_um = 1.0, fingers = 1 }
resistor_w_um = 0.69
window        = 4.0

[ring]
load_ff       = 30.0
trip_fraction = 0.5

# ------------------------------------------------------------------------------
# Integrator
# ------------------------------------------------------------------------------
# `cotilo size` sets RC so that VINT swings this fraction of the amplifier's
# linear range (the lowest supply less the headroom at each rail) peak to peak at
# -6 dBFS, in the loop model at ss, 1.0 V, -40 C with the extracted comparator's
# decision times, and R as the least that meets both budgets.

[integrator]
swing_fraction     = 0.6
resistor_budget_ua = 100.0
cint_budget_um2    = 1500.0

# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
# Chosen by the loop study ("KD1S loop study", sections 8 and 9). Each decision
# drives its 8R leg for one phase interval, from the phase edge two intervals
# after its sampling edge. Over 320 runs a point at the 256-word CI record this
# timing puts 27 % to 40 % of runs below 35 dB at the four conditions of the
# comparator's law, against 47 % to 55 % from the third edge, and 0.1 % to
# 0.4 % against 6 % to 8 % at 2,048 words. Eight extracted comparators at ss,
# 1.0 V, -40 C in ngspice confirmed it, with 6.7 % of decisions missing their
# edge. The reference steps stay at zero, because no step span lowered the share
# at every condition and law scale. The comparator as drawn holds its previous
# decision in a set-reset latch, so a late decision reads the held level. The
# amplifier's gain, unity-gain frequency and headroom are the targets of the
# amplifier cell.

[loop]
feedback            = "rz:2:1"
record_words        = 256
amplifier_gain      = 100.0
amplifier_unity_mhz = 500.0
headroom_v          = 0.2
reference_steps_mv  = []
late_decision       = "held"
