# Pin access took most of the flow's CPU time

## Seen

The first complete run of the flow on the sequencer alone, 560 cells, took 5 CPU minutes. Pin access ran twice, once before global routing (88 s) and again at the start of detailed routing (83 s), and each pass of the detailed router took 22 to 31 s.

## Cause

The router looks for three access points on every pin of every distinct placed cell by default. On sky130hd with one thread this cost about 1.2 s for each of the 70 distinct instances, and the detailed router repeated the search although global routing had stored its result.

## Fix

`flow/access.tcl` wraps `pin_access` before global routing so that it asks for one access point a pin (27 s), and `DETAILED_ROUTE_ARGS` gives the detailed router `-no_pin_access`, so that it reuses those points. Each routing pass then took 8 to 10 s, and the routed sequencer still had no violation. The whole flow on the sequencer took 185 CPU seconds.

On `adc_logic`, 3,600 cells, the flow then took 685 s. Pin access found 115 distinct instances, and the detailed router left 1,153 violations after its first pass and needed 347 s in all. A placement density of 0.40 and one site of padding on each side of every cell (`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT` and `CELL_PAD_IN_SITES_DETAIL_PLACEMENT`) left 883 violations after the first pass, and routing took 253 s in five passes. A core utilisation of 50 % made routing slower (401 s), and a top routing layer of met4 saved nothing. The whole bench now takes 506 to 545 CPU seconds, which is still over the 300 s it was planned for.
