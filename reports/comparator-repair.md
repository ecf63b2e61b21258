# Comparator repair: mirrored sar10_comp and decisions referred to its trip point

The first extracted sar10_comp tripped at about −6.8 mV (dacp − dacn) at tt, because its drain nodes dp and dn coupled unequally to their neighbours, and its bench judged ±1 LSB around zero. The repaired comparator is drawn as two mirror images about the axis between its P and N halves, and a new decision bench finds the trip point by bisection and refers every decision to it. Every figure below names the run that made it. All runs were made on this machine with signoff 1.6c and ngspice-45.

## 1. Layout

The P half (drains on dp) is drawn left of the axis and the N half (drains on dn) is its mirror image. The parts of the cell are placed as listed below.

| Part | Placement |
|---|---|
| Input array | 8 rows of 16 units, each row one diffusion across the axis with the tail column on the axis. Each half holds the 64 units of its side (33 signal, 31 ripple), every group point-symmetric about the centre of its half, and every ripple unit between two signal units |
| Tail | 8 fingers on the axis |
| Latch, reset, output latch, output buffers | One copy a half, mirrored |
| Ready NOR | On the axis. Its pfet series stack is split into two stacks with the inputs in opposite order, one a side, so sp and sn see equal loads |
| Ready buffers | Each as two half-width inverters, one a side, joined across the axis |
| Cross-coupled nets | lp and ln, sp and sn, q and qb each reach the other half through a crossing channel between the substrate and well rings. The P-half net's link lies one track below the channel's centre line and its image one track above, so the channel maps onto itself under a half turn with the two nets swapped |

Because the halves cannot share a drain net, the two sides of every pair no longer interleave across the axis. Each side is common-centroid within its half, so the centroids of the two sides of every pair meet on the axis at the array's centre, and a gradient across the axis moves the offset but not the ratio of the pair gains.

The layout has 182 devices (174 before, the split ready stacks and buffers add 8) and 1066 um² (1163 um² before). It passed DRC, LVS and extraction with parasitics "c" in `signoff run signoff/sar10.toml --only drc,lvs,pex`. A test (tests/test_layout.py) requires every drawn layer to equal its mirror image outside the crossing window and its half turn inside it, to the last square nanometre.

The extracted couplings of dp and dn are compared below (fF, from the extracted netlists of the two sign-off runs).

| Coupling | First layout dp / dn | Mirrored layout dp / dn |
|---|---|---|
| To dacp / dacn | 4.36 / 4.58 | 2.24 / 2.24 |
| To sp / sn | 0.91 / 1.09 | 1.68 / 1.68 |
| To clkc | 0.16 / 0.63 | 0.30 / 0.30 |
| From can_p0 | 0.25 / 0.09 | 0.00 / 0.20 (can_n0 0.20 / 0.00) |
| Total wiring | 37.21 / 37.81 | 28.33 / 28.32 |

In the mirrored netlist every coupling equals that of its image within 0.01 fF, except those of the crossing channel's outer links. sp and sn each couple about 0.11 fF more to the nearer ring (vss below, vdd above), and their totals differ by 0.03 fF.

## 2. Decision bench

benches/decision.sp runs every decision as one clock cycle from the reset state, read 3.5 ns after the clkc edge (4.5 ns until the run-budget repair, section 11 of reports/comparator-gain.md). Two runs at the ends of a ±32 mV range must decide low and high, and 15 bisection steps then leave a bracket of 1.953 uV. The bench then applies ±1 LSB to each of the six pairs about the trip point and the signal pair at ±1 mV, ±100 uV and ±10 uV. A run fails when a decision is unresolved at the read time, ready is high at the edge or low at the read, or the range does not bracket the trip point. The post script (tallysar/benches/decision.py) prints offset_mv, the sense of each pair and pairs_right, the eight delays from the clkc edge to ready, and the fit of t = t0 + τ·ln(1/Δv) over them (τ, t0, the delay at 1 LSB as the larger side, the delay extrapolated to 1 uV and the largest residual). It exits non-zero on a missing, garbled or repeated value, which voids the run.

The time step was studied once at tt on the mirrored layout's extracted netlist (`signoff sim signoff/sar10.toml decision --corner tt` in copies of the project with the step changed). The results are listed below.

| Step | Trip point | τ | Delay at 1 LSB | Wall time of the run |
|---|---|---|---|---|
| 20 ps (bench) | +3.906 uV | 44.47 ps | 1.0144 ns | about 12 s |
| 10 ps | +3.906 uV | 44.91 ps | 1.0143 ns | 27.7 s |
| 5 ps | +3.906 uV | 45.03 ps | 1.0145 ns | 41.7 s |
| 1 ps | +3.906 uV | 45.06 ps | 1.0147 ns | 170.4 s |

Every step put the trip point in the same 2 uV bracket, and 20 ps reads τ 1.3 % low against 1 ps. On the first layout the same study moved the trip point by up to 25 uV between steps of 1 ps and 20 ps, without a steady trend (−6.80641 mV at 20 ps, −6.80837 mV at 5 ps and −6.80330 mV at 1 ps), so 2 uV was a resolution there and not an accuracy. That spread is far below the 1.0 mV row and the 0.08 mV that ±1 LSB on ripple pair 0 moves the trip point.

## 3. Results

The table below gives the decision bench on the extracted netlists (parasitics "c") at the CI corners. The first layout was measured with `signoff sim signoff/sar10.toml decision --corner C --samples 0` on the committed first layout, and the mirrored layout in the sign-off run of `make check`.

| Corner | Layout | Offset | Pairs right | τ | t0 | Delay at 1 LSB | Delay at 1 uV (fit) | Fit residual |
|---|---|---|---|---|---|---|---|---|
| tt | first | −6.807 mV | 6 | 35.8 ps | 0.480 ns | 0.700 ns | 0.974 ns | 8.5 ps |
| ss_cold | first | −4.887 mV | 6 | 123.7 ps | 0.156 ns | 0.939 ns | 1.865 ns | 54.5 ps |
| ff_hot | first | −8.643 mV | 6 | 21.4 ps | 0.435 ns | 0.567 ns | 0.731 ns | 5.2 ps |
| tt | mirrored | +0.004 mV | 6 | 44.5 ps | 0.748 ns | 1.014 ns | 1.363 ns | 5.2 ps |
| ss_cold | mirrored | −0.006 mV | 6 | 165.8 ps | 0.379 ns | 1.402 ns | 2.670 ns | 39.1 ps |
| ff_hot | mirrored | +0.004 mV | 6 | 27.0 ps | 0.643 ns | 0.804 ns | 1.016 ns | 1.3 ps |

The eight delays of the mirrored layout are listed below (ns, above / below the trip point).

| Corner | ±1 LSB | ±1 mV | ±100 uV | ±10 uV |
|---|---|---|---|---|
| tt | 1.0135 / 1.0144 | 1.0536 / 1.0545 | 1.1557 / 1.1558 | 1.2654 / 1.2579 |
| ss_cold | 1.4017 / 1.3960 | 1.5017 / 1.4961 | 1.8702 / 1.8675 | 2.3014 / 2.3267 |
| ff_hot | 0.8039 / 0.8043 | 0.8286 / 0.8291 | 0.8903 / 0.8908 | 0.9540 / 0.9551 |

The schematic at tt (`--schematic`) gave a trip point within 1 uV of zero, τ 15.9 ps, 0.352 ns at 1 LSB and 0.470 ns at 1 uV.

The offset row (at most 1.0 mV in magnitude) and comparator_sense (all six pairs) pass at every CI corner, and the fault ripple_pair_sense is caught (5 pairs at tt). The trip points of the mirrored layout lie 4 to 6 uV from zero. That is two or three brackets, and the same at every time step, so it comes from the extracted netlist (its capacitances are rounded to a few attofarads) and not from the integration.

The offset on the "rc" netlist was measured once at tt, outside CI, in a copy of the project with parasitics = "rc" for sar10_comp. Its netlist held 3,391 resistors, and one run of the bench took 390 s against about 12 s for "c". It gave a trip point of +0.211 mV, τ 47.6 ps, 1.140 ns at 1 LSB and 1.513 ns at 1 uV. The resistance network is not extracted as an exact mirror image, which leaves 0.2 mV, inside the row. The first layout's "rc" netlist had moved the trip point from about −6.6 mV to about −5.6 mV in an earlier scan, and it was not run with the decision bench.

## 4. Speed

The mirrored layout is slower than the first one. τ rose by 24 % at tt and 34 % at ss_cold, and the delay at 1 LSB by 0.31 ns at tt. A cross-coupled net now runs over the full height between the latch rows twice, as its own trunk in one half and as its image's foreign piece in the other, so lp and ln carry 14.1 fF of wiring against 8.8 fF before. A probe of the extracted netlist at tt (one transient with a 5 ps step and +1 LSB) put the crossings of vdd/2 after the clkc edge at 0.11 ns for dp and dn, 0.24 ns for lp, 0.46 ns for sp, 0.62 ns for rb and 1.01 ns for ready, so the ready path from sp takes 0.56 ns of the delay. Two changes were tried and dropped. Keeping every trunk two columns away from the latch nodes left their wiring at 14.1 fF. Crossing bands next to each latch row shortened the foreign pieces and brought lp and ln to 12.5 fF, but τ at tt stayed at 45.5 ps and the trip point moved to −0.19 mV, because those bands have different rows above and below them. The latch and ready path sizes are hand values until the sizer regenerates the comparator.

At ss_cold the delays do not lie on one straight line in ln(1/Δv). The local slope is 103 ps from 1 LSB to 1 mV, 161 ps from 1 mV to 100 uV and 193 ps from 100 uV to 10 uV, so the fitted delay at 1 uV (2.67 ns) is probably low, and the steepest slope gives about 2.76 ns.

## 5. Runs and time

The CI runs of this repair are listed below. CPU seconds were measured by running each run folder's deck again under /usr/bin/time.

| Run | Count | Time step | CPU each |
|---|---|---|---|
| Decision bench at tt, ss_cold, ff_hot | 3 | 20 ps | 10.2 s, 11.5 s, 10.5 s |
| Fault ripple_pair_sense, decision bench again | 3 | 20 ps | 10.8 s at tt |
| Tests on behavioural stand-ins | 22 | 20 ps | under 0.5 s |

Each decision run holds 35 transients of 5 ns (2 range ends, 15 bisection steps and 18 measured cycles). The comparator bench of the first cell also ran in 40 mismatch samples at tt, because the locked row ripple_gain_error names it. No bench is named comparator now, so no mismatch sample runs until the gain bench is built.

`HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone took 61.6 s (`make check` 56 s), and 52.2 s (`make check` 47 s) on the last commit, with 198 tests passing and signoff ending in SIGNOFF OPEN. The lock check was not applicable there, because the clone had no shared folder beside it, and it passed in the working tree.

## 6. Open points

The points below are known and not mended in this repair.

- The mirrored layout's slower regeneration and ready path (section 4).
- Every measured cycle starts from the reset operating point, so effects carried from one decision to the next are not measured.
- sp and sn couple 0.11 fF more to the nearer ring in the crossing channel, while their totals agree within 0.03 fF.
- The "rc" netlist leaves a trip point of 0.21 mV at tt, and "rc" is not run in CI.
