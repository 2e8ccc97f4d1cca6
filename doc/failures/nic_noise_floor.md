# NIC noise above its share at the sinks' headroom

The quieter NIC reads 5.2 units of the source's own output noise at tt on the noise
testbench (schematic, noise_nic_pct over noise_source_pct), against a target of 3.5 units and
12.4 units before. The two sinks make 3.7 units of it, the tails and their resistors 1.3, the
pair 0.2.

The target assumed that a sink carrying I at a saturation voltage V_ov adds 4kT (4/3) I/V_ov,
with V_ov at the 0.19 V that the VBB reference leaves. Operating points of single devices and
of the NIC (scratch testbenches, not committed) show two differences:

- The sink's V_DSAT (PSP vdss) rises by about 30% from 27 C to 125 C at a fixed current, so a
  sink that reaches 0.19 V at ss_hot and ff MOS, 125 C runs at only 0.144 V at tt.
- The sink's drain noise at 5 MHz is about 1.5 times 4kT (2/3) g_m. The kit's PSP model adds
  an induced gate noise term (igig) of 30% of the channel term, correlated with it, and it
  stays at that fraction from L = 0.5 um to 2 um. A bypass capacitor on SG did not change it,
  so it does not come through the shared gate node.

L = 2 um took the sinks' flicker noise from 0.72 to 0.04 units, and a sink of 1100 um at
0.95 mA sits at 0.186 V of V_DSAT at ss_hot. Narrower sinks would pass 0.19 V there. At the
headroom that the VBB reference gives, the share is set by the sink current, which is the
tail current plus about 150 uA through R_F.

Open: the NIC share stays at 5.2 units. Less pair current at the same g_m needs the pair
deeper in weak inversion than 1200 um at 0.8 mA (g_m/I_D of 22 per V), and more sink headroom
needs a higher VBB.
