"""One-page PDF datasheet per library cell into build/datasheets/ (not committed).

    python -m cellkit.views.datasheet [--cells NAME ...]

Function, parameters and their ranges (the cell module's docstring), this variant's
parameter values, a layout picture (klayout -zz with tools/snapshot.py), area, and the
first arc's delay / transition / energy / leakage at every corner, beside the nearest
kit cell's figures from the kit Liberty at the matching corner (same slew and load); at tt
27 C also the pre- vs post-layout delay (cellkit.char.prepost) and the kit cell's own
netlist on our bench (cellkit.char.kitbench).
"""
from __future__ import annotations

import argparse
import dataclasses
import subprocess
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .. import build, template  # noqa: E402
from ..cells import variants  # noqa: E402
from . import figures, model  # noqa: E402

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "build" / "datasheets"
DOC_COLUMNS, DOC_LINES = 68, 44  # the docstring block left of the layout picture, above the figures


def snapshot(name: str, cell_type: str, p: object) -> Path | None:
    gds = OUT / "gds" / f"{name}.gds"
    png = OUT / "png" / f"{name}.png"
    png.parent.mkdir(parents=True, exist_ok=True)
    build.write_one(cell_type, p, gds, name)
    r = subprocess.run(["klayout", "-zz", "-r", str(REPO / "tools" / "snapshot.py"),
                        "-rd", f"gds={gds}", "-rd", f"png={png}"], capture_output=True)
    return png if r.returncode == 0 and png.exists() else None


def _fmt(x: object, f: str = "{:.4g}") -> str:
    return f.format(x) if isinstance(x, (int, float)) else "-"


def page(name: str, cell_type: str, p: object) -> Path:
    mod = model.module(cell_type)
    fig = plt.figure(figsize=(8.27, 11.69))  # A4
    fig.text(0.05, 0.965, name, fontsize=18, weight="bold")
    fn = ", ".join(f"{o} = {f}" for o, f in mod.FUNCTION.items()) or "(no logic)"
    seq = model.sequential(cell_type)
    if seq:
        fn = (f"{seq['q']} <= {seq['data']} on the {seq['edge']}ing edge of {seq['clock']}; "
              f"{seq['reset']}={seq['reset_active']} clears (async)")
    fig.text(0.05, 0.94, f"{template.LIBRARY_NAME} / type {cell_type} / function: {fn}", fontsize=9)
    vals = ", ".join(f"{f.name}={getattr(p, f.name)}" for f in dataclasses.fields(p))
    fig.text(0.05, 0.92, f"this variant: {vals}", fontsize=8)
    rng = getattr(mod, "ranges", None)
    if rng:  # the declared ranges at this variant's flavour and ring (tested at random sets)
        text = ", ".join(f"{k} {a:g}..{b:g}" for k, (a, b) in rng(p).items())
        fig.text(0.05, 0.467, "\n".join(textwrap.wrap(f"parameter ranges: {text}", 130)), fontsize=7)
    doc = (mod.__doc__ or "").strip()
    # wrapped to the column left of the layout picture
    lines = [w for ln in doc.splitlines() for w in (textwrap.wrap(ln, DOC_COLUMNS, subsequent_indent="  ")
                                                      or [""])]
    fig.text(0.05, 0.905, "\n".join(lines[:DOC_LINES]), fontsize=6.5, va="top", family="monospace")
    png = snapshot(name, cell_type, p)
    if png:
        ax = fig.add_axes([0.58, 0.50, 0.38, 0.40])
        ax.imshow(plt.imread(str(png)))
        ax.axis("off")
        ax.set_title("layout", fontsize=8)
    rows = []
    area = None
    for cn, *_ in template.CORNERS:
        o = figures.ours(name, cn) or {}
        k = figures.kit(name, cell_type, cn, o) or {}
        area = area or o.get("area")
        rows.append([cn, _fmt(o.get("tpd")), _fmt(k.get("tpd")), _fmt(o.get("tr")), _fmt(k.get("tr")),
                     _fmt(o["energy"] * 1e3 if "energy" in o else None, "{:.3g}"),
                     _fmt(k["energy"] * 1e3 if "energy" in k else None, "{:.3g}"),
                     _fmt(o.get("leakage_nw"), "{:.3g}"), _fmt(k.get("leakage_nw"), "{:.3g}")])
    kc = model.kit_cell(name, cell_type) or "none"
    o27 = figures.ours(name, template.CORNERS[0][0]) or {}
    k27 = figures.kit(name, cell_type, template.CORNERS[0][0], o27) or {}
    fig.text(0.05, 0.44, f"area {_fmt(area, '{:.3f}')} um2 (ours, 5.04 um row)   nearest kit cell: {kc}"
             f" area {_fmt(k27.get('area'), '{:.3f}')} um2", fontsize=9)
    fig.text(0.05, 0.42, f"figures: arc {o27.get('arc', '-')}, input slew {_fmt(o27.get('slew_ns'), '{:.3g}')} ns, "
             f"load {_fmt(o27['load_pf'] * 1e3 if 'load_pf' in o27 else None, '{:.3g}')} fF; tpd = mean of "
             "50-50 % rise/fall delays (ns), tr = mean 20-80 % transition (ns), energy = internal "
             "energy per output transition (fJ)", fontsize=7, wrap=True)
    pp = figures.pre_post(name, template.CORNERS[0][0]) or {}
    kb = figures.kit_on_our_bench(name, template.CORNERS[0][0]) or {}
    fig.text(0.05, 0.40, f"tt 27 C, same bench: tpd pre-layout {_fmt(pp.get('pre'))} ns, extracted "
             f"{_fmt(pp.get('post'))} ns (slot x{pp.get('slot_scale', '-')}); kit {kb.get('cell', '-')} "
             f"netlist on our bench at our supply {_fmt(kb.get('tpd'))} ns", fontsize=7.5)
    ax = fig.add_axes([0.05, 0.11, 0.9, 0.28])
    ax.axis("off")
    t = ax.table(cellText=rows, colLabels=["corner", "tpd", "tpd kit", "tr", "tr kit", "energy fJ",
                                            "energy kit", "leak nW", "leak kit"], loc="upper center")
    t.auto_set_font_size(False)
    t.set_fontsize(7)
    fig.text(0.05, 0.08, "Ours: ngspice on the hand-written CDL (pre-layout), kit models; VDDL cells at the "
             "corner's VDDL (see lib/char_<corner>.json). Kit: its Liberty at the matching corner "
             "(tt 27 C -> typ_1p20V_25C, ss -> slow_1p08V_125C, ff -> fast_1p32V_m40C; none at tt -40/125 C).",
             fontsize=6.5, wrap=True)
    out = OUT / f"{name}.pdf"
    OUT.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cells", nargs="*")
    args = ap.parse_args(argv)
    for name, cell_type, p in variants():
        if args.cells and name not in args.cells and cell_type not in args.cells:
            continue
        print(f"wrote {page(name, cell_type, p)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
