# Comparator sizing: sar10_comp from the gm/ID tables and the measured path gains

`tallysar size specs/sar10.toml` sizes sar10_comp and writes the sections "comparator" and "timing" of the sizing record build/sizing/sar10.json, with every intermediate value. The schematic design/sar10/sar10_comp.spice and the layout are generated from the record (`tallysar comp --record`), and the hand-written parameter file is gone. The sizing reads the gm/ID tables (build/gmid), a fixed-seed kit Monte Carlo of the input unit, the first parasitic values of design/sar10/parasitics.toml, its design values in design/sar10/comparator.toml, the timing plan design/sar10/timing.toml, and the gain and decision benches' figures of the comparator as built (design/sar10/comparator_measured.toml, written by `python3 -m tallysar.sizing.measured` from a sign-off run). All runs were made on this machine with signoff 1.6c and ngspice-45. Every figure below names the run that made it.

## 1. Sized comparator

The committed comparator is the fourth sizing, made from the gain bench's figures of the third under the corrected metal premise of reports/comparator-gain.md (section 9) and described in section 10. Its devices are listed below (units a side, every unit one instance).

| Group | Devices | Size (um) |
|---|---|---|
| Signal pair | 54 units a side | nfet_01v8 1.0 × 1.0 |
| Ripple pairs 0 to 4 | 5, 10, 19, 37 and 74 units a side | nfet_01v8 1.0 × 1.0 |
| Dummies | one off unit at the outer end of every array row, and the spare slots | 1.0 × 1.0, gate on vss |
| Drain-node load | 23 nfet capacitors on each of dp and dn | 1.0 × 1.0 |
| Tail | 26 fingers | 2.0 × 0.15 |
| Latch nfets, latch pfets | 7 fingers each a side | 1.0 × 0.15 |
| Reset pfets | 4 fingers on each of lp and ln, 12 on each of dp and dn (section 11) | 1.0 × 0.15 |
| Output latch, buffers, ready | as before the sizing | |

The cell measures 4889.2 um² (sign-off run of the fourth sizing, unchanged by the drain reset of section 11) against 1066 um² for the hand-sized comparator. C'u, the cancellation DAC's unit, is 56.52 fF (6 Cu) as a first value for the gain bench. Under the corrected premise the sizer finds that the ripple pairs need at least 2 Cu (18.84 fF), where it found 5 Cu for the second and third sizings (section 3.3, design review N1). Sections 2 to 9 describe the third sizing as it was made.

## 2. Integration bias and input unit

### 2.1 Bias

The unit is chosen at the bias of an .op of the built comparator's schematic at the start of integration at tt: clkc high, every gate at vcm and dp, dn, lp and ln held at vdd. The bias of the second sizing's comparator, from which the third sizing was made, is a tail of 49.6 mV, vgs 0.850 V, vds 1.749 V and vsb 0.050 V. The gm spread of a unit depends strongly on this bias (design review N2), so no stand-in bias is used.

### 2.2 Search over the swept lengths

Each swept length is a candidate of one finger of the tables' width (1.0 um). For each, the tables give gm/ID, fT and Cgg at the bias, and one ngspice run of 400 units with the kit's mismatch models (MC_MM_SWITCH=1, seed 1) gives the relative spread of the unit's gm. The criterion is the least σ²·Cgg among the candidates with fT of at least 1 GHz at tt. A ripple pair's random error falls as σ/√n while its gates load the cancellation plate as n·Cgg, so σ²·Cgg is the plate load that a given random error costs. The inversion coefficient is taken from gm/ID over its weak-inversion peak at the same bias (EKV form). The candidates of the third sizing's run are listed below.

| L (um) | gm/ID (/V) | Inversion | fT (GHz) | Cgg (fF) | σ(gm) (%) | 95 % interval (%) | σ²·Cgg (%²·fF) |
|---|---|---|---|---|---|---|---|
| 0.15 | 9.58 | 4.5 | 36.1 | 1.22 | 10.52 | 9.84 to 11.31 | 135.6 |
| 0.18 | 9.61 | 7.4 | 23.9 | 1.43 | 9.10 | 8.51 to 9.78 | 118.3 |
| 0.25 | 9.92 | 5.3 | 12.9 | 1.83 | 7.07 | 6.61 to 7.60 | 91.7 |
| 0.30 | 9.24 | 5.9 | 10.6 | 2.13 | 5.21 | 4.87 to 5.60 | 57.9 |
| 0.50 | 8.67 | 6.1 | 4.82 | 3.24 | 3.10 | 2.90 to 3.34 | 31.2 |
| 1.00 | 7.53 | 11.7 | 1.57 | 5.87 | 1.72 | 1.61 to 1.85 | 17.4 |

The 1.0 um × 1.0 um unit wins. σ·√area falls from 4.1 %·um at 0.15 um to 1.7 %·um at 1.0 um, so a unit sized on gate area alone would be wrong. At ss_cold the 1.0 um unit carries about the same current as the 0.3 um unit at this bias (3.0 against 3.1 uA), so it does not slow the integration.

## 3. Ripple gain error

### 3.1 Shares

The row's 2.5 % is split into the shares listed below, and the record gives each figure of the third sizing beside its share.

| Share | Figure | Share (%) | Sized (%) |
|---|---|---|---|
| Random | worst of 40 samples at the 90th percentile of 400 fixed-seed draws, from the unit spread | 1.40 | 0.48 |
| Rounding | whole counts against the exact counts, at tt | 0.40 | 0.23 |
| Metal corner (X4) | Ti at the kit's factor 1.225 (ss_cold) and 0.775 (ff_hot), counts fitted at tt | 0.35 | 3.58 |
| Common-mode step (X5) | each plate's step at a CI corner, scaled to the new plate, times d ln gm/dVG of the tables there, less the step at tt | 0.35 | 0.03 |

At the third sizing the metal corner share could not be held. No C'u up to 40 Cu (377 fF) kept it inside 0.35 % with the gates that the random share needs (design review N3), and the own corner row stayed open. Section 10 gives the share under the corrected premise.

### 3.2 Counts

Every ripple count follows from gi,target = C[i]/((Ctot + Cp)·Ti) and the measured path gains. The measured plates give Ti and gi of each pair, and the plate model of the sizer takes the load a unit adds as the slope of the plates' measured load over their counts, scaled by the new unit's Cgg, and the floating-gate loss in proportion to the plate's non-metal fraction. The model gives the measured gains back exactly at the measured counts. The signal count is the least from 8 to 200 at which rounding and random keep their shares and no plate's non-metal fraction exceeds 0.30. The third sizing (made from the second sizing's measured gains) is listed below.

| Pair | Exact count | Whole count | Remaining systematic error (%) | Non-metal fraction |
|---|---|---|---|---|
| 0 | 4.20 | 4 | −4.49 | 0.224 |
| 1 | 10.11 | 10 | −0.95 | 0.212 |
| 2 | 20.00 | 20 | +0.02 | 0.187 |
| 3 | 40.12 | 40 | −0.22 | 0.151 |
| 4 | 84.02 | 84 | −0.02 | 0.130 |

### 3.3 C'u

With C'u = Cu no signal count kept the shares, because pair 4's path gain is bounded by C'4 over the signal pair's gate capacitance. The sizer searches the least whole multiple of Cu and fails when parasitics.toml holds less. It found 6 Cu for the first sizing and 5 Cu for the second and third, and the gain bench runs at 6 Cu. The cancellation DAC then holds about 124 × 56.52 fF = 7.0 pF, against 9.95 pF for the main DAC. The cancellation DAC step sizes C'u again with X2 and X5.

## 4. Noise

The closed form counts every unit on the shared drain nodes. Each unit's drain current noise has the single-sided density 4kT·γ·gm, the noise charge on a drain node over the integration is 2kT·γ·∫gm_total dt, and the signal charge is v_in·∫gm_sig dt, so the input-referred variance is 4kT·γ·∫gm_total dt/(∫gm_sig dt)², with one side's sums and γ from the kit's model at the .op (1.8 at tt). With a static gm it becomes 4kT·γ·gm_total·I/(gm_sig²·C_d·V_end), where the integration ends when the drains have fallen by the latch nfets' threshold (V_end, 0.89 V at tt). The static form takes T_int from the .op and is evaluated from the tables at all nine corners. It picks the worst corner, listed below for the third sizing with no drain load.

| Corner | tt | ss_cold | ff_hot | ss_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| Static form (LSB) | 0.338 | 0.227 | 0.521 | 0.414 | 0.292 | 0.309 | 0.547 | 0.216 | 0.398 |

The static T_int is about a quarter of the simulated one (design review N4), so at the worst corner (sf_hot) the load is sized with the same closed form over one transient of the schematic (1 ps step, 3 ns window, from the reset state with a 50 ps clkc edge). The load search is listed below. The least load that meets the 0.20 LSB target is 24 fingers a side, 0.199 LSB with T_int 279 ps.

| Load fingers a side | 1 | 23 | 24 | 25 | 29 | 30 | 200 |
|---|---|---|---|---|---|---|---|
| T_int (ps) | 185 | 276 | 279 | 283 | 295 | 299 | 833 |
| Noise (LSB) | 0.268 | 0.201 | 0.199 | 0.198 | 0.192 | 0.191 | 0.104 |

The closed form's input-referred density agreed with a .noise run of the first comparator's schematic at the integration operating point within 2.1 % (0.979), against the 30 % that the check allows (tests/test_strongarm.py). Halving the transient's step changed the trajectory noise by 0.002 %. The clkc edge lifts the schematic's drains above vdd before they fall (design review N5), and started only where the common mode is back at vdd, the sized load would leave 0.24 LSB. The noise bench of step 10 measures the noise on the extracted comparator, and the row stays open until then.

## 5. Timing budget

The conversion budget is taken at ss_cold with the kit's Liberty file sky130_fd_sc_hd__ss_n40C_1v60 (1.60 V, below ss_cold's 1.71 V). The logic path from ready to the bottom-plate driver input is dfxtp_1 (clock to Q, 0.823 ns), nand2_1 (0.159 ns) and buf_4 (0.375 ns), 1.357 ns in all. The clock path is inv_1 (0.220 ns), and2_1 (0.315 ns) and clkbuf_4 (0.768 ns), loaded by the sized comparator's tail and reset gates (0.122 pF, from the tables). The comparator is allowed 1.90 ns at 1 LSB, 2.80 ns at 10 uV for the two near-balanced decisions of the late-conversion case, and 2.50 ns of reset, and the reset path (3.80 ns with the clock path) must fit beside the logic and the settling, which it does with 0.79 ns to spare. The reset runs from clkc's fall until ready has fallen and dp, dn, lp and ln are within 10 mV of vdd and 1 mV of their twins. The decisions are listed below.

| Decisions | Input | Comparator (ns) | Logic (ns) | DAC settling (ns) | Ends at (ns) |
|---|---|---|---|---|---|
| 1 to 9 | 1 LSB | 1.900 | 1.357 | 3.237 | 6.494 to 58.446 |
| 10 | 10 uV | 2.800 | 1.357 | 3.237 | 65.840 |
| 11 | 10 uV | 2.800 | 1.357 | none | 69.997 |

The DAC settling delay is 3.237 ns a step, 0.237 ns over the 3.0 ns minimum of the plan, and it is the input of the switch sizing. A budget that leaves less fails the sizer with the missing nanoseconds (tests/test_timing.py closes and fails it by one step of its 1 ps resolution). The decision bench measures the delays and the reset, and own rows hold the allowances at every CI corner.

The budget also gives the clock phases at every corner. The logic inserts the sized settling delay at every corner, while the path cells take the corner's Liberty file (tt_025C_1v80 for tt, sf and fs, ss_n40C_1v60 and ss_100C_1v60 for the slow corners, ff_n40C_1v95 and ff_100C_1v95 for the fast ones). clkc falls a clock path after ready and rises when logic and settling have passed, so it is low for logic + settling − clock path and high for the 1 LSB allowance and the clock path. The phases of the record are listed below.

| Corner | Logic (ns) | Clock path (ns) | clkc low (ns) | clkc high (ns) |
|---|---|---|---|---|
| tt, sf, fs | 0.640 | 0.646 | 3.230 | 2.546 |
| ss_cold | 1.357 | 1.303 | 3.291 | 3.203 |
| ff_hot | 0.410 | 0.427 | 3.220 | 2.327 |
| ss_hot | 1.200 | 1.083 | 3.353 | 2.983 |
| ff_cold | 0.410 | 0.465 | 3.183 | 2.365 |

A settling delay made by a chain of cells would shorten with the corner, and with it the low phase at the fast corners. The logic of the order of work's step 13 must keep the low phase of this table.

## 6. Measured comparators

Each sizing was built, checked (DRC, LVS, extraction) and measured by `signoff run signoff/sar10.toml --only drc,lvs,pex,spec` in the working tree. The gain bench figures are listed below. They were made with the bench before the metal-corner repair, and section 10 gives the third and fourth sizings under the corrected premise.

| Sizing | Units (signal : 4 : 3 : 2 : 1 : 0) | Unit (um) | C'u | Load | Row at tt (%) | ss_cold (%) | ff_hot (%) | Worst of 40 samples (%) |
|---|---|---|---|---|---|---|---|---|
| Hand sizing (CI at 297eb7c) | 33 : 16 : 8 : 4 : 2 : 1 | 1.0 × 0.3 | 1 Cu | none | 54.52 | 54.02 | 55.87 | 55.48 |
| First | 38 : 65 : 28 : 13 : 7 : 5 | 1.0 × 1.0 | 6 Cu | none | 16.21 | 19.14 | 11.74 | 17.07 |
| Second | 48 : 67 : 32 : 16 : 8 : 4 | 1.0 × 1.0 | 6 Cu | 27 | 1.66 | 3.42 | 3.36 | 2.34 |
| Third | 57 : 84 : 40 : 20 : 10 : 4 | 1.0 × 1.0 | 6 Cu | 24 | 1.36 | 1.66 | 5.74 | 2.09 |

The first sizing extrapolated the first comparator's gains to a new unit and C'u, and every pair came out high (pair 0 by 55 %). The later sizings extrapolate only in the counts. The first sizing's runs used a 0.1 mV signal step and a 1.6 ns cycle, the later ones the 0.05 mV step and the 2.4 ns cycle of the bench now, because the larger comparator compressed the doubled step at ss_cold (1.968 at 0.1 mV) and read later than 1.6 ns there. At tt the two settings gave the same row within 0.002 %.

The locked ripple_gain_error row (40 samples at tt) was met, 2.09 % at worst. The own row at the CI corners was not, because of the metal corner (section 3.1). The decision bench's figures of the third sizing are listed below.

| Corner | Trip point (mV) | Pairs right | Delay at 1 LSB (ns) | Delay at 10 uV (ns) | Reset (ns) |
|---|---|---|---|---|---|
| tt | +0.010 | 6 | 1.279 | 1.455 | 1.351 |
| ss_cold | −0.008 | 6 | 1.676 | 2.178 | 1.773 |
| ff_hot | +0.010 | 6 | 1.050 | 1.158 | 1.130 |

A sizing on the third comparator's own gains would then have moved to 59 : 89 : 43 : 22 : 11 : 4, so the counts had not settled. The measured file of that commit was the second sizing's, whose sizing gave the third comparator, and the record said that its counts were a prediction. The third comparator's figures above are from its own sign-off run.

## 7. Cross-checks

The comparisons below were each run once.

| Figure | Compared with | Result |
|---|---|---|
| Random share (unit spread) | pair-gain spread over the 40 samples of the third sizing | 0.63, 0.42, 0.32, 0.25, 0.21 % predicted for pairs 0 to 4 against 0.77, 0.60, 0.50, 0.47, 0.42 % measured, about half for the large pairs (design review N9). At the first comparator's bias the unit spread predicted its 40-sample spreads 5 to 24 % low |
| Closed-form noise density | .noise of the schematic at tt | within 2.1 % |
| Gain bench, pair 4 and pair 0 | trip-point bisection at tt, third sizing | pair 4 +0.76 % (check 0.5 %, fails), pair 0 +0.12 % (2 %, passes), gates 4.6 and 37.0 mV (design review N10) |
| Gain bench, pair 4 with ideal gates | summed unit gm of an .op | 1.647 against 1.569, 5.0 % (limit 2 %), a listed miss of tests/test_comparator_hand.py |
| Transfers | AC node capacitance | within 1 % (tests/test_comparator_hand.py) |
| Liberty lookup | hand reading of the table at an exact point and a bilinear hand value | exact (tests/test_timing.py) |

Sign-off runs ngspice with ngbehavior=hsa, and the kit's mismatch draws differ with it. A probe of tt sample 11 outside sign-off read 1.71 % where sign-off read 2.34 %, from the same header and netlist (design review N8), so sample probes take the same setting.

## 8. What the benches cannot see

Magic extracts plain metal at its nominal value, so the gain bench scales the metal of its floating nodes by the kit's factor read from the r+c files, while the comparator's own wiring stays nominal. The cancellation DAC cells are still ideal capacitors at a first C'u, and Cp is a first value that the signal pair's gates (57 × 5.9 fF) already nearly fill (design review N7). The timing budget's logic is a named cell path of the Liberty file, not the RTL of step 13.

## 9. Runs and CI time

Each sizing run takes about 200 CPU s in 16 ngspice runs: the .op of the built comparator, six unit spreads (2 to 2.5 s each), the .op of the new comparator at tt and at the worst corner, and seven transients of the load search (15 to 26 s each). CI sizes twice, in `make sizing` and in the tests' sizing fixture. A gain bench run of the committed comparator takes 15.7 to 19.3 CPU s (17.1 s mean over the 40 samples) against 3.2 to 3.9 s before, and CI runs it 43 times and 40 more in the doubled-pair fault. The decision bench adds one cycle through the clock's fall for the reset time.

`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone took 1957 s at 46127a4 (make check 1952 s: gm/ID tables 131.5 CPU s on 2 workers, tests 376 s with 814 passed and 7 listed misses, spec 460 s, faults 817 s with 3 of 3 caught), ending in SIGNOFF OPEN, and 2137 s at f6401d3, the last commit that touches code or tests (make check 2130 s, spec 538 s, faults 825 s), also SIGNOFF OPEN, and 1821 s at 70fa40f, the last commit that touches code (make check 1816 s, tests 363 s, spec 453 s, faults 695 s), SIGNOFF OPEN. Before this step it took 444 to 476 s.

The runs outside CI were the three sizings' sign-off runs (six spec runs in all, two of them cut short by the bench's linearity guard and a reset window that was too short), the trip-point check at tt (158 CPU s, twice, the first with too small a gate step on pair 0), 12 probe runs of the bench's step and cycle length, and the helper studies of the unit spread (12 runs) and of the noise forms (some 40 runs).

## 10. Fourth sizing

### 10.1 Changes

The gain bench now scales every metal capacitance of its floating nets, the comparator's extracted wiring included, and takes Gi,target from the main plate's measured transfer (reports/comparator-gain.md, section 9). The sizer takes the same premise in the three places listed below.

| Part | Before | Now |
|---|---|---|
| Plate model | the cell's capacitors were metal, the comparator's wiring sat with the gates, and the floating-gate loss was taken at tt | the cell's capacitors and the extracted wiring (fixed plus one part a unit, fitted over the measured plates) are metal, and the loss follows the plate's non-metal fraction at the factor |
| Targets | C[i]/(1.1·Ctot) | C[i] over the main plate's node, the comparator's part of it from the measured transfer (23.6 Cu at 57 signal units) in proportion to the signal count |
| Corners | counts fitted at tt, the metal corner share from the model | each pair's count centred between its lowest and highest corner ratio, measured at the CI corners and carried to the new counts by the model's metal part |

At each signal count the centre is settled on the ratios that the plate model predicts for the counts that the centre gives. A first form that settled the centre over the whole search cycled between signal counts of 26, 45 and 50, because the least signal count whose rounding holds jumps as the targets move, so the centre is now settled at every signal count by itself. Two passes settled it at 54 signal units. fraction_max, the largest non-metal fraction to which the measured loss is carried, is 0.15 under the new premise, against measured fractions of 0.048 to 0.067 (0.30 against 0.11 to 0.14 before).

### 10.2 Counts and shares

The counts of the fourth sizing, made from the third sizing's figures with clkc's trunk next to the array (run C of reports/comparator-gain.md), are listed below.

| Pair | Exact count | Whole count | Centre | Predicted error at tt (%) | Measured error at tt (%), run D |
|---|---|---|---|---|---|
| 0 | 4.79 | 5 | 1.00668 | +4.03 | −1.59 |
| 1 | 9.89 | 10 | 1.00606 | +1.39 | +1.95 |
| 2 | 19.17 | 19 | 1.00572 | −0.05 | +1.12 |
| 3 | 37.14 | 37 | 1.00544 | +0.29 | +1.18 |
| 4 | 73.94 | 74 | 1.00421 | +0.47 | +0.57 |

The record's shares are random 0.47 % (1.40), rounding 0.27 % (0.40), corner 1.37 % (0.35) and common-mode step 0.03 % (0.35). The corner figure is now the centred spread of the predicted corner ratios before rounding. It stays far over its share, and no C'u up to 40 Cu keeps it there (design review N3), while the own corner row is met (section 10.3). The model's metal part alone, with counts fitted at tt, would give 4.62 % at ss_cold and 6.95 % at ff_hot, so the process shift at those corners cancels much of it. At the crossings it does not (design review V2).

### 10.3 Measured

The fourth sizing was built and measured once (run D of reports/comparator-gain.md). The locked ripple_gain_error row reads 0.23 to 1.36 % over the 40 samples, and the own corner row 0.75, 2.03 and 1.71 % at tt, ss_cold and ff_hot, against the predicted 0.45, 1.41 and 1.36 %. With the drain reset of section 11 the decision rows hold, with delays of 1.717 ns at 1 LSB and 2.222 ns at 10 uV and a reset of 1.556 ns at ss_cold, inside the allowances of section 5 (run R of section 11). The closed-form noise is 0.200 LSB at sf_hot with the new drain load of 23 fingers, sized with four reset pfets on each drain node, and 0.198 LSB with the twelve of section 11 (one trajectory run at sf_hot outside the sizer).

The counts have not settled. A count fit on the fourth comparator's own figures (its measured file written to a scratch folder, not committed) would move to 35 : 41 : 21 : 11 : 6 : 3 and predicts 0.50, 1.13 and 0.78 %. The committed measured file is run C's, whose sizing gives the committed comparator, and the record says that its counts are a prediction.

### 10.4 Runs

Each count sizing took 221 to 279 s of wall time with one core for the sizer (the gm/ID tables were built once). Three were run: the first form, which fitted the counts to measured ratios only (46 : 59 : 30 : 16 : 8 : 4, not built), the cycling form, which stopped with an error, and the committed one. The count fits of section 10.1 and 10.3 were run as scripts on the record's unit and the measured files, at under a second each.

## 11. Reset of the drain nodes

### 11.1 Sizing

The drain nodes dp and dn carry the input units' drains, the drain-node load of section 4, the latch nfets' sources and the wiring, about 0.5 pF each, while the latch nodes lp and ln carry some tens of femtofarads. The core's reset, scaled with the input units from the measured comparator, counts none of the load, so the drain nodes take reset pfets of their own. The sizer charges a node from 0 V to within 10 mV of vdd through N pfets of 1.0 × 0.15 um at full gate drive, as t = C·∫dV/I(V) over the pfet's swept vds from vdd down to 0.1 V and C·R·ln(0.1 V/10 mV) with its resistance at 0.1 V below that. C takes the node's devices from the gm/ID tables at half the supply and its wiring at 0.587 fF a device on the node (131.5 fF of extracted metal over 224 devices in the fourth sizing), at the corner's metal factor. The least N whose slowest corner, times a margin of 1.5, with the clkc fall of the timing budget (0.341 ns at ss_cold), fits the 2.50 ns reset allowance is taken. The margin covers what the closed form leaves out, chiefly the charge that lp shares with dp through the latch nfet and the pfets' turn-on over clkc's edge. The sizing record's figures are listed below.

| Corner | Node (fF) | Devices and wiring (fF) | Closed form, 12 fingers (ns) |
|---|---|---|---|
| tt | 468.2 | units 154.9, load 172.2, latch 4.8, reset 4.8, wiring 131.5 | 0.846 |
| ss_cold | 497.2 | units 167.3, load 158.2, latch 5.2, reset 5.3, wiring 161.1 | 1.430 |
| ff_hot | 437.8 | units 142.3, load 184.4, latch 4.4, reset 4.8, wiring 101.9 | 0.608 |
| ss_hot | 500.7 | units 171.4, load 156.8, latch 5.4, reset 6.1, wiring 161.1 | 1.240 |
| sf_cold | 467.0 | units 135.2, load 190.7, latch 4.2, reset 5.5, wiring 131.5 | 1.218 |

ss_cold is the slowest corner. Eleven fingers need 2.672 ns against the allowance and twelve 2.486 ns, so each drain node takes 12 pfets, which raise clkc's load from 0.100 to 0.122 pF. The latch nodes keep the core's 4. The drain-node load was sized with 4 pfets on each drain node, and the larger junctions of the 12 lower the closed-form noise at sf_hot from 0.200 to 0.198 LSB.

### 11.2 Measured

The decision bench reads the reset as the later of ready's fall and the last time that dp, dn, lp or ln is more than 10 mV below vdd or more than 1 mV from its twin, from one cycle at +1 LSB with an ideal clkc edge. The sequence bench (tallysar/benches/sequence.py with benches/sequence.sp) clocks the extracted comparator at the clock phases of section 5 through the kit's buf_1 and clkbuf_4, times its source by a first run that measures those cells' delays, and decides full scale (1.2 V) and then 0.5, 2 and 8 LSB of the same sign, with both signs. The top plates lie on 528 Cu and Cp, each cancellation plate on its cell, its twin and its load, every metal capacitance at the corner's factor, and outp, outn and ready each drive an inv_1 and 5 fF. The own row comparator_sequence allows no wrong decision. Run R was `signoff sim signoff/sar10_release.toml decision sequence --corner C --samples 0` on the extracted comparator of this sizing at each corner of the table below.

| Corner | Ready falls (ns) | Nodes reset (ns) | Closed form over nodes reset | Wrong decisions | dp − dn at the next rise (mV) | Drain shortfall at the next rise (mV) |
|---|---|---|---|---|---|---|
| tt | 0.953 | 1.285 | 0.66 | 0 | 0.254 | −0.25 |
| ss_cold | 1.276 | 1.556 | 0.92 | 0 | 0.284 | 0.00 |
| ff_hot | 0.774 | 1.198 | 0.51 | 0 | 0.230 | −0.09 |
| ss_hot | 1.228 | 1.709 | 0.73 | 0 | 0.397 | 2.19 |
| sf_cold | 1.065 | 1.467 | 0.83 | 0 | 0.266 | −0.38 |

The closed form falls within 9 % of the extracted node reset at ss_cold, the corner that sizes the pfets. At the other corners the clkc edge and the latch's share take a larger part of a shorter time. The drain nodes stay 2 mV short of vdd at ss_hot through the end of the low phase, equally on both nodes, and the cause was not traced. ss_hot and sf_cold were run once outside CI.

The gain bench moves with the drain nodes' larger reset. CI run S (section 11.4) read the locked ripple_gain_error row at 0.28 to 1.74 % over the 40 samples (worst sample 11) and the own corner row at 0.92, 2.16 and 1.47 % at tt, ss_cold and ff_hot, against 0.23 to 1.36 % and 0.75, 2.03 and 1.71 % of run D in section 10.3. Every other decision row and the sequence row held at the three CI corners in run S with the figures of run R.

### 11.3 What the sequence bench cannot see

The plates are set through bench switches that move no charge, so the sampling and vcm switches' injection is not in the decisions. The clock is a pulse at the budget's phases, not the logic of step 13, and the settling delay is held at its sized value at every corner. The small inputs are not referred to the trip point, which the comparator_offset row keeps within 1 mV, inside the 1.33 mV of 0.5 LSB.

### 11.4 Runs

A sequence run takes 27 to 38 CPU s at a corner (a calibration run of two cycles and a run of twelve), so the spec stage adds about 1.7 CPU minutes at the three CI corners, and the fault unsized_drain_reset, which builds the comparator with the latch nodes' 4 pfets on its drain nodes, as much again. Neither is a line of the run budget of the tallysar architecture (section 5.7), so both are taken from its margin.

Run S was `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone at 63035b8. It was green, with make check in 705 s: gm/ID tables (110 CPU s on 2 workers), sizing, schematics and layouts about 190 s, tests 81 s (1247 passed, 7 listed misses), drc, lvs and pex 4, 2 and 2 s, spec 292 s and faults 132 s (4 of 4 caught, unsized_drain_reset among them), ending in SIGNOFF OPEN. Run U, the same command at fb0e389 (the gain and sequence benches share one preparation of their inputs), was green on a slower host, with make check in 960 s: gm/ID tables 153.7 CPU s on 2 workers, sizing, schematics and layouts about 275 s, tests 117 s (1247 passed, 7 listed misses), drc, lvs and pex 6, 3 and 3 s, spec 405 s and faults 152 s (4 of 4 caught), ending in SIGNOFF OPEN.
