# Unit and decoupling capacitors of the SAR10 core

The unit capacitor Cu of the SAR10 DAC is 9.42 fF, drawn as two metal-finger half units of 4.71 fF, so each side holds 528 Cu = 4.97 pF. Mismatch sets it, because kT/C alone would allow 0.074 fF. The decoupling capacitor between vrefp and vrefn is 44.5 pF, built from 55 MIM units of 20 um × 20 um (22,000 um² of plate). `tallysar size specs/sar10.toml` computes every figure below and writes it to the section "capacitors" of build/sizing/sar10.json. The figures were taken from the run of `make check` on commit daed4f8 (ngspice-45, sky130A at PDK_ROOT), and a second run gave the same record.

## 1. Capacitor mismatch

### 1.1 Method

The unit will be an interdigitated metal-finger capacitor with a shield below. The kit's vpp model nearest to it is sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1, the smallest of the m1m2m3_shieldl1 family and the one closest in capacitance to the 4.71 fF half unit. Its mismatch term draws ctot_a with a relative sigma of 0.00731·sqrt(0.350778/mult). The MIM model sky130_fd_pr__cap_mim_m3_1 (w = l = 2.2 um) is the cross-check. Its term is 2.8 %/sqrt(wc·lc), with wc and lc in um.

Each Monte Carlo is one ngspice run of 400 instances of the model in the kit's tt_mm section (mc_mm_switch = 1), with `.option seed=1`, one thread and one AC point at 1 MHz. Every instance has its own sense source, so the run gives 400 samples. The fit is the sample sigma with its chi-square 95 % interval. The two runs go to their own folders and run as two workers at once.

The hand values come from the model files themselves. tallysar.sizing.spicemodel reads the subcircuit and the kit's typical parameter files, sums the capacitors between c0 and c1 (the shield capacitor to b is left out), and takes the first-order sigma of the expression.

### 1.2 ngspice draws at each use

ngspice-45 evaluates a parameter that holds a random function again at every place where the parameter is used. The ngspice manual describes the opposite. The vpp model uses ctot_a in four capacitors (ratios 0.1636, 0.4604, 0.3318 and 0.0442), so an ngspice Monte Carlo draws four independent values per device. It shows sqrt(Σ ratio²) = 0.592 of the sigma that the model states for one device. The test case tests/cases/twin_capacitor.lib (one random parameter shared by two capacitors) shows the same in a run of its own, with 0.707 of the per-device sigma. The sizer therefore compares the fit with the hand value under per-use draws. That value must lie inside the fit's 95 % interval. The fit is then scaled by the model's ratio of device sigma to per-use sigma. The MIM model uses its draw once, so its ratio is 1.

### 1.3 Results

The fits and hand values are listed below, in %·sqrt(fF), with C the sample mean.

| Model | C (fF) | ngspice fit | Hand, per use | Referred to one device | 95 % interval | Hand, per device |
|---|---|---|---|---|---|---|
| vpp 04p4x04p6_m1m2m3_shieldl1 | 10.694 | 0.852 | 0.839 | 1.438 | 1.344 to 1.545 | 1.416 |
| MIM m3_1, 2.2 um × 2.2 um | 11.119 | 4.278 | 4.291 | 4.278 | 4.001 to 4.597 | 4.291 |

Both hand values lie inside the intervals. The vpp figure of 1.438 %·sqrt(fF) is recorded as mismatch_pct_sqrt_ff, and the MIM figure of 4.278 %·sqrt(fF) as mim_mismatch_pct_sqrt_ff. The MIM device matches about three times worse than the metal fingers (review finding K3).

The kit has no vpp model of the half unit's size. The hand values of the family are listed below, and they grow with size.

| Model | C (fF) | Per device (%·sqrt(fF)) |
|---|---|---|
| 04p4x04p6_m1m2m3_shieldl1 | 10.69 | 1.416 |
| 08p6x07p8_m1m2m3_shieldl1 | 42.75 | 1.534 |
| 11p5x11p7_m1m2m3_shieldl1 | 96.99 | 1.662 |

## 2. Unit capacitor

### 2.1 kT/C

Each side samples kT/C on its top plate, so the differential sample carries 2kT/C. The specification allows 0.20 LSB rms (0.530 mV) of kT/C noise at 125 °C. The least sampling capacitance is 2kT/(0.530 mV)² = 39.1 fF a side, or 0.074 fF a unit. With the comparator row at 0.25 LSB and quantization, the noise adds to 0.43 LSB, which leaves 9.4 bit of ENOB against the row's 8.5 bit. The reader of the specification refuses a kT/C target that would bring this figure below the row.

### 2.2 Midscale DNL

With split capacitors, one LSB step moves one half unit on each side. A capacitor of weight W Cu therefore has a differential weight error of sigma sqrt(W)·sigma_u, where sigma_u is the relative sigma of one whole Cu. The code on each side of the first decision's threshold then has a width that sums every switched capacitor with a sign, which gives sigma_DNL = sqrt(527)·sigma_u = 22.96·sigma_u. This is less than the sqrt(1023) = 32 of a single-ended binary DAC, because the split halves share the step between both sides.

That relation assumes that code 512 starts exactly at 0 LSB. In this DAC the decision after R also has its ideal threshold at 0 LSB, because B8 equals the sum of B7 to R (256 = 128 + 64 + 32 + 16 + 16). The residue ahead of that decision is a after a first decision of 0 and −b after a 1. Each comes from its own halves of 512 Cu, so the transition into code 512 moves with the mismatch and the transfer folds. The midscale DNL is e + a + b when a > 0 and e + min(b, 0) otherwise, where e is the error of the later steps. Its sigma is sqrt(15 + 512·(5/4 − 1/(8π)))·sigma_u = 25.19·sigma_u, and its upper tail is wider than a normal one. In about a quarter of all DACs the transfer is not monotonic across midscale.

The budget of 0.5 LSB at 3.5 sigma is therefore read as a probability. The midscale |DNL| may exceed 0.5 LSB no more often than a normal value exceeds ±3.5 sigma (0.047 %). The closed form of the folded distribution gives that |DNL| as 106.73·sigma_u, so sigma_u must be at most 0.4685 %. With 1.438 %·sqrt(fF) this gives Cu ≥ (1.438/0.4685)² fF = 9.42 fF. Under the normal relation the same budget would give 5.34 fF, where the midscale |DNL| exceeds 0.5 LSB in 0.64 % of DACs (review finding K2).

### 2.3 Check by drawn DACs

tallysar.sizing.dnl draws every half unit of both sides with its own error (seed 1), converts with the same decision rule and code as tallysar.conversion, and finds each transition level by bisection to 1e-6 LSB. The LSB is taken from the levels of codes 1 and 1023. The sizer gates on two figures from 100,000 drawn DACs at sigma_u = 0.4684 %, each of which must agree with the closed form within 10 %. The results are listed below.

| Figure | Closed form | Drawn DACs | Ratio |
|---|---|---|---|
| Sigma of the midscale DNL | 0.1180 LSB | 0.1180 LSB | 1.000 |
| Midscale \|DNL\| at the probability of 3.5 sigma | 0.4999 LSB | 0.5078 LSB | 1.016 |
| Sigma under the normal relation sqrt(527)·sigma_u | 0.1075 LSB | 0.1180 LSB | 1.097 |

The normal relation lies inside the 10 % that was first set for it, but 40 standard errors away, so it is kept only as a listed miss in tests/test_dnl.py. A study over every code, run once outside CI on 2,000 drawn DACs (seed 1, 4.9 s), gave a largest |DNL| of 0.143 LSB on average and 0.548 LSB at most. One DAC of the 2,000 exceeded 0.5 LSB, and code 512 had the largest sigma. At Cu = 5.34 fF the same study gave 16 of 2,000 above 0.5 LSB and 0.728 LSB at most.

### 2.4 Result

The unit is the larger of the two minima, rounded up to 0.01 fF. The values are listed below.

| Quantity | Value |
|---|---|
| kT/C minimum a side (ktc_min_ff) | 39.1 fF |
| kT/C minimum a unit | 0.074 fF |
| Mismatch minimum a unit | 9.419 fF |
| Cu (cu_ff) | 9.42 fF |
| Drawn half unit | 4.71 fF |
| Ctot a side | 4.97 pF |

## 3. Decoupling capacitor

The B8 step moves the vrefn half of B8 on the P side to vrefp and the vrefp half on the N side to vrefn, or the other way round. With ideal references and the top plates floating, the charge that vrefp delivers is found from the bottom-plate and top-plate voltages of every half. The top-plate parasitic is taken as its first value, 10 % of Ctot (design/sar10/parasitics.toml). The charge is 100.2 Cu·V for either first decision, or 944 fC at Cu = 9.42 fF. With Cp = 0 the hand formula 128·1.4·(136.5/528) + 135.5·128·1.4/528 = 92.3 Cu·V agrees with the code to 1e-9.

Cdec supplies this charge by charge sharing alone, with no recharge through the bond wire. The droop must stay inside the 8 LSB (21.2 mV) that the specification allows at decisions 2 to 5, so Cdec = 944 fC / 21.2 mV = 44.5 pF. The kit's MIM model gives 813 fF for a 20 um × 20 um unit at typical, so 55 units are needed, with 22,000 um² of plate.

Four MSB steps in a row without any recharge draw 2,665 fC in the worst pattern (decisions 0, 1, 1, 1), a droop of 22.6 LSB with this Cdec. That is beyond the 16 LSB redundancy. The design therefore relies on the reference recharging Cdec between the decisions, which the ripple bench checks with the stated bond-wire model (review finding K4).

## 4. Tests

The new tests are listed below.

| File | Cases |
|---|---|
| tests/test_capacitors.py | Sample file (missing, garbled, repeated and extra lines), fit of a known sigma, interval coverage over 400 sets, Cu choice in both orders, a budget just past its value, kT/C by hand, B8 charge by hand, Cdec against its limit, compare just inside and outside the interval, the twin capacitor run in ngspice, a failed run with the model nokit_cap, `tallysar size` writing no record after a failed run, and the record of the committed specification |
| tests/test_spicemodel.py | Parameter and subcircuit reader, suffixes, continuations, unparsed lines, undefined and garbled expressions, per-device and per-use sigmas, and the two kit models by hand |
| tests/test_dnl.py | DAC model against the ideal conversion, hand-built weight sets in both halves, fold cases, brackets, seeds, and the closed forms against drawn DACs |
| tests/test_spec.py | kT/C target at 0.72 LSB (accepted) and 0.73 LSB (ENOB 8.49 bit, refused) |

Four cases are kept as listed misses that do not fail CI. Two are in tests/test_capacitors.py, where seed 7 draws a sample sigma 7.6 % low and the 95 % interval leaves the true value out. The other two are in tests/test_dnl.py, where the normal premise of the midscale relation does not hold.

## 5. Runs and CI time

The ngspice runs that this step adds are listed below, with their CPU time on one core.

| Run | Count in `make` | CPU time |
|---|---|---|
| vpp Monte Carlo, 400 samples | 1 | 17.1 s |
| MIM Monte Carlo, 400 samples | 1 | 15.1 s |
| Twin capacitor case (tests) | 1 | under 1 s |
| Failed runs on an empty library (tests) | 3 | under 1 s each |

`make check` runs the sizer twice, once in `make` and once in the tests. Each run takes 25 to 26 s of wall time, of which the 100,000 drawn DACs take 8 s and the two ngspice runs, side by side, about 16 s.

## 6. CI time

.ci/run was run on a clean clone with `taskset -c 0,1` (two cores) and an empty HOME. On commit ae650a5 it was green in 118 s, of which `make check` took 113 s (389 tests passed and 4 listed misses in 33.5 s, faults check 34 s). On the final code commit adf15d4, which only reads the reference span in one place, it was green in 114 s, of which `make check` took 109 s (faults check 31 s). Both runs ended in SIGNOFF OPEN. Before this step the same run took 70.4 s, so the step adds about 45 s, nearly all of it in the two runs of the sizer. The lock check is not applicable in the clone, because it has no locked copy beside it. It passed in the working tree.
