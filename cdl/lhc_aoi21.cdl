* lhc_aoi21: Y = !((A1 & A2) | B1). Hand-written schematic; {braces} are filled from the
* parameters. NMOS: A1 (at the output) in series with A2 (at VSS), both parallel to B1.
* PMOS: A1 and A2 in parallel from VDD to N1, then B1 from N1 to the output.
.SUBCKT {name} A1 A2 B1 Y {supply_ports}
MN0 Y A1 N2 VSS {nmos} m=1 w={wn}u l={l}u ng=1
MN1 N2 A2 VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MN2 Y B1 VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MP0 N1 A1 {vpos} {vpos} {pmos} m=1 w={wp}u l={l}u ng=1
MP1 N1 A2 {vpos} {vpos} {pmos} m=1 w={wp}u l={l}u ng=1
MP2 Y B1 N1 {vpos} {pmos} m=1 w={wp}u l={l}u ng=1
.ENDS
