# VBB follower ringing at 200 MHz at the cold corners

The common-mode decay with the LO running (nic_running) failed at ss_cold (1.7 dB) and
ff_cold (-3.6 dB) in the whole run of commit 62f7679, while the differential decay was 43 to
48 dB. A scratch copy of that testbench at ff_cold (extracted core, kick set to 0 V, bias
nodes saved) showed the cause. The node "base" of the VBB reference, the output of the
flipped follower XML and XMH, started to ring at 50 ns and grew until it clipped at 84 mV
peak to peak near 200 MHz by 230 ns. Its average fell by 48 mV, VBB rose by 4.1 mV and VOCM by
12.4 mV, so the node and TIA output common modes stepped in the window that reads the late
decay. At ss_cold the same ringing grew more slowly and set in after 420 ns.

The follower loop has two poles of the same order, at level (the drain of XML, fed by the
6 uA source XPL) and at base, and nothing made either dominant. With the clock held the
operating point is exact and a transient does not disturb it, so nic_stopped and
bias_startup (20 ns steps) did not show it.

A scratch testbench that holds the clock and injects a 2 uA, 1 ns current pulse into base
reads the ringing at every corner. With the old block it grew to 102 mV at ff_cold and
64 mV at ss_cold, and decayed slowly at tt.

Fix: a 1 pF cap_cmim (XCL) from level to VSS makes that pole dominant. In the same scratch
testbench the pulse's response falls to under 0.01 mV within 150 ns at all nine locked and
crossed corners (working tree of commit 3526299, schematic).
