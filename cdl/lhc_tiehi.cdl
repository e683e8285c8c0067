* lhc_tiehi: L_HI = 1 through a PMOS. The NMOS is diode-connected (gate = drain = TIE) and
* holds TIE low; TIE drives the gate of the output PMOS. Hand-written; {fields} from params.
.SUBCKT {name} L_HI {supply_ports}
MN0 TIE TIE VSS VSS {nmos} m=1 w={wn_total}u l={l}u ng={nf}
MP0 L_HI TIE VDD VDD {pmos} m=1 w={wp_total}u l={l}u ng={nf}
.ENDS
