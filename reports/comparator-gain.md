# Comparator gain bench: path gains of sar10_comp with floating ripple gates

The comparator gain bench measures the path gain Gi = gi·Ti of each ripple pair of sar10_comp relative to its signal pair, with every comparator input floating on the core's capacitances as in the LSB decisions, and prints the figure of the ripple_gain_error row. It runs as the sign-off's command bench `comparator` at the CI corners and in the 40 mismatch samples at tt. Every figure below names the run that made it. All runs were made on this machine with signoff 1.6c and ngspice-45, on the extracted sar10_comp (parasitics "c") unless stated.

## 1. Bench

### 1.1 Inputs

The top plates (dacp, dacn) and every cancellation top plate (can_p[i], can_n[i]) are floating nodes. Each is set to vcm by a bootstrapped minimum nfet that opens before the clkc edge, and is moved by a step on the far plate of its switched capacitor. The node values are first values, read from design/sar10/parasitics.toml, and are listed below. A missing or out-of-range value fails the run.

| Node | Capacitor to its far plate | Load to ground | Source of the value |
|---|---|---|---|
| dacp, dacn | 528 Cu (4.97 pF) | Cp = 0.10 × 528 Cu | Cu of the capacitor sizing (the sizer fails if the file differs by over 0.5 %), Cp first value |
| can_p[i], can_n[i] | 2^i C'u | twin 2^i C'u, and 0.10 of the cell's two capacitors for wiring and shield | C'u = Cu until the cancellation DAC is sized, load first value |
| Switch of every node | | nfet_01v8 0.42 um × 0.15 um, gate at vcm + vdd until it opens | minimum bootstrapped switch, first value of design review X5 |

The gates of the comparator's own devices, its extracted wiring and the switch junctions add to each node's load. The twin sits on the quiet replenish reference, so it is a load to ground. Magic extracts plain metal at its nominal value at every corner, so the bench scales every capacitor above, and every capacitor of the extracted sar10_comp that touches dacp, dacn or a can net, by the kit's factor for sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1. It reads the factor from the kit's r+c files at the corner's cap and res settings (1.0 at tt, 1.225 at ss_cold, 0.775 at ff_hot). Gates, junctions and device capacitances stay as the models give them. The bench writes the scaled netlist into its run folder, and a line of the cell that is neither a device, a two-node capacitor, a comment nor its end fails the run. Section 9 gives the repair that brought in this scaling and the target below.

Gi,target = C[i]/(Ctot + Cp) is taken from the main plate of the same run. The signal step's top-plate transfer is Ctot over the whole node (528 Cu, Cp's first value, the comparator's gates and wiring, the switch), so Gi,target is C[i]/Ctot times that transfer, at the corner's factor.

### 1.2 Cycles

Every cycle is one transient from the operating point with the top plates held at vcm. The switches open at 0.2 ns, the far-plate steps rise at 0.4 ns and the clkc edge comes at 0.7 ns. One ngspice run holds the twelve cycles listed below, at a 20 ps step, for 2.0 ns each (section 3). The comparator sizing's runs and the metal-corner repair used 10 ps and 2.4 ns, and the first cell 10 ps and 1.6 ns.

| Cycles | Purpose |
|---|---|
| Zero input and a 2 mV probe, read at the drains' 10 % common-mode fall | First offset trim. The early drain response stays linear over the largest mismatch offsets |
| Trimmed zero input and a 1 mV probe, read at the latch nodes' 20 % common-mode fall | Second offset trim, which adds the latch's own offset |
| Trimmed zero input | Read time, zero-input response, top-plate and gate levels |
| Signal step of 0.05 mV on the far plates, then 0.1 mV (0.25 mV and 0.5 mV until the comparator sizing, whose comparator compressed the doubled 0.25 mV step to 1.955 and the doubled 0.1 mV step to 1.968 at ss_cold) | Signal gain per volt of top plate, linearity guard |
| Each cancellation cell alone, stepped by 0.05 mV/Gi,target | Path gain and transfer of each pair |

The response is the differential of the latch nodes, lp − ln, read when their common mode with zero input has fallen by 0.4 of the supply, with the zero-input response subtracted (section 2). The signal gain is that response over the top-plate step before the edge. Gi is a cell's response over its far-plate step and the signal gain, with the sign of a subtracting pair taken as positive, and Ti is the gate step before the edge over the far-plate step. The doubled signal step must give a response ratio of 2.00 ± 0.5 %, or the run fails. The bench prints each Gi, Gi,target, Ti, gi = Gi/Ti, each pair's term |Gi/Gi,target − 1|·Gi,target in percent, their sum ripple_gain_error_pct, the dominant pair, and how far each cancellation top plate sits below the main top plates before the edge. It also prints the main plate's transfer (main_transfer), the extracted wiring of dacp and of each can_p[i] at its nominal value (wiring_top_ff, wiring0_ff to wiring4_ff), each can_p[i]'s capacitance to clkc (clock0_ff to clock4_ff), and the non-metal fraction of every plate (nonmetal_top, nonmetal0 to nonmetal4), which is the node (C over its transfer) less its metal at the factor, over the node.

### 1.3 Rows

The locked row ripple_gain_error has 40 samples, and signoff judges such a row on its tt samples alone. The own row ripple_gain_error_corners holds the same figure to the same 2.5 % at every CI corner, and the tool's part is listed in signoff/pending with a reason starting 'tool:'.

## 2. Read point and the trip-point check

With floating gates the gain ratio changes while the comparator integrates, because the gates' differential and common mode sag as the channels form. A read in the integration phase, at the drains' 10 % common-mode fall, missed the trip-point gains by the amounts listed below (a probe deck of the same circuit at a 5 ps step, not committed). Reads from 0.05 to 0.30 of the supply moved pair 0 by 20 %, and the drains have collapsed before the latch decides.

| Corner | Pair 0, drain read against trip point | Pair 4, drain read against trip point |
|---|---|---|
| tt | −3.7 % | +0.7 % |
| ss_cold | +0.4 % | +2.9 % |
| ff_hot | −5.7 % | −0.4 % |

The bench therefore reads the latch nodes at the fall of their common mode by 0.4 of the supply, where the ratios no longer move with the read time (they agreed within 0.02 % between 0.40 and 0.48 of the supply in the probe).

The one-time check compares the bench's Gi with the trip-point shift under a far-plate step of one cell (`python3 -m tallysar.benches.comparator_trip`, on the header and netlist of `signoff sim signoff/sar10.toml comparator --samples 0`). The trip point is bisected on the signal far plate to a bracket of 30 nV, with the circuit of the bench and a read of outp at 5.5 ns. It is required at tt and was also run at the other CI corners. The results are listed below.

| Corner | Pair 4 gates | Pair 4 trip / bench | Difference | Pair 0 gates | Pair 0 trip / bench | Difference |
|---|---|---|---|---|---|---|
| tt | 4.81 mV | 0.159457 / 0.160229 | +0.48 % | 35.3 mV | 0.008747 / 0.008770 | +0.26 % |
| ss_cold | 4.92 mV | 0.162454 / 0.163145 | +0.43 % | 36.2 mV | 0.008889 / 0.008900 | +0.13 % |
| ff_hot | 4.64 mV | 0.152353 / 0.153248 | +0.59 % | 33.9 mV | 0.008289 / 0.008315 | +0.31 % |

At tt the check passes (0.5 % for pair 4, 2 % for pair 0). At ff_hot pair 4 lies 0.09 % outside the tolerance of the tt check. The bench reads pair 4 high by about 0.5 % at every corner, which moves the row's figure by up to 0.26 % (review P2). In the probe deck a signal step of 0.02 mV, read up to 0.2 ns later, brought pair 4 to +0.39 % and pair 0 to +0.16 % at tt, so most of the difference is not compression of the 0.25 mV step. In the probe deck, two trip-point runs at 3 and 12 mV on cell 4's far plate gave the same gain within 0.001 %, so the trip point is linear there.

## 3. Time step and cycle length

The bench's time step and cycle length were chosen for the run budget on the fourth sizing's comparator (section 11). Each setting below was run once with `python3 -m tallysar.benches.comparator --tstep S --tstop T`, on the header and netlist of a sign-off run's folder (run E, section 11) and with that run's ngspice settings. The reference is a 5 ps step with 2.4 ns cycles. The table gives ripple_gain_error_pct in percent, and the last row a tenth of the margin to the 2.5 % row, taken from the reference.

| Step, cycle | tt | ss_cold | ff_hot | tt sample 1 | tt sample 40 |
|---|---|---|---|---|---|
| 5 ps, 2.4 ns (reference) | 0.7525 | 2.0340 | 1.7190 | 0.5055 | 1.3502 |
| 10 ps, 2.4 ns (bench until this study) | 0.7539 | 2.0322 | 1.7127 | 0.5086 | 1.3583 |
| 20 ps, 2.4 ns | 0.7593 | 2.0300 | 1.7087 | 0.5285 | 1.3807 |
| 20 ps, 2.0 ns (bench) | 0.7593 | 2.0300 | 1.7087 | 0.5285 | 1.3807 |
| 20 ps, 1.8 ns | 0.7593 | 2.0300 | 1.7086 | 0.5285 | 1.3807 |
| 30 ps, 2.4 ns | 0.7559 | guard fails | guard fails | not run | 1.3612 |
| 40 ps, 2.4 ns | 0.7586 | guard fails | guard fails | not run | 1.3509 |
| A tenth of the margin | 0.175 | 0.047 | 0.078 | 0.199 | 0.115 |

At 20 ps the figure moves by at most 0.031 (sample 40, against 0.115 allowed) and by 0.004 at ss_cold (against 0.047), and every path gain lies within 0.042 % of its 5 ps value. At 30 and 40 ps the doubled signal step fails the linearity guard at ss_cold (1.98804 and 1.98416) and ff_hot (1.97892 and 1.90837), so 20 ps is the coarsest step that gives a figure at every CI corner. Sample 40 is the worst of the 40 samples in the CI run and sample 1 the first. The cycle length moves no figure, because every read comes before the latest read time, 1.649 ns at ss_cold (1.443 ns at tt and 1.366 ns at ff_hot). The bench's 2.0 ns cycle keeps 0.35 ns beyond it, which also covers ss_hot (1.572 ns), the slowest release corner that gave a figure.

The coarser step takes part of the linearity guard's margin at ss_cold, where the doubled step gives a ratio of 1.99229 at 5 ps, 1.99196 at 10 ps and 1.99074 at 20 ps against the 1.99 bound (design review W3). The guard has no row, so it is not part of the rule above.

On one pinned core the bench took 10.85 CPU s at tt with 20 ps and 2.0 ns against 18.81 s with 10 ps and 2.4 ns (medians of three whole-process runs, taken in turn, ratio 0.587). The 43 runs of the spec check then take about 467 CPU s, inside the bench's 8 CPU minutes (tallysar architecture, section 5.7).

The first study of the step, on the first cell's comparator at tt, chose 10 ps because a 20 ps step moved pair 0's gain by 0.15 % against a 0.1 % bound on every gain. That bound was stricter than the run budget's rule, which judges the printed figure against its row.

## 4. Results

### 4.1 Path gains at tt

The gains at tt are listed below, from `signoff sim signoff/sar10.toml comparator --samples 0` (floating gates) and the same bench with `--ideal-gates`, which drives every can node from an ideal source at vcm, on the same header and netlist.

| Pair | Units | Gi,target | Gi, ideal gates | Gi, floating | Ti | gi, floating | gi loss against ideal | Gi/Gi,target |
|---|---|---|---|---|---|---|---|---|
| 0 | 1 | 0.02755 | 0.03136 | 0.00877 | 0.3923 | 0.02235 | −28.7 % | 0.318 |
| 1 | 2 | 0.05510 | 0.06278 | 0.01929 | 0.3926 | 0.04912 | −21.8 % | 0.350 |
| 2 | 4 | 0.11019 | 0.12552 | 0.04034 | 0.3910 | 0.10319 | −17.8 % | 0.366 |
| 3 | 8 | 0.22039 | 0.25116 | 0.08016 | 0.3972 | 0.20180 | −19.7 % | 0.364 |
| 4 | 16 | 0.44077 | 0.50371 | 0.16023 | 0.4056 | 0.39502 | −21.6 % | 0.364 |

With ideal gate sources every gi lies about 3.5 % above the unit ratio n/33, because the signal gates sit on the floating top plates, whose common mode falls 7 mV by the read time. The figure is then 12.1 %, and 54.5 % with floating gates.

The bench prints where the ripple gates sit before the edge (cm_step0_mv to cm_step4_mv). The switch leaves them 20.2, 10.5, 5.2, 2.7 and 1.3 mV below the top plates for cells 0 to 4 at tt, 15.1 to 1.0 mV at ss_cold and 27.6 to 1.9 mV at ff_hot (design review X5 estimated 17 to 1.5 mV). A probe of the same deck with the can nodes saved showed that integration then draws 44 to 48 mV more by the read time. At about 6 per volt of d ln gm/dVG (the .op of section 5) that common-mode difference of 40 to 61 mV accounts for the loss of 18 to 29 %, which confirms review finding R1.

### 4.2 Corners and samples

The figure at the CI corners comes from the own row in the sign-off run, and is listed below with each pair's Gi/Gi,target and Ti.

| Corner | Cap factor | Pair 0 | Pair 1 | Pair 2 | Pair 3 | Pair 4 | Figure | Read time |
|---|---|---|---|---|---|---|---|---|
| tt | 1.0 | 0.318 / 0.392 | 0.350 / 0.393 | 0.366 / 0.391 | 0.364 / 0.397 | 0.364 / 0.406 | 54.52 % | 0.948 ns |
| ss_cold | 1.225 | 0.322 / 0.403 | 0.356 / 0.403 | 0.373 / 0.401 | 0.369 / 0.407 | 0.369 / 0.414 | 54.02 % | 1.044 ns |
| ff_hot | 0.775 | 0.302 / 0.377 | 0.334 / 0.377 | 0.350 / 0.375 | 0.348 / 0.383 | 0.348 / 0.393 | 55.87 % | 0.905 ns |

In the 40 samples at tt of the sign-off run the figure lay from 53.97 to 55.48 %, the worst in sample 26, and every sample passed its linearity guard (ratio 1.9962 to 2.0015 at ss_cold in a `signoff sim` of the samples there). Pair 4 dominates every run with a term of about 28 %. The trims lay within ±8.8 mV.

The row is not met. ripple_gain_error and ripple_gain_error_corners stay in signoff/pending with these figures.

### 4.3 Pair counts that would meet the row

Ti is held at 0.38 to 0.41 by the twin capacitor, the cell's load and the gates, and the floating gates lose about a fifth of gi, so the counts of the first-pass sizing give a third of each target. A first estimate of the counts takes each pair's per-unit floating gain u_i = gi/n_i and the gate load of a unit from this run. The tt transfers give 2.45 fF of load a unit and 0.84 fF of switch and fixed wiring, and with Gi(n) = n·u_i·C'_i/(2.2·C'_i + 0.84 fF + n·2.45 fF) the counts that meet Gi,target are 4.15, 7.10, 13.14, 26.97 and 55.45 a side with 33 signal units. Rounded to 4, 7, 13, 27 and 55 they leave 0.48 % of rounding error in this model, before mismatch. That is 106 ripple units beside 33 signal units on the shared drains, about three times the noise weight of the first pass, so the comparator sizing may rather reduce the signal count or raise C'u. The estimate assumes that u_i stays as measured when units are added, and P3 shows that the floating-gate loss depends on the node, so the counts must be measured again with the bench. Counts fitted at tt also leave pair 4 4 % low at ff_hot (P3).

These targets rest on first values of Cp, C'u and the cell load. The figure moves by about 0.85 % for each 1 % of error in (1 + Cp/Ctot)·Ti (review R4), so the pair counts are derived again when sar10_dac and sar10_rdac are extracted.

## 5. Cross-checks

tests/test_comparator_hand.py runs the bench with ideal gate sources on the schematic at tt and an .op of the schematic's input stage at the start of integration (clkc high, drains at vdd, the ripple gates at vcm and the signal gates at the top plates' common mode that the bench prints at its early read, 0.8969 V). The ratio of the summed unit gm of pair 4 to that of the signal pair was 0.49426, and the bench gave 0.49919, 1.0 % apart against the 2 % allowed. With the signal gates at vcm the .op gives 16/33 = 0.48485, 3.0 % below the bench, which is the sag of the floating top plates (section 4.1).

The transfers are checked against the node capacitance in the same test file. An AC run of the bench's circuit at its operating point before the edge (switches open, clkc low, can_p[i] driven at the level that the bench prints) gives the whole capacitance of the node, and C'i over it gave Ti of 0.4280 (cell 0) and 0.4325 (cell 4) on the schematic at tt, against 0.4294 and 0.4325 from the bench's transient, within 0.32 % against the 1 % allowed. On the extracted comparator the same AC run, as a probe outside the tests, gave 24.07 fF and 371.4 fF, which is Ti of 0.3914 and 0.4059 against the bench's 0.3923 and 0.4056.

The linearity guard was run once with larger signal steps at tt on the sign-off netlist. At 1 mV and 2 mV the ratio was 1.9978 and 1.9911 and pair 4's gain moved by 0.03 % and 0.12 %, while 4 mV gave 1.9649 and failed the run.

## 6. Fault doubled_ripple_pair

tests/faults/doubled_ripple_pair.patch repeats the instances of ripple pair 0 in the schematic generator and draws the repeated unit in an extra array row on the axis, one slot a side, so the layout stays mirror-symmetric. In a patched copy the layout passed DRC, LVS and extraction (`signoff run signoff/sar10.toml --only drc,lvs,pex`), with 2 devices on can_p0 and 2 on can_n0. tests/test_doubled_pair.py applies the same change to each of the five pairs in a copy of the netlist function and checks that gi of that pair, its unit count over 33, doubles while the others stay. For a design whose pairs meet their targets, doubling pair i adds about 2.75·2^i % to the figure, so every pair would be caught, pair 0 with 0.25 % to spare.

On the extracted faulted comparator at tt the bench gave the figures below (the tt header of the sign-off run).

| Netlist | G0, ideal gates | G0, floating | T0 | Figure |
|---|---|---|---|---|
| Committed comparator | 0.03136 | 0.00877 | 0.392 | 54.52 % |
| Pair 0 doubled | 0.06261 | 0.02145 | 0.326 | 53.42 % |

With ideal gate sources G0 doubled (1.996 times). With floating gates it grew 2.45 times, because the extra row couples 1.57 fF of clkc into can_p0 and can_n0 (0.08 fF in the committed layout), which lifts pair 0's common mode during integration (review P6). Pair 0 lies under its target, so the fault lowers the figure. In the faults check of the CI run the row's 40 samples on the faulted comparator gave 52.44 to 53.93 %, against 53.97 to 55.48 % without the fault. signoff reports that the row fails without the fault, so the fault can catch nothing yet, and sar10:faults:doubled_ripple_pair stays in signoff/pending.

Since the run-budget repair (section 11) the fault is held against the own corner row ripple_gain_error_corners, which runs the same bench at the three CI corners, where the locked row replays its 40 samples. In the faults check of CI run F the faulted comparator read 1.83, 3.28 and 2.16 % at tt, ss_cold and ff_hot, against 0.76, 2.03 and 1.71 % without the fault, so the row failed at ss_cold and the fault was caught. At tt G0 rose from 0.0261 to 0.0354 (1.36 times) against a target of 0.0265, less than twice because the doubled pair's gates also load can_p0 and lower its transfer. The three runs took 9.9 to 10.6 CPU s each.

## 7. Tests

tests/test_comparator_bench.py checks the figures on stand-in outputs: gains at target, a gain error just past and just inside the row's limit, two pairs with unequal errors in both orders, a gain of the wrong sign (an error of 200 % of its pair), the linearity guard at ±0.49 % and ±0.51 %, a missing or garbled response, each missing or out-of-range design value, and the deck's parameters. tests/test_capacitors.py checks the sizer's guard on the main unit just inside and just past 0.5 % on both sides. tests/test_comparator_hand.py holds the two cross-checks of section 5, and tests/test_doubled_pair.py the fault's prediction. A stand-in case also checks that on a design at its targets each doubled pair adds its own weight to the figure and fails the row.

## 8. Runs and CI time

The ngspice runs of this step are listed below with their CPU time.

| Run | Count | CPU time |
|---|---|---|
| Gain bench, CI corners and tt samples (sign-off) | 43 | 3.2 to 3.9 s each, 145 s in all, on two cores |
| Fault doubled_ripple_pair, the row's 40 samples again (sign-off) | 40 | 3.1 to 4.9 s each, 145 s in all, on two cores |
| Hand checks, two bench runs, an .op and two AC runs (tests) | 5 | about 25 s in all |
| Trip-point study (outside CI) | 2 a corner | 43 to 45 s a corner |
| Time-step study (outside CI) | 4 | 2.5 to 10.4 s |
| Faulted comparator at tt (outside CI) | 2 | 3.5 s each |

The CPU times of the sign-off runs were read from the bench's own cpu_s line (the ngspice child's time from wait4) in the CI run's folders.

.ci/run was run on a clean clone with `taskset -c 0,1` (two cores) and an empty HOME. The runs are listed below. Each ended in SIGNOFF OPEN.

| Commit | .ci/run | make check | Tests | Spec check | Faults check |
|---|---|---|---|---|---|
| 178af13, bench, trip check and fault | 415 s | 409 s | 57 s, 553 passed, 4 listed misses | 97 s | 156 s |
| edc8c05, common-mode steps, AC check of the transfers, report | 460 s | 454 s | 91 s, 560 passed, 4 listed misses | 109 s | 150 s |
| bb2cccc, final code commit (the bench's run returns its figures) | 476 s | 471 s | 86 s, 560 passed, 4 listed misses | 111 s | 166 s |

Before this step the same run took 216 to 220 s, with a spec check of 13 s and a faults check of 36 s, so the step adds about 240 to 255 s: 84 to 98 s in the spec check, 114 to 130 s in the faults check for the fault's re-run of 40 samples, and about 30 to 35 s of tests, most of it the hand checks' two bench runs on the schematic. The commit after bb2cccc touches only this report. The lock check is not applicable in the clone, because it has no locked copy beside it. `signoff lock` passed in the working tree.

## 9. Metal-corner repair

### 9.1 Premise

The first form of the bench scaled the DAC capacitors that it adds and left the comparator's extracted wiring on the same nets at its nominal value, and it held Gi,target at C[i]/(1.1·Ctot) at every corner (design review Y3). Both are repaired. Every capacitor of the extracted cell on a floating net is scaled (section 1.1), and the target follows the main plate of the run (review V1). The main plate of the bench holds the comparator's own input beside Cp's first value, 112.5 fF of wiring (third sizing) and the signal gates, so its measured transfer is 0.875 at tt where the first value gives 1/1.1 = 0.909. The old target was therefore 3.9 % high on every pair.

The extracted wiring of each floating net and the non-metal fraction of each plate are listed below, from the tt run of the sign-off run of the fourth sizing (run D of section 9.3). Before the repair the bench counted the wiring with the gates, which gave fractions of 0.11 to 0.22.

| Plate | dacp | can_p0 | can_p1 | can_p2 | can_p3 | can_p4 |
|---|---|---|---|---|---|---|
| Extracted wiring, nominal (fF) | 115.3 | 32.4 | 57.9 | 88.3 | 111.5 | 138.9 |
| Non-metal fraction at tt | 0.017 | 0.056 | 0.054 | 0.054 | 0.056 | 0.059 |
| Non-metal fraction at ss_cold (1.225) | 0.014 | 0.047 | 0.044 | 0.044 | 0.046 | 0.049 |
| Non-metal fraction at ff_hot (0.775) | 0.024 | 0.075 | 0.074 | 0.073 | 0.076 | 0.080 |

On the third sizing's extraction the fractions at tt were 0.048, 0.054, 0.056, 0.060 and 0.067 for can_p0 to can_p4 and 0.018 for dacp (run C), which are review Y3's estimates.

### 9.2 clkc coupling

In the third sizing's layout clkc's met3 trunk was the column beside can_n0's (and, mirrored, can_p0's), and can_p0 and can_n0 each carried 5.04 fF to clkc (review Y3). On a node of about 150 fF a clkc edge of 1.8 V lifted pair 0's gates by some 57 mV in common mode. The generator now puts clkc's trunk in the first column next to the array, beside the signal gates. In the fourth sizing's extraction can_p0 carries 0.20 fF of clkc, can_p1 to can_p4 0.45 to 0.75 fF from the crossings of their tracks, and dacp 7.70 fF, which kicks the 5.7 pF main plates by about 2.4 mV in common mode, equally on both sides (review V4). Without the lift pair 0's path gain fell by about 17 % (run C against run B, pair 0 from +1.3 % to −16.9 % of its target at tt), which the fourth sizing's counts take in.

### 9.3 Corner figures before and after

The runs of this section are listed below. Runs A, C and D are `signoff run signoff/sar10.toml --only drc,lvs,pex,spec` in the working tree. Run B is the bench's command on the headers and netlists of run A, outside sign-off, at the corner's cap and res settings.

| Run | Comparator (units signal : 4 : 3 : 2 : 1 : 0) | Layout | Bench |
|---|---|---|---|
| A | third sizing, 57 : 84 : 40 : 20 : 10 : 4 | clkc beside can_n0 | before the repair |
| B | third sizing | clkc beside can_n0 | after the repair |
| C | third sizing | clkc next to the array | after the repair |
| D | fourth sizing, 54 : 74 : 37 : 19 : 10 : 5 | clkc next to the array | after the repair |

The figures are listed below, with each pair's Gi/Gi,target − 1 in percent (pairs 0 to 4).

| Run | tt | ss_cold | ff_hot | 40 samples at tt |
|---|---|---|---|---|
| A | 1.36 % (−2.6, −3.9, −4.0, −2.5, −0.2) | 1.66 % (+3.2, −0.2, −0.9, +0.5, +3.1) | 5.74 % (−9.9, −9.5, −9.0, −7.3, −5.3) | 1.05 to 2.09 % |
| B | 1.95 % (+1.3, −0.1, −0.3, +1.4, +3.8) | 3.72 % (+8.5, +2.6, +1.7, +3.3, +5.8) | 1.26 % (−5.9, −3.8, −3.3, −1.8, +0.4) | not run |
| C | 2.20 % (−16.9, −3.2, −0.6, +0.9, +3.1) | 3.27 % (−15.8, −1.4, +1.1, +2.7, +4.9) | 1.71 % (−18.9, −6.1, −3.7, −2.2, −0.1) | 1.81 to 2.83 % |
| D | 0.75 % (−1.6, +1.9, +1.1, +1.2, +0.6) | 2.03 % (+0.1, +3.8, +2.9, +2.8, +2.2) | 1.71 % (−4.5, −1.2, −1.9, −1.8, −2.3) | 0.23 to 1.36 % |

Under the corrected premise the committed third sizing missed both rows (run C), and its pair 4 spread over 5.0 % between ff_hot and ss_cold. The fourth sizing (reports/comparator-sizing.md, section 10) centres each pair's count between its corner ratios and meets the locked row over the 40 samples, at 1.36 % in the worst (sample 40), and the own corner row at every CI corner, at 2.03 % in the worst (ss_cold). The sizer had predicted 0.45, 1.41 and 1.36 % at tt, ss_cold and ff_hot. Pairs 1 to 4 landed within 0.6 to 1.5 % of their predicted errors, and pair 0 within 5.6 %. The decision bench's figures of run D are listed below.

| Corner | Trip point (mV) | Pairs right | Delay at 1 LSB (ns) | Delay at 10 uV (ns) | Reset (ns) |
|---|---|---|---|---|---|
| tt | +0.010 | 6 | 1.302 | 1.482 | 1.315 |
| ss_cold | −0.008 | 6 | 1.707 | 2.212 | 1.728 |
| ff_hot | +0.010 | 6 | 1.069 | 1.179 | 1.096 |

The one-time trip-point check on run D's tt header and netlist gave pair 4 +0.76 % (limit 0.5 %, fails, as on the third sizing, design review N10) and pair 0 +0.16 % (limit 2 %, passes), with gates of 4.69 and 35.7 mV, in 175 CPU s. The check now scales the wiring as the bench does, which changes nothing at tt.

### 9.4 Crossings

The gain bench was run once, outside CI, at the two crossings of the specification's ranges for passives against transistors, on run D's extraction. Each run took the header of the CI corner with the same process, temperature and supply, and the bench's cap and res settings of the other extreme. The header's own r+c include stays at the CI corner's setting, and it touches no device of the comparator. The figures are listed below.

| Crossing | Header | Factor | Figure | Pairs 0 to 4 (%) |
|---|---|---|---|---|
| ss process, cap low | ss_cold (−40 °C, 1.71 V) | 0.775 | 8.64 % | −12.9, −9.9, −10.4, −10.3, −10.7 |
| ff process, cap high | ff_hot (125 °C, 1.89 V) | 1.225 | 7.36 % | +6.4, +10.3, +9.3, +9.3, +8.6 |

Both miss the 2.5 % row. The centred counts hold the CI corners because there the process and metal shifts partly cancel, while at the crossings they add (design review V2, extrapolated there as 6.9 and 7.5 %). At the ss crossing the bench's doubled 0.05 mV step gave a ratio of 1.9898 and the run failed its guard, so the figure above comes from a probe of the same deck with 0.025 mV (ratio 1.9974) and 0.0125 mV (1.9994), which agreed within 0.002 % (review V3). The ff crossing gave 7.356 % at 0.05 mV and 7.361 % at 0.025 mV. Both cases stay in signoff/pending for the cancellation DAC step.

### 9.5 Cost and runs

The bench costs what it cost before. On run D's tt header and netlist, three runs of each on one pinned core took 17.0 s of CPU (median, 16.6 to 21.1 s) with the repaired bench and 18.9 s (18.0 to 19.2 s) with the bench before it, whole process. In sign-off runs with eight runs side by side the bench's own cpu_s lay from 16.9 to 37.1 s in run D (24.6 s mean over the 40 samples), against 15.9 to 24.2 s (18.5 s) in run A. CI counts the same runs as before: 43 bench runs in the spec check and 40 in the doubled-pair fault. The tests add two ngspice runs of one capacitor plate (under a second in all).

`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of a8ecc17, the last commit that touches code or tests, took 1837 s (make check 1831 s) and ended in SIGNOFF OPEN, with 861 tests passed and 7 listed misses, and 3 of 3 faults caught. Its stage times on two cores, from the run's log with a time on every line, are listed below beside the shares of the run budget (tallysar architecture, section 5.7).

| Stage | Time | Share |
|---|---|---|
| gm/ID tables, sizing, schematics, layouts | 268 s (tables 67 s, sizing 200 s) | 5 min |
| Tests | 417 s | 5 min |
| drc, lvs and pex | 6 s | 6 min |
| spec at the three CI corners and 40 samples | 450 s | 28 min |
| faults | 696 s | 10 min |

The tests and the faults are over their shares, as they were before this repair (at 7aa2342 the same run took 1821 to 2137 s). The repair of the run budget that follows this one takes them. After a last read of the change, 3bfcb55 gave the bench and the trip check one writer of the scaled netlist, and the corner requirement the record's centred targets. The sizing record and the trip check's figures did not change. The same run on a clean clone of 3bfcb55, the last commit that touches code, took 1892 s (make check 1887 s). The stages took about 266 s to build, 377 s for the tests (861 passed, 7 listed misses), 9 s for drc, lvs and pex, 510 s for the spec check and 725 s for the faults (3 of 3 caught), and the run ended in SIGNOFF OPEN. The commit after 3bfcb55 touches only this report.

The runs outside CI were the four runs of section 9.3 (A, C and D with 43 bench runs and 3 decision runs each, B with 3 bench runs), three count sizings (the first two stopped or re-centred, section 10 of the comparator sizing report), the trip-point check of run D, the crossing runs (two bench runs and three probes) and the six cost runs above.

### 9.6 Tests

tests/test_comparator_bench.py checks the scaling on a stand-in netlist (tests/cases/comp_wiring_standin.spice). It names the capacitors that are scaled at 0.775 and 1.225: a floating net to ground, two floating nets, a floating net and clkc, and an "rc" piece of a floating net. It checks that a net that does not float and a capacitor inside a device's own subcircuit are left as they are, and it checks the nominal totals and the clkc coupling, which also counts an "rc" piece of clkc. A garbled value, a non-positive value, a capacitor with a fourth field, an unknown element, a continuation line, a netlist without the cell or its end, and a bad factor each fail. The hand case runs cell 0's plate of the deck on the stand-in wiring with its switch replaced by a 1 Tohm hold, and Ti matches f·C'/(f·(C' + twin + load + wiring) + Cgate) within 0.1 % at 0.775 and 1.0. Left unscaled, the wiring would move Ti at 0.775 by about 3.4 %. Further cases check that the target follows the main plate's transfer, that gains at the first value's targets read 3.9 % high on a plate at 0.875, that a transfer just below 0.5 or just above 1 fails, and the non-metal fractions of a stand-in run by hand.

tests/test_comparator_hand.py now also compares the main plate's transfer, which sets every target, with the AC node capacitance of dacp in the same way as the cancellation plates (section 5). On the fourth sizing's schematic at tt the bench gave 0.89286 and the AC run 0.89250, within 0.04 % against the 1 % allowed. In the same run cell 0's transfer lay 0.998 % from its AC value (0.4227 against 0.4185), just inside the 1 % allowed, where the third sizing's comparator gave 0.32 %. Cell 4 lay within 0.06 %. These figures come from a script that calls the test's own functions, outside the tests.

## 10. Open points

The points below are known and not mended in this step.

- The crossings of section 9.4 miss the row by three times, and the centred corner spread (1.37 % in the sizing record) is far over its 0.35 % share. The cancellation DAC step must shrink the metal part of the corner shift.
- The read bias of P2 and N10 (pair 4 +0.76 % against the trip point at tt) is not a separate share of the row.
- Only the floating nets' wiring is scaled. The drains', tail's and latch nodes' wiring stays nominal at every corner, which moves the read time but not a ratio of the gains to first order.
- Every measured cycle starts from the operating point, so it is the first decision after the can switches open. Later LSB decisions see the kickback and common-mode sag of the cycles before them, which this bench does not measure.
- The top plates are set by the same minimum switch as the can nodes, not by the sampling switches of sar10_dac.
- The bench uses ideal capacitors for the DAC cells and a bench source for the bootstrap circuit, with first values until sar10_dac and sar10_rdac are extracted.

## 11. Run budget

The repair of the run budget brings CI on two cores inside the stage shares of the tallysar architecture (section 5.7) without removing a check, a test, a sample, a corner or a fault. Before it, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of 3bfcb55 took 1892 s, with 377 s of tests and 725 s of faults, both over their shares.

### 11.1 Changes

The changes are listed below.

| Part | Before | Now |
|---|---|---|
| Sizing in the tests | The tests' session fixture sized the core again (237 s of setup) | make check hands its record to the tests (`make test RECORD=build/sizing/sar10.json`). The record holds its version and the SHA-256 of its six input files (specification, first parasitics, comparator design, measured gains, timing, gm/ID plan), and a record from other inputs or another version is refused. Without a record the tests size afresh |
| Test processes | One | pytest-xdist with one worker a usable core (`nproc`), so the ngspice cross-checks run side by side |
| Gain bench | 10 ps step, 2.4 ns cycles, 18.8 CPU s a run | 20 ps step, 2.0 ns cycles (section 3), 8.6 to 11.2 CPU s a run in CI |
| Decision bench | Read 4.5 ns after the clkc edge, 45.6, 50.6 and 40.8 CPU s at tt, ss_cold and ff_hot | Read 3.5 ns after the edge, 40.0, 38.4 and 37.2 CPU s |
| Fault doubled_ripple_pair | Against ripple_gain_error, 40 samples again | Against ripple_gain_error_corners, 3 runs (section 6) |

The decision bench's read time was studied at the three CI corners on the run folders of run E (the sign-off run of the committed comparator before the repair). With the read at 3.5 ns the trip brackets, the sense of every pair, all eight delays and the reset time were equal to the printed digits to those read at 4.5 ns. Only the rail levels of outp and outn at the read moved, by less than 5 uV. The delay row of 2.8 ns ends 0.7 ns before the read (design review W7). The decision bench's time step stays at its own study's 20 ps (reports/comparator-repair.md, section 2).

The fault ripple_pair_sense stays against comparator_sense, although the gain corner row costs less, because that is the one row whose figure is a decision's sense (design review W5). swapped_minmax is an own pytest run of tests/test_residue.py.

The CPU times of the benches above are whole-process figures on one pinned core, the medians of two runs of each decision deck and three of the gain bench, with the machine otherwise quiet. The CI runs' gain bench times are the bench's own cpu_s lines.

### 11.2 Release corners

The step study was also run once at each of the six release corners on run E's netlist, with headers made from the CI run's headers by changing the process files, the temperature and the supply, and with each corner's cap and res settings. The figures below are ripple_gain_error_pct at 10 ps and 20 ps, with 2.4 ns cycles.

| Corner | 10 ps | 20 ps | Read time |
|---|---|---|---|
| ss_hot | 6.6666 % | 6.6735 % | 1.572 ns |
| ff_cold | 6.8413 % | 6.8397 % | 1.362 ns |
| sf_cold | 0.4725 % | 0.4719 % | 1.298 ns |
| sf_hot | 3.8019 % | 3.8124 % | 1.310 ns |
| fs_cold | guard fails, 1.98823 (1.98854 at 5 ps) | guard fails, 1.98674 | |
| fs_hot | guard fails, 1.97467 | guard fails, 1.96189 | |

The step moves no release figure by more than 0.011. Three release corners miss the 2.5 % row, and the fs corners fail the bench's guard at every step tried. These are findings of the committed comparator, not of the step (design review W1 and W2), and signoff/pending lists them as plan:case:release_gain_corners and plan:case:release_fs_guard.

### 11.3 Figures

The figures of CI runs F and G below are those of the commit before the repair, within a tenth of each margin. The figures before are from run E.

| Row | Before (run E) | Runs F and G | A tenth of the margin |
|---|---|---|---|
| ripple_gain_error, worst of 40 | 1.3583 % | 1.3807 % | 0.114 |
| ripple_gain_error_corners, tt | 0.7539 % | 0.7593 % | 0.175 |
| ripple_gain_error_corners, ss_cold | 2.0322 % | 2.0300 % | 0.047 |
| ripple_gain_error_corners, ff_hot | 1.7127 % | 1.7087 % | 0.079 |
| comparator_offset, the three corners | −0.0078 to +0.0098 mV | −0.0078 to +0.0098 mV | 0.099 |
| comparator_delay, ss_cold | 1.70723 ns | 1.70723 ns | 0.019 |
| comparator_near_delay, ss_cold | 2.21197 ns | 2.21197 ns | 0.059 |
| comparator_reset, ss_cold | 1.7281 ns | 1.7281 ns | 0.077 |
| comparator_sense | 6 pairs | 6 pairs | |

Run E was `signoff run signoff/sar10.toml --only drc,lvs,pex,spec` on 2245455 on eight cores. The figures that the issue of this repair quotes (2.09 %, and 1.36, 1.66 and 5.74 % at the corners) belong to 7aa2342, before the metal-corner repair of section 9 moved them on purpose.

### 11.4 CI time

`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` was run twice on clean clones of 114bb3e, the commit of the repair's code, tests and configuration, with the machine otherwise quiet (runs F and G). The commit after it adds the review rows W1 to W8, their names in tests/test_review_table.py, and the reports. Both ended in SIGNOFF OPEN with 874 tests passed, 7 listed misses and 3 of 3 faults caught. The stage times below come from the runs' logs, with a time on every line, and from signoff's own check times.

| Stage | Share | Run F | Run G | 3bfcb55 |
|---|---|---|---|---|
| gm/ID tables, sizing, schematics, layouts | 5 min | 267 s (tables 68 s, sizing 198 s) | 269 s (tables 69 s, sizing 199 s) | 266 s |
| Tests | 5 min | 73 s | 73 s | 377 s |
| drc, lvs and pex | 6 min | 5 s, 2 s and 2 s | 4 s, 2 s and 2 s | 9 s |
| spec at the three CI corners and 40 samples | 28 min | 276 s | 276 s | 510 s |
| faults | 10 min | 128 s | 130 s | 725 s |
| .ci/run in all | 60 min | 749 s | 755 s | 1892 s |

The same run on a clean clone of 6f8c9f2, the commit after 114bb3e, took 803 s (run H): 261 s to build, 92 s of tests (874 passed, 7 listed misses), 6, 2 and 2 s for drc, lvs and pex, 298 s for the spec check and 147 s for the faults (3 of 3 caught), with the figures of runs F and G, and ended in SIGNOFF OPEN. 047babf then gave the record check and the comparator's parameters one JSON reader (tallysar/tomlfile.py), which changes no run. `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone of 047babf took 1025 s (run I): 337 s to build (tables 71 s, sizing 266 s), 126 s of tests (874 passed, 7 listed misses), 7, 2 and 2 s for drc, lvs and pex, 378 s for the spec check and 177 s for the faults (3 of 3 caught), with the figures of runs F and G, and ended in SIGNOFF OPEN. Every stage took about 30 % longer than in runs F and G with the same work, because the shared host was slower at the time, and the build stage went over its 5-minute share. The commit after 047babf touches only this report. drc, lvs and pex run beside the spec check, so the stages add to a little less than the whole. The tests' 73 s hold the six ngspice cross-checks (about 100 CPU s) on two workers. The build stage is unchanged at 4.5 minutes, most of it the sizing's serial load search.

### 11.5 Counted runs

The counted ngspice runs of one CI run are listed below against the CPU lines of the run budget.

| Bench or fault | Runs | CPU | Line |
|---|---|---|---|
| Gain bench, 3 corners and 40 samples | 43 | 403 s (run G) and 407 s (run F), 8.6 to 11.2 s each | 8 min |
| Decision bench, 3 corners | 3 | about 116 s | 2 min |
| Fault doubled_ripple_pair, the corner row | 3 gain runs | 31 s | in the faults' 12 min |
| Fault ripple_pair_sense, comparator_sense | 3 decision runs | about 116 s | in the faults' 12 min |
| Faults check's clean copy, both rows | 3 gain and 3 decision runs | about 147 s | in the faults' 12 min |
| Tests, ngspice cross-checks | 6 tests | about 100 s | in the tests' 5 min |

### 11.6 Tests

tests/test_spec.py checks that a record of the committed inputs is used, and that a record from another specification (vrefp_v edited), from another parasitics file, of another version (one below, one above, missing and a string), without its inputs section, missing one input's digest, missing, garbled, or whose input file cannot be read, is refused. tests/test_comparator_bench.py checks that the deck sets the time step and the cycle length once each. The StrongARM tests write their ngspice runs into pytest's temporary folders, one a worker (design review W8).

### 11.7 Runs outside CI

The runs outside CI were run E, the step study (41 gain bench runs at the CI corners and two samples, 13 at the release corners), three decision runs with the new read, one faults check on eight cores, and the whole-process timings of section 11.1 and section 3. A first pass of the step study without the sign-off run's ngspice settings (its .spiceinit) did not reproduce run E's figures at ss_cold, ff_hot and the samples, and was discarded.

### 11.8 Open points

The points below are known and not mended in this repair.

- The build stage has little room. It took 267 and 269 s in runs F and G and 337 s in run I on a slower host, against 300 s. Most of it is the sizing's load search, whose seven transients run one after the other; two candidates a round on two cores would shorten it.
- The gain bench's 43 runs took 403 and 407 CPU s in runs F and G, and 551 CPU s (9.7 to 21.7 s a run) in run I, over the bench's 8 CPU minutes. The line holds on a quiet host with about 15 % to spare.
- The findings W1 to W4 of the design review (release corners, the fs guard, the ss_cold guard margin at 20 ps, the record check's reach) are open.
