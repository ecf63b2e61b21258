* ------------------------------------------------------------------
* sequence_cells.spice    behavioural kit cells for the sequence bench
* ------------------------------------------------------------------
* Each cell is an RC delay and a B-source, with the kit's pin order.
* buf_1 switches at 30 % of VPWR, so that it rises sooner than it
* falls and the clock path's rise and fall delays differ.
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
Rin  A   in  1k
Cin  in  VGND 300f
Bx   X   VGND v = v(VPWR, VGND)*0.5*(1 + tanh((v(in, VGND) - 0.3*v(VPWR, VGND))/0.05))
.ends

.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
Rin  A   in  1k
Cin  in  VGND 150f
Bx   X   VGND v = v(VPWR, VGND)*0.5*(1 + tanh((v(in, VGND) - 0.5*v(VPWR, VGND))/0.05))
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
Rin  A   in  1k
Cin  in  VGND 2f
By   Y   VGND v = v(VPWR, VGND)*0.5*(1 - tanh((v(in, VGND) - 0.5*v(VPWR, VGND))/0.05))
.ends
