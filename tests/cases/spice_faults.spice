* Subcircuits that must not evaluate
.subckt undefined_name c0 c1
c1 c0 c1 {cnowhere*2}
.ends undefined_name
.subckt garbled c0 c1
.param cbad = '2*(1f+'
c1 c0 c1 {cbad}
.ends garbled
.subckt infinite c0 c1
.param czero = 0
c1 c0 c1 {1f/czero}
.ends infinite
.subckt circular c0 c1
.param cloop = {2*cloop}
c1 c0 c1 {cloop}
.ends circular
.subckt bad_element c0 c1
c1 c0 c1 {1f
.ends bad_element
.subckt no_ends c0 c1
c1 c0 c1 1f
