* lhc_lsconv: VDDL-domain input A (0..VDDL, 0.15-0.45 V) -> Y at VDD (1.2 V), Y = A.
* Hand-written schematic (not derived from layout). Kit device names, L and W in um.
* A leakage-limited cross-coupled converter in the spirit of the split-control converter
* (Kim et al., ESSCIRC 2012): the pull-up of each side is split into a zero-Vgs lv PMOS
* that only leaks (sets a pull-up current far below what the lv NMOS delivers with
* VDDL on its gate) and a cross-coupled lv PMOS that cuts that path once the side is low,
* so no static current flows in either state.
.SUBCKT lhc_lsconv A Y VDDL VDD VSS
* complement of A in the VDDL domain: lv devices so that AB gets close to 0 V (an hv
* inverter left ~40 mV, which multiplies XN2's off-leakage and failed at ss -40 C), each
* side a stack of two: a plain lv inverter leaks tens of pA into VDDL at 27 C, comparable
* to the header current, and pulled VDDL down by 25 mV
XI1PA AB A I1P VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XI1PB I1P A VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XI1NA AB A I1N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1NB I1N A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* pull-downs: two stacked lv NMOS per side; the stack cuts off-leakage about 10x,
* which widens the on/off window at 0.15-0.2 V of gate drive
XN1A X A N1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XN1B N1 A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XN2A Z AB N2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XN2B N2 AB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* split pull-ups: leakage limiter (gate = source = VDD) in series with the cross-coupled PMOS
* limiter 4 um: between the stacked NMOS off-leakage (0.8 um, stacked) and their on
* current at 0.2 V (~0.8x of 1 um x 30..300) at every corner and temperature
XL1 P1 VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
XC1 X Z P1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XL2 P2 VDD VDD VDD sg13_lv_pmos w=4u l=0.13u ng=4
XC2 Z X P2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* output: two hv inverters at VDD; Vthn + |Vthp| of hv devices is close to 1.2 V,
* so Z's slow, leakage-limited edges cause little crowbar current
XO1P ZB Z VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1
XO1N ZB Z VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XO2P Y ZB VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1
XO2N Y ZB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
.ENDS lhc_lsconv
