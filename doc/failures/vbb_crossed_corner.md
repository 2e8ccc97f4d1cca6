# VBB and VOCM 13% high at slow MOS with low resistors

At the crossed corner of ss MOS with bcs resistors and capacitors, 1.08 V and -40 C, the
bias_startup testbench of `make crossed-corners` (schematic) read VBB = 0.227 V and
VOCM = 0.625 V. Both lie outside their 10% design windows, so settle_us read the whole run
(30 us) and the bias_startup row failed there. The receiver itself still met every rx_1g row
at that corner.

The reference is 0.365 (I_B R_V + V_GS) with I_B from the core on rsil and R_V on rppd.
Operating points of the bias block alone at tt and 27 C (scratch testbench, not committed)
show that a slow MOS raises V_GS of XMD by 41 mV, and that low resistors raise I_B, which
raises V_GS by 25 mV and I_B R_V by 10 mV. The trim cancels the MOS shift against the
resistor shift at the kit's paired corners (ss with wcs, ff with bcs), so on a crossed corner
the two add instead. ff MOS with wcs resistors sits at the other edge (VBB 0.1800 V and VOCM
0.496 V at 1.32 V and -40 C, just inside the windows).

The same scratch testbench over tt, ss and ff MOS, typical, bcs and wcs resistors and -40, 27
and 125 C at 1.08 V gave VBB from 0.170 to 0.230 V. A wider or longer XMD, and a stack fed
from the constant-gm core on rppd, each left a deviation of 13% or more at some corner.

The open item was closed by a new reference (doc/failures/vbb_replica_tracking.md). VBB is a
copy of core B current through rppd plus the V_GS difference of two copies of a NIC sink finger
at the sink's current density and at 0.4 of it, so a MOS threshold shift cancels and the
tracking part follows V_DSAT of the sink. The nominal values moved to VBB = 0.22 V and
VOCM = 0.605 V. bias_startup (schematic, working tree of branch bias) now reads at
ss_cold_low_bcs VBB = 0.2366 V, VOCM = 0.652 V and settle_us = 0.67, and the final values at
the nine corners lie from 0.2039 to 0.2366 V (VBB) and 0.561 to 0.652 V (VOCM).
