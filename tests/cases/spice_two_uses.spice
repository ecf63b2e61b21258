* One random parameter used by two parallel capacitors
.subckt two_uses c0 c1 mult=1
.param cunit = {1e-15*(1+mc_mm_switch*agauss(0,0.01,1)/sqrt(mult))}
ca c0 c1 c = {cunit}
cb c1 c0 'cunit'
.ends two_uses
