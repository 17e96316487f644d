* offset_mc_header_tt.spice  Test case: header with the mismatch switch, no models
* ==============================================================================
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1
.temp 27
.param vdd=1.2
