sar10_comp decision sequence bench
* ------------------------------------------------------------------
* sequence.sp    decisions of sar10_comp in sequence at the conversion's pace
* ------------------------------------------------------------------
* tallysar.benches.sequence puts the header, the netlists, the design
* values, the clock phases and the input sequence after the title line.

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
.csparam supply = {vdd}
.csparam vhalf  = {vdd/2}
.csparam vstart = {0.1*vdd}
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vcm   cm    0  {vcm}

* ------------------------------------------------------------------
* Clock through the last cells of the logic's clock path
* ------------------------------------------------------------------
Vsrc  clk0  0  pulse(0 {vdd} {tsource} {tedge} {tedge} {twidth} {tperiod})
Xbuf  clk0  vss vss vdd vdd clk1 sky130_fd_sc_hd__buf_1
Xdrv  clk1  vss vss vdd vdd clkc sky130_fd_sc_hd__clkbuf_4

* ------------------------------------------------------------------
* Floating nodes
* ------------------------------------------------------------------
* A plate is set through a switch of conductance gon while its control
* is at 1 and floats when it is at 0; the switch is a bench element
* that moves no charge, so that only the comparator acts on the plate.
.subckt top_plate node in ctl vss units=528 cp_fraction=0.1
Carray node vss {units * cu_main * capf}
Cload  node vss {cp_fraction * units * cu_main * capf}
Bsw    node in  I = v(node, in) * gon * v(ctl)
.ends

* A cancellation top plate: its capacitor, the twin and the load
.subckt can_plate node ctl cm vss weight=1
Ccell  node vss {weight * cu_can * capf}
Ctwin  node vss {weight * cu_can * capf}
Cload  node vss {2 * load_fraction * weight * cu_can * capf}
Bsw    node cm  I = v(node, cm) * gon * v(ctl)
.ends

* differential input, dacp - dacn = v(vin)
Ein_p inp cm  vin 0  0.5
Ein_n inn cm  vin 0 -0.5

Xtopp dacp inp ctl vss top_plate units=total_units cp_fraction=cp_fraction
Xtopn dacn inn ctl vss top_plate units=total_units cp_fraction=cp_fraction
Xcanp0 can_p0 ctl cm vss can_plate weight=1
Xcann0 can_n0 ctl cm vss can_plate weight=1
Xcanp1 can_p1 ctl cm vss can_plate weight=2
Xcann1 can_n1 ctl cm vss can_plate weight=2
Xcanp2 can_p2 ctl cm vss can_plate weight=4
Xcann2 can_n2 ctl cm vss can_plate weight=4
Xcanp3 can_p3 ctl cm vss can_plate weight=8
Xcann3 can_n3 ctl cm vss can_plate weight=8
Xcanp4 can_p4 ctl cm vss can_plate weight=16
Xcann4 can_n4 ctl cm vss can_plate weight=16

* ------------------------------------------------------------------
* Comparator with the logic's inputs on its outputs
* ------------------------------------------------------------------
Xdut dacp dacn can_p0 can_p1 can_p2 can_p3 can_p4 can_n0 can_n1 can_n2 can_n3 can_n4
+    clkc outp outn ready vdd vss sar10_comp
Xlop  outp  vss vss vdd vdd outp_b  sky130_fd_sc_hd__inv_1
Xlon  outn  vss vss vdd vdd outn_b  sky130_fd_sc_hd__inv_1
Xlrd  ready vss vss vdd vdd ready_b sky130_fd_sc_hd__inv_1
Cop   outp  0  5f
Con   outn  0  5f
Crd   ready 0  5f

.control
set num_threads=1
set numdgt=12
save clk0 clkc outp outn ready v(xdut.dp) v(xdut.dn) v(xdut.lp) v(xdut.ln)

* Every working vector is made here, before the run, because a vector
* made later belongs to the run's plot and is lost.
let k     = 1
let later = 2
tran $&tstep $&tstop

* ------------------------------------------------------------------
* Delays of the clock cells
* ------------------------------------------------------------------
* The calibration run measures them on the second cycle, so that the
* sequence run can time its source for the phases at clkc.
if calibrate eq 1
  meas tran rise_delay trig v(clk0) val=$&vhalf rise=2 targ v(clkc) val=$&vhalf rise=2
  meas tran fall_delay trig v(clk0) val=$&vhalf fall=2 targ v(clkc) val=$&vhalf fall=2
  print supply
  quit 0
end

* ------------------------------------------------------------------
* Cycles
* ------------------------------------------------------------------
* Cycle k's decision is read as clkc falls, when the output latch holds
* it, and ready must have risen by then and fallen by the next rise.
* The drain and latch nodes are read as the next rise begins, at 10 %
* of the supply, where the reset pfets are still on.
while k le cycles
  meas tran outp_$&k  find v(outp)  when v(clkc)=$&vhalf fall=$&k
  meas tran outn_$&k  find v(outn)  when v(clkc)=$&vhalf fall=$&k
  meas tran set_$&k   find v(ready) when v(clkc)=$&vhalf fall=$&k
  meas tran clear_$&k find v(ready) when v(clkc)=$&vstart rise=$&later
  meas tran dp_$&k    find v(xdut.dp) when v(clkc)=$&vstart rise=$&later
  meas tran dn_$&k    find v(xdut.dn) when v(clkc)=$&vstart rise=$&later
  meas tran lp_$&k    find v(xdut.lp) when v(clkc)=$&vstart rise=$&later
  meas tran ln_$&k    find v(xdut.ln) when v(clkc)=$&vstart rise=$&later
  meas tran low_$&k   trig v(clkc) val=$&vhalf fall=$&k targ v(clkc) val=$&vhalf rise=$&later
  let k     = k + 1
  let later = later + 1
end
print supply
.endc

.end
