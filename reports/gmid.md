# gm/ID tables of the SAR10 core

The comparator and switch sizing of the SAR10 core read their devices from gm/ID tables of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, swept in ngspice at each of the nine corners of the specification. `tallysar gmid` writes them as 18 CSV files under build/gmid/ with an index (gmid.json), and `make` rebuilds them on every run. The tables are generated and never committed. The figures below come from `tallysar gmid --jobs 2` on the commit that added this report (ngspice-45, sky130A at PDK_ROOT), unless a section names another run.

## 1. Sweep

### 1.1 Grid

Each table holds one device at one corner, swept at the corner's process section, supply and temperature. The grid is listed below. It is set in design/sar10/gmid.toml.

| Axis | Values |
|---|---|
| W | 1.0 um, the width of the drawn comparator input unit (the kit's models are binned in W and L) |
| L | 0.15, 0.18, 0.25, 0.3, 0.5 and 1.0 um |
| VDS | 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.5 and 1.8 V |
| VSB | 0, 0.1, 0.2 and 0.4 V |
| VGS | −0.3 V to 1.8 V in 10 mV steps, on to the supply where it is higher (1.89 V at ff_hot and ff_cold) |

The issue that set up this step named VDS of 0.2 and 0.9 V and VSB of 0 and 0.2 V. Those values are kept, and the others were added because the lookup interpolates between them (section 4). VDS reaches 1.8 V because the input pairs begin integration with their drains at vdd. VGS starts at −0.3 V because a minimum-length pfet at 1.8 V of VDS has its threshold at 0.005 V at fs_hot and 0.11 V at ff_hot, so its weak-inversion range and its off current lie below 0 V.

A drawn single-finger device is modelled, so the diffusion reaches 0.265 um past the gate (ad = as = w·0.265 um, pd = ps = 2·(w + 0.265 um)). pfet voltages and currents are given as magnitudes.

### 1.2 Columns

The columns are listed below. The model's cgg, cgd and cbd are intrinsic only, so each capacitance column adds the overlap or junction term that an AC measurement between the terminals sees.

| Column | Quantity |
|---|---|
| corner, device | Corner name and kit model |
| w, l, vds, vsb, vgs | Bias, in um and V |
| id, gm, gds, gmb, vth | The model's id, gm, gds, gmbs and vth |
| cgg | Gate to all: intrinsic cgg + cgso + cgdo + cgbo |
| cgd | Gate to drain: cgdo − intrinsic cgd |
| cdb | Drain to body: junction capbd − intrinsic cbd |
| gm_id, id_w, ft | gm/id (1/V), id/w (A/um) and gm/(2π·cgg) (Hz), derived |

The reader refuses a table whose header, field count, numbers, corner, width, VGS order or derived columns are wrong, naming the file and line, and refuses a grid with a missing curve.

### 1.3 Runs

There is one ngspice run for each device and corner, with one instance for every length, VDS and VSB (216 instances) on a shared gate sweep, so the models load once a run. Each run has its own folder and one thread, and the runs go to a pool of worker processes of the given count, which also write and read back the tables. The tables are written to a staging folder and moved in only when every run and check has passed. The index is removed first, so that a failed run leaves no index for a later step to read.

Loading the kit's whole library takes about 14 s a run here, nearly all of it in models that a device sweep does not use. A sweep therefore loads only the named devices' model files and the parameter files of its process section, found by walking the library's section as ngspice reads it (tallysar.kit.device_models). That takes 1.2 s. The check of section 2.1 loads the whole library and holds the two ways of loading equal, at tt and ss_cold in every run and once at all nine corners (section 2.2).

ngspice drops a save line of some thousands of device vectors without an error. The sweep still runs, and every vector then holds the device's last operating point. A study deck of 756 instances read 2.8e-4 A at every VGS in this way, and the check of section 2.1 caught it. The deck therefore has one save line an instance, and the reader refuses a curve whose id does not change along the sweep. The saved vectors are written with wrdata as they are, because a let for each costs time that grows with the square of their number.

## 2. Cross-checks

### 2.1 Separate .op

At tt and ss_cold, one ngspice run of the whole library (`.lib sky130.lib.spice` of the corner's process) places each device at L = 0.3 um, |VGS| = 0.8 V, |VDS| = 0.9 V and |VSB| = 0.2 V. id is read from the drain source's branch current, gm, gds and gmb from central differences of it with 2 mV steps, and the three capacitances from the AC currents at 1 MHz with the gate or the drain driven. No model derivative of the sweep is read again. Every quantity must agree with the table within 1 %. The results are listed below.

| Device, corner | id | gm | gds | gmb | cgg | cgd | cdb |
|---|---|---|---|---|---|---|---|
| nfet, tt | 5.208 uA, 0.000 % | 72.36 uS, −0.002 % | 1.104 uS, 0.000 % | 15.39 uS, 0.000 % | 2.030 fF, 0.000 % | 0.2414 fF, 0.000 % | 0.4209 fF, 0.000 % |
| pfet, tt | 70.45 nA, 0.000 % | 1.147 uS, −0.018 % | 22.89 nS, 0.000 % | 0.2553 uS, −0.001 % | 1.179 fF, 0.000 % | 0.0709 fF, 0.000 % | 0.3953 fF, 0.000 % |
| nfet, ss_cold | 0.9292 uA, 0.000 % | 19.63 uS, −0.019 % | 0.2755 uS, 0.000 % | 4.409 uS, −0.002 % | 1.949 fF, 0.000 % | 0.2357 fF, 0.000 % | 0.4746 fF, 0.000 % |
| pfet, ss_cold | 0.6934 nA, 0.000 % | 20.61 nS, −0.041 % | 0.2897 nS, 0.000 % | 4.708 nS, −0.003 % | 0.8375 fF, 0.000 % | 0.0775 fF, 0.000 % | 0.4106 fF, 0.000 % |

Each entry gives the table's value and its difference from the separate run. The differences in gm of up to 0.04 % are the error of the central difference.

ngspice puts gmin, 1 pS by default, across every junction. At the check bias the pfet's drain junction has 1.1 V of reverse bias, so gmin adds 1.1 pA to the drain current (the model's ibd is exactly −1.10 pA) and 1 pS to gds. With the default gmin the pfet at ss_cold, which is in weak inversion at this bias, differed by −0.16 % in id and −0.34 % in gds, and at sf_cold, where its channel current is 0.2 nA, by −0.55 % and −1.19 %, past the limit. The table holds the model's own currents, so the separate run sets gmin to 1e-18 S (design review finding G6).

### 2.2 Check at every corner

The check of section 2.1 was also run once at all nine corners, outside CI, with `tallysar gmid --plan design/sar10/studies/gmid_checks.toml --out build/gmid_checks` (27 runs, 235 CPU s). This compares the loading of the named devices alone (section 1.3) with the whole library at every process. Every quantity of both devices agreed within 0.067 %, the largest difference being gm of the pfet at sf_cold. Before gmin was set low, the same run stopped at the pfet at sf_cold with gds 1.19 % off.

### 2.3 Weak inversion

On every curve of every table (3,888 in all), gm/ID from 0.20 to 0.10 V below vth is compared with 1/(n·kT/q), where n comes from a least-squares fit of ln(id) against VGS over the same window at the corner's temperature. The limit is 15 %. The check also refuses n below 1. The worst curve differs by 0.66 % (nfet, fs_cold, L = 0.18 um, VDS = 0.1 V, VSB = 0.2 V). The slope factors at the CI corners are listed below.

| Device | tt | ss_cold | ff_hot |
|---|---|---|---|
| nfet | 1.52 to 1.86 | 1.65 to 2.09 | 1.42 to 1.85 |
| pfet | 2.19 to 2.67 | 2.25 to 2.49 | 2.04 to 2.80 |

n ranges over 1.42 to 3.03 at all nine corners. The largest values belong to short pfets at fs_cold. This check compares the model's gm with the slope of its own current, so it catches a column mix-up or a wrong temperature in the post-processing, not an error of the model.

## 3. Lookup

tallysar.sizing.gmid.Tables returns every column at a device, corner, L, VDS, VSB and either VGS or a target gm/ID. L must be a swept length, because the kit is binned in L. VGS, VDS and VSB are interpolated linearly, id, gm, gds and gmb in their logarithm, and the derived columns are computed again from the interpolated values. A target gm/ID is solved on the branch above the gm/ID peak (moderate and strong inversion). A request outside the swept range of any axis fails with a message naming the value and the range, and no value is extrapolated. worst_corner returns the corner with the least or greatest value of a column at one bias.

## 4. Interpolation accuracy

The error of the lookup between swept values was measured in a one-time study outside CI. `tallysar gmid --plan design/sar10/studies/gmid_dense.toml --out build/gmid_dense` sweeps both devices at tt and ss_cold at L = 0.15, 0.3 and 1.0 um, VDS from 0.05 to 1.8 V in 50 mV steps and seven values of VSB from 0 to 0.4 V (four runs of 39 to 64 CPU s). `tallysar gmid-study` then cuts each table down to a grid and looks up every curve left out, at every fifth VGS from 0.1 V below its threshold to 1.7 V. The results for the product grid are listed below, as the 95th percentile and the largest error in percent.

| VDS band | Points | id | gm | gm/ID | fT | cgg | gds |
|---|---|---|---|---|---|---|---|
| 0.1 to 0.3 V | 5,260 | 6.1 / 7.0 | 6.7 / 9.8 | 2.0 / 4.1 | 6.9 / 10.7 | 1.0 / 2.1 | 16.7 / 41.9 |
| 0.3 to 0.9 V | 17,279 | 2.0 / 2.7 | 3.1 / 5.9 | 1.8 / 3.9 | 3.9 / 7.7 | 0.9 / 2.3 | 11.8 / 25.9 |
| 0.9 to 1.8 V | 27,377 | 0.4 / 2.7 | 0.5 / 2.7 | 0.3 / 1.7 | 0.6 / 2.6 | 0.0 / 0.8 | 2.4 / 9.5 |

On the issue's grid alone (VDS of 0.2, 0.9 and 1.8 V, VSB of 0 and 0.2 V) the same study gave the errors below. This is design review finding G2.

| VDS band | Points | id | gm | gm/ID | fT | cgg | gds |
|---|---|---|---|---|---|---|---|
| 0.2 to 0.9 V | 16,593 | 23.0 / 26.4 | 31.6 / 34.7 | 14.1 / 17.4 | 35.4 / 40.9 | 8.0 / 12.0 | 157 / 350 |
| 0.9 to 1.8 V | 21,623 | 2.2 / 7.1 | 2.4 / 9.9 | 0.9 / 5.2 | 2.5 / 9.6 | 0.2 / 1.8 | 17.3 / 43.2 |

The comparator's input pairs integrate at VDS above 0.9 V, where gm/ID is within 1.7 %. Below 0.3 V, and for gds anywhere, the error is large enough that a sizing step should read the table at a swept VDS. The test cases tests/cases/gmid_coarse and gmid_fine hold the same spacing at L = 0.3 um and tt, and tests/test_gmid.py requires every column within 0.2 % halfway between VGS points, and every column but gds within 1 % (gds within 3 %) halfway in VDS (0.45 to 0.6 V) and VSB (0 to 0.1 V).

## 5. Off current of minimum-length devices

The tables give the off current at VGS = 0. With 1.4 V across the device, which is what a switch to one reference sees with its other side at the other reference, the figures per um of width are listed below.

| Device, L | tt | ss_cold | ff_hot | ss_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| pfet, 0.15 um | 0.12 nA | 1e-8 nA | 106 nA | 0.46 nA | 0.044 nA | 258 nA |
| pfet, 0.18 um | 0.0019 nA | 1e-10 nA | 14 nA | 0.018 nA | 0.0015 nA | 30 nA |
| pfet, 0.3 um | 5e-7 nA | 2e-12 nA | 0.051 nA | 3e-4 nA | 8e-5 nA | 0.15 nA |
| nfet, 0.15 um | 1.6e-4 nA | 2e-8 nA | 0.18 nA | 0.0045 nA | 0.28 nA | 0.0016 nA |

A 0.42 um × 0.15 um pfet off across 1.4 V moves a floating 9.42 fF plate by 0.14 V in 30 ns at ff_hot and by 0.35 V at fs_hot. At L = 0.3 um the same plate moves by 68 uV and 0.20 mV. The cancellation cell's lower plate floats at vrefn0 through the MSB decisions while its pfet to vrefp is off, so a minimum-length switch there fails the cancellation at a CI corner (design review finding G1, listed in signoff/pending as plan:case:off_leakage). The switch sizing and the cancellation DAC must check every switch that is off across a floating node against its float time at every corner.

## 6. Operating point of the first-pass input unit

The first-pass sizing took gm/ID = 10 /V at 0.2 V of overdrive for the 1.0 um × 0.3 um input unit. The plot below shows gm/ID against ID/W of that unit at VDS = 0.9 V and VSB = 0 V at the CI corners, with the points at VGS − vth = 0.2 V marked. It was made by `tallysar gmid-plot --tables build/gmid --out reports/gmid-unit.png` and is committed with that command in its metadata.

![gm/ID against ID/W of the first-pass input unit](gmid-unit.png)

The figures at the marked points, and the bias at which gm/ID is 10 /V, are listed below.

| Corner | vth | gm/ID at 0.2 V | ID/W at 0.2 V | fT at 0.2 V | Overdrive at 10 /V | ID/W at 10 /V |
|---|---|---|---|---|---|---|
| tt | 0.677 V | 8.12 /V | 19.3 uA/um | 11.5 GHz | 0.151 V | 12.4 uA/um |
| ss_cold | 0.767 V | 8.41 /V | 19.8 uA/um | 12.1 GHz | 0.161 V | 13.9 uA/um |
| ff_hot | 0.556 V | 8.61 /V | 15.8 uA/um | 10.2 GHz | 0.162 V | 11.1 uA/um |

vth is the model's threshold at this bias. At the first-pass overdrive the unit is less efficient than assumed, and the first-pass noise estimate, which scales with 1/sqrt(gm/ID), is about 10 % low (design review finding G5). The comparator sizing takes gm/ID from the tables at the integration bias of an .op of the schematic.

## 7. Tests

The new tests are listed below.

| File | Cases |
|---|---|
| tests/test_gmid.py | Plan reader (committed plan, width of the drawn unit, VGS grid to the supply, 13 refused plans), table reader (13 garbled files, missing table, missing or garbled index), interpolation against the fine case, lookup just inside and just outside each axis, gm/ID lookup and its limits, worst corner in both orders, the separate .op comparison just inside and past 1 % and with the worst named in both orders, the check's arithmetic by hand, garbled ngspice output, weak inversion by hand and just inside and past 15 %, n below 1 and a short window, the summary in both orders, the point at an overdrive, the pfet deck's signs, an unknown model (nokit) and a failed ngspice run that write no table, the sweep output of a dropped save line, the study on a left-out curve and on a grid it cannot cut, the plot, and the rebuild of the coarse case by its command |
| tests/test_kit.py | The loader's files for each of the five processes, a device left out, an unknown model (nokit), an unknown process and a library without the section |
| tests/test_spec.py | The nine corners of the locked files and six refused corner tables |

The test cases tests/cases/gmid_coarse and tests/cases/gmid_fine were made by `tallysar gmid --plan tests/cases/gmid_coarse.toml --out tests/cases/gmid_coarse` and the same for gmid_fine, which each CSV file names in its second line. A test rebuilds the coarse case and requires the same rows. No failing case is kept as a listed miss in this step.

## 8. Runs and CI time

The ngspice runs that this step adds are listed below, with their CPU time.

| Run | Count | CPU time |
|---|---|---|
| Sweep of one device at one corner (`make`) | 18 | 4.6 to 6.2 s, 97 s in all |
| Separate .op on the whole library (`make`) | 2 | 13 s each |
| Rebuild of the coarse case, sweep and check (tests) | 2 | about 14 s |
| Failed run with an unknown model (tests) | 1 | under 1 s |
| Dense study (outside CI) | 5 | 39 to 64 s a sweep, 14 s for its check |
| Check at every corner (outside CI) | 27 | 235 s in all, 15 s a check |

`tallysar gmid` took 123 to 144 CPU s in the eight runs of the product plan made for this report and its five CI runs (the table above is from the first), which is 75 to 80 s of wall time on two cores with the writing of the tables. The issue had expected well under a minute on two cores for the grid it named. The grid of section 1.1 holds about ten times the curves, because the named grid interpolated gm/ID with up to 17 % error.

.ci/run was run on a clean clone with `taskset -c 0,1` (two cores) and an empty HOME. The runs are listed below. Each ended in SIGNOFF OPEN.

| Commit | .ci/run | make check | tallysar gmid | Tests | Faults check |
|---|---|---|---|---|---|
| 13720ec, first commit of this step | 218 s | 213 s | 123 CPU s | 61 s, 493 passed, 4 listed misses | 34 s |
| 6530773, report and study | 211 s | 206 s | 126 CPU s | 50 s, 496 passed, 4 listed misses | 35 s |
| df61623, gmin of the check | 227 s | 220 s | 137 CPU s | 53 s, 497 passed, 4 listed misses | 36 s |
| d2a2060, final code commit (sweep runs in their own module) | 216 s | 210 s | 127 CPU s | 47 s, 497 passed, 4 listed misses | 36 s |

Before this step the same run took 114 s, so the step adds about 100 to 110 s. The later commits touch only this report. The lock check is not applicable in the clone, because it has no locked copy beside it. `signoff lock` passed in the working tree.
