# dfrn benches (pre-layout, from cdl/lhc_dfrn.cdl)

    python -m bench.dfrn.run function     # tt/ss/ff x -40/27/125 C
    python -m bench.dfrn.run counter      # fastest clock the 8-bit ripple counter counts
    python -m bench.dfrn.run counter --extracted [--corners ss:125,ff:-40] [--no-fmax]
    python -m bench.dfrn.run power        # energy per clock cycle, leakage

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

## Ripple counter from the extracted layout (dfrn_1)

`counter --extracted`: the dfrn_1 layout is rebuilt from the generator and extracted with
Magic and the kit's magicrc (`verify.extract`, `ext2spice cthresh 0`: 30 MOS, 117 coupling
and ground capacitances, 24.6 fF in all), in `build/extract/dfrn_counter/`. Eight instances
form the counter (ports connected by name), 2 fF on each stage output, clock slew 50 ps
(0-100 %), ngspice with `method=gear` and a largest step of an eighth of the clock period.

Clock: **6.48 MHz**, the ring's highest frequency anywhere in `reports/header.md` (ff,
125 C; `run.ring_fmax()` reads it from that table). Two bursts of 130 falling edges with a
pause after each; the count must read 130, then 4 (every bit toggled, the counter wrapped):

| corner | T (C) | netlist | clock | counts read | result | ngspice wall time |
|---|---|---|---|---|---|---|
| ss | 125 | extracted | 6.48 MHz | 130, 4 | counts | 320 s (machine at load 24 on 8 cores) |
| ff | -40 | extracted | 6.48 MHz | 130, 4 | counts | 330 s (same) |

The other seven corner/temperature points (and the counter's own fastest clock from the
extracted netlist, `fastest_clock(..., sub=)`, the same search as the pre-layout table) were
still running when this was written: not yet measured.

`tests/test_dfrn.py::test_counter_extracted` runs ss/125 C and ff/-40 C in parallel and
asserts the counts [130, 4] (passed: 373 s with the machine at load 35; one 40 us run is
73 k Newton iterations, 17 k time points);
on an idle machine expect about 1-2 min per corner.

## Timing constraints (pre-layout, `cellkit/char/constraints.py`)

Bisection in ngspice on the CDL netlist, every time between 50 % points, 5 fF on Q and QN,
resolution 2.5 ns / 2^9 = 4.9 ps (the test) or 2^10 (the Liberty default). Criterion: the
smallest offset at which Q reaches its correct value (beyond 80 % / 20 % of VDD) and
CLK->Q is no more than 1.10 x its value with a long (1.5 ns) offset; removal and the reset
pulse: Q stays below 20 % of VDD. "rise"/"fall" name the edge of D (or RESET_B).

tt 1.20 V 27 C, D / RESET_B and CLK slews 50 ps (20-80 %), 2^10 steps (2.4 ps), 120 s
on 8 cores (machine at load 20-30):

| constraint (vs falling CLK) | value (ps) |
|---|---|
| setup, D rising | 20.5 |
| setup, D falling | -1.5 |
| hold, D rising | -6.3 |
| hold, D falling | 37.6 |
| recovery (RESET_B rising) | -45.4 |
| removal (RESET_B rising) | 69.3 |
| min pulse width CLK high (master phase) | 94 |
| min pulse width CLK low (slave phase) | 146 |
| min pulse width RESET_B low | 83 (= the pulse's own two ramps: a triangle already clears) |
| CLK->Q with a long setup (Q rise / fall) | 320 / 251 |

Capturing a 1 the flop needs D still from 20.5 ps before to 37.6 ps after the edge (the
internal CP closes the master's transmission gate two inverter delays after CLK). Capturing
a 0 the two ends cross (-1.5 / -6.3 ps): each end is measured with its own history (setup:
Q was 1; hold: D was 0 for 1.5 ns) and each is the passing end of its bisection, so this is a
window of about zero, not a usable negative one. Negative recovery: a RESET_B release up to
45 ps after the clock edge still lets the edge load the 1 the master holds (its feedback
only closes after the edge); removal 69 ps: released later, the edge is ignored.

`tests/test_dfrn.py::test_hold_boundary` checks that the hold is the boundary: D changing
at the measured hold passes, 5 ps earlier fails, and inside the setup-hold window Q takes
the new D (corrupted).

## Against the kit's sg13g2_dfrbp_1

The kit flop captures on the **rising** clock edge, ours on the **falling** edge. Like is
compared with like by taking each figure at the clock edge that is active for that flop:
CLK->Q from the kit's rising edge vs our falling edge; setup and hold of D against that edge
(the kit's `setup_rising` / `hold_rising` vs our `setup_falling` / `hold_falling`); the
clock pulse widths swap roles (the kit's CLK-low phase loads its master as our CLK-high
phase does). Kit figures are from its Liberty `sg13g2_stdcell_typ_1p20V_25C.lib`
(read in place, 20-80 % slews, 50 % delays, the same definitions as ours), ours are
ngspice at tt 1.20 V 27 C; the kit's first table point is 18.6 ps slew, 1 fF. The kit's Liberty
does not state its setup/hold pass criterion (ours: 10 % CLK->Q push-out), so its constraint
figures compare in size, not to the picosecond.

| figure | sg13g2_dfrbp_1 (kit) | lhc_dfrn_1 (ours) |
|---|---|---|
| area (cell boundary) | 52.6 um2 (13.92 x 3.78 um) | 82.3 um2 (16.32 x 5.04 um, 34 sites, with its own closed guard rings; 1.56 x) |
| CLK->Q rise / fall | 190 / 172 ps (18.6 ps, 1 fF); about 216 / 197 ps interpolated at 50 ps, 5 fF | 320 / 251 ps (50 ps, 5 fF) |
| setup D rise / fall | 112 / 115 ps (18.6 ps slews) | 20.5 / -1.5 ps (50 ps slews) |
| hold D rise / fall | -56 / -32 ps | -6.3 / 37.6 ps |
| min pulse width (master / slave phase) | CLK low 131 ps (master), high 112 ps (slave) | CLK high 94 ps (master), low 146 ps (slave) |
| clock energy, Q idle | 11.1 + 20.7 = 31.8 fJ per cycle (CLK rise + fall internal power, D = 1, Q = 1) | 26.3 fJ per cycle (supply energy, D = 1, Q = 1, 0 fF) |
| energy, Q toggling every cycle | (no single figure: clock internal power plus Q and QN internal power) | 64.4 fJ per cycle (D = QN, 0 fF on Q and QN) |
| leakage | 567 pW (cell_leakage_power) | 351 pW (CLK high, RESET_B low, Q = 0) |
| CLK / D capacitance | 2.80 / 1.55 fF | (in the Liberty, issue 5) |

Our flop is slower from clock to Q (the clock is buffered twice inside and every device is
0.50 / 0.70 um, made for counting a MHz-range ring, not for speed) but its setup + hold
window is narrow (about 58 ps capturing a 1, about zero capturing a 0), and it uses less
clock energy and leakage. Its area is 1.56 x the kit cell's: the taller 5.04 um row and the
closed rings.
