* twin capacitor: one random parameter used by two capacitors
.lib mismatch
.param mc_mm_switch=1

.subckt twin c0 c1
.param ctot = {10e-15*(1+mc_mm_switch*agauss(0,0.01,1))}
c1 c0 c1 {0.5*ctot}
c2 c0 c1 {0.5*ctot}
.ends twin
.endl mismatch
