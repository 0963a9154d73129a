* Two leaves a and b joined by net N in a small top cell, written for
* tests/test_top_wire_loads.py. N holds 30 fF in the flat netlist, 10 fF
* of it inside leaf a and 5 fF inside leaf b.
.subckt top VSS N
Cw0 N VSS 2.0e-14
Cw1 n xa_inner 1e-14
Cw2 xa_inner VSS 4f
.ends top
