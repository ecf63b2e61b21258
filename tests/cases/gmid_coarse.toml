# ------------------------------------------------------------------
# gmid_coarse.toml    small gm/ID sweep on the product grid's spacing
# ------------------------------------------------------------------
kit          = "sky130"
corner_files = ["signoff/sar10.limits.toml"]

[sweep]
devices       = ["nfet"]
corners       = ["tt"]
width_um      = 1.0
lengths_um    = [0.3]
vds_v         = [0.45, 0.6, 0.9]
vsb_v         = [0.0, 0.1]
vgs_min_v     = 0.0
vgs_max_v     = 1.2
vgs_step_v    = 0.01
vgs_to_supply = false

[check]
corners = ["tt"]
l_um    = 0.3
vgs_v   = 0.8
vds_v   = 0.9
vsb_v   = 0.1
