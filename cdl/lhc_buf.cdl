* lhc_buf: Y = A through two inverters, A -> X -> Y. Hand-written; {braces} are filled from
* the cell's parameters. The first stage has nf1 fingers of wn / wp each (m={nf1}); the output
* stage nf fingers. {vpos} is the PMOS supply of the domain (VDD or VDDL).
.SUBCKT {name} A Y {supply_ports}
MN0 X A VSS VSS {nmos} m={nf1} w={wn}u l={l}u ng=1
MP0 X A {vpos} {vpos} {pmos} m={nf1} w={wp}u l={l}u ng=1
MN1 Y X VSS VSS {nmos} m=1 w={wn_total}u l={l}u ng={nf}
MP1 Y X {vpos} {vpos} {pmos} m=1 w={wp_total}u l={l}u ng={nf}
.ENDS
