* lhc_dfrn: falling-edge D flip-flop, asynchronous active-low reset. Hand-written schematic;
* {braces} are filled from the cell's parameters (wn/wp internal widths, wnq/wpq the output
* inverters' total widths, drive their finger count).
* cn = !CLK, cp = !cn. Master: transmission gate D-m1 on while CLK high, MF = NAND(M1, RESET_B),
* clocked inverter MF -> M1 on while CLK low. Slave: clocked inverter MF -> S1 on while CLK low,
* SF = NAND(S1, RESET_B), clocked inverter SF -> S1 on while CLK high. Q = !SF, QN = !S1.
.SUBCKT {name} CLK D RESET_B Q QN {supply_ports}
* clock phases
MNC0 CN CLK VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MPC0 CN CLK VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
MNC1 CP CN VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MPC1 CP CN VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
* master input transmission gate
MNT0 M1 CP D VSS {nmos} m=1 w={wn}u l={l}u ng=1
MPT0 M1 CN D VDD {pmos} m=1 w={wp}u l={l}u ng=1
* master feedback: clocked inverter MF -> M1 (clock devices on the supply side)
MNF0 M1 MF XM VSS {nmos} m=1 w={wn}u l={l}u ng=1
MNF1 XM CN VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MPF0 M1 MF YM VDD {pmos} m=1 w={wp}u l={l}u ng=1
MPF1 YM CP VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
* master NAND
MNM0 ZM M1 VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MNM1 MF RESET_B ZM VSS {nmos} m=1 w={wn}u l={l}u ng=1
MPM0 MF M1 VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
MPM1 MF RESET_B VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
* slave input: clocked inverter MF -> S1, on while CLK low
MNS0 S1 MF XS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MNS1 XS CN VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MPS0 S1 CP YS VDD {pmos} m=1 w={wp}u l={l}u ng=1
MPS1 YS MF VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
* slave feedback: clocked inverter SF -> S1, on while CLK high
MNS2 S1 CP XS2 VSS {nmos} m=1 w={wn}u l={l}u ng=1
MNS3 XS2 SF VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MPS2 S1 SF YS2 VDD {pmos} m=1 w={wp}u l={l}u ng=1
MPS3 YS2 CN VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
* slave NAND
MNN0 ZS S1 VSS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MNN1 SF RESET_B ZS VSS {nmos} m=1 w={wn}u l={l}u ng=1
MPN0 SF S1 VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
MPN1 SF RESET_B VDD VDD {pmos} m=1 w={wp}u l={l}u ng=1
* outputs
MNQ0 Q SF VSS VSS {nmos} m=1 w={wnq}u l={l}u ng={drive}
MPQ0 Q SF VDD VDD {pmos} m=1 w={wpq}u l={l}u ng={drive}
MNQ1 QN S1 VSS VSS {nmos} m=1 w={wnq}u l={l}u ng={drive}
MPQ1 QN S1 VDD VDD {pmos} m=1 w={wpq}u l={l}u ng={drive}
.ENDS
