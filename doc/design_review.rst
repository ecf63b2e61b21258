=========================
SAR10 design review table
=========================

The SAR10 core is a 10-bit, 10 MS/s differential SAR ADC core on the sky130A kit, with one
redundant decision and reference ripple cancellation. Its plan was read in a design review of
three parts (ordinary operation, limits and mode changes, budgets), in a second review of three
cases and in a review of the comparator repair. The repair that the first extracted comparator
needed is entered here as a separate finding, and the mirrored comparator that it drew was read
once more for the failures that the change could bring.

Every finding is listed with its failing case, its severity, the fix or the reason for none, and
the test or run that covers it. Where the part is not built yet, the last column names the step
of the order of work that will build it (tallysar architecture, section 10).

1. Severity and status
======================

Each finding is given one of the severities below.

.. list-table:: Severity scale
   :header-rows: 1
   :widths: 15 85

   * - Severity
     - Meaning
   * - high
     - A row of the specification could pass on a design that fails it, or the design as
       planned cannot meet a row.
   * - medium
     - A bench, check, fault or budget is wrong, so that a correct design fails, a figure does
       not repeat, a fault escapes or the flow cannot run, while each row still judges the
       design correctly.
   * - low
     - The finding costs time, margin or clarity and changes no verdict.

The status of a finding is Built, Partly built or Not built. Listed means that the case is also
held open in signoff/pending until its part is built.

2. Ordinary operation
=====================

The findings of the design review on ordinary operation are listed below.

.. list-table:: Ordinary operation
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - O1
     - With d5r weighted 16 in the code sum, inputs of +0.25 LSB and +16.25 LSB both give code
       528, a step of 16 codes.
     - high
     - Built
     - The code is the sum of the code weights of the decisions that are 1 (d5r weighs 32, as
       d5 does), less 16, clipped to 0 to 1023, in the one function
       tallysar.conversion.output_code.
     - tests/test_output_code.py: 512 and 528 at the two inputs, the Cu-weight sum repeating
       528, every code once at the code centres, a 1/8 LSB ramp without missing codes and
       with DNL 0, both ends clipped, and the redundancy covering ±16 LSB but not ±16.5 LSB
   * - O2
     - Sized for settling alone, the cancellation switches come out at minimum width. Their
       time constant then differs from that of the main switches, and at a reference ring near
       1 GHz the attenuation falls to about 2.5.
     - high
     - Not built
     - Cell i's switches and drivers are scaled copies of those of B(i+4), and the DAC cells
       are extracted with rc.
     - Step 7 (scaled switches), step 14 (ripple bench at the ring frequency, kept case with
       minimum-width switches)
   * - O3
     - The main ripple reaches the top plate as C[i]/(Ctot + Cp)·e, and a gain target of
       C[i]/Ctot over-cancels it by Cp/Ctot. At Cp = 8 % the attenuation at +465 LSB is 6.5
       while the gain row reads near zero.
     - high
     - Not built
     - The target is gi,target = C[i]/((Ctot + Cp)·Ti), with Cp and Ti from extraction and
       Ti including the floating twin and the shield.
     - Step 4 (sizing test recomputing the targets from a fixture netlist), step 14 (ripple
       bench at all ones)
   * - O4
     - The attenuation depends on the input. At +0.25 LSB only 16 Cu are cancelled and perfect
       cancellation reads about 1.1. Near an MSB threshold the bond-wire run can decide unlike
       the ideal run, and their difference then holds whole DAC steps.
     - high
     - Not built
     - Recorded decisions are replayed open loop for two stated patterns (all ones and all
       zeros). The figure is the largest rc-low ripple over the largest rc-high ripple.
     - Step 14 (open-loop replay of all ones and all zeros, forced-flip case)
   * - O5
     - The metal-finger arrays are wires to LVS and the schematic holds no capacitor. An
       ideal-switch peer built from it has floating nodes.
     - medium
     - Not built
     - The peer is a simulation-only netlist with the extracted array capacitances as elements
       beside the ideal switches.
     - Step 16 (peer with extracted capacitances, peer without capacitors fails)

3. Limits, errors and mode changes
==================================

The findings of the design review on limits, errors and mode changes are listed below.

.. list-table:: Limits, errors and mode changes
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - L1
     - Measured at +20 LSB, a perfect design reads an attenuation of about 2. The cross-check
       from bound (2) needs a residue of more than 30 LSB after d5, which no correct conversion
       has.
     - medium
     - Not built
     - As O4. The hand check is the ratio of switched to uncancelled capacitance of the
       replayed pattern, not bound (2).
     - Step 14 and step 16 (hand ratio of the replayed pattern)
   * - L2
     - With 5 LSB of ripple, d2 can flip in the bond-wire run alone. The difference of two
       closed-loop runs then counts a 4 LSB DAC step as ripple, and a working design reads 2.5
       instead of 30.
     - high
     - Not built
     - As O4, and the bench fails when the recorded decisions are missing.
     - Step 14 (bench fails without recorded decisions, forced opposite decision)
   * - L3
     - Halving C'4 lowers the path gain of cell 4 by x/(1 + 2x), with x the fixed load over
       C'4, and the attenuation row fails only for x above 0.29. With an 8 fF unit the fault
       escapes under any fixed load below 37 fF.
     - medium
     - Not built
     - The fault halves all four capacitors of cell 4 and the sizing record predicts its
       effect. A second entry is caught by an own check of the extracted cancellation weights
       within 2 %.
     - Step 7 (weight check and its fault), step 14 (attenuation fault or listed miss)
   * - L4
     - A 1 um × 0.15 um unit has a threshold sigma near 19 mV, which moves the one-unit pair's
       gain by about 6.7 % at 0.2 V overdrive. A flat 5 % limit on each pair over 40 samples
       would need eleven times the gate area and would load each Ti.
     - high
     - Partly built
     - The row bounds the gain errors weighted by C[i]/(Ctot + Cp), which is what reaches the
       residue, at 2.5 % of the reference error. The sizer bounds the area and inversion level
       of the smallest pair.
     - The unit of 1.0 um × 0.15 um was replaced by 1.0 um × 0.3 um in the comparator's
       first-pass sizing, whose hand estimate puts the worst of 40 samples near 2.1 %. Step 9
       measures it, with the doubled-pair fault.
   * - L5
     - At ss_cold a switch passing 0.9 V has a threshold of about 0.8 V against 0.81 V of drive,
       while the whole tracking current of top-plate sampling flows through the bottom-plate
       switches. No bench sampled through them.
     - high
     - Not built
     - Split capacitors replace the main bottom-plate vcm switches, every switch passing 0.9 V
       is checked for overdrive at ss_cold, and the sampler bench runs on sar10_dac in its
       tracking state.
     - Step 4 (overdrive check of each switch passing 0.9 V), step 11 (sampler bench at
       ss_cold and ff_hot)

4. Budgets
==========

The findings of the design review on budgets are listed below.

.. list-table:: Budgets
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - B1
     - Every core bench at nine corners, the noise deck at 40 samples and the faults that repeat
       them come to hundreds of CPU minutes, because a 100 ns transient of 400 devices took 53 s
       on one core. CI cannot end within 60 minutes.
     - medium
     - Built
     - CI signs off at tt, ss_cold and ff_hot in the short form of the run budget, and the
       release sign-off adds the other six corners from a second locked file. Gain and noise
       are separate benches.
     - .ci/run signs off at tt, ss_cold and ff_hot only, and each issue report records the
       measured CI time and counted runs.
   * - B2
     - The unit was sized with the MIM coefficient, although the kit's vpp capacitor models
       carry about 1.2 to 1.5 %·sqrt(fF) of mismatch, roughly twice as much. A 3 sigma target
       on the midscale DNL also left nothing for systematic error.
     - high
     - Partly built
     - The coefficient comes from a fixed-seed ngspice Monte Carlo of the vpp model nearest the
       drawn unit (sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1, 1.44 %·sqrt(fF)), with
       the MIM model as the cross-check. The DNL budget is 0.5 LSB random at the tail
       probability of 3.5 sigma plus 0.1 LSB systematic, which gives Cu = 9.42 fF (K1 and K2
       below). DNL from bisected transition levels without noise is built with the
       linearity bench.
     - tests/test_capacitors.py and tests/test_spicemodel.py (fit, hand readings, Cu choice,
       failed run), tests/test_dnl.py (midscale DNL against drawn DACs). Step 12 (40 samples,
       hand-built weight set)
   * - B3
     - With units of 10 fF or more, the B8 step through 3 pF leaves the reference tens of LSB
       short during the MSB decisions. That is beyond the 16 LSB redundancy, and decisions then
       differ between runs.
     - high
     - Partly built
     - The sizer sizes the decoupling capacitor from the charge of the B8 step by charge
       sharing alone, so that the droop stays inside 8 LSB (44.5 pF at Cu = 9.42 fF, 55 MIM
       units of 20 um, 22,000 um² of plate). The check with the stated R and L of the bond
       wire comes with the ripple bench (K4 below).
     - tests/test_capacitors.py (B8 charge by hand, Cdec against its limit). Step 8 (Cdec drawn,
       its area counted), step 14 (MSB-phase error printed and decisions compared)
   * - B4
     - Because all six pairs share the drain nodes, a noise sizing on the signal pair alone
       lands near twice the limit. TRNOISE does not repeat under signoff, which makes a figure near
       its limit pass on one run and fail on the next.
     - high
     - Partly built
     - The sizer counts all six pairs and targets 0.20 LSB. The noise sources are seeded TRRANDOM,
       with at least 1,000 decisions.
     - The first-pass noise estimate counts all 64 units a side (0.19 LSB, against 0.08 LSB for
       the signal pair alone). Step 10 builds the TRRANDOM bench, the repeat run and the case
       without ripple-pair sources.
   * - B5
     - Steps of the first plan held three or four issues each, and the comparator was to be
       drawn before any sizing existed.
     - low
     - Built
     - The order of work has 18 steps, each one part with its bench, test and fault. The first
       comparator is drawn from a hand calculation recorded as a first pass.
     - 18 steps. Step 4 regenerates the first comparator from the sizer.

5. Second review
================

A second review of the tallysar architecture, made by reading alone, raised the three cases
below, numbered S1 to S3 here. Each was checked with the shortest simulation that the built parts allow. A part that is
not built yet carries the rule in its description, and its case is listed.

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - S1
     - The top-plate parasitic Cp adds to the 528 Cu and shrinks one step to
       Vref/(528 + Cp/Cu). At Cp = 5 % the codes span about ±1.294 V and a ±1.358 V sine clips
       to about 5.5 bit. A bench that scaled its sine to the loop's own range would pass every
       row.
     - high
     - Not built, listed
     - During tracking, array units whose sum equals Cp follow the input on their bottom
       plates, so that the input is sampled on 528 Cu in all. The ENOB sine of the linearity
       bench is fixed at ±1.358 V and is not scaled to the loop's range.
     - Steps 6 and 12
   * - S2
     - Cancellation paths 11 % too strong read 9.7 at all ones and pass. A normal input of
       +480.5 LSB adds R to the excess and gives 7.0. Errors of opposite sign in different
       cells cancel in all ones and all zeros but add at midscale.
     - high
     - Not built, listed
     - The rc-high figure combines each cell's residue, taken from the replays, with the worst
       reachable decision signs of R to B0. Replays at +480.5 LSB and at midscale are kept as
       checks.
     - Step 14
   * - S3
     - The conversion bench converts code centres, where no decision sees less than 0.5 LSB. An
       input 1 uV from the edge between codes 511 and 512 leaves decisions 1 and 7 near
       balance, a conversion that read 69 ns can then overrun 70 ns, and the architecture did not
       say what the logic does when clks rises first.
     - high
     - Partly built, listed
     - The logic must force any missing decisions and stop switching before clks rises, and
       decide_ns is also measured 1 uV from a major carry.
     - The decision bench measures the delay from 10 uV to 1 LSB on both sides of the trip
       point and extrapolates it to 1 uV. On the extracted comparator at ss_cold it was 1.40 ns
       at 1 LSB and 2.67 ns at 1 uV (reports/comparator-repair.md). Step 13

Case S3 was simulated on the comparator alone, since the logic is not built. Its hand estimate of
nearly 3 ns for two near-balanced decisions assumed a regeneration time constant of 0.2 ns. The
decision bench on the extracted mirrored comparator at ss_cold fitted 0.17 ns, and a decision at
1 uV took about 1.3 ns longer than one at 1 LSB, so two such decisions add about 2.5 ns. The
local slope below 100 uV is steeper than the fit, which would make it about 2.7 ns. The case
stands, and the logic's own delays will add to it.

6. Comparator repair
====================

The first extracted sar10_comp failed its decision bench. The cause and the repair are entered
below as finding C1.

.. list-table:: Comparator repair
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - C1
     - The first extracted comparator tripped at about −6.75 mV at tt (−6.585 mV in a 0.01 mV
       scan), without hysteresis. Its drain nodes dp and dn coupled unequally to dacp and dacn
       (4.36 and 4.58 fF), to sp and sn (0.91 and 1.09 fF), to clkc (0.16 and 0.63 fF) and to
       the ready chain, and can_p0 coupled 0.25 fF to dp against 0.09 fF to dn. The bench
       judged ±1 LSB around zero, where ripple pair 0 moves the trip point by only about
       0.08 mV, and all six pairs decided wrongly.
     - high
     - Built
     - The layout is drawn as two mirror images about the axis between the P and N halves. The
       input array halves, drain wiring, latch, reset devices and output latch are mirrored,
       and the tail, clkc and the ready logic lie on the axis. The cross-coupled nets (lp and
       ln, sp and sn, q and qb) cross the axis in a channel that maps onto itself under a half
       turn with the two nets swapped. The decision bench (benches/decision.sp) finds the trip
       point by bisection to 2 uV and refers every decision to it.
     - The own row comparator_offset (at most 1.0 mV in magnitude at each CI corner), the row
       comparator_sense with the fault ripple_pair_sense, the mirror symmetry test in
       tests/test_layout.py and the tests of the decision bench.

The decision bench measured the trip point of the mirrored layout on its extracted netlist at
tt, ss_cold and ff_hot as +0.004 mV, −0.006 mV and +0.004 mV, against −6.807 mV, −4.887 mV and
−8.643 mV for the first layout, with all six pairs deciding in their own sense at every corner
(sign-off run of make check). The "rc" netlist at tt, run once outside CI, gave +0.211 mV. The
mirrored layout regenerates more slowly (τ 44.5 ps at tt against 35.8 ps), because each
cross-coupled net runs twice over the height between the latch rows. Both are entered in
reports/comparator-repair.md.

7. Review of the comparator repair
==================================

The repair was read once more for wrong measurements, untestable limits and budget faults. The
findings were worked by hand from the kit's mismatch coefficient and the measured cost of the
extracted comparator, and R1 was then probed on the first extracted comparator at tt. Each
finding is listed below with the step that builds its fix.

.. list-table:: Review of the comparator repair
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - R1
     - In the core, can_p[i] and can_n[i] float through the LSB decisions on about 10.5 fF a
       unit. The channel charge drawn when the tail turns on lowers the ripple pairs' gain by 7
       to 14 %, against about 1 % for the signal pair on its 5 pF. The core then has a gain error
       of 6 to 12 % where a bench with ideal gate sources reads near zero. In the probe, pair 4's
       gain fell by 9.5 %, 3.6 % and about 0.5 % with its gates floating on 72, 144 and 288 fF.
     - high
     - Built
     - The comparator bench drives each gate through the core's capacitances from far-plate
       sources, with a bootstrapped minimum switch that sets the common mode and opens before
       the measured cycle. Gi is the path gain gi·Ti. On the extracted comparator at tt the
       floating gates lose 18 to 29 % of gi against ideal gate sources (P3).
     - Comparator bench (benches/comparator.sp, tallysar/benches/comparator.py) in every
       sign-off run, tests/test_comparator_bench.py, reports/comparator-gain.md
   * - R2
     - The run budget left out the fault re-runs and the long benches. At the measured 0.046 s
       per simulated ns, the noise, sampler, ripple and conversion benches with four fault
       re-runs come to about 134 CPU minutes, or 67 minutes on two cores before DRC, LVS and
       extraction.
     - medium
     - Partly built
     - The run budget counts the CPU seconds of each run, fault re-runs included, and each
       issue measures them on two cores. The noise bench clocks at the shortest period whose
       decisions are independent, and each bench's time step is shown once to change no
       figure.
     - Run budget (tallysar architecture, section 5.7), kept in each issue report. Step 10
       (noise bench clocking)
   * - R3
     - Pair 4 carries 0.44 of the row's weight, and an error that passes a 5 % check spends
       2.2 % of the 2.5 % row. A trip-point shift of pair 0 resolved to 0.02 mV carries 25 %
       error. A drain response read after regeneration starts is compressed towards the
       stimulus ratio, and a doubled pair then reads about 1.
     - high
     - Built
     - The one-time check holds pair 4 within 0.5 % (at least 4 mV) and pair 0 within 2 % (at
       least 33 mV), with brackets of 30 nV. Every run repeats the signal step at twice its
       size and requires a ratio of 2.00 ± 0.5 %, and the read time is set in every run from
       the zero-input common-mode fall. The read moved from the drains to the latch nodes
       (P1), after an offset trim that keeps the read linear in every mismatch sample.
     - Trip-point study (tallysar/benches/comparator_trip.py, reports/comparator-gain.md),
       tests/test_comparator_bench.py (linearity guard), every sign-off run
   * - R4
     - The gain row moves by about 0.85 % for each 1 % of error in (1 + Cp/Ctot)·Ti. A first Cp
       of 10 % against an extracted 15 % moves it by about 3.7 %.
     - high
     - Partly built
     - Cp, C'u, the cell load and the top-plate switch are held in design/sar10/parasitics.toml
       with their sources, which the bench reads and fails without, and the sizer fails when
       its main unit differs from the sized Cu. The report states that they are first values.
       The pair sizes are derived again when sar10_dac and sar10_rdac are extracted, and the
       row keeps gating through that step.
     - tests/test_comparator_bench.py (each missing design value), tests/test_capacitors.py
       (main unit against Cu), steps 6 and 7 (Cp and Ti derived again from extraction)
   * - R5
     - A trip point bisected to 0.02 mV is known only to ±10 uV, so an input 1 uV from it lies
       anywhere from −9 to +11 uV and is on the wrong side in nearly half the cases. The
       delays at 1 and 11 uV differ by 2.4 regeneration time constants.
     - medium
     - Built
     - The delay is measured at 10 uV, 100 uV, 1 mV and 1 LSB on both sides of the trip point,
       τ is fitted to t = t0 + τ·ln(1/Δv), and the delay at 1 uV is extrapolated.
     - Decision bench (benches/decision.sp), built in the comparator repair (C1)

8. Review of the mirrored comparator
====================================

The mirrored layout changed the comparator's ready NOR, ready buffers and routing, so it was read
for the failures that the change could bring, and each case was checked against the decision
bench's figures and the extracted netlists of reports/comparator-repair.md. The findings are
listed below.

.. list-table:: Review of the mirrored comparator
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - M1
     - Each cross-coupled net runs twice over the height between the latch rows, once in its
       own half and once as its image's foreign piece, so lp and ln carry 14.1 fF of wiring
       against 8.8 fF. τ rose from 35.8 to 44.5 ps at tt and from 123.7 to 165.8 ps at
       ss_cold, and the delay at 1 LSB from 0.70 to 1.01 ns at tt, of which the ready path
       from sp takes 0.56 ns.
     - medium
     - Built
     - None in the repair. Crossing bands next to each latch row were tried. They brought lp
       to 12.5 fF but left τ at 45.5 ps and moved the trip point to −0.19 mV, so they were
       dropped. The comparator sizing scales the latch, tail and reset with the input array
       and gives the comparator a delay allowance in the conversion timing budget (1.90 ns at
       1 LSB, 2.80 ns at 10 uV and 2.50 ns of reset at ss_cold), which own rows hold.
     - comparator_delay, comparator_near_delay and comparator_reset in every sign-off run,
       step 13 (decision_time)
   * - M2
     - The sides of a pair no longer interleave across the axis, so a process gradient across
       the axis becomes an offset of the comparator. The ratios of the pair gains are not
       moved, because each side is common-centroid within its half.
     - low
     - Built
     - None needed for the SAR, whose linearity does not depend on a common offset. The pair
       centroids are held at the array's centre.
     - Centroid tests of tests/test_layout.py and tests/test_placer.py (each side within one
       pitch of its half's centre, both sides of every pair within one pitch of the array's
       centre)
   * - M3
     - The resistance network of the "rc" extraction is not an exact mirror image, and the
       "rc" netlist trips at +0.211 mV at tt against +0.004 mV for "c".
     - low
     - Built
     - None. The figure lies inside the 1.0 mV row, and the comparator is signed off with "c".
     - One-time "rc" run at tt outside CI, in reports/comparator-repair.md
   * - M4
     - Every measured cycle of the decision bench starts from the reset operating point, so a
       memory of the previous decision (a slow reset of dp, dn, lp or ln) is not seen.
     - medium
     - Not built
     - Consecutive decisions are run by the noise bench (1,000 decisions) and by the
       transistor-level conversions.
     - Step 10 (noise bench), step 13 (conversion bench)
   * - M5
     - At ss_cold the delay is not straight in ln(1/Δv). Its slope grows from 103 ps near 1 LSB
       to 193 ps between 100 uV and 10 uV, so the fitted delay at 1 uV (2.67 ns) is about
       0.1 ns low.
     - low
     - Built
     - The report gives the local slopes beside the fit, and decide_ns is measured with the
       input 1 uV from a major carry.
     - Decision bench fit residual (39 ps at ss_cold), step 13 (decision_time)

9. Review of the capacitor sizing
=================================

The capacitor sizing of step 3 was read for wrong statistics, wrong premises and budgets that
the later steps would find broken. Each finding was checked with the runs of
reports/capacitors.md. The findings are listed below.

.. list-table:: Review of the capacitor sizing
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - K1
     - ngspice-45 draws a parameter that holds a random function anew at each use. The vpp
       model spreads its one mismatch draw (ctot_a) over four capacitors, so its Monte Carlo
       gives 0.85 %·sqrt(fF) against the 1.42 %·sqrt(fF) of the model's own expression. A
       unit sized on the raw figure would have 0.35 times the area it needs.
     - high
     - Built
     - The fit is compared with the hand reading of the same model under per-use draws, which
       must lie inside its 95 % interval, and is then referred to one draw a device by the
       model's own ratio (1.688). Cu takes the greater of that figure and the hand value. The
       MIM model uses its draw once and needs no ratio.
     - tests/test_capacitors.py (twin capacitor run in ngspice, compare just inside and just
       outside the interval, record), tests/test_spicemodel.py (two uses)
   * - K2
     - The decision after R has its ideal threshold at 0 LSB, as the first decision has,
       because B8 equals the weights of B7 to R. With mismatch the transition into code 512
       moves and folds, and the midscale DNL is not a normal of sigma sqrt(527)·sigma_u. At the
       Cu of that relation (5.34 fF) its |DNL| passes 0.5 LSB in 0.64 % of drawn DACs, against
       0.047 % for 3.5 sigma, and in about a quarter of them the transfer is not monotonic
       across midscale.
     - high
     - Built
     - Cu is sized on the closed-form tail of the folded midscale DNL, 106.7·sigma_u at the
       probability of 3.5 sigma, checked against 100,000 drawn DACs. Cu rose to 9.42 fF. A DAC
       whose two thresholds do not coincide would avoid the fold, but it changes the weights of
       the architecture and was not taken.
     - tests/test_dnl.py (fold cases, closed form against drawn DACs, two listed misses that
       hold the normal premise), sizing gate of the record. Step 12 (the linearity bench must
       read a transfer that is not monotonic at midscale)
   * - K3
     - The review read the MIM model at about 0.67 %·sqrt(fF). Its expression gives
       2.8 %/sqrt(area in um²), which is 4.3 %·sqrt(fF) at 2 fF/um², and the Monte Carlo agrees
       (4.28 %·sqrt(fF)). The MIM device is therefore the worse choice for matching, not the
       better one.
     - low
     - Built
     - None needed. The unit is a metal-finger capacitor, and the MIM figure is kept in the
       record as the cross-check.
     - MIM Monte Carlo in the record, tests/test_spicemodel.py (MIM hand reading)
   * - K4
     - Cdec is sized on the first MSB step. Four MSB steps without any recharge draw 2.8 times
       its charge (pattern 0, 1, 1, 1), a droop of 22.6 LSB, which is beyond the 16 LSB
       redundancy.
     - medium
     - Not built
     - The bond wire and the off-chip reference recharge Cdec between the decisions. The ripple
       bench with the stated R and L prints the largest MSB-phase error, which must stay inside
       8 LSB, and Cdec is raised if it does not.
     - Step 14 (ripple bench), the unrecharged droop in the record
   * - K5
     - The kit has no vpp model of the drawn unit's size. The coefficient is taken from the
       10.7 fF model and applied to a 4.71 fF half unit as constant in %·sqrt(fF). In the
       m1m2m3_shieldl1 family it grows with size (1.42, 1.53 and 1.66 %·sqrt(fF) at 10.7,
       42.8 and 97.0 fF), so the smaller unit is likely to match at least as well.
     - low
     - Built
     - The smallest model of the family is used, which gives the lowest of the three figures
       with the trend pointing to a smaller one below it. No kit data can check it.
     - Hand readings of the three models in reports/capacitors.md
   * - K6
     - The charge of the B8 step grows with the top-plate parasitic, and Cdec rests on a first
       value of 10 % of Ctot. At 0 % the charge is 8 % lower.
     - low
     - Not built
     - The first value is held in design/sar10/parasitics.toml, and Cdec is derived again when
       sar10_dac is extracted.
     - tests/test_capacitors.py (charge grows with the parasitic). Step 6 (extracted Cp)

10. Review of the gm/ID tables
==============================

The gm/ID tables of step 4 were read for sweeps that do not measure what they name, lookups that
interpolate past what the grid can carry, and device facts that the later sizing steps must
meet. Each finding was checked with the runs of reports/gmid.md. The findings are listed below.

.. list-table:: Review of the gm/ID tables
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - G1
     - A minimum-length pfet (L = 0.15 um) has its threshold near 0 V at 125 °C in the ff and
       fs corners. Held off with 1.4 V across it, it passes 0.11 uA/um at ff_hot and
       0.26 uA/um at fs_hot, against 0.05 and 0.15 nA/um at L = 0.3 um. A cancellation cell's
       lower plate floats at vrefn0 through the MSB decisions while its pfet to vrefp is off,
       so a 0.42 um × 0.15 um switch moves a 9.42 fF plate by 0.14 V in 30 ns at ff_hot and by
       0.35 V at fs_hot, far beyond the 28 mV of charge injection that X1 mends.
     - high
     - Not built
     - Every switch that is off across a floating node is checked against its float time at
       every corner with the off current of the tables, and takes a length of 0.3 um or more
       where a minimum length fails. The main DAC's pfet switches that sit off across the
       references draw static reference current by the same figure, which the power row
       counts.
     - Step 4 (switch sizing), step 7 (cancellation DAC), listed as plan:case:off_leakage
   * - G2
     - The lookup interpolates linearly between swept biases. On vds of 0.2, 0.9 and 1.8 V and
       vsb of 0 and 0.2 V alone, gm/ID at a bias between them was up to 17 % off a direct
       point, id up to 26 % and fT up to 41 %.
     - medium
     - Built
     - vds is swept at nine values from 0.1 to 1.8 V and vsb at 0, 0.1, 0.2 and 0.4 V.
       Against a dense sweep, gm/ID is then within 1.7 % above vds = 0.9 V, 3.9 % from 0.3 to
       0.9 V and 4.1 % below 0.3 V. gds stays coarse (up to 42 %) and is read at a swept vds
       where it matters.
     - tests/test_gmid.py (direct points halfway in vgs, vds and vsb), the one-time dense
       study of reports/gmid.md
   * - G3
     - A save line of some thousands of device vectors is dropped by ngspice without an error.
       The dc sweep then still runs, and every vector holds the device's last operating point,
       so a table of 756 curves read 2.8e-4 A at every vgs.
     - medium
     - Built
     - One save line an instance. The sweep reader refuses a curve whose id does not change
       along the sweep, and the separate .op of the check, which caught the case, compares
       the table at two corners in every run.
     - tests/test_gmid.py (sweep output holding one operating point), the check in every run
       of tallysar gmid
   * - G4
     - The kit's whole library takes about 14 s to load in each ngspice run, nearly all of it
       in models that a device sweep never uses. Eighteen sweeps would spend over 4 CPU
       minutes on loading.
     - low
     - Built
     - The sweeps load only the named devices' model files and the parameter files of their
       process section, found by walking the library as ngspice reads it (1.2 s a run). The
       separate .op loads the whole library at tt and ss_cold in every run, and at all nine
       corners in a one-time study, and the tables agree with it within 0.067 %.
     - tests/test_kit.py (files of each process), the check in every run of tallysar gmid,
       the study of every corner in reports/gmid.md
   * - G5
     - The first-pass sizing took gm/ID = 10 /V at 0.2 V of overdrive for the 1.0 um × 0.3 um
       input unit. The tables give 8.1 /V at tt, 8.4 /V at ss_cold and 8.6 /V at ff_hot at that
       overdrive, and 10 /V at 0.15 to 0.16 V. The first-pass noise estimate, which scales with
       1/sqrt(gm/ID), is therefore about 10 % low.
     - low
     - Not built
     - The comparator sizing takes gm/ID from the tables at the integration bias read from an
       .op of the schematic, and the noise bench measures the result.
     - Step 4 (comparator sizing), step 10 (noise bench)
   * - G6
     - ngspice puts gmin (1 pS by default) across every junction, and the separate .op reads
       the drain source's current, which carries it. At the check bias the pfet's drain
       junction has 1.1 V of reverse bias, so 1.1 pA and 1 pS were added. At sf_cold, where
       the pfet's channel current is 0.2 nA there, the check failed a correct table with gds
       1.19 % off.
     - medium
     - Built
     - The separate .op sets gmin to 1e-18 S, since the table holds the model's own currents.
       The study at all nine corners then agreed within 0.067 %.
     - tests/test_gmid.py (the check deck's gmin), the study of every corner in
       reports/gmid.md


11. Review of the comparator gain bench
=======================================

The comparator gain bench of step 9 was read for reads that do not measure the decision, rows
that the sign-off cannot see, and faults that cannot be caught. Each finding was checked with
the runs of reports/comparator-gain.md on the extracted sar10_comp. The findings are listed
below.

.. list-table:: Review of the comparator gain bench
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - P1
     - With floating gates the gain ratio changes while the drains fall, because the gates'
       differential and common mode sag as the channels form. Read at the drains' 10 %
       common-mode fall, the path gains missed the trip-point gains by −3.7 % (pair 0) and
       +0.7 % (pair 4) at tt, +0.4 and +2.9 % at ss_cold and −5.7 and −0.4 % at ff_hot, and
       later drain reads moved them by several percent more.
     - high
     - Built
     - The bench reads the latch nodes (lp − ln) at the fall of their common mode by 0.4 of the
       supply, where the ratios no longer move with the read time. Two offset trims (drains
       early, then latch nodes) keep that read linear in the mismatch samples.
     - Trip-point study at tt, ss_cold and ff_hot in reports/comparator-gain.md
   * - P2
     - The latch read still reads pair 4 above its trip-point gain, by 0.48 % at tt, 0.43 % at
       ss_cold and 0.59 % at ff_hot, and pair 0 by 0.13 to 0.31 %. At ff_hot pair 4 lies
       outside the 0.5 % that the one-time check holds at tt. Pair 4's share moves the row's
       figure by up to 0.26 %.
     - medium
     - Not built
     - No read point of the linear response removed it (the ratios were flat from 0.40 to 0.48
       of the supply). The comparator sizing keeps 0.3 % of the row as a stated share for this
       error of the method.
     - Step 4 (comparator sizing, systematic share)
   * - P3
     - The floating ripple gates sit 40 to 61 mV below the top plates at the read time at tt:
       the switch leaves 1.4 to 20 mV (cells 4 to 0) and integration draws 44 to 48 mV. gi
       falls by 18 to 29 % against ideal gate sources, and pair 4's path gain over its target
       varies from 0.348 (ff_hot) to 0.369 (ss_cold) about 0.364 at tt. Counts fitted at tt
       would leave about 1.9 % of the row from pair 4 alone at ff_hot.
     - high
     - Not built
     - The comparator sizing must budget the corner spread of the floating-gate loss, and the
       cancellation DAC step sets the node capacitance a unit (C'u and its load) that the sag
       depends on. The bench measures both at every CI corner.
     - Step 4 (comparator sizing), step 7 (C'u), ripple_gain_error_corners in every sign-off
       run
   * - P4
     - The hand-sized counts 1, 2, 4, 8 and 16 against 33 signal units ignore Ti, which the
       twin capacitor, the cell load and the gates hold at 0.38 to 0.41. With the loss of P3
       every path gain is 30 to 37 % of its target, and the row reads 54 to 56 % at the CI
       corners and in the 40 samples, dominated by pair 4.
     - high
     - Not built
     - The pair counts are derived again from the measured gains. From this run's per-unit
       gains and gate loads, 4, 7, 13, 27 and 55 units with 33 signal units leave about 0.5 %
       of rounding, with 106 ripple units on the shared drains, which the noise sizing must
       count.
     - Step 4 (comparator sizing), listed as sar10:spec:ripple_gain_error and
       sar10:spec:ripple_gain_error_corners
   * - P5
     - signoff judges a row with samples on its tt samples alone, so the locked
       ripple_gain_error row never ran at ss_cold and ff_hot, where the kit's cap corners move
       Ti (X4).
     - medium
     - Built
     - An own row, ripple_gain_error_corners, holds the same figure to the same limit at every
       CI corner, and the bench scales the metal by the kit's corner factor. The tool's part
       stays listed with a reason starting 'tool:'.
     - Every sign-off run, listed as plan:tool:sampled_row_corners
   * - P6
     - While the pairs lie under their targets, doubling pair 0 lowers the figure (54.5 to
       53.4 % at tt), so the fault cannot be caught. Its extra array row also couples 1.57 fF
       of clkc into can_p0 and can_n0 (0.08 fF before), which raises pair 0's common mode during
       integration, so its path gain grew 2.45 times where ideal gate sources gave 2.00 times.
     - medium
     - Built
     - The counts meet the row since the comparator sizing, and the fault is caught. The
       generated layout puts clkc's trunk next to the array, beside the signal gates, so that
       no can net runs beside it: can_p0 and can_n0 carry 0.20 fF of clkc in the fourth
       sizing's extraction (5.04 fF with the trunk beside them in the third).
     - tests/test_doubled_pair.py (predicted change of gi for each pair), the doubled_ripple_pair
       fault in every sign-off run, the bench's clock0_ff to clock4_ff figures

12. Review of the comparator sizing
===================================

The comparator sizing (step 4) was read against the findings X1 to X5 of the review of the
sizing steps and the unit capacitor, and the design it produced was read for failures that the
new sizes could bring. Each finding was checked with the sizing record and the sign-off runs of
reports/comparator-sizing.md. The sizing changes the architecture in two places, a larger C'u
and a drain-node load, so both are entered here. The latch finding M1 of section 8 is updated
in its own row. The findings are listed below.

.. list-table:: Review of the comparator sizing
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - X1
     - When the precharge switches of a cancellation cell open, their channel charge stays on
       the floating bottom plates, and the plate driven back to its reference returns it
       through the top plate with a sign that follows the MSB decision (28.5 mV apart on a
       9.42 fF cell), about 3 LSB over five cells at midscale.
     - high
     - Not built
     - Both bottom plates of a cell are driven after d5, the matching one from the main
       reference and its twin from its replenish reference. The twin then loads can_p[i],
       which the comparator sizing counts in Ti.
     - Step 7 (cancellation DAC), conversion bench at the B8 and B7 transitions (step 13)
   * - X2
     - Cancellation switches scaled by node capacitance fall under the 0.42 um minimum for
       cells 0 to 3, and drawn at the minimum they settle too fast, so the attenuation falls
       to 4.5 to 7.8 at bond-wire rings of 240 to 530 MHz.
     - high
     - Not built
     - The cancellation switches match the time constant of their main path with stacks of
       minimum devices or a larger C'u. The larger C'u of N1 helps here.
     - Step 5 of the switch sizing (the transfers that the cells must match), step 7
   * - X3
     - Whole counts on 33 signal units leave 4.1 % of rounding against the 2.5 % row.
     - high
     - Built
     - The signal count is a search variable, and every ripple count follows from the gain
       bench's measured path gains, so that the rounding stays inside its share of 0.40 %.
       The record gives each pair's remaining error.
     - tests/test_comparator_sizing.py (rounding just inside and just outside its share),
       ripple_gain_error in every sign-off run
   * - X4
     - Magic extracts plain metal at its nominal value at every corner, while the kit scales
       its nearest metal-finger device by 0.775 and 1.225. Ti moves with the metal, and the
       gates that load each plate do not.
     - high
     - Built
     - The gain bench reads the factor from the kit's r+c files at the corner's cap setting
       and scales every metal capacitance of its floating nodes, the comparator's extracted
       wiring included (Y3), and takes each target at the same factor (V1). The sizer centres
       the counts on the corner ratios that the bench measures (Y2).
     - tests/test_kit.py (factor at tt, cap low, cap high and nokit),
       tests/test_comparator_bench.py (scaled elements, hand case of one plate at 0.775),
       ripple_gain_error_corners in every sign-off run
   * - X5
     - The top-plate switch of each cancellation plate leaves a common-mode step that moves
       the ripple pairs' gain by d ln gm/dVG.
     - medium
     - Built
     - The sizer adds the step that the gain bench measures at each CI corner, scaled to the
       new plate, times the table's sensitivity at that corner, less the step at tt to which
       the counts are fitted. The bench sets the plates with a minimum bootstrapped nfet, the
       first value of that switch.
     - tests/test_comparator_sizing.py (hand case), the record's cm_step section
   * - N1
     - A ripple pair's path gain cannot exceed C'i over the signal pair's gate capacitance,
       and the random share needs large gates. With C'u = Cu (9.42 fF) no signal count from 8
       to 200 kept the random and rounding shares, because pair 4's gain saturated below its
       target.
     - high
     - Built
     - The sizer searches the least whole multiple of Cu for C'u (5 Cu at the second sizing)
       and fails when design/sar10/parasitics.toml holds less. The first value is 6 Cu
       (56.52 fF), which makes the cancellation DAC about 124 × 56.52 fF = 7.0 pF against
       9.95 pF for the main DAC.
     - tests/test_comparator_sizing.py (least multiple in both orders), the sizer's guard,
       step 7 (C'u sized with X2 and X5)
   * - N2
     - The unit's gm spread depends strongly on the tail voltage (a 1.0 × 0.3 um unit at
       vgs 0.9 V: 3.5 % at vsb 0 V, 8.1 % at 0.1 V, 16.8 % at 0.2 V), so a spread at an
       assumed bias can be wrong by a factor of two.
     - medium
     - Built
     - The spread is a fixed-seed kit Monte Carlo of 400 units at the bias of an .op of the
       built comparator at the start of integration. At the first comparator's bias it
       predicted the 40-sample ratio spreads 5 to 24 % low (pair 4 −5 %).
     - tests/test_unit_mismatch.py, the comparison in reports/comparator-sizing.md
   * - N3
     - The metal corner factor moves Ti while the gates do not, and the gates that the random
       share needs make 15 to 18 % of each plate. Counts fitted at tt then leave about 3.4 %
       at ss_cold and ff_hot, against a share of 0.35 %. No C'u up to 40 Cu (377 fF) keeps the
       share at the third sizing.
     - high
     - Partly built
     - Most of that plate fraction was the comparator's wiring, which is metal (Y3). With every
       metal capacitance scaled and the counts centred on the measured corner ratios (Y2), the
       fourth sizing meets the corner row at 2.03 % (ss_cold). Its centred spread of 1.37 %
       still exceeds the 0.35 % share, and no C'u up to 40 Cu keeps it there, so the
       cancellation DAC step must weigh a plate load that follows the metal against area,
       power and the time-constant match.
     - ripple_gain_error_corners in every sign-off run, the record's share figures, step 7
   * - N4
     - A static closed form of the integration noise takes T_int = C_d·V_end/I at the start
       of integration (28 ps for the first comparator), about a quarter of the simulated
       integration, and over-estimates the noise by 1.3 to 1.9 times.
     - medium
     - Built
     - The noise is the closed form 4kT·γ·∫gm_total/(∫gm_sig)² over a transient of the
       schematic, with γ from the kit's model. The static form, from the tables at all nine
       corners, picks the worst corner (sf_hot), and the drain load is sized there by the
       transient form to the 0.20 LSB target. A .noise run agrees with the closed form's
       density within 2.1 %.
     - tests/test_strongarm.py, tests/test_comparator_sizing.py (least load), the noise bench
       of step 10
   * - N5
     - The clkc edge lifts dp and dn above vdd (by 0.8 to 1.25 V for the large unit in the
       schematic) before they fall, because the kit's models take 40 % of the forming
       channels' charge from the drains. Part of the integration time that the noise sizing
       counts is the discharge of that kick.
     - medium
     - Partly built
     - The kit's models are used as they are. Started where the common mode is back at vdd,
       the sized load would leave 0.24 LSB instead of 0.20 LSB. The noise bench of step 10
       measures the noise on the extracted comparator.
     - Step 10 (noise bench), listed under sar10:spec:comparator_noise
   * - N6
     - The comparator's reset (clkc falling to ready falling) takes 1.9 ns at ss_cold, where
       the first timing budget assumed 0.5 ns.
     - low
     - Built
     - The reset runs beside the logic and the DAC settling, whose sum is 4.6 ns, so the
       budget allows 2.50 ns and the decision bench measures it at every corner.
     - comparator_reset in every sign-off run
   * - N7
     - The signal pair's gates (48 or more units of 5.9 fF) load each main top plate with some
       0.3 pF, most of the 0.50 pF that Cp's first value of 10 % allows for gates, sampling
       switch, routing and shield.
     - medium
     - Not built
     - Cp is derived again from the extracted sar10_dac, and the pair counts follow (R4).
     - Step 6 (sar10_dac), step 12 (linearity bench)
   * - N8
     - Bench runs outside sign-off draw other mismatch samples than sign-off's, which runs
       ngspice with ngbehavior=hsa: tt sample 11 read 1.71 % without it and 2.34 % with it,
       from the same header and netlist. Corner runs agree.
     - low
     - Built
     - A probe of a sample is run with the same .spiceinit (set ngbehavior=hsa) as sign-off.
     - reports/comparator-sizing.md
   * - N9
     - The random share rests on the kit's spread of a lone unit. Over the 40 samples of the
       third sizing the pair gains spread by 0.77, 0.60, 0.50, 0.47 and 0.42 % (pairs 0 to 4),
       where the unit spread predicts 0.63, 0.42, 0.32, 0.25 and 0.21 % for the ratio to the
       signal pair, so the large pairs spread about twice as much as the model says.
     - medium
     - Not built
     - None yet. The 40 samples judge the locked row (2.09 % at worst), so no row rests on the
       model. The cause (latch and tail mismatch acting through the offset trims, or the
       wiring) is to be found before the share is used to size a unit again.
     - The comparison in reports/comparator-sizing.md, ripple_gain_error in every sign-off run
   * - N10
     - The one-time trip-point check on the sized comparator at tt reads pair 4 +0.76 % above
       its trip-point gain, outside the check's 0.5 %, while pair 0 lies +0.12 % from it
       (limit 2 %). Pair 4's share moves the row's figure by about 0.34 %.
     - medium
     - Not built
     - None yet. The difference stays inside the 5 % of the cross-check table of the
       architecture, and the tt row leaves 1.1 % of margin. It is the bench's read bias of P2,
       grown with the larger comparator. The fourth sizing reads the same, +0.76 % for pair 4
       and +0.16 % for pair 0.
     - python3 -m tallysar.benches.comparator_trip on the extracted third and fourth sizings,
       reports/comparator-sizing.md, reports/comparator-gain.md
   * - N11
     - dp and dn recovered 94 mV short in the low phase at ss_cold, so 0.5 LSB after full
       scale was decided wrong.
     - high
     - Built
     - Drain reset sized on the node (12 pfets a side).
     - Row comparator_sequence, fault unsized_drain_reset

13. Review of the metal-corner repair
=====================================

Section 6 of the Design review of the SAR10 plan read the answer to the comparator sizing's
open corner row, the run budget by stage and the main DAC in two parts. Its findings Y1 to Y5
are entered here. The repair that followed (the gain bench scales every metal capacitance of its
floating nets and takes its targets at the same factor, the sizer centres the counts on the
measured corners, and clkc's trunk moves away from the can nets) was read once more for what it
could break, and gave V1 to V4. Each figure names its run in reports/comparator-gain.md. The
findings are listed below.

.. list-table:: Review of the metal-corner repair
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - Y1
     - A gate load on the top-sampled plates is nonlinear. The top plates hold the input (0.22
       to 1.58 V a side) and return to about 0.9 V, and a 1 × 1 um nfet has 2.5, 7.65 and
       8.1 fF at 0.2, 0.9 and 1.6 V. A load of 0.60 pF would leave about ±2.2 LSB of INL, and
       the linearity bench, which reads extracted metal, would not see it.
     - high
     - Not built
     - No gate load is added on dacp and dacn. The linearity bench takes the extracted
       comparator's input C–V in reset as a nonlinear top-plate charge, and the conversion
       bench converts codes 64 and 960.
     - Step 12 (linearity bench), step 13 (conversion bench)
   * - Y2
     - The ripple pairs' own gains move with the metal factor, because the floating-gate loss
       follows the plate capacitance (+1.65 to −5.98 % at 0.775 with only the factor changed
       at tt process). Counts fitted at tt and a target held at its nominal value cannot
       follow that.
     - high
     - Built
     - The plate model takes the loss at the factor, and the sizer centres each pair's count
       between its lowest and highest corner ratio, the ratios measured by the gain bench at
       the CI corners and carried to the new counts by the model's metal part. The fourth
       sizing reads 0.75, 2.03 and 1.71 % at tt, ss_cold and ff_hot, and 1.36 % at worst over
       the 40 samples.
     - tests/test_comparator_sizing.py (loss at the factor, centring in both orders, predicted
       ratios), ripple_gain_error and ripple_gain_error_corners in every sign-off run
   * - Y3
     - The bench scaled the DAC capacitors that it adds, not the comparator's extracted wiring
       on the same nets (28.4 of can_p0's 36 fF of "non-metal", 141.8 of can_p4's 294 fF and
       112.5 of dacp's 216 fF). can_p0 and can_n0 each carried 5.04 fF to clkc.
     - high
     - Built
     - Every capacitor of the extracted cell that touches dacp, dacn or a can net is scaled by
       the factor, and a line of the cell that is neither a device nor a two-node capacitor
       fails the run. The non-metal fractions are now 0.048 to 0.067 on the ripple plates and
       0.018 on the main plate at tt, as the review estimated. clkc's trunk moved (P6).
     - tests/test_comparator_bench.py (stand-in netlist, unread lines, hand case of one plate
       at 0.775 and 1.0 within 0.1 %), every gain bench run prints wiring0_ff to wiring4_ff,
       nonmetal0 to nonmetal4 and clock0_ff to clock4_ff
   * - Y4
     - The noise is referred to the gate, not to the input. One LSB moves the top plate by
       (vrefp − vrefn)·Cu/(Ctot + Cp), 2.318 mV on the 5.69 pF plate, so the sizing's
       0.199 LSB is about 0.228 LSB at the input.
     - high
     - Not built
     - The noise row and the sizing's target are referred to the input through the plate's
       attenuation, which the gain bench now measures as main_transfer (0.875 at tt).
     - Step 10 (noise bench), listed under sar10:spec:comparator_noise
   * - Y5
     - The committed comparator simulates at 0.28 s per ns with a 20 ps step, six times the
       plan's rate, so the benches in their first form and the faults that re-run them break
       the 60 minutes on two cores.
     - high
     - Built
     - Every bench and fault has a CPU line in the run budget (architecture, section 5.7), and
       each step measures its own. The run-budget repair (section 14) sizes once a run, runs
       the tests on every core, sets the gain bench to 20 ps and 2.0 ns from a step study,
       reads the decision bench 1 ns earlier and holds the doubled-pair fault against the
       3-run corner row.
     - CI runs F and G of reports/comparator-gain.md, section 11, with the stage times in
       the README's commands section
   * - V1
     - The path-gain target took Cp's first value alone, while the bench's main plate also
       holds the comparator's own input (112 fF of wiring and the signal gates). Its measured
       transfer was 0.875 against 1/1.1 = 0.909 at tt, so every target was 3.9 % high, and
       counts fitted to it over-cancel by 3.9 % while the row reads near 0.
     - high
     - Built
     - Gi,target is C[i]/Ctot times the signal step's top-plate transfer of the same run,
       which holds the plate at the corner's factor. The sizer takes the comparator's part
       of the node from the measured transfer, in proportion to the signal units.
     - tests/test_comparator_bench.py (target follows the plate, first-value targets read
       3.9 % high on a 0.875 plate, transfer just outside 0.5 and 1 fails),
       tests/test_comparator_sizing.py (main plate)
   * - V2
     - At the crossings of the specification's ranges the corner shifts add instead of
       cancelling. The fourth sizing reads 8.64 % with ss process and cap low (every pair 10
       to 13 % low) and 7.36 % with ff process and cap high (6 to 10 % high), against 2.5 %.
     - high
     - Not built
     - None in this repair. The counts are centred on the CI corners, where process and metal
       shifts partly cancel. The cancellation DAC step must shrink the metal part (a plate
       load that follows the metal, or a larger C'u), and the crossings are run again there.
     - One-time crossing runs in reports/comparator-gain.md, listed as
       plan:case:crossing_ss_cap_low and plan:case:crossing_ff_cap_high, step 7
   * - V3
     - At the ss process and cap low crossing the doubled 0.05 mV signal step gave a ratio of
       1.9898, so the bench fails its own guard there and prints no figure. Steps of 0.025 and
       0.0125 mV gave 1.9974 and 1.9994 with the same figure within 0.002 %.
     - medium
     - Not built
     - None yet. The step was chosen at the CI corners. The release corners and the crossings
       need the step shown again before they are signed off.
     - Step 18 (release sign-off and crossings), listed with plan:case:crossing_ss_cap_low
   * - V4
     - With clkc's trunk next to the array, dacp and dacn each carry 7.70 fF of clkc in the
       fourth sizing's extraction, a common-mode kick of about 2.4 mV on the 5.7 pF main plates
       at each clkc edge, and can_p1 to can_p4 0.45 to 0.75 fF from the crossings of their
       tracks.
     - low
     - Built
     - None needed. The kick is equal on both plates and small against the 57 mV that can_p0
       took before. The decision bench's trip point includes it (+0.010 mV at tt).
     - comparator_offset in every sign-off run, the bench's clock figures

14. Review of the run-budget repair
===================================

The repair of the run budget (size once a run, tests on every core, the gain bench's step and
cycle length from a study, the decision bench's read time, and the doubled-pair fault against
the corner row) was read for what it could break. The step study was also run at the six
release corners, once each, outside CI. The findings are listed below, each figure with its
run in reports/comparator-gain.md, sections 3 and 11.

.. list-table:: Review of the run-budget repair
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - W1
     - At the release corners the committed comparator misses the 2.5 % gain row. One bench
       run each on the CI run's netlist read 6.67 % at ss_hot, 6.84 % at ff_cold and 3.80 %
       at sf_hot (0.47 % at sf_cold). The counts are centred on the CI corners, whose
       temperatures are paired with the process (ss cold, ff hot), so the temperature's own
       shift of the pair gains is not centred.
     - high
     - Not built
     - None in this repair. The cancellation DAC step must centre the counts over the release
       corners as well, or shrink the shift, and the release sign-off runs them.
     - One-time release-corner runs, listed as plan:case:release_gain_corners, steps 7 and 18
   * - W2
     - At fs_cold and fs_hot the doubled 0.05 mV signal step gives ratios of 1.9885 and
       1.9882 (fs_cold, 5 and 10 ps) and 1.9747 (fs_hot, 10 ps), so the bench fails its guard
       and prints no figure there at any step tried.
     - medium
     - Not built
     - None yet. As at the ss and cap low crossing (V3), a smaller signal step must be shown
       against the figure before the release corners are signed off.
     - Listed as plan:case:release_fs_guard, step 18
   * - W3
     - The 20 ps step takes part of the linearity guard's margin at ss_cold. The doubled step
       gives 1.99229 at 5 ps, 1.99196 at 10 ps and 1.99074 at 20 ps against the 1.99 bound,
       so a small change of the comparator could fail the guard there and void the CI run.
     - medium
     - Not built
     - None in this repair, because 10 ps would put the bench at about 680 CPU s against its
       8 CPU minutes. A failing guard fails the run and never passes a figure. The smaller
       signal step of W2 would widen the margin.
     - The gain bench's ss_cold run in every sign-off run (linearity_ratio), step 18
   * - W4
     - The handed sizing record is checked against the six input files and the record's
       version, not against the sizer's code or the gm/ID tables. A record written by
       changed code under the same version would be used by `make test RECORD=...`.
     - low
     - Partly built
     - make check sizes in the same run, from the same code and freshly swept tables, before
       it hands the record, so CI cannot meet a stale one. RECORD_VERSION is raised whenever a
       section changes its keys or meaning.
     - tests/test_spec.py (another specification, another input file, another version, a
       missing input, a missing, garbled or unreadable record)
   * - W5
     - ripple_pair_sense is caught by comparator_sense, whose three decision runs took 45.6,
       50.6 and 40.8 CPU s (at the 4.5 ns read), where the gain corner row costs about 11 CPU s
       a run. The gain bench would also catch it by reasoning, because a pair of the wrong
       sign reads 200 % of its term, but that was not run on the fault.
     - low
     - Built
     - The fault stays against comparator_sense, the one row whose figure is a decision's
       sense. Held against the gain row, it would leave the sense row without a planted case.
     - The faults check of every CI run
   * - W6
     - Against the corner row the doubled pair is caught at ss_cold alone (1.83, 3.28 and
       2.16 % at tt, ss_cold and ff_hot, against 0.75, 2.03 and 1.71 % clean), because with
       floating gates the doubled pair's gain rises 1.36 times at tt, not 2 times. The sampled
       row's catch is no longer shown by a fault.
     - low
     - Built
     - None needed. The corner row judges the same bench and figure as the sampled row, at
       three runs against 40 (tallysar architecture, section 5.7).
     - The faults check of every CI run
   * - W7
     - The decision bench now reads 3.5 ns after the clkc edge. A decision slower than about
       3.4 ns fails the run as unresolved rather than printing a delay over the row.
     - low
     - Built
     - None needed. The near-balanced delay row is 2.8 ns, so every delay up to 0.6 ns past
       it is still printed and judged, and a slower one fails the run.
     - comparator_delay and comparator_near_delay in every sign-off run
   * - W8
     - With the tests in two or more processes, a test that writes a fixed path collides with
       its twin. The StrongARM tests wrote their ngspice runs to a fixed folder under build/.
     - low
     - Built
     - Those runs now use pytest's temporary folders, one a worker. No other test writes
       outside its temporary folder (searched in tests/). The suite passed with 2 and 8
       workers.
     - make test with JOBS=2 (CI) and JOBS=8

15. Review of the switch sizing
===============================

The switch sizing (bottom-plate switches and drivers of the main DAC, the bootstrapped
sampling switch, the vcm switches and the paths that the cancellation cells match) was read
against its own schematic-level bench at ss_cold and against the findings L5, X2 and X5. The
findings are listed below, each figure with its run in reports/switch-sizing.md.

.. list-table:: Review of the switch sizing
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - D1
     - The step asked for a switch that holds each main top plate at vcm during tracking. In
       top-plate sampling the main top plates follow the input through the sampling switches
       during tracking, and the vcm pin serves only the cancellation top plates (tallysar
       architecture, sections 1.1 and 1.4). A vcm switch on a main top plate would short the
       input to vcm while it is sampled.
     - medium
     - Built
     - No vcm switch is sized on the main top plates. The vcm switches that the design holds
       are the ten top-plate switches of the cancellation cells, and the sizer checks their
       gate drive and states their overdrive and opening charge. The main DAC's second part
       names "the vcm switches of the top plates" and must settle them with S1 there.
     - tests/test_switches.py (overdrive just under the minimum, the short switch named in
       both orders, the sized record's ten switches); step 6
   * - D2
     - The first hand estimate of the sampled SNDR took the tracking lag to first order,
       R(v)·C·dv/dt, and read 89.1 dB (97.3 dB without kT/C) for two 2 um fingers, where the
       schematic-level bench read 69.9 dB with a third harmonic of −70.0 dBc. The lag changes
       the switch's own overdrive, (e/R)·(1 + e/(2·Vov)), and with the body effect that term
       reaches the third harmonic in proportion to R², which the first-order form cannot see.
       Four times the width raised the bench's figure by 20.5 dB.
     - high
     - Built
     - The estimate integrates the tracking lag with the triode term and gives 73.0 dB, and a
       closed form of both third-harmonic terms gives −74.4 dBc. The sizer's target is
       70 dB, 10 dB above the row, because the estimate sits 3 dB above the bench and neither
       sees the bootstrap circuit.
     - tests/test_switches.py (closed form against the integration for curvature and triode
       cases); switch bench run; the sampler bench on sar10_dac, step 6
   * - D3
     - Sized as a single pole at 7.66 time constants with the nominal metal, the B8 half's
       pfet came near 12 um (X2). The pfet starts each step in saturation, and at ss_cold
       the metal corner raises the array by 1.225, so the large-signal time of such a switch
       exceeds the settling delay.
     - medium
     - Built
     - Each half is sized on the swept large-signal current of its switch, with the
       reference path and the metal factor of the corner, and the driver's share of the
       delay taken out first. The B8 pfet came out at 24 um.
     - tests/test_switches.py (a resistor's large-signal time equals the single pole, a load
       just past the widest width fails); switch bench run at ss_cold
   * - D4
     - The kit's models are binned in W. At ss_cold a 2 um pfet finger has 6.08 kohm·um
       against 5.15 at 1.5 um and 4.84 at 4 um, and a 0.42 um nfet 1.28 kohm·um against 0.86
       at 1 um, so a switch of the wrong finger width is 20 to 50 % larger for its
       resistance.
     - low
     - Built
     - Each switch is searched over whole fingers of three finger widths, and the narrowest
       total width that settles is kept.
     - The width search tests in both orders; the sweep's resistance table in the record
   * - D5
     - A cancellation top-plate switch with its gate on vdd has an overdrive of −0.236 V at
       ss_cold with its source at vcm (threshold 1.046 V at 0.9 V of source-bulk voltage), so
       it does not hold the plate (L5). Bootstrapped from a shared line, a 0.42 um × 0.15 um
       switch has 0.383 V and leaves 0.13 fC when it opens, which steps can_p0 by 1.04 mV,
       above the figure near 0.3 mV that X5 sets.
     - medium
     - Partly built, listed
     - The sizer fails a vcm switch whose overdrive at ss_cold is under 0.3 V and names it.
       The opening step is left to the cancellation DAC's sizing (half-size dummies, C'u and
       the switch), which X5 assigns there.
     - tests/test_switches.py; listed as plan:case:vcm_switch_step, step 7
   * - D6
     - The sizing holds the rest of the top plate stiff while one half moves. In the whole
       linear network the top plate settles faster than that for the large groups (B8 rise
       1.27 ns against 1.99 ns as a single pole) and slower for the smallest (B0 rise 0.29 ns
       against 0.12 ns), because the large branches redistribute the charge through their
       own switches.
     - low
     - Built
     - The record gives both times for every group, and the bench runs the whole array of
       both sides with every switch. Every group met the delay in both.
     - The record's ladder section; switch bench run at ss_cold
   * - D7
     - The settling figures rest on an ideal reference behind a stated 10 ohm path and on a
       stated bottom-plate parasitic of 0.15 of the half. Neither is extracted yet, and a
       "c" extraction would not show the wire resistance at all.
     - medium
     - Not built
     - Both are first values in design/sar10/switches.toml. The main DAC's own settling row
       on the extracted cell (steps 6 and 5) must replace them, with "rc" where its run
       budget allows.
     - Steps 5 and 6
   * - D8
     - The sampler bench of this step drives the switch's gate from a behavioural source that
       follows the charge-sharing formula of the bootstrap, so it sees the switch's lag, body
       effect and channel charge but no bootstrap circuit, no gate-node leakage and no gate
       slew at the start of tracking.
     - medium
     - Not built
     - The bootstrap circuit is drawn with sar10_dac, and the sampler bench runs on the
       extracted cell at the CI corners.
     - Step 6 (second part) and step 11
   * - D9
     - On clean-clone CI runs the build stage took 356 s (run J) and 399 s (run K) against its
       5 minute share, as it took 337 s before this step (run I of the gain bench's report).
       The comparator's drain-load search ran its seven trajectory runs (21 to 59 CPU s each)
       one after another while the second core stood idle, and this step added three sweeps.
     - medium
     - Partly built
     - The switch sweeps run beside the comparator's sizing, and the load search runs both
       ends of its range, and each guess with the count below it, two at once. The count
       found is unchanged (23 fingers, from the same seven loads). The stage took 276 s in
       run L and 388 s in run M on the same code, on a slower host, so the comparator's
       other serial runs (unit candidates, bias runs) must also share the cores.
     - tests/test_comparator_sizing.py (the paired search finds the serial count at five
       targets); CI runs L and M in reports/switch-sizing.md; the next step's CI runs

16. Review of the metal-finger unit capacitor
=============================================

The half unit, its test array sar10_cu_array and the unit bench were read against the
extracted array at the CI corners (run A of reports/unit-capacitor.md), against a hand
calculation from Magic's coefficients and against one extraction of the kit's own metal-finger
layout (run K). The findings are listed below.

.. list-table:: Review of the metal-finger unit capacitor
   :header-rows: 1
   :widths: 6 28 7 8 25 26

   * - Finding
     - Failing case
     - Severity
     - Status
     - Fix
     - Test, run or step
   * - U1
     - Magic extracts the kit's own sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1 layout
       at 14.81 fF between its plates, where the kit's model gives 10.69 fF at typical
       (+38.5 %), and its shield at 3.41 fF against the model's 1.84 fF. The unit capacitor
       was sized from the model's mismatch in %·sqrt(fF) of the model's capacitance, and the
       drawn half unit is judged on Magic's extraction. If the model holds for the drawn
       geometry as well, the half unit holds about 3.46 fF, Cu about 6.92 fF, and sigma_u
       about 0.547 % against the 0.4685 % that the midscale DNL budget allows.
     - high
     - Not built, listed
     - None in this step. The drawn geometry differs from the kit's device (fingers on met1
       and met2 between a poly and a met4 shield, where the kit's device has met1 to met3
       over li), so the kit's error is not carried over as a factor. The array step must
       either draw Cu for the model-referred value or take the mismatch from the drawn area.
     - Run K (python3 -m tallysar.studies.vpp_extraction); listed as
       plan:case:finger_extraction_error; step 6
   * - U2
     - The drawn half unit's top plate carries 0.429 fF to the shields, the substrate and the
       neighbouring units, 8.9 % of the unit (run A). Over the 528 units of a side this
       alone is nearly the 10 % of Ctot that design/sar10/parasitics.toml takes as the first
       value of all of Cp, before the comparator's inputs, the sampling switch and the
       top-plate routing. The noise row is referred to the input through (Ctot + Cp)/Ctot
       (Y4), so a larger Cp costs it directly.
     - medium
     - Partly built, listed
     - The top-plate fingers are framed by their own bottom plate on both layers, and the
       shields are the poly below and met4 above, the farthest layers that the stack leaves
       (an li and met3 shield gave 20 % in a trial extraction). The measured value is
       recorded in design/sar10/parasitics.toml with its run. Cp is derived again from the
       extracted arrays.
     - The unit bench's top_parasitic_ff at the CI corners; listed as
       plan:case:top_plate_parasitic; steps 6 and 7
   * - U3
     - The drawn half unit's bottom plate carries 2.357 fF, 0.49 of the unit, of which
       0.488 fF to each neighbour in its row and 0.308 fF to each in its column (run A). The
       switch sizing assumed a bottom-plate parasitic of 0.15 of the half (D7). Adjacent
       units of other bits can switch in opposite senses, which doubles their share of the
       load.
     - high
     - Not built, listed
     - None in this step. The bottom-plate switches and drivers must be sized again on the
       extracted sar10_dac, and a wider gap between units or a vss line between them traded
       against its area.
     - Unit bench bottom_parasitic_ff; listed as plan:case:bottom_plate_parasitic; step 6
   * - U4
     - signoff's lvs refuses a schematic that holds no device ("the schematic holds no
       device"). The test array is plain metal by design, and its schematic holds no element
       because a capacitor element fails LVS as an ideal element, so the cell cannot be
       judged by lvs at all.
     - medium
     - Built, listed
     - An own check stands in. tallysar.layout.connectivity extracts the nets of the drawn
       layers with klayout and finds every port label's net. The cu_nets bench prints the
       ports that lie on one net of their own in the GDS and touch an element of the
       extracted netlist, and the rows cu_array_nets (129 ports) and cu_array_metal_only (no
       diffusion, well or device marker) hold them. The lvs item stays open in
       signoff/pending with a reason that starts with 'tool:'.
     - tests/test_unit_cap.py (a live unit, a dummy, a drawn short, an open, a missing and a
       stray label, a device layer, a missing layout); rows cu_array_nets and
       cu_array_metal_only
   * - U5
     - Magic extracts every inner unit at exactly the same value (4.79176 fF in run A), so
       the inner-spread row reads 0 % and can see only systematic differences of the drawn
       surroundings. The random mismatch of the units is not in any extracted figure.
     - low
     - Built
     - The random part comes from the kit's Monte Carlo of the vpp model (reports/
       capacitors.md) and is drawn by the linearity bench. The row guards against a
       generator that draws inner units unlike each other, and edge_dev_pct shows the
       effect of the dummy ring.
     - Unit bench inner_spread_pct and edge_dev_pct at the CI corners; step 12
   * - U6
     - The cap corners of the specification move every plain-metal capacitance by one
       factor (0.775 and 1.225) in the benches, while Magic's own technology file holds
       corner variants with other coefficients for each layer (sidewall and plate values
       that are not in one ratio). The unit bench's figures at ss_cold and ff_hot therefore
       rest on the factor alone.
     - low
     - Built
     - The unit bench scales by the kit's factor for its nearest metal-finger device, as the
       other benches do, and the sized value is judged at tt alone (row unit_cap_mean).
     - Unit bench at the CI corners; the release sign-off, step 18
