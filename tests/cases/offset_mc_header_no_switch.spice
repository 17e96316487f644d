* offset_mc_header_no_switch.spice  Test case: header without the mismatch switch
* ==============================================================================
.param MC_PR_SWITCH=0
.option seed=1
.temp 27
.param vdd=1.2
