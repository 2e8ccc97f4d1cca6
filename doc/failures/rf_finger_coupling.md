# RF node carried 300 fF of wiring in the first draw

The first extraction of the core gave the RF net 303 fF of wiring capacitance, 68 fF to each
baseband node and 6 fF to each LO line, against the 15 fF of Cw_rf in the schematic. Every
finger had Metal1 widened and a Metal2 stripe over its whole 5 um, so each drain stripe ran
0.22 um from two source stripes over 32 fingers per switch. The Metal4 hub also covered the
four gate strips between the switch rows.

Fix: each finger reaches Metal2 and Metal3 only over its own half of the channel (drains in
the lower half, sources in the upper), so source and drain stripes never run side by side,
and the hub joins the two drain bands only at the centre line. The RF net now carries 100 fF
of wiring (`signoff extract layout/extract.toml npath_core`).
