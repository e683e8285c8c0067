* lhc_nor2: Y = !(A | B). Hand-written schematic; {braces} are filled from the parameters.
* NMOS in parallel; PMOS series stack from {vpos}: A at the supply, B at the output.
.SUBCKT {name} A B Y {supply_ports}
MN0 Y A VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MN1 Y B VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MP0 N1 A {vpos} {vpos} {pmos} m=1 w={wp}u l={l}u ng=1
MP1 Y B N1 {vpos} {pmos} m=1 w={wp}u l={l}u ng=1
.ENDS
