# First cell report: sar10_comp through sign-off

This report covers the first central cell, sar10_comp, taken from a hand-sized schematic through layout, DRC, LVS, extraction and a first bench in CI.

## 1. Results

The comparator layout (1163 um², 174 devices) passed the kit's KLayout deck and Magic's full rules, matched its schematic in LVS (174 devices, 18 ports) and was extracted with parasitics "c" (270 fF of wiring), in `signoff run signoff/sar10.toml --only drc,lvs,pex`.

The decision bench (benches/comparator.sp) decided ±1 LSB in the right sense for all six pairs at every CI corner on the schematic. On the extracted netlist every pair decided wrongly at ±1 LSB. A run of the ff_hot extracted deck with larger steps decided the signal pair right at 10 mV and not at 2.652 mV, so the extracted comparator has a systematic input offset between 2.6 mV and 10 mV that favours dacp. The extracted coupling capacitances are not mirror images: clkc couples 0.63 fF to dn and 0.16 fF to dp, and the ready chain (rb, r1, r2) couples about 1 fF to lp and dp and almost nothing to ln and dn. The layout must be made symmetric about the dp/dn axis, with clkc and the ready chain routed away from or equally over both halves. Until then the row comparator_sense and the fault that depends on it are held open in signoff/pending. The repair, with the mirrored layout and the decision bench (benches/decision.sp) that replaced this bench, is described in reports/comparator-repair.md.

The delay from the clkc edge to ready at 1 LSB on the extracted netlist was 0.67 ns at tt, 0.92 ns at ss_cold and 0.54 ns at ff_hot (`signoff sim signoff/sar10.toml comparator --samples 0`). These delays were measured with the offset in place, so the input was well beyond 1 LSB from the trip point.

## 2. Runs and time

The comparator bench is one 140 ns transient a run. A sign-off run makes 3 corner runs and 40 mismatch samples at tt, because the locked row ripple_gain_error names the comparator bench with 40 samples, and the fault entry makes 3 more. The tests make 11 short ngspice runs of the deck on stand-in outputs.

The measured time of .ci/run is given in the closing section below.
