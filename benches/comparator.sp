sar10_comp gain bench
* ------------------------------------------------------------------
* comparator.sp    path gains of the sar10_comp ripple pairs
* ------------------------------------------------------------------
* tallysar.benches.comparator puts the header, the netlist, the design
* values (.param) and the input nodes after the title line, and the
* step sizes and the cycle length as .csparam lines.

* ------------------------------------------------------------------
* Timing of every cycle
* ------------------------------------------------------------------
.param   tswitch = 0.2n
.param   tfar    = 0.4n
.param   tedge   = 0.7n
.param   tbefore = 0.65n
.csparam tfar    = {tfar}
.csparam tbefore = {tbefore}
.csparam supply  = {vdd}

* ------------------------------------------------------------------
* Supplies, clock and the top-plate switch gates
* ------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vcm   cm    0  {vcm}
Vclk  clkc  0  pulse(0 {vdd} {tedge} 50p 50p 4.9n 10n)

* The bootstrap circuit is modelled by its gate: vcm + vdd while the
* switch is on, vss after it opens.
Vsw   gsw   0  pwl(0 {vcm + vdd} {tswitch} {vcm + vdd} {tswitch + 50p} 0)

* ------------------------------------------------------------------
* Far-plate sources
* ------------------------------------------------------------------
* Each far plate moves by half its source's step, in opposite senses
* on the P and N sides.
Vfar  far   0  pulse(0 0 {tfar} 50p 50p 10n 20n)
Efp   farp  0  far   0   0.5
Efn   farn  0  far   0  -0.5
Vfar0 far0  0  pulse(0 0 {tfar} 50p 50p 10n 20n)
Vfar1 far1  0  pulse(0 0 {tfar} 50p 50p 10n 20n)
Vfar2 far2  0  pulse(0 0 {tfar} 50p 50p 10n 20n)
Vfar3 far3  0  pulse(0 0 {tfar} 50p 50p 10n 20n)
Vfar4 far4  0  pulse(0 0 {tfar} 50p 50p 10n 20n)

* ------------------------------------------------------------------
* Floating nodes
* ------------------------------------------------------------------
* A top plate and its load; metal scales with the kit's corner factor
.subckt top_plate node far gsw cm vss units=528 cp_fraction=0.1
Carray node far {units * cu_main * capf}
Cload  node 0   {cp_fraction * units * cu_main * capf}
Xsw    node gsw cm vss sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l}
.ends

* A cancellation top plate: its capacitor, the twin and the load
.subckt can_plate node far gsw cm vss weight=1
Ccell  node far {weight * cu_can * capf}
Ctwin  node 0   {weight * cu_can * capf}
Cload  node 0   {2 * load_fraction * weight * cu_can * capf}
Xsw    node gsw cm vss sky130_fd_pr__nfet_01v8 w={sw_w} l={sw_l}
.ends

* The same node driven from an ideal source, for the study of R1
.subckt can_ideal node far gsw cm vss weight=1
Egate  node cm far 0 1
.ends

* ------------------------------------------------------------------
* Comparator with the load of the logic inputs
* ------------------------------------------------------------------
Xdut dacp dacn can_p0 can_p1 can_p2 can_p3 can_p4 can_n0 can_n1 can_n2 can_n3 can_n4
+    clkc outp outn ready vdd vss sar10_comp
Cop   outp   0  10f
Con   outn   0  10f
Crd   ready  0  10f

.control
set num_threads=1
set numdgt=12
option noinit
save v(xdut.dp) v(xdut.dn) v(xdut.lp) v(xdut.ln) v(dacp) v(dacn)
+    v(can_p0) v(can_n0) v(can_p1) v(can_n1) v(can_p2) v(can_n2)
+    v(can_p3) v(can_n3) v(can_p4) v(can_n4)

* Every cycle below is one transient from the operating point, with
* the top plates held at vcm, the switches opening at tswitch, the
* far-plate steps at tfar and the clkc edge at tedge. Every working
* vector is made here, before the first run, because a vector made
* later belongs to that run's plot and is lost.
let capf_used  = capf_value
let trim       = 0
let amp        = 0
let read_early = 0
let read_mid   = 0
let read_late  = 0
let zero_early = 0
let zero_mid   = 0
let gain_early = 0
let gain_mid   = 0
let trim_early = 0
let cm_early   = 0
print capf_used supply

* ------------------------------------------------------------------
* Offset trim, first pass: drains early in integration
* ------------------------------------------------------------------
* The early drain response stays linear over the largest offsets of
* the mismatch samples, but misses the latch's own offset.
tran $&tstep $&tstop
let drains = (v(xdut.dp) + v(xdut.dn)) / 2
let level  = supply * (1 - early_fall)
meas tran t_early when drains=$&level fall=1
let diff = v(xdut.dp) - v(xdut.dn)
let plates = (v(dacp) + v(dacn)) / 2
meas tran r_early find diff at=$&t_early
meas tran top_cm_early find plates at=$&t_early
let read_early = t_early
let zero_early = r_early
let cm_early   = top_cm_early

let amp = probe_early
alter @vfar[pulse] = [ 0 $&amp $&tfar 50p 50p 10n 20n ]
tran $&tstep $&tstop
let diff = v(xdut.dp) - v(xdut.dn)
meas tran p_early find diff at=$&read_early
let gain_early = (p_early - zero_early) / probe_early
let trim       = -zero_early / gain_early
let trim_early = trim

* ------------------------------------------------------------------
* Offset trim, second pass: latch nodes early in regeneration
* ------------------------------------------------------------------
let amp = trim
alter @vfar[pulse] = [ 0 $&amp $&tfar 50p 50p 10n 20n ]
tran $&tstep $&tstop
let latch = (v(xdut.lp) + v(xdut.ln)) / 2
let level = supply * (1 - mid_fall)
meas tran t_mid when latch=$&level fall=1
let diff = v(xdut.lp) - v(xdut.ln)
meas tran r_mid find diff at=$&t_mid
let read_mid = t_mid
let zero_mid = r_mid

let amp = trim + probe_mid
alter @vfar[pulse] = [ 0 $&amp $&tfar 50p 50p 10n 20n ]
tran $&tstep $&tstop
let diff = v(xdut.lp) - v(xdut.ln)
meas tran p_mid find diff at=$&read_mid
let gain_mid = (p_mid - zero_mid) / probe_mid
let trim     = trim - zero_mid / gain_mid
print read_early zero_early gain_early trim_early cm_early read_mid zero_mid gain_mid trim

* ------------------------------------------------------------------
* Measured cycles
* ------------------------------------------------------------------
* zero input, with the read time of every later cycle
let amp = trim
alter @vfar[pulse] = [ 0 $&amp $&tfar 50p 50p 10n 20n ]
tran $&tstep $&tstop
let latch = (v(xdut.lp) + v(xdut.ln)) / 2
let level = supply * (1 - read_fall)
meas tran t_read when latch=$&level fall=1
let read_late = t_read
let diff = v(xdut.lp) - v(xdut.ln)
let top  = v(dacp) - v(dacn)
let can0 = v(can_p0) - v(can_n0)
let can1 = v(can_p1) - v(can_n1)
let can2 = v(can_p2) - v(can_n2)
let can3 = v(can_p3) - v(can_n3)
let can4 = v(can_p4) - v(can_n4)
meas tran latch_zero find diff at=$&read_late
meas tran top_zero   find top  at=$&tbefore
meas tran gate_zero0 find can0 at=$&tbefore
meas tran gate_zero1 find can1 at=$&tbefore
meas tran gate_zero2 find can2 at=$&tbefore
meas tran gate_zero3 find can3 at=$&tbefore
meas tran gate_zero4 find can4 at=$&tbefore
print read_late latch_zero top_zero gate_zero0 gate_zero1 gate_zero2 gate_zero3 gate_zero4

* common mode of the plates before the edge
let plates = (v(dacp) + v(dacn)) / 2
meas tran plates_before find plates at=$&tbefore
foreach cell 0 1 2 3 4
  let level = (v(can_p{$cell}) + v(can_n{$cell})) / 2
  meas tran can_level{$cell} find level at=$&tbefore
end
print plates_before can_level0 can_level1 can_level2 can_level3 can_level4

* signal step, then twice its size for the linearity guard
foreach size 1 2
  let amp = trim + $size * step
  alter @vfar[pulse] = [ 0 $&amp $&tfar 50p 50p 10n 20n ]
  tran $&tstep $&tstop
  let diff = v(xdut.lp) - v(xdut.ln)
  let top  = v(dacp) - v(dacn)
  meas tran latch_signal$size find diff at=$&read_late
  meas tran top_signal$size   find top  at=$&tbefore
  print latch_signal$size top_signal$size
end
let amp = trim
alter @vfar[pulse] = [ 0 $&amp $&tfar 50p 50p 10n 20n ]

* each cancellation cell alone, scaled to the signal's response
foreach cell 0 1 2 3 4
  let amp = ripple_step$cell
  alter @vfar{$cell}[pulse] = [ 0 $&amp $&tfar 50p 50p 10n 20n ]
  tran $&tstep $&tstop
  let diff = v(xdut.lp) - v(xdut.ln)
  let gate = v(can_p$cell) - v(can_n$cell)
  meas tran latch_ripple$cell find diff at=$&read_late
  meas tran gate_ripple$cell  find gate at=$&tbefore
  print latch_ripple$cell gate_ripple$cell
  alter @vfar{$cell}[pulse] = [ 0 0 $&tfar 50p 50p 10n 20n ]
end
.endc

.end
