* lhc_lsconv: VDDL-domain input A (0..VDDL, 0.15-0.45 V) -> Y at VDD (1.2 V), Y = A.
* Hand-written schematic (not derived from layout). Kit device names, L and W in um.
* A leakage-limited cross-coupled converter in the spirit of the split-control converter
* (Kim et al., ESSCIRC 2012): the pull-up of each side is split into a zero-Vgs lv PMOS
* that only leaks (sets a pull-up current far below what the lv NMOS delivers with
* VDDL on its gate) and a cross-coupled lv PMOS that cuts that path once the side is low,
* so no static current flows in either state.
* Template: {braces} are filled from the cell's parameters (defaults = the study's sizes:
* w_in 0.3, w_pd 0.8, w_lim 1.17 x 8 fingers, w_cc 0.33: the widest limiter and the
* narrowest cross-coupled PMOS, so that the leakage pull-up follows the ring at 125 C).
* The layout draws MO2 as {nf_o2} fingers; total widths are the study's.
.SUBCKT {name} A Y VDDL VDD VSS
* complement of A in the VDDL domain: lv devices so that AB gets close to 0 V (an hv
* inverter left ~40 mV, which multiplies XN2's off-leakage and failed at ss -40 C), each
* side a stack of two: a plain lv inverter leaks tens of pA into VDDL at 27 C, comparable
* to the header current, and pulled VDDL down by 25 mV
MI1PA AB A I1P VDDL {pmos} w={w_in}u l={l}u ng=1
MI1PB I1P A VDDL VDDL {pmos} w={w_in}u l={l}u ng=1
MI1NA AB A I1N VSS {nmos} w={w_in}u l={l}u ng=1
MI1NB I1N A VSS VSS {nmos} w={w_in}u l={l}u ng=1
* pull-downs: two stacked lv NMOS per side; the stack cuts off-leakage about 10x,
* which widens the on/off window at 0.15-0.2 V of gate drive
MN1A X A N1 VSS {nmos} w={w_pd}u l={l}u ng=1
MN1B N1 A VSS VSS {nmos} w={w_pd}u l={l}u ng=1
MN2A Z AB N2 VSS {nmos} w={w_pd}u l={l}u ng=1
MN2B N2 AB VSS VSS {nmos} w={w_pd}u l={l}u ng=1
* split pull-ups: leakage limiter (gate = source = VDD) in series with the cross-coupled PMOS
* limiter 9.4 um (was 4 um): between the stacked NMOS off-leakage (0.8 um, stacked) and
* their on current at 0.2 V, and fast enough to follow the ring at 125 C (ss 0.8 MHz)
ML1 P1 VDD VDD VDD {pmos} w={w_lim_total}u l={l}u ng={nf_lim}
MC1 X Z P1 VDD {pmos} w={w_cc}u l={l}u ng=1
ML2 P2 VDD VDD VDD {pmos} w={w_lim_total}u l={l}u ng={nf_lim}
MC2 Z X P2 VDD {pmos} w={w_cc}u l={l}u ng=1
* output: two lv inverters at VDD (the study used hv ones, whose ThickGateOx cannot stay
* inside a 5.04 um row next to lv rows; lv ones draw more crowbar on Z's slow edges)
MO1P ZB Z VDD VDD {pmos} w={w_o1}u l={l}u ng=1
MO1N ZB Z VSS VSS {nmos} w={w_o1}u l={l}u ng=1
MO2P Y ZB VDD VDD {pmos} w={w_o2_total}u l={l}u ng={nf_o2}
MO2N Y ZB VSS VSS {nmos} w={w_o2_total}u l={l}u ng={nf_o2}
.ENDS
