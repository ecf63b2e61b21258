# ------------------------------------------------------------------
# gmid_fine.toml    direct points between the coarse sweep's grid
# ------------------------------------------------------------------
kit          = "sky130"
corner_files = ["signoff/sar10.limits.toml"]

[sweep]
devices       = ["nfet"]
corners       = ["tt"]
width_um      = 1.0
lengths_um    = [0.3]
vds_v         = [0.525, 0.6]
vsb_v         = [0.0, 0.05]
vgs_min_v     = 0.3
vgs_max_v     = 0.9
vgs_step_v    = 0.005
vgs_to_supply = false

[check]
corners = ["tt"]
l_um    = 0.3
vgs_v   = 0.8
vds_v   = 0.6
vsb_v   = 0.0
