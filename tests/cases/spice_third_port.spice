* Capacitors to a third port are left out
.subckt third_port c0 c1 b
.param cmain = {gauss(4f, 0.02, 2)}
rfeed c0 n0 r = 10 tc1 = 0.001
cmain n0 c1 {cmain}
cshield n0 b 7f
cacross c1 b 'cmain'
.ends third_port
