# The planted layout fault failed its build instead of LVS

`make layout` first ran the script, `signoff extract` and the finger merge in one target.
The extraction runs the LVS match, so with the planted pattern typo the build itself
stopped, which signoff counts as no catch.

Fix: `make layout` only draws the GDS, and `make extracted` (which `make check` needs)
extracts and merges. The fault's build re-runs the script, and the lvs check catches it.
