# leakheader-cellkit

Parameterised cells for the IHP SG13G2 open process, made for time-domain temperature
sensors: a ring oscillator fed by a leakage header, a split-level converter, and ripple
counters against a reference clock. The cells are KLayout PCells written in Python; every
cell is checked with the kit's own DRC and LVS decks at its library variants, at seeded
random parameter sets and at the ends of its declared ranges.

## Two commands

On a fresh machine of the `chip` kind (PDK under `/opt/pdk`, KLayout, ngspice, Magic,
OpenROAD on PATH):

```sh
make setup   # venv (pytest, matplotlib, PDKMaster, c4m-pdk-ihpsg13g2), builds every cell and view into build/
make test    # the whole test suite: kit DRC/LVS of every cell, sweep, abutment, views, faults
```

`.ci/run` first installs what it uses: the Debian packages of `.ci/apt-packages.txt`
(`apt-get update`, `apt-get install -y`), then the Python packages (the venv of `make setup`);
it checks the tools that do not come from Debian (OpenROAD, OpenSTA, KLayout and the EDA
Python with its klayout module, Magic, ngspice with the kit's OSDI models, Yosys, the kit
under `PDK_ROOT`) and names any that is missing (exit 2). Then it runs exactly these two
commands, prints the time of each stage (pytest lists the 15 slowest) and ends with the list
of unmet figures (below). Measured on a clean clone (`git clone`, `../shared` beside it,
`HOME=$(mktemp -d)`, 8 cores shared with another engineer's runs): green, 495 passed and the
12 listed expected failures, setup 24 s, tests 1804 s, total 1828 s, of which the library
sweep's fixture (2188 cells: build, kit DRC of all, LVS of its share) took 1081 s. On 2
cores (`taskset`) that fixture took 1768 s against 1386 s for the previous 20-set sweep's,
about 6 min more; the official 2-core runner took 1361 s for the previous landing, so a
2-core run is estimated at about 29 min. `make check` runs the library DRC/LVS sweep alone
(`build/verify/summary.json`).

The kit is `$PDK_ROOT/$LHC_KIT` (defaults `/opt/pdk` and `ihp-sg13g2`), named in one place,
`cellkit/kit.py`; `make <target> KIT=<name>` sets both `LHC_KIT` and the kit scripts' `PDK`, and
the code passes `PDK=<kit name>` to every kit subprocess itself (run_drc.py, run_lvs.py,
ngspice, Magic). With the name or the root wrong, every entry point that uses the kit (`make`,
`python -m ...`, `klayout_lib.register()` in KLayout) stops before it writes anything, with
exit status 2 and one line (`tests/test_kit.py`):

```text
leakheader-cellkit: kit 'nokit' not found at /opt/pdk/nokit (set PDK_ROOT / LHC_KIT)
```

## What is not met yet: the one list

`unmet.toml` holds every figure the project states or an issue asks for that is not met yet:
the figure and its target, the value measured today with its conditions, the test that
checks it and the issue. `make unmet` prints it; CI prints it last. The test runner marks
exactly the listed tests as strict expected failures (`verify/unmet.py`, `tests/conftest.py`):
a listed test that passes fails the run (the figure is met: its row must go), a listed test
that errors instead of failing its assertion fails the run, and every other test must pass.
Nothing else is skipped (a test greps the tests for skip and expected-failure markers).
`make release` tags `v<version>` (the version is written once, in `cellkit/__init__.py`) with
notes from the log, and refuses with exit 2, printing the list, while the list holds a row.

<!-- unmet list: python -m verify.unmet --readme -->
12 rows today.

| id | issue | figure | target | measured today | test |
|---|---:|---|---|---|---|
| sensed-monotonic-tt | 15 | extracted sensor: ring frequency rises monotonically from -40 to 125 C at tt | oscillates at every point of -40, -20, 0, 27, 50, 75, 100, 125 C, f rising | -40 C: no oscillation (VDDL falls from 0.247 V, the ring stops); -20 C: ngspice stops (timestep too small at ringclk); 0 C: 219 Hz; 27-125 C: 1.86 kHz-1.11 MHz, monotonic (Magic-extracted sensor block, front end (header, ring, converter, clock buffers), VDD 1.2 V, tt) | `tests/test_block.py::test_sensed_monotonic_minus40_to_125[tt]` |
| sensed-monotonic-ss | 15 | extracted sensor: ring frequency rises monotonically from -40 to 125 C at ss | oscillates at -40, 27 and 125 C, f rising | -40 C: ngspice stops (timestep too small at the start stage's output); 27 C: 507 Hz; 125 C: 418 kHz (Magic-extracted sensor block, front end, VDD 1.2 V, ss) | `tests/test_block.py::test_sensed_monotonic_minus40_to_125[ss]` |
| sensed-monotonic-ff | 15 | extracted sensor: ring frequency rises monotonically from -40 to 125 C at ff | oscillates at -40, 27 and 125 C, f rising | -40 C: no oscillation (VDDL collapses); 27 C: 6.83 kHz; 125 C: 3.16 MHz (Magic-extracted sensor block, front end, VDD 1.2 V, ff) | `tests/test_block.py::test_sensed_monotonic_minus40_to_125[ff]` |
| cold-end-1k-1s | 8 | 1 K of resolution at ss -40 C within one second of counting | <= 1 s | 9.46 s: 7.58 ring periods at 0.801 Hz (VDDL 0.266 V) (schematic header (CDL) + design ring, header-fed transient, ss, -40 C, VDD 1.2 V; sensitivity from the design's tt fit) | `tests/test_sensor.py::test_cold_end_one_kelvin_within_a_second` |
| converter-power | 25 | split-level converter power not above the ring and header's | P(converter) <= P(ring + header) | 43.4 nW against 0.0567 nW (ring 5.04 kHz at VDDL 0.329 V) (schematic (CDL), tt, 27 C, VDD 1.2 V; converter on ideal supplies driven at the ring's frequency) | `tests/test_sensor.py::test_converter_power_below_ring_and_header` |
| vddl-band-ff-cold | 15 | the stated VDDL band (sensor/design.json, all corners) holds every corner's measured VDDL | 0.237 V <= VDDL <= 0.498 V | ff -40 C: 0.2270 / 0.2277 / 0.2286 V at VDD 1.08 / 1.20 / 1.32 V (schematic header (CDL) + design ring, header-fed transient, ff, -40 C) | `tests/test_sensor.py::test_vddl_band_covers_ff_cold` |
| sensor-block-area | 14 | sensor block die within twice the area of its cells | die <= 2 x cell area (fill excluded) | die 107,403 um2 (484.32 x 221.76 um), cells 5,867 um2: 18.3x (block/run.py sensor, OpenROAD placement) | `tests/test_block.py::test_sensor_block_within_twice_its_cells` |
| liberty-flop-complete | 22 | the flop's Liberty entries a tool reads: leakage, D and RESET_B capacitance, CLK internal power | cell_leakage_power and leakage_power per state; D and RESET_B rise/fall capacitance > 0; CLK internal_power | lhc_dfrn_1 at every corner: no leakage, D without capacitance, RESET_B rise_capacitance 0, CLK without internal_power (committed lib/leakheader_cellkit_<corner>.lib, all five corners) | `tests/test_liberty.py::test_flop_complete` |
| liberty-flop-reset-type | 22 | the flop's RESET_B arc to QN typed preset (QN rises on reset) | RESET_B -> Q clear, RESET_B -> QN preset | RESET_B -> QN typed clear at every corner (committed Liberty, all five corners) | `tests/test_liberty.py::test_flop_reset_arc_types` |
| lef-routing-layers | 24 | every routing layer a cell draws on is in its LEF macro | no drawn routing layer missing from the LEF | lhc_header_1: Metal3 and Metal4 drawn, not in the LEF (committed lib/leakheader_cellkit.lef against the drawn library variants) | `tests/test_views.py::test_lef_covers_every_routing_layer` |
| verilog-reset-from-0 | 24 | the flop's Verilog model holds reset from time 0 | Q QN = 0 1 with RESET_B tied low through lhc_tielo from time 0 | Q QN = x x (Icarus, committed lib/leakheader_cellkit.v) | `tests/test_verilog.py::test_flop_reset_from_time_zero` |
| hv-tap-fill | 21 | hv tap and hv fill (1, 2, 4 sites) as library cells in both domains | 8 library cells | none (tap and fill exist in lv only) (cellkit.cells variants) | `tests/test_cells.py::test_hv_tap_and_fill_are_library_cells` |
<!-- end of unmet list -->

Runs are bounded by count, never by seconds: ngspice by simulated time, a step limit and a
counted number of retries (an abort is reported with ngspice's message), one thread per
ngspice run in its own folder under `build/spice/`; parallel runs share the CPUs this process
may use (`cellkit.cpu_count`, `cpu_share`: the two library DRC runs side by side with half the
CPUs each where each half keeps two processes, else one after the other, then LVS one process
per CPU; the two test blocks half each for OpenROAD and their DRC). The one
random choice, the library sweep's parameter sets, has a fixed seed that the sweep prints;
OpenROAD's placement and routing here make no random choice.

## Layout of the repository

| folder | what |
| --- | --- |
| `cellkit/tech.py` | the kit's numbers, read where the kit keeps them: rule values from the DRC deck's `sg13g2_tech_default.json`, layer numbers from `sg13g2.lyp` |
| `cellkit/template.py` | the single source of every template number (site, row, rails, VDDL line, ring widths, corners) |
| `cellkit/primitives.py` | primitives: transistor row (finger transistor, stacked gates with shared diffusion), contact strip, poly contact, via, tap ring |
| `cellkit/frame.py` | what every row cell shares: rails, closed guard rings, wells, implants, VDDL line, ring contacts, device-region geometry |
| `cellkit/cells/` | one module per cell type (auto-discovered); its docstring lists parameters, units and ranges |
| `cellkit/klayout_lib.py` | the KLayout PCell library `leakheader_cellkit` |
| `cellkit/build.py` | command line: any cell type and parameter set to GDS |
| `cdl/` | hand-written CDL schematics (templates filled with the parameters); the generator never writes them |
| `verify/` | calls the kit's `run_drc.py` / `run_lvs.py`, counts violations from the `.lyrdb`, reads the LVS verdict from its log; library sweep and abutment arrays |
| `tests/` | pytest; inputs the project writes itself in `tests/cases/`, files taken from elsewhere in `tests/fixtures/` |

## The template

All numbers live in `cellkit/template.py`; rule values come from the kit (`tech.rule`).

| item | value |
| --- | --- |
| SITE | `LhcSite`, 0.48 x 5.04 um (12 horizontal tracks of 0.42 um) |
| rails | Metal1, 0.48 um wide, centred on the cell edges: VSS at y = 0, VDD at y = 5.04 (rows abut and flip) |
| VDDL | horizontal Metal2 line, 0.30 um wide, centred at y = 4.41 (track 10), across the whole cell in every VDDL-domain cell; the header's low supply never uses a Metal1 rail |
| guard rings | a closed ptap ring around the NMOS group (below the well edge) and a closed ntap ring in NWell around the PMOS group; the outer segments are centred on the cell edges so abutted cells share them; ring (Activ) width 0.30-0.50 um (lv), 0.30-0.36 um (hv), in steps of 0.01 um |
| well edge | y = 2.34 um (lv cells), 2.64 um (hv cells) |
| corners | tt 1.20 V 27 C, tt -40 C, tt 125 C, ss 1.08 V 125 C, ff 1.32 V -40 C |

Placement rules that follow from the rings: cells of one row share their wells, so a VDDL
cell and a VDD cell must not abut (their NWells would merge): the VDDL ring of the sensor is
placed as its own row segment. A VDDL cell ties its ntap ring to VDDL through its two side
segments (the top segment lies under the VDD rail), so it is at most 2 x (LU.d - ring width)
wide; the generator refuses wider ones.

## Primitives: PDKMaster or klayout.db

The mission asks for primitives drawn with PDKMaster / c4m-flexcell, with klayout.db as the
fallback. All drawing is done with **klayout.db**, because:

- the PCells must load in KLayout's own Python (`klayout -zz -r`, Python 3.13 here), where
  the PDKMaster stack (installed in a Python 3.11 venv, with its compiled dependencies) cannot be
  imported;
- flexcell's `StdCellFactory` chooses transistor widths itself, and it has no closed
  guard-ring primitive; our cells take the user's finger count and width.

PDKMaster (`c4m-pdk-ihpsg13g2`) is used as an independent check: `tests/test_rules.py`
compares the rule values the generator reads from the kit with PDKMaster's technology.

## KLayout library

```python
# klayout -zz -r examples/pcell_example.py
import os, sys; sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import klayout.db as db; from cellkit import klayout_lib  # create() registers the library
ly = db.Layout(); top = ly.create_cell("TOP")
inv = klayout_lib.create(ly, "inv", nf=3, wn=0.6, domain="VDD", ring_w=0.34, wp=0.9)
top.insert(db.CellInstArray(inv.cell_index(), db.Trans())); os.makedirs("build", exist_ok=True); ly.write("build/pcell_example.gds")
```

`klayout_lib.create(layout, cell_type, **params)` refuses a bad set with `ParameterError`
and leaves no cell: an unknown name, a float for an integer (`nf=2.5`, also `2.0`), a value
off its grid or out of its range, a domain or flavour the cell does not take. The message
names the parameter and its allowed range, e.g. `inv: nf=2.5 is not an integer; nf: finger
count of each of NMOS and PMOS, 1..8`. Each PCell parameter's description gives its unit and
range (per flavour and domain where they change it, as the cell's docstring describes;
the docstring's entry is the tool tip), and domain and flavour are choice lists of the
template values the cell takes; the PCell dialog shows the same message (the check runs in
`coerce_parameters`). Ranges come from each cell module's `ranges()` and `draw`.

KLayout's own `ly.create_cell("inv", "leakheader_cellkit", {...})` (and
`Library.layout().create_cell`) cannot raise: KLayout drops names the PCell does not declare
(a default cell for `width=0.5`) and catches what the PCell raises, printing it on stderr and
leaving a cell that holds only the message, on `ly.error_layer()` (`klayout_lib.error_of(cell)`
reads it); through `ly.create_cell` that cell has no name, so the layout writes a GDS that
cannot be read back. Use `create`.

Command line for any cell type and parameter set (the same checks; a bad set or a malformed
`--param` prints one line naming the parameter and its allowed range, exits 2 and writes no
file):

```sh
.venv/bin/python -m cellkit.build --cell inv --param nf=2 --param flavour=hv --param l=0.5 -o build/x.gds
```

## Verification

- DRC: the kit's `run_drc.py --no_density --run_mode=flat` (main and extra decks), violations
  counted per rule from the `.lyrdb`; all cells of the sweep in one run, spaced apart; the
  abutment arrays (every pair of cells of a domain/flavour, plain and mirrored, with flipped
  rows above and below) in a second run. The two runs go side by side (half the cores each)
  where each half still has two processes, else one after the other: the kit keeps one
  process on its extra-rules deck for the whole run.
- LVS: the kit's `run_lvs.py` against the hand-written CDL; the verdict is read from its
  log (it exits 0 on a mismatch). `make check` (`python -m verify.library`) runs it on every
  cell of the sweep; the test suite on a share (`library.ci_lvs_share`): the library
  variants, the corners, the committed long-channel sets and the first random set of every
  cell type x flavour x domain (135 of 2188 cells); the end sets and the other random sets
  by `make check`.
- Sweep (`verify/library.py`, drawn from each cell module's `pick` by
  `cellkit/cells/_sweep.py`), per cell type: its library variants; the corners, per flavour
  and domain the cell has (the header: per bias), every parameter at its low end, and every
  one at its high end (a VDDL all-high corner too wide for the latch-up limit is replaced by
  the sets that back off one parameter at a time until it fits, or, where no single one can,
  all of them by one share of their ranges); the end sets, per flavour and domain, each
  parameter at each end of its range with the others random; 149 random sets, every
  parameter uniform over its whole declared range, jointly (long channels with many
  fingers; a set the generator refuses is drawn again); and the sets of
  `tests/cases/long_channel.py`. 149 because a defect covering 2 % of a cell type's space
  escapes one random set with probability 0.98 and all N with 0.98^N: found with at least
  95 % needs 1 - 0.98^N >= 0.95, N >= ln 0.05 / ln 0.98 = 148.3, so 149
  (1 - 0.98^149 = 0.9507; 148 would give 0.9497). Seed 20261216, or `LHC_SEED`; the seed
  is printed. 2188 cells (25 variants, 73 corners, 298 end sets, 12 x 149 random, 4
  committed); a test checks the counts and that every range is reached at both ends.
- DRC time of the whole sweep, measured with 2 cores (`run_drc(..., cores=2)`, this 8-core
  machine shared with a CI run): 886 s and 941 s for all 2187 cells in one run; the 186
  header blocks alone 833 s (their finger positions are drawn up to 256 per stage, as
  declared; the kit's extra-rules deck took 674 s of it), the other 2001 cells 137 s; the
  abutment arrays 383 s. Kept as one run: splitting the GDS does not shorten it on two
  cores, where the CPU time is the bound. The suite's fixture on 2 cores (`taskset`, same
  machine): build and both DRC runs 1455 s (920 s and 463 s), LVS of its share 313 s,
  against 1386 s for the previous sweep's fixture (452 cells, l up to 1 um, LVS on all) on
  the same cores: about 6 min more; `tests/test_cells.py tests/test_rings.py` 1709 s in all.
  `make check` over the whole sweep with `--jobs 2`: DRC 1324 s, LVS 4519 s.
- Rings (`verify/rings.py`, our own check): every ring the template draws is whole. Where a
  ring must be comes from the template, not the Activ under test: each row frame (a
  prBoundary box one row high holding no smaller one) must have the ptap and ntap ring bands
  of `Frame(ring_w, ...)` at the cell's own `ring_w` covered by tap Activ of their kind (so
  fills, taps and the solid one-site cells too); every gate must lie in a hole of its ring and
  every NWell island (the header's stage wells) in a hole of a ptap ring. Run on every library
  variant, every swept cell by name and every instance of the abutment arrays against the
  array's merged tap Activ (shared segments count when the neighbours cover them); a one-grid
  gap across any side of any ring of any variant, or of one fill in the array, fails
  (`tests/test_rings.py`). About 2 ms a cell (a 4-stage, 256-finger header 60 ms); the
  abutment arrays (2874 instances) in 1 s.

## Cells

One module per cell type in `cellkit/cells/` (its docstring lists every parameter, its unit
and range); sizes and areas against the nearest kit cell are in
[reports/area.md](reports/area.md) (`tools/area_table.py`).

| type | library variants | domain / flavour | notes |
| --- | --- | --- | --- |
| `inv` | inv_1, inv_2, inv_4 (VDDL lv), inv_1_vdd, inv_1_hv (the sensor ring) | both / both | drive = fingers x width |
| `nand2en` | nand2en_1 (VDDL), nand2en_1_vdd, nand2en_1_hv (ring start stage) | both / both | Y = !(A & EN); 1-4 NMOS fingers per series device |
| `nor2`, `aoi21` | nor2_1, aoi21_1 | VDD (nor2 also VDDL) / both | AOI21 pins A1 A2 B1 as the kit's a21oi |
| `buf` | buf_2, buf_2_vddl | both / both | |
| `tiehi`, `tielo` | tiehi, tielo | VDD | output through a device |
| `tap` | tap, tap_vddl | both | every cell has its own rings; the tap adds ties (LU.a/LU.b 20 um) |
| `fill` | fill_1/2/4 (+ _vddl) | both | 1-site fill draws the ring segments solid (a 0.48 um ring has no legal hole) |
| `dfrn` | dfrn_1 | VDD / lv | falling-edge D flop, async active-low reset, Q and QN; bench in `bench/dfrn/` |
| `lsconv` | lsconv_1 | VDDL in, VDD out | the study's leakage-limited cross-coupled converter; VDDL part on the left, VDD part on the right |
| `header` | header_1 | VDDL block, hv | 2 stacked sg13_hv_pmos, top zero-Vgs, bottom diode, 2 x 500 x 2 um, two mirrored rows |

Cells without devices (fill, tap): the kit LVS extracts no circuit from them, so their
schematic (supply ports only) is checked by their own connectivity check
(`fill.supply_problems`: rails separate, every tap on its supply).

## The header and the VDDL band

The study (`sensor/`, `make header-table`, report in [reports/header.md](reports/header.md),
numbers in `sensor/design.json`, which the generators read) chose a header of two stacked
sg13_hv_pmos (top: gate = source = VDD; bottom: diode-connected), each 1000 um wide, feeding
a ring of hv devices. At tt it runs 6.5 Hz at -40 C to 2.2 MHz at 125 C (monotonic), VDDL
0.247-0.464 V, fit residual 2.6 K, line sensitivity 0.4 K for VDD +-10 %. The stated band
every VDDL cell is checked at (truth tables of the extracted cells at both ends, tt and ss,
-40/27/125 C) is **0.237-0.475 V** (`vddl_band_v` in `sensor/design.json`).

Cold end ([reports/coldend.md](reports/coldend.md), `make cold-end`, schematic level, two
methods agreeing to 0.1 %): at ss -40 C the ring runs at 0.81 Hz (VDDL 0.266 V), so 1 K of
resolution needs about 7.6 ring periods, 9.4 s of counting: not the issue's "within a
second". The header was chosen for line sensitivity (0.4 K for VDD +-10 %) first; the faster
headers of the study are supply-sensitive (reports/header.md). ff -40 C: 51.7 Hz at 0.227 V.

Decisions:
- the converter (limiter 8 x 1.17 um, cross-coupled PMOS 0.33 um since this session: full swing
  at the ring's own 125 C frequency at every corner, but 85-300 nW switching at 27 C, far above
  the ring's 57 pW) has lv output inverters, not the study's hv: ThickGateOx of an hv device
  cannot stay inside a 5.04 um row next to lv rows (TGO.b/TGO.d in the abutment arrays);
- a VDDL truth-table row lasts 0.5 s: the hv start stage needs 0.2-0.3 s to settle at ss,
  -40 C, 0.237 V; the check is the settled level, not speed.

## Views

`make views` (`python -m cellkit.views`) writes, from the same cell parameters:

- `lib/leakheader_cellkit.lef`: written from the layout (SITE LhcSite, SIZE in whole sites,
  pins from the pin shapes, VDDL as a POWER pin on its Metal2 line, OBS for the rest);
- `lib/leakheader_cellkit.v`: Verilog with specify blocks (the flop: falling-edge clock,
  async reset, $setup/$hold/$recovery/$width), run in Icarus by the tests;
- `lib/leakheader_cellkit_<corner>.lib`: Liberty per corner (tt 1.20 V 27/-40/125 C,
  ss 1.08 V 125 C, ff 1.32 V -40 C) from our own ngspice runs, stored as
  `lib/char_<corner>.json` (`make characterise`, `python -m cellkit.char`; simulate,
  measure and write are separate modules in `cellkit/char`). NLDM 7 x 7 cell_rise/fall
  and transitions, internal power, pin capacitance, leakage per input state, and the
  flop's setup/hold/recovery/removal (3 x 3) and minimum pulse widths. pg_pins VDD, VDDL,
  VSS with a voltage_map; the converter is a level shifter.

**Committed: all five corners**, each with the flop's constraint tables. `tests/test_views.py`
regenerates every corner's Liberty from `lib/char_<corner>.json` and compares it with the
committed file, and re-simulates one arc per cell at every corner against the Liberty text
(within 10 %; a copy with one delay halved must fail). `python -m cellkit.char --corners C`
re-runs a corner; `LHC_SPICE_REUSE=1` reuses decks that already ran in `build/spice`.

Time of a full characterisation (all cells, one deck per table point plus the flop's
constraint bisections, about 1380 ngspice runs a corner): measured cold on 2 cores
(`taskset -c 0,1`, `-j 2`, tt 125 C, on a machine loaded by other jobs): 1355 of the 1381
decks in 93 min, so about 1.6 h a corner and 8 h for the five on 2 cores. Measured cold on 8
cores (`-j 8`, tt 27 C, `/usr/bin/time`): 1211 s wall, 4700 s of CPU, with the machine
shared (the run got 390 % CPU); on 8 free cores that is about 10 min for this corner, and
about an hour for the five (tt -40 C, whose hv cells switch in milliseconds, is the slowest).
That cold run reproduces the committed tt 27 C results (which used a 5000-point probe; the
default is 500) to 0.3 % in pin capacitance and exactly in leakage and the flop's
constraints; delays differ by up to 7.5 % and transitions up to 9 % where the probe chose a
different step limit, inside the 10 % of the one-arc check. On 6 processes, with unchanged
decks reused (`LHC_SPICE_REUSE=1`), the four non-typical corners took 1094 s.
Characterisation is not part of CI: CI checks the committed results (regenerate-and-compare,
one-arc re-simulation at every corner).

Pre-layout against extracted: `python -m cellkit.char.prepost` simulates each cell's first arc
on its hand-written CDL and on the Magic extraction of its layout, same bench, same point
([reports/prepost.md](reports/prepost.md); tested in `tests/test_prepost.py`). Most cells lose
2-20 %; the flop 1.7x on CLK->Q; the converter's rising edge is about 40x slower extracted
(7.9 us against 0.19 us at tt 27 C): its leakage-limited pull-up must charge the extracted
wiring of node Z (4 fF). Moving its Metal2 lines apart cut it from 21 us to 7.9 us; the rest is
the design (issue 8).

The kit cell on our bench: `python -m cellkit.char.kitbench` wraps the kit's own netlist of
the nearest cell in our cell's ports and runs it on our bench at our supply (a VDDL cell's kit
counterpart at the same VDDL). Our 1.2 V inverter, NOR2 and AOI21 use the kit's device sizes,
so on one bench they match it (ratio 1.00); the layouts differ (`tests/test_xor.py`).

Our cells against the kit's at tt 1.20 V 27 C (ours / kit's; tpd and energy from the kit's
Liberty at our table's middle slew and load, except "same bench"; VDDL cells run at the
header's 0.329 V against a 1.2 V kit cell, so their tpd ratio compares the domains; full table
with absolute values: [reports/cells.md](reports/cells.md)):

<!-- ratio table: python -m cellkit.views.report -->
| cell | kit cell | area | tpd | tpd, same bench | energy | leakage |
|---|---|---:|---:|---:|---:|---:|
| lhc_aoi21_1 | sg13g2_a21oi_1 | 1.87 | 0.984 | 1 | 1.04 | 0.707 |
| lhc_buf_2 | sg13g2_buf_2 | 1.87 | 0.886 | 0.955 | 0.941 | 0.99 |
| lhc_buf_2_vddl | sg13g2_buf_2 | 1.87 | 26.7 | 0.948 | 0.00301 | 0.0809 |
| lhc_dfrn_1 | sg13g2_dfrbp_1 | 1.56 | 1.34 | - | 0.899 | - |
| lhc_fill_1 | sg13g2_fill_1 | 1.33 | - | - | - | - |
| lhc_fill_2 | sg13g2_fill_2 | 1.33 | - | - | - | - |
| lhc_fill_4 | sg13g2_fill_4 | 1.33 | - | - | - | - |
| lhc_fill_1_vddl | sg13g2_fill_1 | 1.33 | - | - | - | - |
| lhc_fill_2_vddl | sg13g2_fill_2 | 1.33 | - | - | - | - |
| lhc_fill_4_vddl | sg13g2_fill_4 | 1.33 | - | - | - | - |
| lhc_inv_1 | sg13g2_inv_1 | 1.78 | 24.1 | 1 | 0.00055 | 0.0774 |
| lhc_inv_2 | sg13g2_inv_2 | 1.67 | 39 | 1 | 0.000693 | 0.0775 |
| lhc_inv_4 | sg13g2_inv_4 | 1.56 | 54.6 | 1 | 0.000944 | 0.0775 |
| lhc_inv_1_vdd | sg13g2_inv_1 | 1.78 | 1.02 | 1 | 1.02 | 0.815 |
| lhc_inv_1_hv | sg13g2_inv_1 | 1.78 | 29.4 | 16.4 | 4.69e-07 | 0.000131 |
| lhc_nand2en_1 | sg13g2_nand2_1 | 2 | 20.6 | 1.08 | 0.000399 | 0.0628 |
| lhc_nand2en_1_vdd | sg13g2_nand2_1 | 2 | 1.09 | 1.07 | 1.58 | 0.772 |
| lhc_nand2en_1_hv | sg13g2_nand2_1 | 3.33 | 26 | 16.9 | 1.14e-06 | 0.000147 |
| lhc_nor2_1 | sg13g2_nor2_1 | 2 | 1.02 | 1 | 1.09 | 0.701 |
| lhc_tiehi | sg13g2_tiehi | 1.33 | - | - | - | 0.314 |
| lhc_tielo | sg13g2_tielo | 1.33 | - | - | - | 0.369 |
<!-- end of ratio table -->

Characterisation decisions:

- Measurement as the mission defines it: delays 50 % to 50 %, transitions 20 % to 80 %.
- Loads 1-64 fF (7 points, doubling). Input slews are per cell: 7 geometric points from half
  the cell's own output transition at 1 fF to 1.5 x its transition at 64 fF, so an hv ring
  inverter at VDDL has millisecond slews and a 1.2 V inverter picosecond ones.
- VDDL at each corner is the header's measured output at that corner's temperature
  (`vddl_at_corner_v` in `sensor/design.json`: 0.329 V at tt 27 C, 0.247 V at tt -40 C,
  0.464 V at tt 125 C, 0.487 V at ss 125 C); the header study has no ff -40 C point yet, so
  ff -40 C uses the low end of the stated band (0.237 V). Each Liberty file names its source.
- Pre-layout: the tables come from the hand-written CDL (so the converter's Liberty is
  optimistic, see above). Checks tie them to the layout: the extracted-netlist truth tables
  (`tests/test_truth.py`), the pre/post table, and the one-arc re-simulation at every corner.
- One deck per table point (its slot = 8 output transitions + 2 delays + 2 input ramps at
  that point): a full run is CPU-bound on the flop (196 decks a corner).

## Demonstrator

`block/` places and routes the sensor block and an every-cell block with OpenROAD, merges our
GDS with KLayout and checks them with the kit DRC and LVS (`make block`, report in
[reports/block.md](reports/block.md)).

Sensing after extraction (`make block-sense`, `block/sense.py`: Magic extraction of the
routed block, ngspice with VDDL started at the header's equilibrium). The extracted block is
simulated in two parts split at the converted clock: the front end (header, ring, converter,
clock buffers; the counters' clock-pin load kept), then the extracted counters driven by the
front end's RINGCLK edges (edge times from the extracted front end, edge shape from the
clock buffer's Liberty transition); each point is settled at the block's own VDDL. At tt the
ring rises monotonically from 1.86 kHz at 27 C through 11.9 kHz, 66.2 kHz, 296 kHz to
1.11 MHz at 125 C, and the extracted ring counter counts every converter edge (10 to 47 edges
a point) while the reference counter reads its 5 REFCLK edges; T = b/(ln f - a) fits
27-125 C with a = 33.47, b = -7784 K and a residual within 0.13 K (plot with 0 C:
[reports/sense_fit.png](reports/sense_fit.png)). ss: 507 Hz (27 C) to 418 kHz (125 C, where the
converter loses the ring after one edge); ff: 6.8 kHz to 3.14 MHz, counted the same way. At
0 C the settled block runs at 221 Hz, which the fit reads as 4.2 C: the converter input's gate
leakage already distorts the ring node there. Why two parts: the whole block in one ngspice
run takes counter flips no clock caused (several ripple bits in one time step while bit 0
stays) and stops "timestep too small"; no solver setting removed that everywhere
([reports/block.md](reports/block.md)). Open (issue 6): at 0 C and below it fails (at -40 C VDDL
collapses: the converter's thin-oxide input gates leak 72 fA against the header's 47 fA; at
-20 C and ss -40 C ngspice stops); the converter study ([reports/converter.md](reports/converter.md),
`make converter-study`) found a topology (hv input inverter, 0.2 um lv pull-downs, hv output
inverters) that loads the header 3.9-8.2 % at -40 C instead of 176-569 % and draws 1.7 nW
instead of 32 nW at 27 C, not yet drawn. `tests/test_block.py` checks front end and counters
at tt 27-125 C (five points, about 2 min on 8 cores).
