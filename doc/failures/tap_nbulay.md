# nBuLay of the pair dummies' taps was too close to the parts

The first draw for the 1200 um pair failed DRC with eight NBL.c and eight NBL.d errors, at
both ends of both pair rows in each half (signoff run of signoff/npath_core.toml on the
working tree). The ntap1 PCell draws nBuLay (32/0) under every tap, and the kit's deck also
grows nBuLay from every n-well wider than 3 um. The dummies' wells are at VDD and were 2.0 um
from the first and last parts, whose wells are at S1 or S2, so the tap nBuLay of a dummy sat
2.06 um from a part's well (NBL.d asks 2.2 um) and 2.12 um from its tap nBuLay (NBL.c asks
3.2 um).

Fix: the dummies sit DUMMY_GAP (4.2 um) from the parts instead of WELL_GAP (3.0 um), which
leaves 3.2 um between the wells. The gaps between parts of XM1 and XM2 keep 3.0 um, and
DRC raises nothing there.
