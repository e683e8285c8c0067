# Blocks: the sensor and the every-cell block (issue 6)

Everything here is rebuilt from source by `python -m block.run <sensor|everycell>` (make targets
`block`, `block-check`, `every-cell-block` in `block/block.mk`; `tests/test_block.py` runs both
blocks in CI). Outputs go to `build/block/<block>/` and none of them is committed.

## Flow

1. `block/run.py` draws every library cell into `build/block/lib/leakheader_cellkit.gds` and
   writes the LEF from the same source (`cellkit.views.lef`). A cell whose LEF view cannot be
   written is left out and named in the block's `notes`.
   **Workaround** (`block/lefupper.py`): the LEF writer covers Metal1/Metal2 only; the header
   also has Metal3 lines (VDD, VDDL) and Metal4 supply stripes. The flow adds them to its
   run-time LEF copy (pin-purpose shapes named by their labels become ports, the rest OBS).
   Without this, pdngen put a core VSS strap onto the header's VDD stripe: a VDD/VSS short that
   the kit DRC did not flag and the kit LVS did.
2. `block/netlist.py` writes the block from the cell list: structural Verilog (OpenROAD), the
   LVS schematic (our hand-written CDL subckts from `verify.schematic.render` at each variant's
   parameters, then the block's instances), and a plan (floorplan, VDDL row).
3. `block/flow.tcl` (OpenROAD): kit tech LEF + our LEF, `initialize_floorplan -site LhcSite`,
   `make_tracks`; the VDDL row placed FIXED; `cut_rows` under the header; VDD/VSS by pdngen
   (Metal1 followpins, Metal4/Metal5 straps, a macro grid joining Metal5 to the header's
   Metal4 stripes); `place_pins`, `global_placement`, `detailed_placement`,
   `filler_placement` (VDD fills), `global_route`, `detailed_route`; DEF out.
4. `block/merge.py` (KLayout): reads the DEF with the kit's `sg13g2.map` and takes every macro
   from our GDS (`macro_resolution_mode = 2`) into `build/block/<block>/<block>.gds`.
5. Kit `run_drc.py --no_density` (flat), kit `run_lvs.py` (deep: our cells stay circuits and
   match the schematic's subckts by name). `block/lvs.py` lists what did not match.
6. OpenSTA (`block/sta.tcl`) per Liberty corner when `lib/leakheader_cellkit_<corner>.lib`
   exist (not yet: step reports "skipped").

## Placement rules used

- The VDDL row is the top row and unflipped (an even number of VDD rows below it), so the row
  below shares only its VSS rail; rows above it (where the two-row header rises) are removed.
  No VDD cell shares the VDDL NWell.
- Order in the VDDL row: hv converter (mirrored) | header and hv VDDL cells | 4 empty sites |
  lv VDDL cells (the ring) | lv converter, then VDD cells. lv and hv frames do not abut: their
  well edges differ (2.34 / 2.64 um) and abutting them gave NW.e1/NW.f1/NBL.b; with 2-3
  empty sites NW.f1/NW.b remained (lv NWell reaches 0.39 um, hv 0.77 um past the cell edge),
  4 sites are clean. The Metal2 VDDL line crosses the gap on a special wire; the gap is a
  placement blockage and filler_placement's fills there are removed again.
- VDDL is a special net (global_connect, never routed). In the every-cell block it enters on a
  block pin: a Metal2 special wire from the top die edge onto the line of a VDDL fill cell.
- Rows are cut 1 um below the header: its ThickGateOx reaches past its edge (TGO.b/TGO.d with
  a cell in the row below).

## Results (this machine, 8 cores under load; two blocks side by side)

| block | instances | die (um) | router violations | kit DRC | kit LVS | P&R | DRC | LVS | total |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| lhc_sensor | 25 (7 ring, header, converter, 16 dfrn) | 81.6 x 90.7 | 0 | 0 | match | 10 s | 20 s | 6 s | 37 s |
| lhc_everycell | 19 + VDD fills | 34.6 x 45.4 | 0 | 0 | match | 6 s | 15 s | 7 s | 28 s |

`tests/test_block.py`: 45 s for both blocks. A schematic with one ring inverter's A and Y
swapped fails LVS (the check is not vacuous).

## Open

- **lsconv**: its LEF view cannot be written yet (`cellkit.views.geometry`: "Metal1 pin shape ...
  has labels []" for lhc_lsconv_1 and lhc_lsconv_1_hv). Until it can, the sensor uses
  `lhc_inv_1_vdd` as a marked STAND-IN converter (summary `notes`), and the every-cell block
  lacks both converters (`test_everycell_uses_every_row_cell` fails on purpose). The flow
  already places a converter at the end of the VDDL segment (hv one mirrored at its start).
  Tried with a throw-away patch (outside the repo) that only drops lsconv's unlabelled
  Metal1 pin-purpose shapes when its LEF view is read (the GDS is unchanged): the sensor with the
  real lhc_lsconv_1 (91.2 x 100.8 um) and the every-cell block with both converters (lhc_lsconv_1_hv
  mirrored at the row start) were both 0 router violations, 0 DRC, LVS match.
- **Liberty**: no `lib/*.lib` yet; the OpenSTA step and `test_everycell_timing` skip. The step
  was exercised against a throw-away scalar Liberty (not committed).
- The top Makefile needs `-include block/block.mk` (not my file).

## Sensing after extraction (issue 6 items 4-5): tools work, the block does NOT sense yet

**Ring changed to the designed flavour** (`block/netlist.py`): the sensor used `lhc_inv_1` /
`lhc_nand2en_1` (lv, L = 0.13 um), not the ring the header was sized for (`sensor/design.json`:
hv, L = 0.45 um). It now picks `lhc_nand2en_1_hv` + 6 x `lhc_inv_1_hv`; a 4-site gap (with a
Metal2 VDDL bridge) keeps the first ring cell out of `cut_rows`' halo around the header.
Rebuilt: 478.1 x 221.8 um die, 0 router violations, kit DRC 0, LVS match (DRC 360 s under load).

**Extraction** (`block/sense.py`, `make block-sense`): Magic with the kit magicrc,
`flatten` then `extract all`, `ext2spice cthresh 0`: 1522 devices, 3739 capacitors, 40 s.
(Hierarchical `extract all` of the routed GDS took 5 min 14 s: thousands of overlapping
fill/via instances.) Identical parallel devices are merged into one instance with m = N
(the 1000 header fingers become 4 instances): 514 device lines.

**Simulation** (ngspice 45, kit PSP models, VDD = 1.2 V at every corner, gmin 1e-18, gear):
OP with EN = 0, RESET_B = 0 and VDDL held (`.ic`) at the header's equilibrium from
reports/header.md; RESET_B up at 2 ns, EN at 3 ns; 5 REFCLK falling edges at 10-60 ns; then
a few expected ring periods. Probes: VDDL, the ring node into the converter (RINGA), the
converter output (RINGCLK), I(VDD), RCNT, FCNT. Up to 4 ngspice processes.

Measured so far (tt; partial, the machine ran at load 40-50):

| T (C) | f ring (Hz) | periods seen | VDDL start -> measured (V) | RINGCLK falls | RCNT end | FCNT | P (W) | note |
|---|---|---|---|---|---|---|---|---|
| 125 | 1.01e6 | 11 | 0.464 -> 0.449 / 0.446 | 1 | 8 | 5 | 4.1e-7 | converter output stuck low after its first fall |
| 100 | 2.68e5 | 12 (rerun 4x longer) | 0.423 -> 0.409 / 0.406 | 1 | 8 | 5 | 6.0e-7 | as above |
| 75 | - | 2 rises | 0.389 -> 0.379 | 2 | 3 | 5 | - | "timestep too small" at a flop node |
| 50 | - | <1 | 0.357 -> 0.346 | 1 | 1 | 5 | - | "timestep too small" at a ring-counter flop node, 83 us |
| 27 | - | 0 | 0.329 -> 0.326 | 0 | 15 | 5 | - | same error at 147 us; ring had not completed a period |
| -40 | - | 0 | 0.247 -> **0.100** | 0 | 124 | 53 (at 18 s) | - | VDDL collapsed, ring stopped |

ss 125 C (VDD 1.2 V): 3.84e5 Hz over 4 periods, VDDL 0.487 -> 0.474 V, RINGCLK 1 fall, RCNT 12,
FCNT 5, P 5.9e-8 W. ff and the remaining points were not reached in the time available.

Findings (each is a defect of the block as extracted, not of the measurement):

1. **Converter**: `lhc_lsconv_1` follows the ring's first falling edge (RINGCLK 1.2 -> 0 V) and
   never rises again, although its input RINGA swings 0 -> 0.45 V at 1 MHz (125 C) and 0.41 V
   (100 C) for 11 periods. So the ring counter receives one clock edge. Owner: sensor/converter.
2. **Counter flops**: with their clock held still for long (RINGCLK low; REFCLK high at
   -40 C for seconds) the `lhc_dfrn_1` chains change state with no clock edge: RCNT reads 3, 8,
   15 after 0-1 edges, FCNT went 5 -> 53 at -40 C over 18 s, and ngspice stops with
   "timestep too small" at a ring-counter flop's D node at 27 and 50 C. The reference
   counter is right (5) right after its 5 edges. Owner: bench/dfrn.
3. **VDDL at -40 C**: started at 0.247 V, VDDL fell to 0.100 V and the ring stopped: in the
   block something on VDDL (the converter's lv input stack, extracted junctions/wiring) leaks
   more than the header's 47 fA at -40 C (reports/header.md). At 100-125 C VDDL settles
   14-15 mV below the schematic equilibrium.
4. Extracted ring frequency at 125 C is 1.01 MHz (schematic 2.24 MHz), at 100 C 268 kHz
   (schematic 622 kHz): the extracted wiring roughly halves it.

Not yet measured (blocked by 1-3 or not run for time): 8 tt temperatures, ss/ff at -40/27/125,
the fit a, b and residual (`block.sense` computes them: least squares of ln f on 1/T,
residual b/(ln f - a) - T per point), power at 27 C, conversion time.

**Area and OpenFASOC** (reference doc section 8, sky130 tempsense generator): our die is
478.1 x 221.8 um = 0.106 mm^2, dominated by the 427 um wide header (2 x 500 hv fingers of
2 um); OpenFASOC's floorplan report gives 1854 um^2 design area (14 % utilisation) and
OpenSTA power 0.94 nW (leakage estimate), a 24-bit output and T proportional to
b/(ln d_out - a); its example spec runs -20..100 C. Our schematic header + ring draw 57 pW at
27 C tt (reports/header.md); the block's 27 C power after extraction is not measured yet.

`tests/test_block.py::test_sensed_*` runs the reduced version (extraction, tt at -40, 27,
125 C, 3 periods, one attempt each) and asserts an oscillating, monotonic ring, the counters'
counts and a fit residual under 3 K: they fail today on findings 1-3. Its run time is not
yet measured (the first run was stopped at the time limit, still simulating -40 C, over 8 min
at load 40-50): a stalled cold point needs a shorter stop time before this fits CI.
