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

`.ci/run` runs exactly these two and prints the time of each stage. `make check` runs the
library DRC/LVS sweep alone (`build/verify/summary.json`). The kit needs `PDK=ihp-sg13g2`
(this machine presets `sky130A`); the Makefile and the test fixtures set it.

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
import klayout.db as db; from cellkit import klayout_lib; klayout_lib.register()
ly = db.Layout(); top = ly.create_cell("TOP")
inv = ly.create_cell("inv", "leakheader_cellkit", {"nf": 3, "wn": 0.6, "domain": "VDD", "ring_w": 0.34, "wp": 0.9})
top.insert(db.CellInstArray(inv.cell_index(), db.Trans())); os.makedirs("build", exist_ok=True); ly.write("build/pcell_example.gds")
```

Command line for any cell type and parameter set (a bad set prints the parameter and its
allowed range, exits 2 and writes no file):

```sh
.venv/bin/python -m cellkit.build --cell inv --param nf=2 --param flavour=hv --param l=0.5 -o build/x.gds
```

## Verification

- DRC: the kit's `run_drc.py --no_density --run_mode=flat` (main and extra decks), violations
  counted per rule from the `.lyrdb`; all cells in one run, spaced apart; the abutment arrays
  (every pair of cells of a domain/flavour, plain and mirrored, with flipped rows above and
  below) in a second run.
- LVS: the kit's `run_lvs.py` against the hand-written CDL; the verdict is read from its
  log (it exits 0 on a mismatch).
- Sweep: per cell type, its library variants, both ends of every declared range and 20
  random parameter sets (seed 20261216, or `LHC_SEED`; the seed is printed).
