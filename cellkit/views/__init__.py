"""Views written from the generated cells: LEF, Verilog, Liberty, datasheets, report.

Every view iterates ``cellkit.cells.variants()``, so a new cell module adds its views.
``python -m cellkit.views [--out DIR] [--check]`` regenerates LEF, Verilog and Liberty.
"""
