# Corners and mismatch outside sign-off

The sign-off run holds the receiver to the locked rows at tt and at the kit's paired corners
(ss_hot, ss_cold, ff_cold), with 8 fixed-seed mismatch samples on nic_stopped and
bias_startup. The specification's ranges of 1.08 to 1.32 V and -40 to 125 C also allow the
crossings of those corners, the image rejection depends on matching in the clock path, and
every bench starts the divider from a defined state. We ran these three cases as make
targets outside CI, because together they take longer than the 30 minutes CI aims at.

The figures of the crossed corners read the extracted core where the sign-off
configuration does, and loops and bias_startup read the schematic. Every figure of the first
receiver below is from the schematic with estimated wire loads, simulated in ngspice 45, and
none is from an extracted layout or from the model. sweeps/divider_start.toml was not rerun
after the first receiver.

## Crossed corners with the split shunt capacitor

`make crossed-corners` runs sweeps/crossed_loops.toml (loops and bias_startup at ff_hot_low
and ss_cold_low_bcs, where they once failed) and sweeps/crossed.toml (rx_1g and nic_stopped
at all five crossings, loops and bias_startup at the other three). Both ran with
`signoff run -j 2` on commit 1420792. sweeps/crossed_loops.toml gave SIGNOFF PASS.
sweeps/crossed.toml gave SIGNOFF FAIL on the loops testbench at ff_cold_high_wcs alone,
whose operating-point transient failed with every step it tried, so that no loop was
measured (failures/loops_op_crossed.md). Every other row was met at every crossing. With the
testbench of commit b398897, `signoff sim sweeps/crossed.toml loops --corner
ff_cold_high_wcs` ran every analysis, but signoff still gave no value, because the failed
first step leaves its error in the ngspice log. The margins of that column (a) were read from
the records of the same run by its post script, `python3 -m meas.figures loops` with
SIGNOFF_DIR set to the run folder and SIGNOFF_VDD=1.32, and signoff/pending lists the
crossing.

| Figure | Limit | ff_hot_low | ss_cold_low_bcs | ff_cold_high_wcs | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| Gain, LO 1.0 GHz (dB) | >= 10 | 16.96 | 18.48 | 18.55 | 18.52 | 18.49 |
| Rejection, 40 over 5 MHz (dB) | >= 18 | 23.54 | 22.63 | 23.48 | 23.26 | 23.21 |
| S11, LO 1.0 GHz (dB) | <= -8 | -9.27 | -11.33 | -9.14 | -10.30 | -10.20 |
| Image rejection (dB) | >= 25 | 45.9 | 36.6 | 47.8 | 47.9 | 44.5 |
| TIA differential phase margin (deg) | >= 55 | 85.3 | 81.8 | 82.8 (a) | 83.9 | 83.4 |
| TIA common-mode phase margin (deg) | >= 55 | 86.8 | 68.6 | 75.8 (a) | 78.3 | 79.2 |
| NIC common-mode phase margin (deg) | >= 55 | 64.6 | 69.5 | 63.4 (a) | 62.9 | 63.4 |
| VOCM buffer phase margin (deg) | >= 55 | 83.1 | 78.1 | 82.5 (a) | 81.8 | 81.7 |
| Kick decay, clock held (dB) | >= 20 | 53.9 | 67.2 | 49.3 | 55.8 | 55.7 |
| Bias start-up (us) | <= 10 | 0 | 0.66 | 0 | 0 | 0 |
| Power, 2 GHz clock (mW) | | 13.35 | 13.79 | 15.96 | 16.12 | 15.14 |

Against the single 130 pF shunt capacitor (the table below), S11 lost 0.4 to 0.5 dB at the
crossings, as at the locked corners, and the lowest S11 is -9.14 dB at ff_cold_high_wcs. The
NIC common-mode margin fell by 3 to 5 degrees at four crossings and by 0.4 degrees at
ff_hot_low, to 62.9 degrees worst, and the TIA common-mode margin rose by 2 to 4 degrees. The
lowest image rejection, 36.6 dB at ss_cold_low_bcs, is where it was.

## Image rejection under mismatch with the split shunt capacitor

`make rx-mismatch` runs rx_1g at tt with the 8 fixed seeds of the locked mismatch rows
(`signoff run -j 2 sweeps/rx_mismatch.toml` on commit 1420792, extracted core). Its verdict
was SIGNOFF PASS.

| Figure | Row | Min | Max | Mean | Sigma |
| --- | --- | --- | --- | --- | --- |
| Image rejection (dB) | >= 25 | 35.77 | 67.19 | 48.56 | 10.21 |
| Gain, LO 1.0 GHz (dB) | >= 10 | 18.39 | 18.64 | 18.49 | 0.08 |
| I output offset, LO running (mV) | | -22.4 | 10.7 | -1.7 | 10.6 |
| Q output offset, LO running (mV) | | -25.9 | 20.2 | 5.3 | 14.8 |

The image rejection by seed is 35.8, 45.9, 42.8, 50.1, 67.2, 59.6, 42.5 and 44.6 dB (seeds 1 to
8), so every sample keeps at least 10.8 dB of margin. The first receiver's samples spread from
37.5 to 53.7 dB (below). The offsets with the LO running, mean plus and minus three sigma, are
-33.5 to 30.1 mV on I and -39.0 to 49.6 mV on Q, against -119 to 100 mV and -147 to 146 mV on
the first receiver's schematic.

## Crossed corners of the second receiver, single shunt capacitor

`make crossed-corners` on commit 539a710 (circuits of the sign-off run of 33c437d; rx_1g and
nic_stopped on the extracted core, loops and bias_startup on the schematic) gave SIGNOFF PASS,
every row met at every crossing it runs. loops and bias_startup at ff_hot_low and
ss_cold_low_bcs then ran in CI (signoff/npath_rx_crossed.toml, now sweeps/crossed_loops.toml),
so sweeps/crossed.toml ran them at the other three crossings only. Their figures at the two CI crossings are from the sign-off
run of 33c437d.

| Figure | Limit | ff_hot_low | ss_cold_low_bcs | ff_cold_high_wcs | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| Gain, LO 1.0 GHz (dB) | >= 10 | 17.01 | 18.60 | 18.60 | 18.64 | 18.57 |
| Rejection, 40 over 5 MHz (dB) | >= 18 | 23.46 | 22.56 | 23.37 | 23.21 | 23.13 |
| S11, LO 1.0 GHz (dB) | <= -8 | -9.69 | -11.79 | -9.40 | -10.78 | -10.66 |
| Image rejection (dB) | >= 25 | 46.3 | 36.6 | 52.0 | 56.3 | 42.2 |
| TIA differential phase margin (deg) | >= 55 | 85.3 | 81.8 | 82.8 | 83.9 | 83.4 |
| TIA common-mode phase margin (deg) | >= 55 | 84.5 | 64.3 | 71.8 | 74.0 | 75.5 |
| NIC common-mode phase margin (deg) | >= 55 | 65.0 | 72.5 | 68.4 | 67.0 | 66.9 |
| VOCM buffer phase margin (deg) | >= 55 | 81.3 | 76.3 | 80.3 | 79.6 | 79.6 |
| Kick decay, clock held (dB) | >= 20 | 46.4 | 67.2 | 47.8 | 54.7 | 53.1 |
| Bias start-up (us) | <= 10 | 0 | 0.66 | 0 | 0 | 0 |
| Power, 2 GHz clock (mW) | | 13.34 | 13.79 | 15.95 | 16.11 | 15.14 |

The TIA common-mode margin is lowest at ss MOS with bcs passives, 1.08 V and -40 C, and the
NIC's at ff MOS, 1.08 V and 125 C. The figures of the first receiver below are kept for
comparison.

## Crossed corners of the first receiver

`make crossed-corners` runs `signoff run -j 3 sweeps/crossed.toml`. It runs each block's
shortest testbench at five corners against rows equal to the locked limits of the figures
that these testbenches print. The figures below are from `make crossed-corners` on commit
16bd78f. A first run on the same cells, testbenches and post scripts (commit dc83b4e) gave the
same figures, except that loops at ss_cold_low_bcs reached its 10-minute time-out on a loaded
machine. The time-out is now 30 minutes, and loops at ss_cold_low_bcs took 635 s of CPU.

| Corner | MOS | Resistors and capacitors | Supply (V) | Temperature (C) |
| --- | --- | --- | --- | --- |
| ff_hot_low | ff | typical | 1.08 | 125 |
| ss_cold_low_bcs | ss | bcs | 1.08 | -40 |
| ff_cold_high_wcs | ff | wcs | 1.32 | -40 |
| sf | sf | typical | 1.2 | 27 |
| fs | fs | typical | 1.2 | 27 |

| Figure | Limit | ff_hot_low | ss_cold_low_bcs | ff_cold_high_wcs | sf | fs |
| --- | --- | --- | --- | --- | --- | --- |
| Gain, LO 1.0 GHz (dB) | >= 10 | 16.73 | 19.25 | 17.58 | 18.25 | 18.32 |
| Rejection, 40 over 5 MHz (dB) | >= 18 | 22.94 | 24.48 | 23.29 | 23.61 | 23.48 |
| S11, LO 1.0 GHz (dB) | <= -8 | -11.36 | -11.49 | -10.48 | -11.95 | -11.93 |
| Image rejection (dB) | >= 25 | 44.4 | 36.5 | 46.6 | 54.3 | 43.3 |
| TIA differential phase margin (deg) | >= 55 | 91.0 (a) | 72.5 | 83.4 | 82.3 | 81.2 |
| TIA common-mode phase margin (deg) | >= 55 | 81.3 (a) | 79.3 | 82.1 | 81.4 | 81.1 |
| NIC common-mode phase margin (deg) | >= 55 | none, loop gain 0.85 | 127.3 | 111.5 | 119.7 | 116.4 |
| VOCM buffer phase margin (deg) | >= 55 | 83.1 (b) | 79.0 (b) | 82.0 (b) | 81.4 (b) | 81.6 (b) |
| Kick decay, clock held (dB) | >= 20 | 38.9 | 52.5 | 36.5 | 45.2 | 45.3 |
| Bias start-up (us) | <= 10 | 0 | 30, missed | 0 | 0 | 0 |
| Power, 2 GHz clock (mW) | | 11.57 | 11.46 | 14.08 | 13.86 | 13.10 |
| VBB, final (V) | 0.18 to 0.22 | 0.1820 | 0.2266 | 0.1800 | 0.2074 | 0.1929 |
| VOCM, final (V) | 0.495 to 0.605 | 0.5002 | 0.6247 | 0.4962 | 0.5715 | 0.5313 |
| NIC and TIA bias currents (uA) | 15 to 25 | 18.9, 19.3 | 21.4, 22.1 | 17.1, 17.5 | 21.0, 21.5 | 19.3, 19.8 |

(a) The loops post script stopped on the NIC CM loop at ff_hot_low, so it printed no TIA
margin either, and signoff counts all three loops rows as having no value there. The two TIA
margins were read from the same records with `python3 -m meas.figures loops --loops
tia_dm,tia_cm`, with SIGNOFF_DIR set to the run folder and SIGNOFF_VDD=1.08.

(b) The VOCM buffer row was added to sweeps/crossed.toml after the whole run. Its figures
come from `signoff sim sweeps/crossed.toml loops --corner CORNER` at each crossed corner on
commit b60a2d0 (schematic with estimated wire loads, as above). At ff_hot_low the post script
again stopped on the NIC CM loop, and the VOCM margin was read from the same records with
`--loops tia_dm,tia_cm --shared-loops vocm`. The other loops of those runs repeated the
whole run's figures.

The receiver does its job at every crossed corner. Gain, rejection, S11 and the image
rejection hold with margin, and the lowest image rejection (36.5 dB at ss_cold_low_bcs) is
close to the locked ss_cold figure of 37.5 dB. The run's verdict was SIGNOFF FAIL. The three
loops rows had no value at ff_hot_low, and the bias start-up row missed at ss_cold_low_bcs.
Both cases stay open.

- NIC CM phase margin at ff_hot_low. The CM loop gain is 0.85 at DC, so the loop has no unity
  crossing and the post script can give no margin. The sinks sit at the edge of triode at
  125 C with the node at 0.164 V. The fix belongs in nic (doc/failures/nic_cm_gain_hot.md).
- Bias start-up at ss_cold_low_bcs. VBB and VOCM settle 13% high, outside their 10% design
  windows, so settle_us reads the whole 30 us run. The VBB reference cancels the MOS corner
  against the resistor corner, and on a crossed corner the two add
  (doc/failures/vbb_crossed_corner.md). The reference has been redesigned since, and
  bias_startup at ss_cold_low_bcs now settles with VBB at 0.2366 V and VOCM at 0.652 V
  (schematic, branch bias).

VBB at ff_cold_high_wcs (0.1800 V) and VOCM at ff_cold_high_wcs and ff_hot_low (0.4962 and
0.5002 V) also lie within a few millivolts of the lower edges of their windows.

## Image rejection under mismatch

`make rx-mismatch` runs `signoff run -j 3 sweeps/rx_mismatch.toml`, which simulates rx_1g at
tt with the 8 fixed seeds (1 to 8) of the locked mismatch rows. The run was `signoff run -j 2
sweeps/rx_mismatch.toml` on commit dc83b4e, and its verdict was SIGNOFF PASS. rx_1g printed
no output offsets, so its post script takes `--offsets-out` in this configuration. It prints
the mean of the differential I and Q outputs over the 200 ns window, which holds whole
periods of both tones, so these are DC offsets with the LO running.

| Figure | Row | Min | Max | Mean | Sigma |
| --- | --- | --- | --- | --- | --- |
| Image rejection (dB) | >= 25 | 37.46 | 53.66 | 43.63 | 6.83 |
| Gain, LO 1.0 GHz (dB) | >= 10 | 18.12 | 18.29 | 18.19 | 0.05 |
| Rejection, 40 over 5 MHz (dB) | | 23.43 | 23.59 | 23.53 | 0.05 |
| S11, LO 1.0 GHz (dB) | | -12.20 | -11.60 | -11.90 | 0.21 |
| I output offset, LO running (mV) | | -83.4 | 27.1 | -9.3 | 36.6 |
| Q output offset, LO running (mV) | | -67.8 | 93.1 | -0.5 | 48.7 |
| Power (mW) | | 13.25 | 13.63 | 13.43 | 0.12 |

| Seed | Image rejection (dB) | Gain (dB) | I offset (mV) | Q offset (mV) |
| --- | --- | --- | --- | --- |
| 1 | 42.03 | 18.19 | -35.1 | 26.4 |
| 2 | 39.26 | 18.17 | -83.4 | -9.7 |
| 3 | 37.46 | 18.22 | 12.5 | -34.1 |
| 4 | 38.03 | 18.29 | -6.6 | -67.8 |
| 5 | 52.31 | 18.18 | 15.0 | -33.5 |
| 6 | 48.59 | 18.17 | 17.2 | 5.3 |
| 7 | 53.66 | 18.21 | -21.2 | 16.1 |
| 8 | 37.71 | 18.12 | 27.1 | 93.1 |

Every sample keeps at least 12 dB of margin on the image rejection, so the clock path of
lo_gen was not changed. The spread (37.5 to 53.7 dB against 51.9 dB without mismatch) shows
that device mismatch moves the image rejection by more than the systematic error that the
duty trim leaves at tt. The mean plus and minus three sigma of the offsets with the LO
running is -119 to 100 mV on I and -147 to 146 mV on Q. That is wider than the clock-held
figures of the sign-off run (about -75 to 79 mV), but within the +-200 mV that the
specification sets for the clock-held offsets.

## Divider start from power-up

The question is whether the divider, whose two latches are symmetric, leaves its metastable
point and runs in order when the supply rises from 0 V with the clock running and no initial
state. The divider sees only its supply and the clock, and its load is the four switch gates
of the mixer, so benches/divider_start.sp holds lo_gen and the mixer alone.

- lo_gen is fed from a 0 V to vdd ramp with the 2 GHz clock through 50 Ohm with 30 ps edges
  from the start, and nothing sets I, IB, Q or QB.
- The mixer's baseband nodes are held at a source that ramps to 0.2 V with the supply, in
  place of VBB. RF is the mixer's own node with C_ac to a 50 Ohm port, and every LO net has
  its 20 fF wire load.
- The ramp takes 1 us instead of bias_startup's 10 us, followed by 100 ns at vdd. It is still
  slow against the latches (0.6 mV per clock period at 1.2 V), and it gives a symmetric state
  ten times fewer clock periods at each supply level to break away, so it is the harder case
  for the start. The whole receiver is not simulated.

`meas/phases.py` reads the four phases. start_periods is the number of LO periods from the
supply reaching 99% of vdd until every phase rises in turn a quarter period after the one
before it, stays high for 0.15 to 0.35 of a period, and never exceeds vdd/2 together with
another phase, up to the end of the record. It is 0 when that already holds before the
supply settles, and the whole record past the settling when it never holds for 20 periods up
to the end. crossing_v is the highest level that two phases reach together once both the
supply has settled and the phases run. The row allows 5 periods.

`make divider-start` runs `signoff run -j 3 sweeps/divider_start.toml`, at ss_cold and at tt
with mismatch. signoff takes mismatch rows with at least two samples, so seeds 1 and 2 were
run. The figures below are from `make divider-start SWEEP_JOBS=2` on commit 1f74a49.

| Run | start_periods | crossing_v (V) | CPU (s) |
| --- | --- | --- | --- |
| ss_cold, no mismatch | 0 | 0.233 | 384 |
| tt, seed 1 | 0 | 0.336 | 437 |
| tt, seed 2 | 0 | 0.439 | 466 |
| ss_cold, no mismatch, 3 us ramp | 0 | 0.234 | 1058 |

The phases come up in order and without overlap before the supply settles in every run, so
the divider got no start circuit. At ss_cold the divider ran irregularly while the supply was
low. At 0.86 V only LO0 and LO180 pulsed, and at 0.92 V no phase reached half the supply.
From 1.00 V
on the four phases met every condition, 66 LO periods before the supply settled. The last
line of the table checks the reduction with a three times slower ramp
(`signoff sim -j 1 --samples 0 sweeps/divider_start.toml divider_start --corner ss_cold
--at ramp=3e-6`). There the phases also ran from 1.00 V on, 197 periods before the supply
settled, so the start is set by the supply level and not by the ramp rate. At tt with seeds 1
and 2 they ran from 0.94 and 0.95 V on.

Without mismatch the testbench is exactly symmetric under the exchange of I with IB and Q
with QB, so the symmetric state is left only through the numerical error of the simulation.
The ss_cold runs therefore show that ngspice does not hold the divider at its metastable
point, not how a chip leaves it. With mismatch the phases ran at a lower supply.

With seed 2 the crossing of LO90 and LO180 reaches 0.44 V, against 0.34 V at tt without
mismatch (doc/failures/phase_overlap.md) and 0.34 V with seed 1. The rising edges of that
seed are 245 and 256 ps apart in turn, which is about 2 degrees of I/Q phase error, and
rx_1g reads 39.3 dB of image rejection with the same seed.
