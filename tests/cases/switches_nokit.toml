# ------------------------------------------------------------------
# switches_nokit.toml    switch plan that names a kit not on the machine
# ------------------------------------------------------------------
# The sizer sweeps the kit's switches at these corners and sizes the
# main DAC's bottom-plate switches, their drivers, the sampling switch
# and the vcm switches from the sizing record's timing and capacitors.
kit     = "nokit"
corners = ["tt", "ss_cold", "ff_hot"]
sizing  = "ss_cold"

# ------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------
# The on-resistance is read with a small drain step at each passed
# voltage. The large-signal curves sweep the drain of a switch whose
# source sits on its reference, and of each driver device.
[sweep]
length_um = 0.15
pass_step_v = 0.05
drain_step_v = 0.001
gate_levels_v = [1.2, 1.25, 1.3, 1.35, 1.4, 1.45, 1.5, 1.55, 1.6, 1.65, 1.7, 1.75, 1.8, 1.85, 1.9]

# ------------------------------------------------------------------
# Bottom-plate switches and drivers
# ------------------------------------------------------------------
# Each half of a group is a pfet to vrefp and an nfet to vrefn with
# their gates tied, driven by one inverter from the logic's buffer.
# reference_path_ohm is the metal from the decoupling capacitor to the
# switches, a first value until sar10_dac is extracted with "rc".
# parasitic_fraction is the bottom plate's capacitance to the shield
# and substrate over the half's own capacitance, a first value until
# sar10_cu_array is measured (the trial finger cell showed 0.8 fF on
# 6.37 fF). Each switch is the narrowest whole number of fingers of one
# of the finger widths that settles. The kit's models are binned in W,
# and at ss_cold a 2 um pfet finger has 6.08 kohm·um against 5.15 at
# 1.5 um and 4.84 at 4 um, so the widths avoid the poor bins.
[bottom]
nfet_fingers_um    = [0.42, 1.0, 2.0]
pfet_fingers_um    = [0.42, 1.5, 4.0]
fingers_max        = 64
reference_path_ohm = 10.0
parasitic_fraction = 0.15

# The driver may take this share of the settling delay, measured from
# its input's middle to its output's middle.
[driver]
nfet_finger_um = 0.42
pfet_finger_um = 1.0
fingers_max    = 16
delay_share    = 0.15
wiring_ff      = 2.0

# ------------------------------------------------------------------
# Sampling switch
# ------------------------------------------------------------------
# Bootstrapped nfet_01v8 with its body on vss. The bootstrap capacitor
# is charged to vdd in the hold phase and put between the input and
# the gate in tracking. gate_parasitic_ff is the gate node's fixed
# capacitance to ground (the bootstrap devices' junctions and wiring),
# a first value until sar10_dac is drawn. The sampled step is the
# largest change between two samples, full scale to full scale.
[sampling]
finger_um          = 2.0
fingers_max        = 64
turn_on_ns         = 1.0
gate_parasitic_ff  = 10.0
gate_min_fraction  = 0.85
bootstrap_step_ff  = 10.0
bootstrap_max_ff   = 2000.0
input_cycles       = 31
record_samples     = 64
sndr_target_db     = 70.0

# ------------------------------------------------------------------
# vcm switches
# ------------------------------------------------------------------
# Every switch that holds a plate at vcm, with its gate drive. The
# main top plates follow the input during tracking, so the only vcm
# switches are those of the cancellation top plates (sar10_rdac),
# sized with that DAC; parasitics.toml gives their first size. One
# bootstrap charged to vdd lifts their shared gate line above vcm.
[vcm]
min_overdrive_v = 0.3
bootstrap_ff    = 200.0
line_ff         = 20.0
switches        = ["can_p0", "can_p1", "can_p2", "can_p3", "can_p4",
                   "can_n0", "can_n1", "can_n2", "can_n3", "can_n4"]

# ------------------------------------------------------------------
# Bond-wire rings
# ------------------------------------------------------------------
# Ring frequencies of the reference network at which the transfer of
# B4 to B8's paths is given for the cancellation cells to match.
[ring]
frequencies_mhz = [240.0, 385.0, 530.0]
