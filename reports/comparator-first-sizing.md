# sar10_comp first-pass sizing

This is a first pass by hand calculation. It gives the comparator sizes that the first layout and benches are built on, before the sizer exists. The sizer replaces every value below from the gm/ID tables and the extracted netlists, and this report is then out of date. The sizes are held in design/sar10/sar10_comp.toml.

## 1. Circuit

The comparator is a StrongARM latch whose input stage has six nfet pairs on one tail device and one pair of drain nodes (dp, dn). The signal pair is driven by dacp and dacn. Ripple pair i is driven by can_p[i] and can_n[i] with its drains crossed (can_p[i] on dn, can_n[i] on dp), so that its current subtracts and the decision follows (dacp − dacn) − gi·(can_p[i] − can_n[i]). Each side of every pair is built from unit devices, one instance each, in the ratio 33 : 16 : 8 : 4 : 2 : 1 (signal pair first), which is 64 units a side and 128 in all.

The latch nodes (lp, ln) are reset to vdd with the drain nodes while clkc is low. Each latch node drives one inverter only, so both see the same load. The inverter outputs (sp, sn) set a NOR latch (q, qb) that holds the decision through the reset phase, and drive a NOR whose output is buffered by three inverters to ready. outp is driven from qb and outn from q. ready passes four gates after sp or sn rises, and outp two, so outp is valid when ready rises.

## 2. Input unit

The unit is W = 1.0 um, L = 0.3 um. Its sizing is set by the ripple gain error, the only row that the unit's mismatch reaches, since a common offset does not change a SAR's linearity.

The threshold mismatch coefficient of nfet_01v8 in the kit is 7.356 mV·um (sky130_fd_pr__nfet_01v8__vth0_slope1 in the kit's invariant parameters). For the unit's gate area of 0.3 um² this gives sigma(Vth) = 7.356/sqrt(0.3) = 13.4 mV a device. At a fixed gate voltage a threshold shift changes a device's gm by −dVth/Vov, so pair i with 2^i units a side has a relative gain sigma of 13.4 mV/(Vov·sqrt(2·2^i)). The overdrive at the start of integration is taken as 0.2 V.

The ripple gain error weights pair i by C[i]/(Ctot + Cp) = 16·2^i/(528 + Cp). With Cp taken as 10 % of Ctot (581 Cu in all) the weights are 0.0275·2^i. The table below gives the sigma of each pair's term.

| Pair | Units a side | Gain sigma | Weight | Term sigma |
|---|---|---|---|---|
| 0 | 1 | 4.7 % | 0.028 | 0.13 % |
| 1 | 2 | 3.4 % | 0.055 | 0.18 % |
| 2 | 4 | 2.4 % | 0.110 | 0.26 % |
| 3 | 8 | 1.7 % | 0.220 | 0.37 % |
| 4 | 16 | 1.2 % | 0.441 | 0.52 % |

The row's figure is the sum of the magnitudes of the terms. Its mean is 0.798 × 1.46 % = 1.17 % and its sigma is 0.603 × 0.72 % = 0.44 %. The worst of 40 samples lies near 2.2 sigma above the mean, at about 2.1 %, against the limit of 2.5 %. A unit of 1.0 um × 0.15 um would give about 3.0 % and fail. The margin is thin, so the sizer must set the unit from the measured gain ratios and the inversion level.

The offset from the 128 units, referred to the signal pair, is 13.4 mV × sqrt(128)/33 = 4.6 mV (1.7 LSB) sigma. This is larger than the ±1 LSB steps of the decision bench, so that bench judges its decisions at the corners only, where the devices match.

## 3. Noise

All six pairs share the drain nodes, so every unit adds noise while only the 33 signal units carry the signal. During integration each drain node falls by about one nfet threshold (Vt ≈ 0.45 V) before the latch takes over. Integrating the white drain current noise 4kTγgm over that time on the drain node capacitance C gives an input-referred variance of

vn² = 4kTγ·(64/33)²/(C·Vt·gm/ID).

With γ = 1, gm/ID = 10 /V (Vov ≈ 0.2 V) and C = 80 fF (64 drain junctions and overlaps of about 0.8 fF each, with the latch sources and the reset drains), vn = 0.42 mV, or 0.16 LSB. The latch adds roughly a fifth more, which gives about 0.19 LSB against the sizing target of 0.20 LSB and the limit of 0.25 LSB. Without the ripple pairs the factor (64/33)² would be 1 and the estimate would be 0.08 LSB, which is why a sizing on the signal pair alone reads far too low.

## 4. Other devices

The other devices are sized as listed below.

| Devices | Size | Reason |
|---|---|---|
| Tail | 8 fingers of 2.0/0.15 um | Deep triode when clkc is high, so the tail node stays near 0.1 V and the inputs keep their overdrive |
| Latch nfets | 2 fingers of 1.0/0.15 um a side | Regeneration gm against the drain and latch node capacitance |
| Latch pfets | 2 fingers of 1.0/0.15 um a side | As the nfets |
| Reset pfets | 1.0/0.15 um on each of lp, ln, dp, dn | Reset of about 100 fF within the 5 ns low phase |
| Latch inverters and NOR gates | nfet 0.5 um, pfet 1.0 um (2.0 um in series), L 0.15 um | Small, equal load on lp and ln |
| Output and ready buffers | nfet 1.0 um, pfet 2.0 um, L 0.15 um | Drive of about 10 fF of logic input |

## 5. First simulation

The decision bench (benches/comparator.sp) was run once on the schematic, before the layout existed, with `signoff sim signoff/sar10.toml comparator --schematic --samples 0` at each CI corner. All six pairs decided ±1 LSB in the right sense at every corner. The delays from the clkc edge to ready are listed below. The figures on the extracted netlist come from the sign-off run. That bench was later replaced by benches/decision.sp (reports/comparator-repair.md).

| Corner | Delay at 1 LSB | Delay at 1 uV |
|---|---|---|
| tt | 0.35 ns | 0.49 ns |
| ss_cold | 0.45 ns | 1.00 ns |
| ff_hot | 0.30 ns | 0.38 ns |

The average supply current at tt with the clock at 100 MHz and a 1 LSB input was 44 uA from 1.8 V, or 79 uW (one hand-written transient of the schematic).
