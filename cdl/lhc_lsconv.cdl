* lhc_lsconv: split-level converter, A in the VDDL domain -> Y = A at VDD (1.2 V).
* Wilson-current-mirror level shifter: input inverter on VDDL (AN); MN1 (A) pulls N1 through
* MP5 into the diode MP3 (N2), mirrored by MP4 onto OB; MN2 (AN) pulls OB down; MP5's gate on
* OB cuts the mirror current once OB is high; output inverter on VDD: Y = !OB.
* The input PMOS sits in a VDDL NWell, every other PMOS in a VDD NWell (body VDD).
.SUBCKT {name} A Y VDD VDDL VSS
MNI AN A VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MPI AN A VDDL VDDL {pmos} m=1 w={wp}u l={l}u ng=1
MN1 N1 A VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MN2 OB AN VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MP3 N2 N2 VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
MP4 OB N2 VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
MP5 N1 OB N2 VDD {pmos} m=1 w={wp}u l={l}u ng=1
MNO Y OB VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MPO Y OB VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
.ENDS
