* lhc_header: leakage header, a stack of {stages} series sg13_hv PMOS from VDD (stage 1
* source) to VDDL (last stage drain), inner nodes N1..N<stages-1>. Hand-written schematic rule,
* filled per stage by cellkit.cells.header.cdl_fields (not from the layout):
*   stage k:  MPk <node k> <gate> <node k-1> <node k-1> sg13_hv_pmos w=2*nf*w l=l ng=2*nf
*   bias zero_vgs: gate = node k-1 (gate = source = body; off-biased leakage device)
*   bias diode:    gate = node k   (gate = drain, body = source)
* Node 0 is VDD, node <stages> is VDDL. VSS only ties the substrate (ptap ring).
.SUBCKT {name} VDD VDDL VSS
{devices}
.ENDS
