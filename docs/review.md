# Review table

Every finding of the design review of the SAR10 plan is listed below with the test or run that covers it, or with the step of the order of work that will build it. A finding whose part is not built yet is also held open in signoff/pending. Steps are those of the architecture's order of work.

## 1. Design review

The findings of the design review are listed below.

| Finding | Subject | Status | Test, run or step |
|---|---|---|---|
| O1 | Output code formula | Not built | Step 2 (code function and its tests) |
| O2 | Cancellation switch time constants | Not built | Step 7 (scaled switches), step 14 (ripple bench at the ring frequency, kept case with minimum-width switches) |
| O3 | Gain target without the top-plate parasitic | Not built | Step 4 (sizing test recomputing targets from a fixture netlist), step 14 (ripple bench at all ones) |
| O4 | Attenuation depends on input and decision flips | Not built | Step 14 (open-loop replay of all ones and all zeros, forced-flip case) |
| O5 | Ideal-switch peer without capacitors | Not built | Step 16 (peer with extracted capacitances, peer without capacitors fails) |
| L1 | Attenuation at the wrong input | Not built | Step 14 and step 16 (hand ratio of the replayed pattern) |
| L2 | Decision flips in closed-loop differences | Not built | Step 14 (bench fails without recorded decisions, forced opposite decision) |
| L3 | Halved 16C' caught only under a large load | Not built | Step 7 (weight check and its fault), step 14 (attenuation fault or listed miss) |
| L4 | One-unit ripple pair against a flat gain limit | Partly built | The unit of 1.0 um × 0.15 um was replaced by 1.0 um × 0.3 um in the comparator's first-pass sizing, whose hand estimate puts the worst of 40 samples near 2.1 %. Step 9 measures it, with the doubled-pair fault |
| L5 | vcm switches nearly off at ss_cold, sampling path unseen | Not built | Step 4 (overdrive check of every switch passing 0.9 V), step 11 (sampler bench at ss_cold and ff_hot) |
| B1 | CI within 60 minutes | Built | .ci/run signs off at tt, ss_cold and ff_hot only, and each issue report records the measured CI time and counted runs |
| B2 | Unit capacitor coefficient and statistic | Not built | Step 3 (vpp Monte Carlo with MIM cross-check), step 12 (40 samples, hand-built weight set) |
| B3 | Decoupling capacitor against the redundancy | Not built | Step 3 (sizing), step 14 (MSB-phase error printed and decisions compared) |
| B4 | Comparator noise without the ripple pairs | Partly built | The first-pass noise estimate counts all 64 units a side (0.19 LSB, against 0.08 LSB for the signal pair alone). Step 10 builds the TRRANDOM bench, the repeat run and the case without ripple-pair sources |
| B5 | Steps too large | Built | 18 steps. The first comparator is drawn from a hand calculation recorded as a first pass, and step 4 regenerates it from the sizer |

## 2. Second review

A second review of the plan, made by reading alone, raised the three cases below. Each was checked with the shortest simulation that the built parts allow.

| Case | Subject | Status | Rule taken into the design |
|---|---|---|---|
| 1 | Top-plate parasitic Cp shrinks the input range below ±1.358 V | Not built, listed | During tracking, array units whose sum equals Cp follow the input on their bottom plates, so that the input is sampled on 528 Cu in all. The ENOB sine of the linearity bench is fixed at ±1.358 V and is never scaled to the loop's own range. Steps 6 and 12 |
| 2 | Two ripple patterns hide over-cancellation | Not built, listed | The rc-high figure combines each cell's residue, taken from the replays, with the worst reachable decision signs of R to B0. Replays at +480.5 LSB and at midscale are kept as checks. Step 14 |
| 3 | Decision time measured on easy inputs, nothing ends a late conversion | Partly built, listed | The comparator bench measures the delay at ±1 uV besides ±1 LSB. On the schematic at ss_cold it was 1.00 ns against 0.45 ns, about 0.55 ns more for each near-balanced decision. The logic must force any missing decisions and stop switching before clks rises, and decide_ns is also measured 1 uV from a major carry. Step 13 |

Case 3 was simulated on the comparator alone, since the logic is not built. Its hand estimate of nearly 3 ns for two near-balanced decisions assumed a regeneration time constant of 0.2 ns. The schematic's time constant at ss_cold is nearer 0.07 ns (0.55 ns over ln(2652) = 7.9), so the extra time in this comparator is about 1.1 ns for the two decisions. That is the schematic's figure, and the extracted comparator and the logic's own delays will add to it.
