# NIC common-mode loop gain below one at ff, 125 C and 1.08 V

The loops testbench at the crossed corner of ff MOS, 1.08 V and 125 C (`make
crossed-corners`, schematic) stopped with "loop gain is below one at the lowest frequency".
The NIC CM loop gain there is 0.85 at 1 kHz with 0 degrees of phase and falls from there, so
the loop has no unity crossing and no phase margin can be given. It is stable, but it removes only about half of a CM error. The DC loop
gain at the other crossed corners was 1.5 to 2.3. With the clock held, the baseband nodes
sat 17 mV below VBB at this corner (0.1645 V against 0.1820 V), and 7 to 13 mV above it at
the other crossed corners.

The TIA loops of the same records have 91.0 degrees (differential) and 81.3 degrees (CM)
when the post script reads only those two loops, so only the NIC CM row has no figure.

An operating point of the nic_stopped netlist at that corner (scratch run, not committed)
shows the cause. The sink XK1 has V_DS = 0.164 V against a saturation voltage of 0.185 V, so
it sits at the edge of triode with g_ds = 1.66 mS, which loads the node common mode and
takes the gain out of the loop. At sf the same sink has 0.214 V against 0.146 V. VBB is
0.182 V at this corner (see vbb_crossed_corner.md), but with VBB at 0.200 V and the node
the same 17 mV below it, the sink would still sit at about its saturation voltage.

Open: the fix belongs in nic (sinks with a lower saturation voltage at 125 C, or a CM loop
that does not rely on their output resistance), which was not changed here.

Fix, with the VBB reference that follows the sinks (VBB = 0.5 V_DSAT + 0.145 V): the sinks
became 1100 um long-channel devices (L = 2 um) whose V_DSAT stays under 0.19 V at 125 C, and
the CM amplifier's dump diode moved to the density of XKD. In a scratch copy with the bias
divider scaled so that VBB sat at that law's 0.237 V at this corner (not committed), loops of
`sweeps/crossed.toml` at ff_hot_low (schematic) gave a NIC CM loop gain of 2.98 at DC,
a unity crossing at 2.0 MHz and 88.7 degrees of phase margin. The sinks had V_DS = 0.242 V
against 0.185 V of V_DSAT there. With the present bias (VBB 0.182 V at this corner) the same
sinks would again sit at the edge of triode, so the pending row stays until the new
reference is in.
