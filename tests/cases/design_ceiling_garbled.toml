# design_ceiling_garbled.toml  Test case of `cotilo design` and `cotilo size`
# bad: a decision-time ceiling that is not a number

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
# target, a Pelgrom sigma met at every corner of the specification and at ff,
# 1.0 V, 125 C; the other devices are set here. A PMOS input pair is used because
# at ss, 1.0 V and -40 C an nfet_01v8_lvt at VGS = 0.5 V conducts about a third
# of a pfet_01v8_lvt of the same size. The NAND set-reset latch, the latch nfet
# at L = 0.7 um and the wider clock nfet were chosen for decision time at ss,
# 1.0 V, -40 C ("kd1s_comp: clocked comparator", section 8). At ff, 1.0 V, 125 C
# the input stage gives the latch the least gain, so the switches and latch nfets
# are drawn with the area that their mismatch needs there. The model reads the
# extracted sigma there about 1.6 times low, so the target aims at about 7.7 mV.

[comparator]
offset_sigma_mv = 4.8
clock_n      = { w_um = 1.5, l_um = 0.15, fingers = 2 }
clock_p      = { w_um = 2.0, l_um = 0.35, fingers = 1 }
tail_p       = { w_um = 2.0, l_um = 0.35, fingers = 4 }
input_p      = { l_um = 0.35, fingers = 8 }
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

# ------------------------------------------------------------------------------
# Decision-time ceilings
# ------------------------------------------------------------------------------
# `cotilo size` sets each decision-time row from the loop model's margin at its
# condition and holds it at or below these limits (ns), so that a new comparator
# or law may tighten a row and never loosen it. They are the rows of 32424f3.

[decision_ceiling]
tt     = { fall_1mv_ns = 7.586, rise_1mv_ns = 6.671, fall_300mv_ns = 3.562, rise_300mv_ns = 3.761 }
ss     = { fall_1mv_ns = 6.17, rise_1mv_ns = 5.207, fall_300mv_ns = 3.013, rise_300mv_ns = 2.932 }
ff     = { fall_1mv_ns = 4.267, rise_1mv_ns = "fast", fall_300mv_ns = 2.061, rise_300mv_ns = 2.17 }
ss_m40 = { fall_1mv_ns = 6.589, rise_1mv_ns = 5.509, fall_300mv_ns = 2.638, rise_300mv_ns = 4.331 }
