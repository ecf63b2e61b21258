# Residue bound, cancelled bits and the output code

The reference ripple cancellation of the SAR10 core emulates the first M decisions of the main DAC. The ripple that reaches the comparator through the uncancelled capacitors is left over, and its worst case sets M. The sizer derives that worst case in closed form, checks it against a brute force over every decision pattern, and chooses M from the required attenuation of the specification. The same weight model gives the code weights and the one output code function of the project. No simulation is involved in this step, and every figure below is an exact rational from the sizer (`tallysar size specs/sar10.toml`, which writes the section "residue" of build/sizing/sar10.json) and from the tests in tests/test_residue.py and tests/test_output_code.py.

## 1. Weight model

A converter of B bits with top-plate sampling has N = B − 1 binary main capacitors a side, because its first decision switches nothing. The SAR10 core has B = 10, so N = 9. The capacitors of one side are listed below for N = 9 and M = 5, in units Cu.

| Capacitor | Weight (Cu) | Switched by | Cancelled |
|---|---|---|---|
| B8, B7, B6, B5, B4 | 256, 128, 64, 32, 16 | d9, d8, d7, d6, d5 | yes |
| R | 16 | d5r | no |
| B3, B2, B1, B0 | 8, 4, 2, 1 | d4, d3, d2, d1 | no |
| T | 1 | never | no |

In general the redundant capacitor R has the weight 2^(N−M) of the last cancelled capacitor, and the termination unit T is 1 Cu. The total is Ctot = (2^N − 1) + 2^(N−M) + 1 = 2^N + 2^(N−M), which is 528 Cu for the SAR10 core.

## 2. Derivation of bound (2)

Expression (1) of the reference paper gives the residue at the k-th comparison as the sum of the uncancelled weights times their decisions, over the total weight, times the differential reference error e(k). In the weight model the uncancelled set is B(N−M−1) to B0, R and T, each with a free decision D of +1 or −1. The sizer builds this expression in sympy for symbolic N and M (tallysar/sizing/residue.py).

Each term's magnitude adds when all decisions share one sign, and no pattern can exceed that sum. The worst residue is therefore the uncancelled weight over the total weight. The uncancelled weight is (2^(N−M) − 1) + 2^(N−M) + 1 = 2^(N−M+1), so the worst residue is

    2^(N−M+1) / (2^N + 2^(N−M)) = 2 / (2^M + 1) = 1 / (2^(M−1) + 0.5),

which is bound (2) of the reference paper. sympy simplifies the difference between the derived form and the paper's form to zero for symbolic M.

## 3. Check by brute force

The brute force tries every sign pattern of the uncancelled set in exact rationals (64 patterns for N = 9, M = 5, up to 1,024 for N = 9, M = 1) and keeps the greatest residue magnitude. The table below compares the two for N = 9 (the SAR10 core) and N = 11 (the 12-bit variant of the next release). The last column is the worst case of the drawn design, in which T is never switched and adds nothing.

| N | M | Ctot (Cu) | Uncancelled (Cu) | Bound (2) | 1/bound | Brute force | Design, T not switched |
|---|---|---|---|---|---|---|---|
| 9 | 1 | 768 | 512 | 2/3 | 1.5 | 2/3 | 511/768 |
| 9 | 2 | 640 | 256 | 2/5 | 2.5 | 2/5 | 255/640 |
| 9 | 3 | 576 | 128 | 2/9 | 4.5 | 2/9 | 127/576 |
| 9 | 4 | 544 | 64 | 2/17 | 8.5 | 2/17 | 63/544 |
| 9 | 5 | 528 | 32 | 2/33 | 16.5 | 2/33 | 31/528 |
| 9 | 6 | 520 | 16 | 2/65 | 32.5 | 2/65 | 15/520 |
| 9 | 7 | 516 | 8 | 2/129 | 64.5 | 2/129 | 7/516 |
| 9 | 8 | 514 | 4 | 2/257 | 128.5 | 2/257 | 3/514 |
| 9 | 9 | 513 | 2 | 2/513 | 256.5 | 2/513 | 1/513 |
| 11 | 4 | 2176 | 256 | 2/17 | 8.5 | 2/17 | 255/2176 |
| 11 | 5 | 2112 | 128 | 2/33 | 16.5 | 2/33 | 127/2112 |
| 11 | 6 | 2080 | 64 | 2/65 | 32.5 | 2/65 | 63/2080 |
| 11 | 7 | 2064 | 32 | 2/129 | 64.5 | 2/129 | 31/2064 |

The test test_bound_agrees_with_brute_force requires exact equality for M = 2 to 8 at N = 9 and M = 4 to 7 at N = 11. The table rows for M = 1 and M = 9 at N = 9 were computed with the same functions and agree as well.

The hand check for the SAR10 core counts the uncancelled units directly. R, B3, B2, B1, B0 and T hold 16 + 8 + 4 + 2 + 1 + 1 = 32 of the 528 units, and 32/528 = 2/33 = 1/16.5, equal to both the closed form and the brute force.

## 4. Choice of M

M is the smallest value whose bound is at most half of 1/A, where A is the required attenuation of the specification. The other half of the 1/A budget is left for the gain and transfer errors of the cancellation path (the ripple gain error row). For A = 8 the target is 1/16. M = 4 gives 1/8.5, which is too large, and M = 5 gives 1/16.5, so M = 5.

The comparison is made in exact rationals, with the attenuation read as a decimal. At A = 8.25 the target 1/16.5 equals the bound of M = 5 and M stays 5, while A = 8.2500001 gives M = 6. The same edge is tested at A = 4.25 (M = 4, and 5 just above) and A = 1.25 (M = 2, and 3 just above). An attenuation that no M up to N reaches stops the sizer with a message.

## 5. Output code

The code is the sum of the code weights of the decisions that are 1, less 16, clipped to 0 to 1023. The code weights of d9 to d0 are 512, 256, 128, 64, 32, 32, 16, 8, 4, 2 and 1, so d5r weighs 32 as d5 does. In general the offset is half the redundant code weight, 2^(N−M), and the top code is 2^(N+1) − 1. The function is tallysar.conversion.output_code, and the behavioural loop, the RTL tests and the datasheet will use it.

The tests of tests/test_output_code.py run an ideal SAR model in exact rationals and give the results listed below.

| Case | Result |
|---|---|
| Input +0.25 LSB | Code 512 |
| Input +16.25 LSB | Code 528 (summing Cu weights with d5r as 16 gives 528 at both inputs, the case of design review O1) |
| Inputs at the 1,024 code centres | Every code exactly once, in order |
| Ramp in 1/8 LSB steps, 8 LSB beyond both ends | No missing code, every inner code 8 hits, DNL 0 (also for N = 9, M = 3 and N = 11, M = 5) |
| Inputs of −600 and +600 LSB, all decisions 0 or 1 | Codes 0 and 1023 |
| Comparator error of ±15.5 and ±16 LSB during the five cancelled decisions | Every code of a 1/4 LSB ramp unchanged |
| The same error of ±16.5 LSB | Some codes wrong, so the redundancy covers exactly ±16 LSB |

## 6. Planted fault

The fault swapped_minmax (tests/faults/swapped_minmax.patch) swaps the least and greatest searches of the sizer. It is a [[fault]] entry whose command runs tests/test_residue.py, which fails on the patched copy with "AssertionError: worst-case search:". The searches are tested on unequal inputs in both orders, and the brute force on weight sets whose least and greatest residues differ. The entry passed in `signoff run signoff/sar10.toml --only faults` (27 s wall time on 8 cores, together with the comparator's fault).

## 7. Runs and CI time

This step adds no ngspice run, so its counted runs are zero. The CPU times of what it adds, measured here, are listed below.

| Item | CPU time |
|---|---|
| `tallysar size specs/sar10.toml` | 0.6 s |
| New tests (tests/test_residue.py, tests/test_output_code.py, tests/test_spec.py, 93 cases) | 4.3 s |
| Re-run of the fault swapped_minmax (its command on the patched copy) | 1.3 s |

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone of main was run three times: on the first commit of this step, on the commit that joined the TOML readers, and on the final code commit, which reads the attenuation once. It took 70.5 s, 66.0 s and 70.4 s on two cores (make check 65 s, 61 s and 65 s, 291 tests). All three runs were green and ended in SIGNOFF OPEN. The first two runs also set CI=true. The comparator repair's last clean-clone run took 52.2 s. The faults check, which now holds two faults, took 33 s, 30 s and 32 s of make check.
