* comparator.sp    sar10_comp decision sense and delay
* ------------------------------------------------------------------
* Fourteen clock cycles of 10 ns, clkc high for 4.9 ns of each.
*   cycles 0, 1         signal pair at +1 and -1 LSB
*   cycles 2+2i, 3+2i   ripple pair i at +1 and -1 LSB (inverted sense)
*   cycles 12, 13       signal pair at +1 uV and -1 uV (slow resolution)
* Inputs step 2 ns before each rising clock edge, outputs are read
* 0.45 ns before each falling edge.
* ------------------------------------------------------------------

.param lsb  = 2.652m
.param h    = {lsb/2}
.param tiny = 0.5u

* supplies and clock
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vhalf half  0 {vdd/2}
Vclk  clkc  0 pulse(0 {vdd} 2n 50p 50p 4.9n 10n)

* signal pair: +h, -h in cycles 0 and 1, +tiny, -tiny in cycles 12 and 13
Vdp dacp 0 pwl(0 {vcm+h} 10n {vcm+h} 10.1n {vcm-h} 20n {vcm-h} 20.1n {vcm}
+              120n {vcm} 120.1n {vcm+tiny} 130n {vcm+tiny} 130.1n {vcm-tiny})
Vdn dacn 0 pwl(0 {vcm-h} 10n {vcm-h} 10.1n {vcm+h} 20n {vcm+h} 20.1n {vcm}
+              120n {vcm} 120.1n {vcm-tiny} 130n {vcm-tiny} 130.1n {vcm+tiny})

* ripple pair i: +h, -h in cycles 2+2i and 3+2i
Vcp0 can_p0 0 pwl(0 {vcm} 20n {vcm} 20.1n {vcm+h} 30n {vcm+h} 30.1n {vcm-h} 40n {vcm-h} 40.1n {vcm})
Vcn0 can_n0 0 pwl(0 {vcm} 20n {vcm} 20.1n {vcm-h} 30n {vcm-h} 30.1n {vcm+h} 40n {vcm+h} 40.1n {vcm})
Vcp1 can_p1 0 pwl(0 {vcm} 40n {vcm} 40.1n {vcm+h} 50n {vcm+h} 50.1n {vcm-h} 60n {vcm-h} 60.1n {vcm})
Vcn1 can_n1 0 pwl(0 {vcm} 40n {vcm} 40.1n {vcm-h} 50n {vcm-h} 50.1n {vcm+h} 60n {vcm+h} 60.1n {vcm})
Vcp2 can_p2 0 pwl(0 {vcm} 60n {vcm} 60.1n {vcm+h} 70n {vcm+h} 70.1n {vcm-h} 80n {vcm-h} 80.1n {vcm})
Vcn2 can_n2 0 pwl(0 {vcm} 60n {vcm} 60.1n {vcm-h} 70n {vcm-h} 70.1n {vcm+h} 80n {vcm+h} 80.1n {vcm})
Vcp3 can_p3 0 pwl(0 {vcm} 80n {vcm} 80.1n {vcm+h} 90n {vcm+h} 90.1n {vcm-h} 100n {vcm-h} 100.1n {vcm})
Vcn3 can_n3 0 pwl(0 {vcm} 80n {vcm} 80.1n {vcm-h} 90n {vcm-h} 90.1n {vcm+h} 100n {vcm+h} 100.1n {vcm})
Vcp4 can_p4 0 pwl(0 {vcm} 100n {vcm} 100.1n {vcm+h} 110n {vcm+h} 110.1n {vcm-h} 120n {vcm-h} 120.1n {vcm})
Vcn4 can_n4 0 pwl(0 {vcm} 100n {vcm} 100.1n {vcm-h} 110n {vcm-h} 110.1n {vcm+h} 120n {vcm+h} 120.1n {vcm})

* comparator with the load of the logic inputs
Xdut dacp dacn can_p0 can_p1 can_p2 can_p3 can_p4 can_n0 can_n1 can_n2 can_n3 can_n4
+    clkc outp outn ready vdd vss sar10_comp
Cop outp  0 10f
Con outn  0 10f
Crd ready 0 10f

.control
set num_threads=1
option interp
tran 5p 140n

meas tran vh find v(half) at=1n

* decisions
meas tran o0  find v(outp) at=6.5n
meas tran o1  find v(outp) at=16.5n
meas tran o2  find v(outp) at=26.5n
meas tran o3  find v(outp) at=36.5n
meas tran o4  find v(outp) at=46.5n
meas tran o5  find v(outp) at=56.5n
meas tran o6  find v(outp) at=66.5n
meas tran o7  find v(outp) at=76.5n
meas tran o8  find v(outp) at=86.5n
meas tran o9  find v(outp) at=96.5n
meas tran o10 find v(outp) at=106.5n
meas tran o11 find v(outp) at=116.5n

* delay from the clock edge to ready, 1 LSB and 1 uV
meas tran d0  trig v(clkc) val=$&vh rise=1  targ v(ready) val=$&vh rise=1
meas tran d1  trig v(clkc) val=$&vh rise=2  targ v(ready) val=$&vh rise=2
meas tran d12 trig v(clkc) val=$&vh rise=13 targ v(ready) val=$&vh rise=13
meas tran d13 trig v(clkc) val=$&vh rise=14 targ v(ready) val=$&vh rise=14

* outp expected high, low for the signal pair and low, high for a ripple pair
let sense_sig  = (o0  gt vh) * (o1  lt vh)
let sense_rip0 = (o2  lt vh) * (o3  gt vh)
let sense_rip1 = (o4  lt vh) * (o5  gt vh)
let sense_rip2 = (o6  lt vh) * (o7  gt vh)
let sense_rip3 = (o8  lt vh) * (o9  gt vh)
let sense_rip4 = (o10 lt vh) * (o11 gt vh)
let pairs_right = sense_sig + sense_rip0 + sense_rip1 + sense_rip2 + sense_rip3 + sense_rip4

let delay_ns      = 1e9 * ((d0 gt d1) * d0 + (d0 le d1) * d1)
let delay_tiny_ns = 1e9 * ((d12 gt d13) * d12 + (d12 le d13) * d13)
print sense_sig sense_rip0 sense_rip1 sense_rip2 sense_rip3 sense_rip4
print pairs_right delay_ns delay_tiny_ns
.endc

.end
