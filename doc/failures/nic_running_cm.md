# Common-mode kick decay with the LO running: 1.7 dB at ss_cold, -3.6 dB at ff_cold

With the kick at one node of each pair, nic_running reads the decay of (P + N)/2 as well as
of P - N. In the whole run of commit 62f7679 (extracted core) the differential decay was 43.4
to 47.9 dB at every corner, and the common-mode decay 48.3 dB at tt and 29.5 dB at ss_hot,
but 1.67 dB at ss_cold and -3.56 dB at ff_cold, so row nic_lo_running fails at those two
corners. With the clock held (nic_stopped) the common mode decays by 42 to 82 dB.

The records of that run show no ringing. At ff_cold the node common mode of both pairs rises
by 4.6 mV between 200 and 300 ns, after the kick at 150 ns, and stays at the new level to the
end of the run, while the TIA output common mode rises by 12 mV with it. At ss_cold both drift
by about 1 mV over the last 150 ns. The late window therefore holds a step of the common mode,
not a decaying kick.

The TIA holds its output common mode through the sink XK under the gain stage's loads. An
operating point of the nic_stopped testbench with the clock held (scratch copy of commit
62f7679, schematic) shows XK in triode at tt (V_DS 132 mV against V_DSAT 151 mV), ss_hot (108
against 173 mV) and ff_cold (130 against 138 mV), and deep in triode at ff MOS, 1.08 V and
125 C (tia_load_sink_hot.md). The output common mode then sits 13, -21 and 21 mV from VOCM,
so the TIA common-mode loop is weak at those corners, and the output common mode is the part
that moves in the records.

A trial in the same scratch copy, with the output NMOS at half width (50 um), XK at twice
its width and the CMFB diodes scaled with it, put XK 20 to 170 mV into saturation at seven
of the nine locked and crossed corners, but it was still in triode at ff MOS, 1.08 V and
125 C, and the output common mode sat 40 to 80 mV above VOCM. It was not adopted.

The same testbench with the kick step set to 0 V (scratch copy of commit 80e14ab, extracted
core, post script left out) shows the same step: at ff_cold the node common mode rises from
250.3 to 254.9 mV and the TIA output common mode from 660.6 to 672.4 mV between 190 and
310 ns, and at ss_cold both start to rise after 430 ns. So the step is not the kick's
response. The receiver's common mode is still moving with the LO running long after the
150 ns at which the kick comes, and the common-mode reading sees that settling.

The slow move was traced to the VBB reference, whose follower rang at 200 MHz at the cold
corners (bias_follower_ring.md). The TIA sink was a separate weakness (tia_load_sink_hot.md).

Fix: a dominant pole in the follower loop. The results with the fix are in the README's
results table.
