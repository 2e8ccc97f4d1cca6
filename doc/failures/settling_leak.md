# Slow baseband settling leaked into the 5 MHz bin

The first rx_1g run measured 17.7 to 18.6 dB of gain and 29 to 34 dB of image rejection
depending on where the 200 ns window started between 150 and 300 ns. The differential output
still carried a decaying offset (-16 mV at the start, time constant about 130 ns) after the
LO started, and a slow ramp over one period of the 5 MHz tone leaks straight into its bin.

Fix: the tone amplitudes are fitted by least squares together with a quadratic in time over
the same window. The figures then agree within 0.1 dB of gain and 0.3 dB of rejection for
window starts from 100 to 300 ns, so the receiver testbenches settle for 150 ns instead of
300 ns, which also cut their CPU time.
