* lhc_nand2en: Y = !(A & EN). Hand-written schematic; {braces} are filled from the parameters.
* NMOS series stack: A at VSS, EN at the output, each device {nf} parallel fingers (totals);
* PMOS in parallel from {vpos} (VDDL or VDD), each device {nfp} fingers.
* A VDDL cell still carries the VDD rail as a pin, with nothing on it.
.SUBCKT {name} A EN Y {supply_ports}
MN0 N1 A VSS VSS {nmos} m=1 w={wn_total}u l={l}u ng={nf}
MN1 Y EN N1 VSS {nmos} m=1 w={wn_total}u l={l}u ng={nf}
MP0 Y A {vpos} {vpos} {pmos} m=1 w={wp_total}u l={l}u ng={nfp}
MP1 Y EN {vpos} {vpos} {pmos} m=1 w={wp_total}u l={l}u ng={nfp}
.ENDS
