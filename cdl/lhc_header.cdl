* lhc_header: leakage header, VDD -> VDDL. Hand-written schematic (not from layout).
* The study's choice (sensor/design.json, bias "zd"): two sg13_hv_pmos in series, each
* 500 fingers x 2 um (1000 um), L = 0.45 um, each in its own NWell with body = its own source.
*  stage 1 (top): gate = source = VDD (Vgs = 0): the saturated leakage device sets the
*       current, so VDD barely moves it (line sensitivity).
*  stage 2 (bottom): diode-connected (gate = drain = VDDL).
* Chosen so that a wrong gate on the current-setting device (to VSS, VDDL, MID or its
* drain) drives VDDL far out of its band; see reports/header.md for the full fault matrix.
* VSS is a port for the block's guard ring (ptap), no device connects to it here.
*
* Template: {name} and {devices} are filled from the cell's parameters. {devices} is one
* line per stage k = 1..{stages} from VDD (node 0) down to VDDL (node {stages}), inner nodes
* N1.., each written from the rule of its bias below (w = total width of all its fingers,
* ng = fingers):
*@stage zero_vgs MP{k} {drain} {source} {source} {source} sg13_hv_pmos m=1 w={w_total}u l={l}u ng={ng}
*@stage diode MP{k} {drain} {drain} {source} {source} sg13_hv_pmos m=1 w={w_total}u l={l}u ng={ng}
.SUBCKT {name} VDDL VDD VSS
{devices}
.ENDS
