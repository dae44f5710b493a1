# Layout changed from one build to the next

## What was seen

Two runs of `python3 layout/mdac.py` on the same source wrote different GDS files. The met4 bridges between the two routing channels of some nets sat about 1 um apart from one build to the next, with the same number of polygons. Of five builds, two differed from the other three.

## Cause

`place_bridges` visits the nets that both rows use in the order of their pin spans' midpoints. Nets with the same midpoint, such as the supplies, kept the order of a Python set of net names, and that order follows the interpreter's string hash seed, which changes with every process. So each build, and each clean clone in CI, could extract a slightly different netlist.

## Fix

The nets are sorted by midpoint and then by name. Builds with the hash seed set to 1, 2, 3 and 4 now give identical MDAC and bias layouts, polygon for polygon.
