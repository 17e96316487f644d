# ==============================================================================
# gmid_grid_small.toml  Small sweep grid for the table tests
# ==============================================================================

kit = "sky130A"

[sweep]
temps_c    = [27, 125]
vsb_v      = [0.0, 0.5]
vgs_span_v = 0.2
vgs_step_v = 0.1
vds_min_v  = 0.5
vds_max_v  = 0.6
vds_step_v = 0.1

[[device]]
name       = "nfet_01v8_lvt"
w_um       = 2.0
vgs_min_v  = 0.4
lengths_um = [0.15, 0.5]

[[device]]
name       = "pfet_01v8_lvt"
w_um       = 2.0
vgs_min_v  = 0.4
lengths_um = [0.35]

[[device]]
name       = "nfet_03v3_nvt"
w_um       = 5.0
vgs_min_v  = -0.2
lengths_um = [0.5]
