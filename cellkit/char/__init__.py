"""Characterisation with ngspice on the hand-written CDL (pre-layout) and the kit models.

Kept apart, as CharLib does:
    corners.py   corners and supply voltages (VDDL from sensor/design.json)
    arcs.py      which arcs / states a cell has (from its module: FUNCTION, SEQUENTIAL)
    bench.py     deck text for one arc at one input slew (all loads in one ngspice run)
    simulate.py  runs the decks in parallel (cellkit.spice.run_many)
    measure.py   raw ngspice numbers -> table values (energies, capacitances, leakage)
    results.py   the per-corner JSON (lib/char_<corner>.json) the Liberty writer reads

``python -m cellkit.char [--corners ...] [--cells ...] [-j N]`` runs the full characterisation.
"""
