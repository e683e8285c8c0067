# dfrn benches (pre-layout, from cdl/lhc_dfrn.cdl)

    python -m bench.dfrn.run function     # tt/ss/ff x -40/27/125 C
    python -m bench.dfrn.run counter      # fastest clock the 8-bit ripple counter counts

Supplies: tt 1.20 V, ss 1.08 V, ff 1.32 V. Input slews 50 ps (0-100 %), 5 fF on Q and QN.
Decks run in build/spice/ (never committed).

Function (capture on the falling edge, no change on the rising edge, D pulse while the
master is closed, reset held across an edge, release while CLK is low, asynchronous reset
pulses with CLK high and low): passes at all nine points (run of 2026-12, dfrn_1).

| corner | T (C) | CLK->Q rise (ps) | CLK->Q fall (ps) | RESET_B->Q (ps) | Q rise / fall 20-80 % (ps) |
|---|---|---|---|---|---|
| tt | -40 | 307 | 239 | 87 | 46 / 35 |
| tt | 27 | 311 | 243 | 89 | 49 / 37 |
| tt | 125 | 316 | 250 | 90 | 53 / 41 |
| ss | -40 | 499 | 382 | 135 | 70 / 55 |
| ss | 27 | 498 | 382 | 136 | 73 / 56 |
| ss | 125 | 487 | 382 | 134 | 76 / 60 |
| ff | -40 | 206 | 164 | 61 | 33 / 26 |
| ff | 27 | 212 | 169 | 63 | 36 / 28 |
| ff | 125 | 220 | 179 | 65 | 39 / 32 |

Ripple counter (8 x dfrn_1, stage i clocked by Q of stage i-1, D = QN, 2 fF per Q): two
bursts of 130 input edges, each followed by a pause; counts read 130 and 4 (wrapped).
Fastest input clock that still counts (bisection to about 9 %, then the full bursts):

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 3.36 GHz | 3.36 GHz | 3.08 GHz |
| ss | 2.0 GHz | 2.0 GHz | 2.0 GHz |
| ff | 5.19 GHz | 4.76 GHz | 4.76 GHz |

For comparison, the kit's sg13g2_dfrbp_1 (rising edge) Liberty typ_1p20V_25C gives
CLK->Q rise about 0.19-0.25 ns at this slew and load.
