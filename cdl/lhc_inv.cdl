* lhc_inv: Y = !A. Hand-written schematic; {braces} are filled from the cell's parameters.
* {vpos} is the PMOS supply of the domain (VDDL or VDD); a VDDL cell still carries the VDD
* rail as a pin, with nothing on it.
.SUBCKT {name} A Y {supply_ports}
MN0 Y A VSS VSS {nmos} m=1 w={wn_total}u l={l}u ng={nf}
MP0 Y A {vpos} {vpos} {pmos} m=1 w={wp_total}u l={l}u ng={nf}
.ENDS
