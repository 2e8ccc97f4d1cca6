# The core's own row failed on blocks with no layout

The first kick row of signoff/npath_core.toml listed lo_gen, tia and bias as cells with an
empty layout, and signoff failed the row because those blocks have no layout, although the
decay was met (45.3 dB at tt).

Fix: benches/core_kick.sp includes the schematics of lo_gen, tia and bias itself, so the only
listed cell that the row simulates is the drawn core.
