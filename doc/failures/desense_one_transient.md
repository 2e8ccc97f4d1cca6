# Desense in one transient did not settle after the blocker was applied

To save the second 150 ns of settling, desense was run as one 700 ns transient at tt with the
blocker applied at 350 ns, after the window without it. The gain with the blocker read
18.63, 17.90, 17.89 and 18.01 dB for windows starting 50, 100, 125 and 150 ns after the
blocker, against 18.32 dB from the present bench. The blocker steps the differential output
offset by about 40 mV, and that step settles with the slow baseband time constant (about
130 ns), which the quadratic drift term does not follow over a 200 ns window.

Fix: desense keeps its two transients from t = 0. Note that the blocked gain of the present
bench still rises by about 0.04 dB for each 10 ns that its window starts later at 150 ns,
which is small against the 1 dB row but rules out a shorter blocked transient.
