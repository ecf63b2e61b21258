* ------------------------------------------------------------------
* sequence_standin.spice    behavioural sar10_comp for the sequence bench
* ------------------------------------------------------------------
* The test sets the global parameters standin_*: the offset (V) taken
* from dacp - dacn before its sign is decided, and the drops (V) of
* the drain and latch nodes below vdd.
.subckt sar10_comp dacp dacn can_p0 can_p1 can_p2 can_p3 can_p4 can_n0 can_n1 can_n2 can_n3 can_n4
+ clkc outp outn ready vdd vss

* clkc high, as a share of one
Bon   on    vss  v = 0.5*(1 + tanh((v(clkc) - 0.5*v(vdd))/0.05))

* decision, moved to the input's sign while clkc is high, held while it is low
Bsign sign  vss  v = tanh((v(dacp) - v(dacn) - {standin_offset})/1e-6)
Bmove vss   state i = 10m*v(on)*(v(sign) - v(state))
Cstate state vss 1p
Rstate state vss 1e12

* ready, clkc delayed by about 0.2 ns
Bcopy copy  vss  v = v(on)
Rwait copy  wait 1k
Cwait wait  vss  300f

* outputs
Bp    outp  vss  v = v(vdd)*0.5*(1 + tanh(4*v(state)))
Bn    outn  vss  v = v(vdd)*0.5*(1 - tanh(4*v(state)))
Br    ready vss  v = v(vdd)*0.5*(1 + tanh((v(wait) - 0.5)/0.05))

* drain and latch nodes
Bdp   dp    vss  v = v(vdd) - {standin_dp}
Bdn   dn    vss  v = v(vdd) - {standin_dn}
Blp   lp    vss  v = v(vdd) - {standin_lp}
Bln   ln    vss  v = v(vdd) - {standin_ln}
.ends
