# tallysar

tallysar is a Python tool that sizes, draws and verifies SAR ADCs on the SKY130 process. It is proved on the SAR10 core, a 10-bit 10 MS/s differential SAR ADC core with one redundant decision and reference ripple cancellation. The core is built from four cells (sar10_comp, sar10_dac, sar10_rdac and sar10_core). Each cell has a generated schematic, a layout drawn by the tool's own klayout.db primitives, and benches that run on its extracted netlist at every corner of the specification.

The first cell built is sar10_comp, the six-pair StrongARM comparator. The sizer sizes it (reports/comparator-sizing.md): the input unit from the gm/ID tables and a fixed-seed kit Monte Carlo of its gm, the pair counts from the gain bench's measured path gains of the comparator as built (design/sar10/comparator_measured.toml, written by `python3 -m tallysar.sizing.measured` from a sign-off run), each centred between the gains measured at the CI corners, a drain-node load from a closed form of the integration noise, and a timing budget of the conversion from the kit's standard-cell Liberty file. Its schematic and layout are generated from the sizing record (`tallysar comp --record`). Its layout is drawn as two mirror images about the axis between its P and N halves. Its input array takes any unit counts, which a common-centroid placer (tallysar/layout/placer.py) arranges with an off dummy at the outer end of every row, and a channel router (tallysar/layout/router.py) wires the rows. Its decision bench (benches/decision.sp) finds the trip point by bisection and refers every decision to it (reports/comparator-repair.md). Its sequence bench (tallysar/benches/sequence.py with benches/sequence.sp) clocks it at the timing budget's clock phases of each corner and decides small inputs right after full-scale decisions of the same sign, and the reset pfets of its drain nodes are sized on the node (reports/comparator-sizing.md, section 11). The sizer reads the specification specs/sar10.toml. Its first step derives the residue bound of the ripple cancellation, checks it against a brute force over every decision pattern and chooses the number of cancelled bits (reports/residue.md). The one output code function of the project is tallysar.conversion.output_code. The sizer's second step sizes the unit capacitor from the mismatch of the kit's metal-finger capacitor model, found by a fixed-seed ngspice Monte Carlo and checked against the model's own expression, and sizes the decoupling capacitor between the references (reports/capacitors.md). `tallysar gmid` sweeps the gm/ID tables of the kit's 1.8 V nfet and pfet at every corner of the specification, which the comparator sizing reads, and checks them against a separate operating point on the kit's whole library (reports/gmid.md). The comparator gain bench (tallysar/benches/comparator.py with benches/comparator.sp) measures the path gain of every ripple pair with its gates floating on the core's capacitances, at the CI corners and in 40 mismatch samples, and is checked once against trip-point shifts (reports/comparator-gain.md). It scales every metal capacitance of the floating nets, the comparator's extracted wiring included, by the kit's corner factor, and takes each target from the main plate's measured transfer. The switch sizing sizes the main DAC's bottom-plate switches and drivers from their swept large-signal currents at ss_cold, the bootstrapped sampling switch from its tracking time and an estimate of the sampled SNDR, and checks the gate drive of every vcm switch (design/sar10/switches.toml, reports/switch-sizing.md). `python3 -m tallysar.benches.switches` runs the sized switches at schematic level at ss_cold, outside CI. The DAC's half unit is a metal-finger capacitor whose geometry the sizer solves from the sized Cu over the plan design/sar10/unit_cap.toml, and `tallysar cuarray --record` draws it in the test cell sar10_cu_array, an 8 × 8 array of half units in a ring of dummies between a poly and a met4 shield. Its unit bench (tallysar/benches/unit_cap.py) reads the extracted coupling elements at the CI corners, and because signoff's lvs refuses a cell without devices, an own check of the port nets in the GDS stands in (reports/unit-capacitor.md). The other sizing steps, the other cells and most benches are not built yet, and signoff/pending lists each of them.

## 1. Requirements

The project needs the tools below on the machine. They are not installed by pip.

| Tool | Use |
|---|---|
| signoff | Sign-off of every cell: DRC, LVS, extraction, the specification's rows, faults |
| ngspice 45 | Benches |
| Magic and Netgen | Extraction and LVS, run by signoff |
| KLayout | DRC deck, run by signoff |
| sky130A kit under PDK_ROOT | Models, rules, layer map |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN passed every check that is not listed in signoff/pending, and is not a sign-off.

The Python packages are numpy, scipy, sympy, pandas and klayout, with pytest, pytest-xdist and matplotlib for the tests. matplotlib draws the plots of the reports (`pip install -e ".[plot]"`). All of them are served by PyPI, so none is replaced.

## 2. Install

```
python3 -m pip install -e ".[test]"
```

## 3. Commands

The two commands below are the whole flow.

| Command | Action |
|---|---|
| `make` | Sizes the core from specs/sar10.toml (build/sizing/sar10.json), sweeps the gm/ID tables (build/gmid/), writes the cell schematics (design/sar10/) and draws the layouts of sar10_comp and sar10_cu_array (build/gds/) |
| `make check` | Sizes the core, sweeps the gm/ID tables, draws the layouts, runs the tests and `signoff run signoff/sar10.toml` at the CI corners tt, ss_cold and ff_hot |

`make test` runs the tests on every usable core (`JOBS`, by default the count of `nproc`). `make check` hands them its own sizing record (`make test RECORD=build/sizing/sar10.json`), which they refuse if it was sized from other input files or by another form of the sizer. Without a record they size the specification afresh. `make release-check` runs `signoff run signoff/sar10_release.toml --release` at all nine corners, outside CI. `.ci/run` installs what CI uses and runs `make check` with an empty HOME. `tallysar gmid-plot` and `tallysar gmid-study` make the plot and the interpolation study of reports/gmid.md, outside CI. `python3 -m tallysar.benches.switches --record build/sizing/sar10.json` runs the switch bench of reports/switch-sizing.md, outside CI. `python3 -m tallysar.studies.vpp_extraction` extracts the kit's own metal-finger capacitor layout under a new name and compares it with its model, outside CI. `python3 -m tallysar.benches.comparator_trip --header H --netlist N` makes the trip-point check of reports/comparator-gain.md on the header and netlist of a `signoff sim` run folder, outside CI. After the comparator is resized, a sign-off run measures it and `python3 -m tallysar.sizing.measured --run "..."` writes its gains and delays for the next sizing; the record says whether the measured comparator is the one it sizes.

CI must end within 60 minutes on two cores, and each stage has a share of that time (tallysar architecture, section 5.7). The stage times of `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on a clean clone are listed below, from runs F and G of reports/comparator-gain.md (section 11.4) on 114bb3e. Each later step's report gives its own line of this table.

| Stage | Share | Time on two cores |
|---|---|---|
| gm/ID tables, sizing, schematics, layouts | 5 min | 267 to 269 s |
| Tests | 5 min | 73 s |
| drc, lvs and pex | 6 min | 8 to 9 s |
| spec at the three CI corners and 40 samples | 28 min | 276 s |
| faults | 10 min | 128 to 130 s |
| Margin | 6 min | |
| .ci/run in all | 60 min | 749 to 755 s |

## 4. Files

The project is laid out as listed below.

| Path | Contents |
|---|---|
| tallysar/ | Python package: specification reader, sizer, output code, cell netlists, layout library and generators, command line |
| specs/ | The specification of the SAR10 core, read by the sizer |
| design/sar10/ | Cell parameters, first and measured parasitic values, the gm/ID sweep plan, the switch sizing plan, the half unit's search plan, study plans (studies/) and generated schematics |
| benches/ | ngspice decks run by signoff |
| signoff/ | Locked specification, project configuration and the pending list |
| tests/ | pytest tests, planted faults (tests/faults), own inputs (tests/cases) and outside files (tests/fixtures) |
| reports/ | Short design reports |
| doc/ | Review table |
