# Metal-finger unit capacitor and its test array sar10_cu_array

The DAC unit Cu of 9.42 fF is drawn as two half units of 4.71 fF, each an interdigitated metal-finger capacitor whose top plate sits inside its own bottom plate, between a poly shield below and a met4 shield above, both tied to vss. `tallysar size specs/sar10.toml` solves the half unit's geometry from the sized Cu and writes it to the section "unit_cap" of the sizing record build/sizing/sar10.json. `tallysar cuarray` draws the test cell sar10_cu_array from that record, an 8 × 8 array of half units in a ring of dummy units, which is signed off in CI with its own unit bench. The fingers are plain metal, so Magic extracts no device for them, the schematic holds no element, and the capacitance exists only in the extracted netlist.

The runs of this report are listed below. Every figure names the run that made it.

| Run | Command | Where |
|---|---|---|
| Z | `tallysar size specs/sar10.toml` on this step's code | working tree |
| A | `signoff run signoff/sar10.toml`, the first extraction and bench runs of the array | working tree before commit a0093b6 |
| B | `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` | clean clone of a0093b6 |
| C | the same | clean clone of 4954a9f |
| E | the same | clean clone of e9af7c6, the last commit that touches code |
| K | `python3 -m tallysar.studies.vpp_extraction` (the kit's finger capacitor, section 6.3) | working tree, outside CI |
| T | `signoff extract` of single trial units with other shields (section 1.2) | scratch folder outside the project, not committed |

## 1. Half unit

### 1.1 Drawing

The half unit holds two combs on each layer of its finger stack, drawn alike on every layer. The bottom plate's bus runs along the lower edge, and its fingers run up from it. The two outer bottom fingers rise the whole height of the unit and join a frame strip along the upper edge, so that the bottom plate frames the top plate on both layers. The top plate's fingers hang from its own bus below the frame strip and interleave with the inner bottom fingers. The top-plate stub leaves upwards through a gap in the frame strip on the stack's upper layer, between the two shields. Vias join the layers in both buses. A dummy unit is drawn the same way, with the frame strip closed over its stub, so that its top plate is joined to its bottom plate, and a via2 and via3 stack ties both to the met4 shield.

The geometry of run Z is listed below.

| Quantity | Value |
|---|---|
| Finger stack | met1 and met2, top plate leaving on met2 |
| Shields | poly below, met4 above, both on vss |
| Finger width and space | 0.14 um and 0.14 um (the minimum rules of both layers) |
| Top-plate fingers | 5 (11 fingers in all) |
| Overlap of a finger pair | 1.625 um |
| Bus and frame strip height | 0.28 um (via2 with 0.04 um of met2 on each side) |
| Unit size | 2.940 um × 2.885 um |
| Stub beyond the frame, gap to the next unit | 0.28 um and 0.28 um |
| Pitch | 3.220 um × 3.445 um (11.09 um² a half unit) |
| Hand value (section 2.2) | 4.716 fF |

### 1.2 Shields

The shields were chosen from trial extractions of single units (run T, `signoff extract` on one unit with its plates and vss labelled, no tap). The figures below are the capacitances that Magic gave in those trials.

| Cross-section | Top to bottom | Top to vss and substrate | Bottom to vss and substrate |
|---|---|---|---|
| met1 and met2 fingers, li and met3 shields | 5.04 fF | 1.01 fF (20 %) | 3.34 fF |
| met1 and met2 fingers, poly and met4 shields | 5.04 fF | 0.35 fF (7 %) | 1.81 fF |
| met2 fingers between met1 and met3 bottom-plate sheets, li and met4 shields | 3.39 fF | 0.07 fF (2 %) | 4.26 fF |

The poly and met4 shields keep the top-plate parasitic under a tenth of the unit with the bottom plate's parasitic under half of it. A top plate wholly inside bottom-plate sheets had the least top-plate parasitic, but its bottom plate carried 1.3 times the unit to the shields. The trial layouts are not part of the project and cannot be repeated from it.

## 2. Geometry solver

### 2.1 Plan and search

tallysar.sizing.unit_cap reads the search plan design/sar10/unit_cap.toml. It holds the finger stacks to try (met1 and met2, met1 to met3, met2 and met3), the shields, the spaces to try (0.14, 0.20 and 0.28 um), 2 to 12 top-plate fingers, overlaps of 0.5 to 8 um and the largest ratio of the two pitches, 1.25. For every stack the finger width is the widest minimum width of its layers, and a space under the layers' minimum is skipped. For every stack, space and finger count the overlap is solved from the hand model to the target and rounded to the 5 nm grid. Of the candidates whose overlap lies in range and whose pitch ratio is at most 1.25, the one of least pitch area is taken. A target above the largest capacitance that 12 fingers of 8 um reach (45.85 fF) fails with that figure, and a target that no candidate meets within the pitch ratio fails too.

The candidates for 4.71 fF are listed below (run Z). Two to four fingers give a smaller area (10.02 to 10.52 um²) but pitch ratios of 4.22 to 1.49.

| Stack | Space | Fingers | Overlap | Pitch | Area | Pitch ratio |
|---|---|---|---|---|---|---|
| met1 and met2 | 0.14 um | 5 | 1.625 um | 3.220 × 3.445 um | 11.09 um² | 1.07 |
| met1 and met2 | 0.14 um | 6 | 1.280 um | 3.780 × 3.100 um | 11.72 um² | 1.22 |
| met1 and met2 | 0.20 um | 5 | 1.870 um | 3.820 × 3.870 um | 14.78 um² | 1.01 |
| met1 and met2 | 0.28 um | 5 | 2.200 um | 4.620 × 4.440 um | 20.51 um² | 1.04 |

### 2.2 Hand model

The hand model takes the sidewall and plate coefficients of the default extraction style of Magic's technology file for the kit (the file also holds cap-corner variants, which are not read). The sidewall capacitance of a layer is coef/(s + offset) a um of facing edge, with 44 aF/um and 0.25 um for met1 and 50 aF/um and 0.3 um for met2. The facing edge of the top plate on each layer is 2nL + 2s for the fingers' long sides, the top bus's length under the frame strip, its two ends at the outer fingers, and the (2n − 1) finger tips across the buses, where n is the number of top-plate fingers and L the overlap. On the stub's layer the strip's gap removes w + 2s and the stub's sides add twice the strip's height. The stub crosses the met1 frame strip, which adds a plate term at 133.86 aF/um². For the drawn unit this gives 20.73 um of met1 and 20.87 um of met2 edge, 2.339 fF and 2.372 fF, and 0.005 fF of plate, 4.716 fF in all.

## 3. Test array

sar10_cu_array holds 10 × 10 half units at the unit pitch. The 64 units inside the outer ring are measured, and the 36 of the ring are dummies. Unit k sits in row k // 8 and column k % 8, row 0 at the bottom. The 36 units whose four neighbours are measured units are the inner units, and the other 28 are the edge units. Each measured unit's top plate is labelled on its stub and its bottom plate on its bus, both on met2. The poly shield runs 0.5 um past the outermost dummies and is contacted through licon and li to a substrate tap ring on vss 0.6 um outside it. The met4 shield covers the array and the ring, and via stacks tie it to the ring's met1. The ports are listed below.

| Port | Net |
|---|---|
| top0 to top63 | Top plate of unit k |
| bot0 to bot63 | Bottom plate of unit k |
| vss | Shields, dummies and substrate tap |

The cell measures 1300.1 um² (signoff's area figure, run A).

## 4. Sign-off of the cell

The cell passed drc in the kit's KLayout deck and Magic's rules and was extracted with "c" (run A, run B). signoff's lvs refuses the cell with "the schematic holds no device", because a cell of plain metal has none (design review U4). The lvs item is open in signoff/pending with a reason that starts with 'tool:', and an own check stands in. tallysar.layout.connectivity joins the drawn conductors and cuts of the GDS with klayout's net extraction and finds the net under every port label. The cu_nets bench prints the ports whose labels lie on one net of their own that also touch an element of the extracted netlist, and the rows below hold them. The check sees shorts, opens and missing or stray labels. It compares no device, since the cell may hold none, and the second row holds that. signoff's own extraction matches the ports as well: on a scratch copy of the built GDS with met2 drawn across the frame gap of unit 27, `signoff extract` stopped with "the ports top27 and bot27 are shorted", and the cu_nets check read 127 of 129 ports. That copy was made once by hand and is no fault of the project, because it would exercise signoff's check rather than the project's.

| Row | Figure | Limit | Run A |
|---|---|---|---|
| cu_array_nets | cu_nets.ports_matched | at least 129 | 129 |
| cu_array_metal_only | cu_nets.device_layers | at most 0 | 0 |

## 5. Unit bench

The unit bench (tallysar/benches/unit_cap.py, a command bench on the extracted sar10_cu_array) reads the extracted coupling elements. Every line of the cell must be a capacitor, a comment, the end or Magic's pair of resistors of an untied substrate, so that no element of another form is missed. Every capacitance is scaled by the kit's factor for sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1 at the corner's cap setting (0.775 at low, 1.225 at high), because Magic extracts plain metal at its nominal value at every corner. For every unit the capacitance between its top and bottom pins is the unit, every other capacitance of its top net is its top-plate parasitic (to vss, the substrate and other units, the last also printed as its neighbour coupling), and every other capacitance of its bottom net is its bottom-plate parasitic. One AC run at 1 MHz drives the top net of unit 27 and then its bottom net alone, with every other port at AC ground, and each source current must give the sum of the scaled elements on its net within 0.5 %.

The figures at the CI corners are listed below (run A, and run B to the printed digits). The row of the shields was printed by the bench of commit 4e8ea59 on run B's netlist at tt, and the other two corners are that value times the factor.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Metal factor | 1 | 1.225 | 0.775 |
| Mean half unit | 4.792 fF | 5.870 fF | 3.714 fF |
| Against the sized 4.71 fF | +1.74 % | +24.63 % | −21.15 % |
| Largest inner and edge deviation from the mean | 0 % | 0 % | 0 % |
| Inner spread | 0 % | 0 % | 0 % |
| Top-plate parasitic, mean and largest | 0.429 and 0.437 fF | 0.525 and 0.536 fF | 0.332 and 0.339 fF |
| Top-plate parasitic over the unit | 8.95 % | 8.95 % | 8.95 % |
| Top plate to the shields and substrate, mean | 0.400 fF | 0.490 fF | 0.310 fF |
| Largest top-plate coupling to another unit | 0.033 fF | 0.040 fF | 0.025 fF |
| Bottom-plate parasitic, mean | 2.357 fF | 2.887 fF | 1.827 fF |
| AC check, top and bottom of unit 27 | 5.219 and 7.145 fF | 6.393 and 8.753 fF | 4.045 and 5.538 fF |
| AC check error | under 1e-13 % | under 1e-13 % | under 1e-13 % |

The own rows are listed below.

| Row | Figure | Limit | Corners | Run A |
|---|---|---|---|---|
| unit_cap_mean | unit_cap.unit_error_pct | −5 to +5 % | tt | +1.74 % |
| unit_cap_inner_spread | unit_cap.inner_spread_pct | at most 0.2 % | all three | 0 % |

The mean is judged at tt alone, because the sized value is nominal and the cap corners scale every metal capacitance. Magic gives every inner unit the same capacitance to the printed digits, and every edge unit too, because the dummy ring gives the edge units the surroundings of the inner ones. The spread row therefore guards the generator and the surroundings, not the random mismatch, which comes from the kit's Monte Carlo of the vpp model (reports/capacitors.md, design review U5). The bottom-plate parasitic holds 0.488 fF to each neighbour in the row, 0.308 fF to each neighbour in the column and 0.736 fF to vss for an inner unit.

## 6. Cross-checks

### 6.1 Unit against the hand calculation

The extracted half unit of 4.792 fF (run A) lies 1.6 % above the hand value of 4.716 fF (section 2.2), inside the 25 % of the cross-check. The record gives the difference as unit_cap.extracted.hand_error_pct, and a test holds the committed value inside 25 %.

### 6.2 Couplings between units against the hand calculation

Two units side by side face each other with their outer fingers across the 0.28 um gap on met1 and met2, over the unit's height of 2.885 um. The sidewall coefficients give (44/0.53 + 50/0.58) aF/um × 2.885 um = 0.4882 fF, and run A gave 0.48822 fF between bot26 and bot27. Two units one above the other face each other with the frame strip and the bus across 0.56 um, over 2.94 um on met1 and 2.52 um on met2 (the strip's gap removed), which gives 0.160 + 0.147 = 0.306 fF, and run A gave 0.308 fF between bot19 and bot27. The top-plate parasitic to the shields has no hand figure of its own within a factor of 2, because most of it is fringe that the neighbouring fingers partly screen. Its sum with the unit is the AC check's top net, and section 6.3 gives Magic's error for a shield on the kit's own device.

### 6.3 The kit's metal-finger capacitor

The study reads the kit's GDS of sky130_fd_pr__cap_vpp_04p4x04p6_m1m2m3_shieldl1, flattens it into a new cell vpp_study, drops the vpp marker 82/64, labels its plates c0 and c1 and its substrate b, and extracts it with `signoff extract` in its own build folder. The copy is never placed in the design. The study fails if a cap_vpp instance or any device appears in the netlist. The figures of run K are listed below, against the model at typical.

| Figure | Extracted | Model | Error |
|---|---|---|---|
| c0 to c1 | 14.813 fF | 10.694 fF (ctot_a) | +38.5 % |
| c0 to the substrate, which holds the li shield's coupling | 3.415 fF | 1.840 fF (cli2s, c0 to b) | +85.6 % |

The label of the kit's substrate lies on the pwell layer, so the extraction ties it to the substrate node and b carries nothing of its own. Magic thus reads the kit's device 38.5 % above its model. The drawn half unit differs from the kit's device (met1 and met2 fingers between poly and met4, against met1 to met3 over an li shield), so the kit's error is not carried over as a factor. If it holds for the drawn unit as well, the half unit holds about 3.46 fF, and the unit's mismatch is about 17 % over the budget of reports/capacitors.md. This is design review U1, listed as plan:case:finger_extraction_error.

## 7. Figures for the arrays

The record's section "unit_cap" holds the solved geometry, its size, pitch and area, the hand value, the kit's corner factors (0.775, 1 and 1.225) and the extracted figures. The extracted figures are read from the table [unit] of design/sar10/parasitics.toml, which records the bench's figures at tt (run A) with the geometry that they were measured on, so that the record says whether they are this geometry's. The values are listed below (run Z).

| Quantity | Value |
|---|---|
| Extracted half unit | 4.792 fF, +1.74 % of the sized value |
| At the cap corners | 3.714 fF (low) and 5.870 fF (high) |
| Top-plate parasitic | 0.429 fF, 0.089 of the unit |
| Bottom-plate parasitic | 2.357 fF, 0.49 of the unit |
| Pitch area of a half unit | 11.09 um² |

Over the 1,056 half units of a side, the top-plate parasitic of the units alone is 8.9 % of Ctot, against the first value of 10 % for all of Cp (design review U2). The bottom-plate parasitic is about three times the 0.15 of the half that the switch sizing assumes (design review U3).

## 8. Tests

The tests of this step are listed below.

| File | Cases |
|---|---|
| tests/test_unit_cap.py | Default variant of Magic's coefficients, the hand model of a two-finger unit by hand, growth by both sides of every finger, the solved unit at its target, a target just past the largest reach (fails) and just under it, two targets in both orders, the least area in both orders, no candidate within the pitch ratio, a target that is not a positive number, six garbled plans and a missing one, the committed measurement of the solved geometry and of another, a measurement without a key, the record section, a live unit, a dummy, a drawn short, an open, a missing and a stray label, a device layer, a missing layout or cell, the array's 129 ports, the extracted ports and a missing or reordered port, garbled netlists, the committed schematic, unit positions |
| tests/test_unit_cap_bench.py | The bench's figures on generated 64-unit netlists: a unit just past each own row (5.01 and 4.99 %, 0.201 and 0.199 %), an inner and an edge unit exchanged, every largest pick in both orders, the AC tolerance just inside and outside, the corner factor at high and low, a missing net, a garbled or negative value, an unknown line, a stray resistor, a missing or doubled subcircuit, a wrong port order, a missing or garbled record, and one run in ngspice |
| tests/test_vpp_study.py | The study's netlist reader on a good netlist, an untied substrate, unequal shield values in both orders, a cap_vpp line, a garbled value, a missing c1 and eleven other failing cases, the model's figures, and one run of the study |
| tests/test_spec.py | A record of another unit plan is refused |

## 9. Runs and CI time

Run B on commit a0093b6 was green with SIGNOFF OPEN: 1068 tests passed with the 7 listed misses of the earlier steps, and faults passed 3 of 3. Run C on commit 4954a9f was green with SIGNOFF OPEN as well, with 1069 tests passed, the same 7 listed misses, faults 3 of 3 and the same figures of the unit bench. Run E on commit e9af7c6 (one set of own-net ports for the check and its bench, one table of drawn cuts, the same layout) gave the same counts and figures on a slower host. Their stage times on two cores are listed below against the shares of the run budget (tallysar architecture, section 5.7). The build times are read from the file times of the clone's build folder and include the install of the Python packages.

| Stage | Share | Run B | Run C | Run E |
|---|---|---|---|---|
| gm/ID tables, sizing, schematics, layouts | 5 min | about 282 s | about 230 s | about 281 s |
| Tests | 5 min | 95 s | 85 s | 98 s |
| drc, lvs and pex | 6 min | 10 s (6, 2 and 2 s) | 10 s (6, 2 and 2 s) | 10 s (6, 2 and 2 s) |
| spec at the three CI corners and 40 samples | 28 min | 332 s | 298 s | 420 s |
| faults | 10 min | 142 s | 165 s | 198 s |
| make check in all | | 852 s | 779 s | 1007 s |

The work that this step adds was timed on one pinned core with farm-bench (medians of five runs) or from the logs, as listed below. It comes to under 10 CPU s a CI run, against a spec stage of 28 minutes and a drc, lvs and pex stage of 6 minutes, so the step adds no stage time that the run budget has to make room for.

| Work | Count a CI run | CPU s |
|---|---|---|
| Solving the half unit in `tallysar size` | 1 | under 0.1 |
| Drawing sar10_cu_array (`tallysar cuarray --gds`) | 1, and 1 in each of 2 fault copies | 0.32 each |
| drc, lvs and pex of sar10_cu_array | 1 | about 1 s of stage time (6, 2 and 2 s in run B against 5, 2 and 2 s with sar10_comp alone in runs F and G of reports/comparator-gain.md) |
| Unit bench, with its AC run | 3 | 0.19 each |
| cu_nets bench | 3 | 0.31 each |
| tests/test_unit_cap.py, tests/test_unit_cap_bench.py and tests/test_vpp_study.py | 1 | 4.0 |

signoff runs the cu_nets command at each of the three CI corners, although its figures do not depend on the corner, and its no_corners key did not change that in run B. The run budget's table holds no line of its own for the unit bench or the cu_nets bench, and both stay far inside the spec stage.
