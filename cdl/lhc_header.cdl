* lhc_header: leakage header, VDD -> VDDL. Hand-written schematic (not from layout).
* Two sg13_hv_pmos in series, each 500 fingers x 2 um (1000 um), L = 0.45 um,
* each in its own NWell with body = its own source.
*  XH0 (top): gate = source = VDD (Vgs = 0): the saturated leakage device sets the
*       current, so VDD barely moves it (line sensitivity).
*  XH1 (bottom): diode-connected (gate = drain = VDDL).
* Chosen so that a wrong gate on the current-setting device (to VSS, VDDL, MID or its
* drain) drives VDDL far out of its band; see reports/header.md for the full fault matrix.
* VSS is a port for the block's guard ring (ptap), no device connects to it here.
.SUBCKT lhc_header VDDL VDD VSS
XH0 MID VDD VDD VDD sg13_hv_pmos w=1000u l=0.45u ng=500
XH1 VDDL VDDL MID MID sg13_hv_pmos w=1000u l=0.45u ng=500
.ENDS lhc_header
