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
- Extracted temperature simulation (issue 6 item 4): not done.
