# Switch sizing: bottom-plate switches, drivers, sampling switch and vcm switches of the main DAC

`tallysar size specs/sar10.toml` sizes the switches of sar10_dac after the comparator and writes the section "switches" of the sizing record build/sizing/sar10.json. The sizing reads the record's timing budget (the DAC settling delay of 3.237 ns a step at ss_cold, and the last stage of the logic's DAC path), the record's Cu, the first parasitic values of design/sar10/parasitics.toml and its own design values in design/sar10/switches.toml. The switches are not signed off here, because they are signed off inside sar10_dac. A schematic-level switch bench (`python3 -m tallysar.benches.switches`) runs the sized switches at ss_cold outside CI. All runs were made on this machine with ngspice-45 and the sky130A kit, and every figure below names the run that made it. Run Z is `tallysar size` on this step's code (record of `make sizing`), and runs S1 to S4 are the switch bench on that record at ss_cold. Run S1 is `python3 -m tallysar.benches.switches --record build/sizing/sar10.json` with its defaults (settling step 2 ps, sampler step 20 ps, 64 samples of 31 cycles).

## 1. Switches

Each switched group (B8 to B4, R and B3 to B0) is two halves on each side, one reset on vrefp and one on vrefn. Each half has a pfet_01v8 to vrefp (body on vdd) and an nfet_01v8 to vrefn (body on vss) with their gates tied, driven by one inverter from the logic's buffer. A decision moves one half on each side, one rising through its pfet and one falling through its nfet, so both devices of every half are sized for the settling delay. The termination unit T is never switched. All devices are 0.15 um long and drawn as whole fingers, one instance a finger.

The input is sampled on the top plates by a bootstrapped nfet_01v8 on each side, its body on vss. The main top plates follow the input during tracking, so no vcm switch sits on them, and the only switches that hold a plate at vcm are the top-plate switches of the ten cancellation cells (design review D1).

## 2. Method

### 2.1 Sweeps

One ngspice DC run at each of tt, ss_cold and ff_hot sweeps every device that the sizing uses on one variable (run Z, 1.38 CPU s a run). The passed voltage runs from vrefn to vrefp in 0.05 V steps, and the on-resistance is read with a 1 mV drain step at each point, with the body at its rail, so the body effect is in the figure. The large-signal curves sweep the drain of a switch whose source sits on its reference, and the drain of each driver device. Every probe also records its threshold and its gate and junction capacitances. The kit's models are binned in W, so each device is swept at every finger width that the search may use. The on-resistance per um at ss_cold is listed below (run Z).

| Device, passed voltage | 0.42 um finger | 1 um finger | 1.5 um finger | 2 um finger | 4 um finger |
|---|---|---|---|---|---|
| nfet, 0.2 V | 1283 Ω·um | 863 Ω·um | | 786 Ω·um | |
| pfet, 1.6 V | 5916 Ω·um | | 5148 Ω·um | | 4838 Ω·um |

A probe at 1 um and 2 um pfet fingers gave 5453 and 6077 Ω·um, so the 2 um bin is avoided (design review D4).

### 2.2 Settling model

Each half is one node: its capacitance in series with the rest of the top plate, its bottom-plate parasitic to ground (0.15 of the half, a first value) and the junctions of both its switches. The node is charged from the other reference through the swept large-signal current of its switch in series with the reference path (10 Ω, a first value), the rest of the plate held and the reference ideal. The time to come within the allowed error is the integral of C·dV/I over the swept curve, taken exactly for a current linear in V on each segment, with a single-pole tail below the first swept point. At ss_cold the array's metal is scaled by the kit's factor for its nearest metal-finger device at cap high, 1.225, so the top plate is 6702 fF a side. The two moves of a decision share the 0.25 LSB of the specification equally, and each half's error is referred to the comparator input through its share of the plate, (W/2)/(528 + Cp/Cu). For a single pole the same step takes ln(step/error) time constants, 7.66 for 528 LSB to 0.25 LSB.

The driver may take 15 % of the settling delay, from its input's middle (half the buffer's output transition of 0.253 ns) until its output is within 10 % of its rail, on the swept currents of its devices into the tied gates, its own junctions and 2 fF of wiring. The switches get the remaining 85 %. Each switch is the narrowest whole number of fingers of one of the finger widths that settles in its time, and each driver the fewest fingers (0.42 um nfet and 1 um pfet a finger) that meet their share.

### 2.3 Checks

The whole side is also solved as a linear network (every half with its on-resistance, the moving half behind its new switch), which shows how the other halves help or slow the top plate. The sizer fails if the widest driver's input exceeds the 40 fF that the timing budget gives the logic's buffer, if no width settles, or if a vcm switch has less than 0.3 V of overdrive at ss_cold.

## 3. Bottom-plate switches and drivers

The sized switches and drivers at ss_cold are listed below (run Z). Rise and fall include the driver, and the slack is what the slower of the two leaves of the 3.237 ns.

| Group | Half (fF) | Node (fF) | pfet to vrefp | nfet to vrefn | Driver fingers | Rise (ns) | Fall (ns) | Slack (ns) |
|---|---|---|---|---|---|---|---|---|
| B8 | 1477.1 | 1389.0 | 6 × 4 um, 202 Ω | 5 × 1 um, 173 Ω | 3 | 2.972 | 3.129 | 0.108 |
| B7 | 738.5 | 776.2 | 3 × 4 um, 403 Ω | 3 × 1 um, 288 Ω | 2 | 2.982 | 2.700 | 0.255 |
| B6 | 369.3 | 408.7 | 4 × 1.5 um, 858 Ω | 4 × 0.42 um, 764 Ω | 1 | 3.003 | 3.161 | 0.076 |
| B5 | 184.6 | 209.4 | 2 × 1.5 um, 1716 Ω | 2 × 0.42 um, 1527 Ω | 1 | 2.741 | 2.886 | 0.351 |
| B4 | 92.3 | 106.0 | 1 × 1.5 um, 3432 Ω | 1 × 0.42 um, 3055 Ω | 1 | 2.480 | 2.633 | 0.604 |
| R | 92.3 | 106.0 | 1 × 1.5 um, 3432 Ω | 1 × 0.42 um, 3055 Ω | 1 | 2.480 | 2.633 | 0.604 |
| B3 | 46.2 | 53.6 | 2 × 0.42 um, 7042 Ω | 1 × 0.42 um, 3055 Ω | 1 | 2.190 | 1.317 | 1.047 |
| B2 | 23.1 | 27.0 | 1 × 0.42 um, 14085 Ω | 1 × 0.42 um, 3055 Ω | 1 | 1.919 | 0.701 | 1.318 |
| B1 | 11.5 | 13.8 | 1 × 0.42 um, 14085 Ω | 1 × 0.42 um, 3055 Ω | 1 | 0.916 | 0.428 | 2.321 |
| B0 | 5.8 | 7.2 | 1 × 0.42 um, 14085 Ω | 1 × 0.42 um, 3055 Ω | 1 | 0.472 | 0.302 | 2.765 |

The widest driver input is 6.2 fF (B8) against the 40 fF of the timing budget. B4 and R have equal weights and equal switches.

## 4. Settling figures

The table below compares, for each group, the sizer's two models (switch alone, in ns), the linear network of the whole side (run Z), and the switch bench (run S1), which runs both sides of the whole array with every switch at transistor level and the driver of the moving half, and gives the time from the driver input's middle until the differential top plate stays within 0.25 LSB, and the error at the end of the 3.237 ns.

| Group | pfet, swept current | pfet, single pole | nfet, swept current | nfet, single pole | Network, rise | Network, fall | Bench | Bench error (LSB) |
|---|---|---|---|---|---|---|---|---|
| B8 | 2.643 | 2.009 | 2.675 | 1.735 | 1.271 | 1.287 | 2.471 | -0.0245 |
| B7 | 2.689 | 1.970 | 2.304 | 1.420 | 0.906 | 1.400 | 1.939 | -0.0028 |
| B6 | 2.698 | 1.933 | 2.746 | 1.723 | 1.165 | 0.461 | 2.415 | -0.0158 |
| B5 | 2.506 | 1.719 | 2.583 | 1.532 | 0.923 | 0.356 | 2.185 | -0.0053 |
| B4 | 2.280 | 1.482 | 2.386 | 1.320 | 0.696 | 0.291 | 1.991 | -0.0020 |
| R | 2.280 | 1.482 | 2.386 | 1.320 | 0.696 | 0.291 | 1.991 | -0.0020 |
| B3 | 2.003 | 1.273 | 1.092 | 0.553 | 0.550 | 0.664 | 1.343 | -0.0012 |
| B2 | 1.738 | 1.019 | 0.488 | 0.222 | 0.348 | 0.429 | 1.215 | -0.0006 |
| B1 | 0.736 | 0.386 | 0.214 | 0.084 | 0.397 | 0.291 | 0.393 | +0.0000 |
| B0 | 0.292 | 0.131 | 0.089 | 0.028 | 0.291 | 0.210 | 0.371 | +0.0000 |

Every group meets the delay at ss_cold in the bench, the slowest being B8 at 2.471 ns with −0.024 LSB left at 3.237 ns. The sizer's slower move is 0.6 to 1.0 ns longer than the bench's figure for B4 to B8, because the sizer holds the rest of the plate stiff and gives each move half of the error. The bench's plate ended within 10⁻⁶ LSB of the charge-sharing value (W/2)·2·1.4 V/(Ctot + Cp), which checks the final values. The sizer's table of on-resistance was compared with an .op of the sized B8 switches on the kit's whole library (run S1): 201.577 Ω for the pfet and 172.676 Ω for the nfet, equal to the table within 0.0002 %, against a 2 % limit.

## 5. Sampling switch

The sampling switch is two 2 um fingers (4 um × 0.15 um) with a bootstrap capacitor of 160 fF, the least in 10 fF steps that keeps the gate drive at 0.85 of vdd at the top of the input range with a 10 fF gate parasitic (a first value) and the channel's 6.45 fF. The gate drive falls from 1.539 V at 0.2 V of input to 1.460 V at 1.6 V, and the on-resistance at ss_cold rises from 190 Ω to 271 Ω over that range (230 Ω at vcm). With the 6702 fF plate the time constant is 1.82 ns, and a full-scale to full-scale step of 1024 LSB settles to 0.25 LSB in 15.1 ns of the 29 ns that the 30 ns tracking leaves after 1 ns of bootstrap turn-on (run Z).

The sampled SNDR is estimated at a full-scale input of 31 cycles in 64 samples (4.84 MHz) from the tracking lag and the channel charge, with kT/C of both sides at −40 °C. The lag is integrated with the triode current (e/R)·(1 + e/(2·Vov)), R and Vov taken from the sweep at the input's voltage. The estimate is 73.0 dB (73.1 dB without kT/C), and a closed form of the third harmonic gives −74.4 dBc, almost all from the triode term (the curvature of R alone gives −104.8 dBc). A first estimate that took the lag to first order read 89.1 dB, and the bench showed it wrong (design review D2). The sizer takes the least width whose estimate reaches 70 dB, 10 dB above the sampler row.

The bench (run S1) drives the sized switch on both plates from a behavioural gate that follows the bootstrap's charge sharing, with 0.1 ns gate edges, and reads the held differential plate in the middle of each hold. It gives 69.9 dB with a third harmonic of −70.0 dBc. Single runs of the same sampler deck with one value changed gave 90.4 dB with four times the width, and 70.1 and 68.4 dB with gate edges of 0.02 ns and 0.5 ns, so the lag dominates and the channel charge does not. The estimate sits 3 dB above the bench. Both lie 10 dB above the 60 dB row, which the sampler bench on the extracted sar10_dac will judge.

## 6. vcm switches

The ten cancellation top-plate switches are 0.42 um × 0.15 um (the first size in parasitics.toml). With the gate on vdd, a switch whose source is at vcm has −0.236 V of overdrive at ss_cold (threshold 1.046 V), so it is off. One bootstrap of 200 fF, charged to vdd, lifts their shared gate line (20 fF and the ten channels of 0.68 fF) to 2.329 V, which gives 1.429 V of gate drive and 0.383 V of overdrive against the stated minimum of 0.3 V (run Z). When a switch opens it leaves half its channel charge, 0.13 fC, on its plate, which steps can_p0 (124 fF with C'u = 56.52 fF and its load) by 1.04 mV and can_p4 by 0.07 mV. Design review X5 asks for a step near 0.3 mV, so this is listed (plan:case:vcm_switch_step) for the cancellation DAC's sizing.

## 7. Paths that the cancellation cells match

Cell i's switches must match the time constant of B(i+4)'s path (design review X2). The table below gives each path's time constant and its transfer from the reference to the top plate, normalised to its low-frequency value, at the bond-wire ring frequencies, for the upper half on vrefp and the lower half on vrefn, in the linear network of the whole side with the metal factor of each corner (run Z).

| Path | Corner | τ (ns) | 240 MHz | 385 MHz | 530 MHz |
|---|---|---|---|---|---|
| B8, vrefp | tt | 0.180 | 0.996, -4.5° | 0.989, -7.1° | 0.980, -9.6° |
| B8, vrefn | tt | 0.193 | 0.988, -5.7° | 0.973, -8.8° | 0.955, -11.6° |
| B8, vrefp | ss_cold | 0.291 | 0.977, -8.3° | 0.950, -12.5° | 0.923, -16.2° |
| B8, vrefn | ss_cold | 0.251 | 1.006, -4.9° | 1.007, -8.4° | 1.001, -12.0° |
| B8, vrefp | ff_hot | 0.114 | 1.003, -2.0° | 1.007, -3.3° | 1.010, -4.8° |
| B8, vrefn | ff_hot | 0.155 | 0.985, -6.1° | 0.965, -9.4° | 0.940, -12.2° |
| B7, vrefp | tt | 0.195 | 0.999, -3.9° | 0.996, -6.3° | 0.991, -8.8° |
| B7, vrefn | tt | 0.175 | 1.008, -2.3° | 1.016, -4.0° | 1.024, -6.0° |
| B7, vrefp | ss_cold | 0.317 | 0.982, -7.7° | 0.960, -11.8° | 0.936, -15.5° |
| B7, vrefn | ss_cold | 0.229 | 1.038, -0.7° | 1.074, -2.9° | 1.101, -6.1° |
| B7, vrefp | ff_hot | 0.123 | 1.005, -1.5° | 1.011, -2.6° | 1.017, -3.9° |
| B7, vrefn | ff_hot | 0.142 | 0.998, -3.2° | 0.995, -5.2° | 0.990, -7.1° |
| B6, vrefp | tt | 0.209 | 0.997, -4.2° | 0.992, -6.8° | 0.985, -9.2° |
| B6, vrefn | tt | 0.190 | 1.005, -2.7° | 1.011, -4.6° | 1.015, -6.8° |
| B6, vrefp | ss_cold | 0.351 | 0.971, -8.9° | 0.940, -13.2° | 0.909, -16.9° |
| B6, vrefn | ss_cold | 0.313 | 0.995, -6.2° | 0.986, -10.0° | 0.971, -13.6° |
| B6, vrefp | ff_hot | 0.125 | 1.006, -1.1° | 1.014, -2.1° | 1.023, -3.2° |
| B6, vrefn | ff_hot | 0.133 | 1.004, -1.8° | 1.008, -3.1° | 1.013, -4.5° |
| B5, vrefp | tt | 0.212 | 0.998, -4.1° | 0.994, -6.6° | 0.988, -9.0° |
| B5, vrefn | tt | 0.193 | 1.006, -2.6° | 1.013, -4.4° | 1.018, -6.5° |
| B5, vrefp | ss_cold | 0.358 | 0.972, -8.8° | 0.942, -13.0° | 0.912, -16.7° |
| B5, vrefn | ss_cold | 0.319 | 0.997, -6.0° | 0.988, -9.8° | 0.975, -13.4° |
| B5, vrefp | ff_hot | 0.127 | 1.006, -1.0° | 1.015, -1.9° | 1.025, -3.0° |
| B5, vrefn | ff_hot | 0.135 | 1.004, -1.7° | 1.009, -2.9° | 1.015, -4.2° |
| B4, vrefp | tt | 0.214 | 0.998, -4.0° | 0.995, -6.5° | 0.989, -8.9° |
| B4, vrefn | tt | 0.195 | 1.006, -2.5° | 1.013, -4.3° | 1.019, -6.4° |
| B4, vrefp | ss_cold | 0.361 | 0.973, -8.7° | 0.944, -13.0° | 0.914, -16.6° |
| B4, vrefn | ss_cold | 0.321 | 0.997, -6.0° | 0.990, -9.7° | 0.976, -13.3° |
| B4, vrefp | ff_hot | 0.128 | 1.007, -1.0° | 1.015, -1.8° | 1.025, -2.9° |
| B4, vrefn | ff_hot | 0.136 | 1.004, -1.6° | 1.010, -2.8° | 1.016, -4.1° |

At ss_cold the vrefp paths lose 8 to 9 % of their magnitude at 530 MHz with a phase of about −16°, while the vrefn paths of B7 and B8 peak above 1 because the other halves' branches return part of the disturbance. The cancellation cells must follow both references' paths, not one time constant.

## 8. Step study of the bench

The bench's settling step (2 ps) and the sampler's step and record (20 ps, 64 samples) were compared once with finer settings. Run S2 at 1 ps moved every settled time by at most 1.5 ps (B8 2.470 against 2.471 ns) and every end error by under 10⁻⁵ LSB. Run S3 at 10 ps gave 69.85 dB against 69.92 dB. Run S4 with 128 samples and 63 cycles (4.92 MHz) gave 69.63 dB.

## 9. What the figures rest on

The settling figures rest on an ideal reference behind 10 Ω, on a bottom-plate parasitic of 0.15 of the half and on ideal capacitors, and neither bench nor sizer sees wire resistance in the array. Magic's "c" extraction would not see it either, so the main DAC's own settling row on the extracted cell must use "rc" where its run budget allows (design review D7). The sampler figure rests on a behavioural bootstrap gate, so it sees the switch's lag, body effect and channel charge but not the bootstrap circuit (design review D8). The cancellation paths are linear with small-signal on-resistance. The vcm switches' overdrive rests on a stated line capacitance of 20 fF.

## 10. Run budget

The switch sizing adds three sweep runs to `tallysar size` (1.38 CPU s each in run Z), and the search and the SNDR integration. The sweeps need nothing of the comparator, so they run on one worker beside the comparator's serial sizing, which leaves the second core idle. Pinned to one core, the sweeps took 4.98 to 5.42 s and the rest of the section 1.32 to 1.48 s (three runs), so the section adds about 1.5 s to the build stage's critical path. Timed whole before that overlap, on two pinned cores with farm-bench (5 runs, median), a process that ran only the switch section took 7.56 s wall and 9.83 CPU s, Python's start-up included. The tests of this step (tests/test_switches.py, tests/test_switch_bench.py) run no ngspice, because the nokit cases stop before a run. The switch bench is not run in CI. Its run S1 took 213 CPU s in 12 ngspice runs (15 to 20 s each, most of it loading the kit's whole library).

The stage times of `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on clean clones are listed below. Run J is on the commit that added the switch sizing, run K on the commit that runs the switch sweeps beside the comparator's sizing, run L on the commit whose comparator sizing runs its drain-load search two runs at once (design review D9), run M on the commit of this report's section 10 and the review row D9, which changes no code, run N on the commit that adds run M here, which changes no code either, and run O on the commit whose network transfer fails at DC instead of leaving an empty value. Each ended in SIGNOFF OPEN with the same open rows.

| Stage | Share | Run J | Run K | Run L | Run M | Run N | Run O |
|---|---|---|---|---|---|---|---|
| gm/ID tables, sizing, schematics, layouts | 5 min | 357 s | 400 s | 276 s | 388 s | 261 s | 313 s |
| Tests | 5 min | 107 s (931 passed, 7 listed misses) | 109 s (931 passed, 7 listed misses) | 108 s (936 passed, 7 listed misses) | 143 s (936 passed, 7 listed misses) | 96 s (936 passed, 7 listed misses) | 134 s (937 passed, 7 listed misses) |
| drc, lvs and pex | 6 min | 9 s | 7 s | 6 s | 8 s | 5 s | 6 s |
| spec at the three CI corners and 40 samples | 28 min | 457 s | 345 s | 424 s | 462 s | 316 s | 394 s |
| faults | 10 min | 182 s (3 of 3) | 148 s (3 of 3) | 190 s (3 of 3) | 215 s (3 of 3) | 184 s (3 of 3) | 217 s (3 of 3) |
| .ci/run in all | 60 min | 1105 s | 1003 s | 999 s | 1209 s | 857 s | 1059 s |

The host was slower in these runs than in runs F to H of reports/comparator-gain.md, in stages that this step does not touch: the spec stage took 345 to 457 s against 276 to 298 s there, and faults 148 to 190 s against 128 to 147 s, with the same runs and figures. The build stage was over its 5 minute share in runs J and K, as in run I (337 s) before this step, because the comparator's drain-load search ran its seven trajectory runs (21 to 59 CPU s each) one after another. With those runs two at once the build stage took 276 s in run L, and the load found was the same 23 fingers from the same seven runs. In run M, on the same code, it took 388 s again (261 s in run N and 313 s in run O), with the gm/ID sweep at 166.8 CPU s against 139.2 s in run L and the tests at 143 s against 108 s, so on a slow host the stage is still over its share and the comparator's serial sizing needs more parallel runs (the unit candidates and the bias runs) or fewer. The switch section's own part of the build stage is the 1.5 s above. The tests of this step add about 3 s of the tests stage.

## 11. Tests

tests/test_switches.py covers the single-pole hand case (528 LSB to 0.25 LSB in ln 2112 = 7.66 time constants), a resistor's large-signal time against the single pole, the width search on unequal candidates in both orders, a load just past what the widest width settles, the network of one branch against its single pole, the bootstrap's charge sharing and its capacitor just past the largest, the SNDR estimate against both closed-form terms and kT/C alone, an incoherent record, the vcm overdrive just under the minimum and the short switch named in both orders, the driver input just past the budget in both orders, a record without its timing section or settling delay, a plan naming nokit (which fails `tallysar size` before any record is written), a sweep of a device named nokit, a short, garbled, empty or incomplete sweep file, and the sized record's groups, sampling switch, vcm switches and cancellation paths. tests/test_switch_bench.py covers the bench's settling figure on a hand case and just past the delay, bad waveforms, a quantised sine against 6.02·N + 1.76 dB, a record just under 60 dB, a missing, incoherent or garbled record, and its .op and waveform files.
