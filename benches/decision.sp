sar10_comp decision bench
* ------------------------------------------------------------------
* decision.sp    trip point, decision sense and delay of sar10_comp
* ------------------------------------------------------------------
* Time step of every run, the one value that a step study changes.
* The extracted trip point does not move steadily with the step, so
* compare a new step with 1 ps as well as with 5 ps.
.csparam tstep = 20p

* ------------------------------------------------------------------
* Settings
* ------------------------------------------------------------------
* The read comes 3.5 ns after the edge, 0.7 ns past the 2.8 ns row of
* the near-balanced delay, so a delay just over its limit is measured
* and judged rather than failing the run as unresolved.
.param   tedge  = 0.5n
.param   tread  = 4n
.param   treset = 10n

.csparam tedge  = {tedge}
.csparam tread  = {tread}
.csparam treset = {treset}
.csparam lsb    = 2.652m
.csparam span   = 32m
.csparam steps  = 15
.csparam supply = {vdd}
.csparam vhalf  = {vdd/2}

* The reset ends when dp, dn, lp and ln are all within reset_level of
* vdd and each pair within reset_match of its twin.
.csparam reset_level = 10m
.csparam reset_match = 1m

* ------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vss   vss   0  0
Vcm   cm    0  {vcm}
Vclk  clkc  0  pulse(0 {vdd} {tedge} 50p 50p 4.9n 10n)

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------
* signal pair, dacp - dacn = v(trim) + v(sig)
Vtrim trim    0     0
Vsig  sum     trim  0
Edp   dacp    cm    sum   0   0.5
Edn   dacn    cm    sum   0  -0.5

* ripple pairs, can_p[i] - can_n[i] = v(rip<i>)
Vrip0 rip0    0     0
Ecp0  can_p0  cm    rip0  0   0.5
Ecn0  can_n0  cm    rip0  0  -0.5
Vrip1 rip1    0     0
Ecp1  can_p1  cm    rip1  0   0.5
Ecn1  can_n1  cm    rip1  0  -0.5
Vrip2 rip2    0     0
Ecp2  can_p2  cm    rip2  0   0.5
Ecn2  can_n2  cm    rip2  0  -0.5
Vrip3 rip3    0     0
Ecp3  can_p3  cm    rip3  0   0.5
Ecn3  can_n3  cm    rip3  0  -0.5
Vrip4 rip4    0     0
Ecp4  can_p4  cm    rip4  0   0.5
Ecn4  can_n4  cm    rip4  0  -0.5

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
option noinit
save clkc outp outn ready v(xdut.dp) v(xdut.dn) v(xdut.lp) v(xdut.ln)

* Every run below is one clock cycle that starts from the reset state
* of the operating point and ends in the clkc-high phase, so each
* measured decision has the same history as the search runs.

* ------------------------------------------------------------------
* Trip point search
* ------------------------------------------------------------------
* Runs 0 and 1 are the ends of the range, the rest bisect it. The
* range is moved down by half the final bracket, so that no run puts
* exactly 0 V on a comparator that may be symmetric and not resolve.
* Every working vector is made here, before the first run, because
* a vector made later belongs to that run's plot and is lost.
let grid        = 2 * span / 2^steps
let low         = -span - grid / 2
let high        = span - grid / 2
let vin         = 0
let run         = 0
let swing       = 0
let sign        = 1
let trip_low_v  = 0
let trip_high_v = 0
while run lt steps + 2
  let vin = (low + high) / 2
  if run eq 0
    let vin = low
  end
  if run eq 1
    let vin = high
  end
  alter vtrim dc = vin
  tran $&tstep $&tread

  * decision, resolution and ready
  meas tran outp_search$&run  find v(outp)  at=$&tread
  meas tran outn_search$&run  find v(outn)  at=$&tread
  meas tran idle_search$&run  find v(ready) at=$&tedge
  meas tran ready_search$&run find v(ready) at=$&tread
  let swing = abs(outp_search$&run - outn_search$&run)
  if swing lt 0.8 * supply
    echo "decision: search run $&run at $&vin V is unresolved at the read time"
    quit 1
  end
  if idle_search$&run gt vhalf
    echo "decision: ready is high at the clock edge in search run $&run"
    quit 1
  end
  if ready_search$&run lt vhalf
    echo "decision: no ready edge in search run $&run at $&vin V"
    quit 1
  end

  * bracket, then bisection
  if run eq 0
    if outp_search0 gt vhalf
      echo "decision: outp is high at $&vin V, so the range does not bracket the trip point"
      quit 1
    end
  end
  if run eq 1
    if outp_search1 lt vhalf
      echo "decision: outp is low at $&vin V, so the range does not bracket the trip point"
      quit 1
    end
  end
  if run gt 1
    if outp_search$&run gt vhalf
      let high = vin
    else
      let low = vin
    end
  end
  let run = run + 1
end

let trip_low_v  = low
let trip_high_v = high
print supply trip_low_v trip_high_v
alter vtrim dc = (low + high) / 2

* ------------------------------------------------------------------
* Measured cycles
* ------------------------------------------------------------------
* +1 and -1 LSB on each pair about the trip point, then the signal
* pair at 1 mV, 100 uV and 10 uV on both sides for the delay fit.
set pairs = ( sig rip0 rip1 rip2 rip3 rip4 )
foreach size lsb 1m 100u 10u
  foreach pair $pairs
    foreach side p n
      alter v$pair dc = sign * $size
      tran $&tstep $&tread
      set cycle = {$pair}_{$side}{$size}

      * decision, resolution and ready
      meas tran outp_$cycle  find v(outp)  at=$&tread
      meas tran outn_$cycle  find v(outn)  at=$&tread
      meas tran idle_$cycle  find v(ready) at=$&tedge
      meas tran ready_$cycle find v(ready) at=$&tread
      let swing = abs(outp_$cycle - outn_$cycle)
      if swing lt 0.8 * supply
        echo "decision: cycle $cycle is unresolved at the read time"
        quit 1
      end
      if idle_$cycle gt vhalf
        echo "decision: ready is high at the clock edge in cycle $cycle"
        quit 1
      end
      if ready_$cycle lt vhalf
        echo "decision: no ready edge in cycle $cycle"
        quit 1
      end
      meas tran delay_$cycle trig v(clkc) val=$&vhalf rise=1 targ v(ready) val=$&vhalf rise=1

      alter v$pair dc = 0
      let sign = -sign
    end
  end
  set pairs = ( sig )
end

* ------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------
* One cycle at +1 LSB through the clock's falling edge: the time from
* clkc falling to ready falling, and to the last time that a drain or
* latch node is short of vdd or apart from its twin. The timing budget
* spends the longer.
alter vsig dc = lsb
tran $&tstep $&treset
meas tran reset trig v(clkc) val=$&vhalf fall=1 targ v(ready) val=$&vhalf fall=1
let drains = (v(xdut.dp) + v(xdut.dn) - abs(v(xdut.dp) - v(xdut.dn))) / 2
let latches = (v(xdut.lp) + v(xdut.ln) - abs(v(xdut.lp) - v(xdut.ln))) / 2
let lowest = (drains + latches - abs(drains - latches)) / 2
let short = (supply - lowest) / reset_level
let apart_d = abs(v(xdut.dp) - v(xdut.dn)) / reset_match
let apart_l = abs(v(xdut.lp) - v(xdut.ln)) / reset_match
let apart = (apart_d + apart_l + abs(apart_d - apart_l)) / 2
let unset = (short + apart + abs(short - apart)) / 2
meas tran reset_nodes trig v(clkc) val=$&vhalf fall=1 targ unset val=1 fall=last
print reset reset_nodes
.endc

.end
