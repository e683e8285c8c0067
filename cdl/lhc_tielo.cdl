* lhc_tielo: L_LO = 0 through an NMOS. The PMOS is diode-connected (gate = drain = TIE) and
* holds TIE high; TIE drives the gate of the output NMOS. Hand-written; {fields} from params.
.SUBCKT {name} L_LO {supply_ports}
MP0 TIE TIE VDD VDD {pmos} m=1 w={wp_total}u l={l}u ng={nf}
MN0 L_LO TIE VSS VSS {nmos} m=1 w={wn_total}u l={l}u ng={nf}
.ENDS
