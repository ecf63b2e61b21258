* ------------------------------------------------------------------
* decision_standin.sp    behavioural sar10_comp for the decision bench
* ------------------------------------------------------------------
* The test sets the global parameters standin_*: the trip point (V),
* t0 and tau of the ready delay (ns), the gains of the signal pair and
* of ripple pairs 0 to 4, an inverted band about the trip point (V), a
* deaf input (V) at which ready stays low, an extra delay (ns) of high
* decisions when positive or of low ones when negative, the output
* swing as a fraction of vdd, a faint input (V) at which that swing
* halves, ready on or off, ready held high, the reset time (ns)
* from clkc falling to ready falling, the time (ns) from clkc falling
* to the drain and latch nodes' return to vdd, and a lasting offset (V)
* of dn below dp. An input of exactly 0 V also halves the swing, as in
* a symmetric comparator.
.subckt sar10_comp dacp dacn can_p0 can_p1 can_p2 can_p3 can_p4 can_n0 can_n1 can_n2 can_n3 can_n4
+ clkc outp outn ready vdd vss

* input referred to the trip point
Bin   in    vss  v = {standin_sig}*(v(dacp) - v(dacn))
+                  - {standin_g0}*(v(can_p0) - v(can_n0)) - {standin_g1}*(v(can_p1) - v(can_n1))
+                  - {standin_g2}*(v(can_p2) - v(can_n2)) - {standin_g3}*(v(can_p3) - v(can_n3))
+                  - {standin_g4}*(v(can_p4) - v(can_n4)) - {standin_trip}

* decision, inverted inside the band
Bhigh high  vss  v = (v(in) > 0 ? 1 : 0) + (abs(v(in)) < {standin_band} ? 1 : 0)
+                  - 2*(v(in) > 0 ? 1 : 0)*(abs(v(in)) < {standin_band} ? 1 : 0)

* time since clkc crossed vdd/2, 1 V per ns once the edge is complete
Bramp vss   ramp i = v(clkc)/v(vdd)
Cramp ramp  vss  1n
Rramp ramp  vss  1e12

* time since clkc fell, 1 V per ns, cleared while clkc is high
Bfall vss   fall i = 1 - v(clkc)/v(vdd) - 100*v(fall)*v(clkc)/v(vdd)
Cfall fall  vss  1n
Rfall fall  vss  1e12
Bkeep keep  vss  v = min(max(({standin_reset} - v(fall))/0.02 + 0.5, 0), 1)

* drain and latch nodes, low until their return after clkc falls
Bhold hold  vss  v = min(max(({standin_nodes} - v(fall))/0.02 + 0.5, 0), 1)
Bdp   dp    vss  v = v(vdd)*(1 - v(hold))
Bdn   dn    vss  v = v(vdd)*(1 - v(hold)) - {standin_apart}
Blp   lp    vss  v = v(vdd)*(1 - v(hold))
Bln   ln    vss  v = v(vdd)*(1 - v(hold))

* ready delay in ns, and the fraction of the output swing
Bwait wait  vss  v = {standin_t0} + {standin_tau}*ln(1/max(abs(v(in)), 1e-12))
+                  + max({standin_skew}, 0)*v(high) + max(-{standin_skew}, 0)*(1 - v(high))
Bfrac frac  vss  v = min(max((v(ramp) - v(wait))/0.1 + 0.5, 0), 1)
Bon   on    vss  v = {standin_ready}*(abs(abs(v(in)) - {standin_deaf}) >= 0.05*{standin_deaf} ? 1 : 0)
Bamp  amp   vss  v = {standin_swing}*(abs(abs(v(in)) - {standin_faint}) >= 0.05*{standin_faint} ? 1 : 0.5)
+                  *(abs(v(in)) > 1e-15 ? 1 : 0.5)

* outputs
Bp    outp  vss  v = v(amp)*v(vdd)*v(frac)*v(high)
Bn    outn  vss  v = v(amp)*v(vdd)*v(frac)*(1 - v(high))
Br    ready vss  v = v(vdd)*max(v(frac)*v(on)*v(keep), {standin_idle})
.ends
