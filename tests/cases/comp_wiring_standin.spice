* ------------------------------------------------------------------
* comp_wiring_standin.spice    stand-in extracted sar10_comp wiring
* ------------------------------------------------------------------
* Capacitors of every kind that the gain bench's metal scaling meets:
* a floating net to ground, two floating nets, a floating net and clkc
* or one of its "rc" pieces, an "rc" piece of a floating net, a net
* that does not float, and a capacitor inside a device's own
* subcircuit.
.subckt standin_gate g b
Cgate g b 20f
.ends standin_gate

.subckt sar10_comp dacp dacn can_p0 can_p1 can_p2 can_p3 can_p4 can_n0 can_n1 can_n2 can_n3 can_n4 clkc outp outn ready vdd vss
* wiring
Cw0 can_p0 vss 12e-15
Cw1 can_p0 can_p1 4.0f
Cw2 clkc can_p0 2.5f
Cw7 can_p1 clkc__1 0.5f
Rw1 clkc clkc__1 10
Cw3 can_p0__1 vss 1.5e-15
Rw0 can_p0 can_p0__1 10
Cw4 dacp can_n4 47e-15
Cw5 dp vss 9e-15
Cw6 clkc vss 3e-15
Xg0 can_p0 vss standin_gate
.ends sar10_comp
