# Noise figure

The noise figure is an estimate from .noise on the baseband equivalent of the receiver
(benches/noise.sp). ngspice has no periodic noise analysis, so each baseband node is fed from
the source as the four-phase mixer translates it (R_s over gamma, 247 Ohm, through a held-on
switch of R_on over gamma, 36.5 um), and the 0.91 dB that harmonic folding of the source noise
adds in a four-phase mixer (pi^2/8) is added to the .noise figure. Shares below are output
noise power at LO + 5 MHz in units of the source's own output noise, so each part's figure is
its F - 1.

The stretch row asks for at most 9 dB at every corner. We missed it after three attempts, and
the best figure is printed in the README's results table.

## Attempts

Every figure is nf_db of the noise testbench.

| Step | What changed | tt | ss_hot | ss_cold | ff_cold | Netlist and run |
| --- | --- | --- | --- | --- | --- | --- |
| First receiver | switch counted as gamma R_on / R_s | 20.18 | 20.45 | 20.20 | 20.11 | extracted core, sign-off run of fa040e6 |
| Bench corrected | held-on switch at R_on / gamma, nothing else | 20.53 | 21.02 | 20.80 | 20.36 | extracted core, commit 6933dfe |
| Attempt 1 | TIA gain stage, 1440 um pair at 0.77 mA per side (g_m1 15 mS) | 12.51 | | | | extracted core, commit c8211c2 |
| Attempt 2 | TIA pair narrowed to 720 um for the blocker (g_m1 12.2 mS) | 12.67 | 12.60 | 13.06 | 13.11 | extracted core, commit 4555393 |
| Attempt 3 | quieter NIC (1200 um pair at 0.81 mA, rppd-degenerated tails, 2 um sinks), VBB from the sink replica, 180 um switches | 10.21 | 10.51 | 10.65 | 10.39 | extracted core, sign-off run of 62f7679 |
| Headroom | TIA load sink saturated at every corner: R_L 240 Ohm, 45 um output NMOS, R_m 800 Ohm, C_c 8 pF, and the NIC CM amplifier without a fixed share (doc/failures/tia_load_sink_hot.md) | 10.66 | 11.18 | 11.02 | 10.72 | extracted core, sign-off run of 33c437d |

The last row is not an attempt at noise. The TIA's load sink sat in triode at five of the
nine corners, and at ff MOS, 1.08 V and 125 C the TIA CM loop lost its gain. Giving the sink
room cost the gain stage a third of its gain and about 0.5 dB of noise figure. The figures of
the final design at every corner are in the README's results table.

Attempt 1 took the TIA from 91 to 2.5 units, but the weak-inversion pair compressed under the
-8 dBm blocker (model gain drop 0.97 dB at ss_hot, doc/failures/tia_pair_compression.md), so
attempt 2 gave back 0.7 units of TIA noise for linearity. Attempt 3 took the NIC from 12.4 to
5.5 units. A NIC variant without the node load across P and N read 5.2 units and 0.6 dB less
noise figure, but S11 at ss_hot fell to -8.14 dB (doc/failures/nic_node_conductance.md).

## What sets the floor

Shares at tt in attempt 3 (sign-off run of 62f7679, extracted core): core (NIC) 57.2%, TIA
31.0%, source 10.4%, switches 1.4%, bias and ADC load under 0.1%. In units of the source's
noise that is NIC 5.5, TIA 3.0 and switches 0.13, so the LTI figure is 9.30 dB and the
estimate 10.21 dB.

- NIC sinks, about 3.8 units. Each sink carries the tail current plus about 150 uA through
  R_F, and its noise current grows with I over V_DSAT. V_DSAT is bounded by the node's
  headroom at ss_hot and ff MOS at 125 C (0.19 V), and it falls by about 30% from 125 C to
  27 C at a fixed current, so at tt the sinks run at only 0.144 V. The kit's model also adds a
  correlated induced gate noise of about 30% of the channel noise
  (doc/failures/nic_noise_floor.md).
- TIA input pair, about 1.5 units. The pair's g_m is set by the 8 mW that both TIAs may take
  and by its linearity under the blocker, and the kit's PMOS shows an excess noise factor near
  1.5 at 5 MHz (doc/failures/tia_noise_target.md).
- TIA integrator resistor R_m, about 0.9 units. Its input-referred noise falls only with the
  gain stage's gain, which the 0.3 V that the loads may drop holds near 3. With the sink's
  headroom the loads may drop only 0.18 V, the gain falls to 2.1, and R_m and the output stage
  together outweigh the input pair. In the noise run of the sign-off run of 33c437d at tt,
  counted by each device's own noise sources, the I TIA's noise splits into the pair 37%,
  R_m 26%, the output stage 23%, R_L 7% (19% of the pair's) and R_F 5%.
- Source, 1 unit, and switches, 0.13 units (R_on / R_s).

Meeting 9 dB at ss_hot needs about 4.5 units less at tt. The next steps would be a NIC whose
bias current does not pass through the node (sinks at a higher V_DSAT need a higher VBB,
which costs switch resistance and S11), and a TIA with about three times the pair current,
which the power row leaves no room for.
