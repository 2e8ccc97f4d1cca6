npath_rx datasheet
==================

npath_rx is a mixer-first receiver front end for 0.3 to 1.0 GHz on IHP SG13G2. A
single-ended 50 Ohm input is AC-coupled into four NMOS switches driven by 25% LO phases.
Each switch ends on a baseband node. Each I or Q pair of nodes carries a differential
capacitor C_d (56.9 pF) across it and a common-mode capacitor C_cm (16.2 pF) from each node to
ground, so a differential signal sees C_cm + 2 C_d = 130 pF per node. A negative-RC
synthesizer (NIC) across each pair of nodes makes the node impedance second order. The
switches translate that impedance to the input as a band-pass around the LO, so a blocker
40 MHz from the LO reaches the baseband already attenuated. One TIA per I/Q pair, a
low-noise gain stage ahead of a Miller integrator, drives the ADC. The IP needs only its
supply and a clock at twice the LO.

.. code-block:: text

                CLK2X (2 f_LO)
                   |
              +---------+  LO0 LO90 LO180 LO270 (25%)
              | lo_gen  |-------------+
              +---------+             |
   RFIN --C_ac--+-----------------+   +--v-------------------------------------- npath_core -----+
    (50 Ohm)    | mixer: four     |   |  BBI_P, BBI_N: C_d across, C_cm each, nic(I) --> tia(I) --> IOUTP, IOUTN
                | switches, C_d,  |---+  BBQ_P, BBQ_N: C_d across, C_cm each, nic(Q) --> tia(Q) --> QOUTP, QOUTN
                | C_cm            |   +---------------------------------------------------------+
                +-----------------+
                 bias: four 20 uA references, VBB 0.22 V, VOCM 0.605 V

Every figure below names its source:

- extracted: the drawn core (mixer and both NICs) extracted with its wiring capacitance, with
  lo_gen, the TIAs and bias as schematics with estimated wire loads,
- schematic: the whole receiver as schematics with estimated wire loads,
- model: the real-number model of model/npath_rx_model.sv under Verilator, with its
  parameters taken from block runs at the same corner.

Unless stated otherwise the figures come from the whole sign-off run of commit a9d499c, named
in the performance table.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 38 40

   * - Pin
     - Direction
     - Level
     - Load or source
   * - RFIN
     - input
     - 0 V DC, AC-coupled on chip through 100 pF
     - 50 Ohm source. The pad side carries 0.47 pF of C_ac's bottom plate.
   * - CLK2X
     - input
     - rail-to-rail square wave at 2 f_LO (0.6 to 2.0 GHz), 50% duty
     - Characterized from a 50 Ohm source with 30 ps edges. The input inverter loads the line
       with about 28 fF.
   * - IOUTP, IOUTN
     - output
     - common mode 0.605 V nominal (VOCM), differential swing up to about 1.0 V, where the TIA
       saturates (tia_swing block run of model_linearity at tt)
     - ADC input per pin: 100 Ohm rppd in series with 1 pF cap_cmim, plus 10 fF of wire
   * - QOUTP, QOUTN
     - output
     - as IOUTP, IOUTN
     - as IOUTP, IOUTN
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - 13.0 mA at tt with the 2 GHz clock (rx_1g, extracted)
   * - VSS
     - ground
     - 0 V
     -

For a tone above the LO, the Q output leads the I output by a quarter cycle.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Range
     - Characterized at
   * - Supply VDD
     - 1.08 to 1.32 V
     - 1.08, 1.20, 1.32 V
   * - Temperature
     - -40 to 125 C
     - -40, 27, 125 C
   * - LO frequency
     - 0.3 to 1.0 GHz
     - 0.3 and 1.0 GHz
   * - Clock CLK2X
     - 0.6 to 2.0 GHz
     - 0.6 and 2.0 GHz
   * - Source impedance
     - 50 Ohm
     - 50 Ohm

The corners are tt (1.20 V, 27 C), ss_hot (1.08 V, 125 C, resistors and capacitors wcs),
ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). The crossings of the supply
and temperature ranges are run outside sign-off (sweeps/crossed_loops.toml and
sweeps/crossed.toml).

Performance
-----------

All figures in this section come from the whole sign-off run of commit a9d499c, `.ci/run` on a
clean clone with an empty HOME, which signs off signoff/npath_rx.toml and
signoff/npath_core.toml. The mismatch rows use 8
fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 10 9 9 9 9 14

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - Conversion gain, LO 1.0 GHz, LO + 5 MHz (dB)
     - >= 10
     - 18.51
     - 15.85
     - 17.24
     - 20.17
     - extracted
   * - Conversion gain, LO 0.3 GHz, LO + 5 MHz (dB)
     - >= 10
     - 18.64
     - 16.49
     - 17.91
     - 20.16
     - extracted
   * - Rejection of LO + 40 MHz against LO + 5 MHz (dB)
     - >= 18
     - 23.23
     - 24.77
     - 24.44
     - 21.63
     - extracted
   * - S11 at LO + 5 MHz, LO 1.0 GHz (dB)
     - <= -8
     - -10.24
     - -8.46
     - -10.14
     - -9.77
     - extracted
   * - S11 at LO + 5 MHz, LO 0.3 GHz (dB)
     - <= -8
     - -10.67
     - -10.03
     - -11.56
     - -9.92
     - extracted
   * - Gain drop with a -8 dBm blocker at LO + 40 MHz (dB)
     - <= 1
     - 0.40
     - 0.38
     - 0.53
     - 0.67
     - extracted
   * - TIA differential phase margin (deg)
     - >= 55
     - 83.6
     - 85.1
     - 83.1
     - 82.6
     - schematic
   * - TIA common-mode phase margin (deg)
     - >= 55
     - 78.8
     - 83.6
     - 73.2
     - 72.6
     - schematic
   * - NIC common-mode phase margin (deg)
     - >= 55
     - 63.2
     - 66.0
     - 66.6
     - 60.2
     - schematic
   * - VOCM buffer phase margin (deg)
     - >= 55
     - 81.7
     - 84.1
     - 83.2
     - 76.5
     - schematic
   * - Supply power, 2 GHz clock (mW)
     - <= 20 at tt
     - 15.62
     -
     -
     -
     - extracted
   * - Image rejection, LO + 5 MHz against LO - 5 MHz (dB)
     - >= 25
     - 49.7
     - 39.0
     - 36.8
     - 59.8
     - extracted
   * - Kick decay at the nodes, clock held (dB)
     - >= 20
     - 55.8
     - 47.6
     - 49.5
     - 66.2
     - extracted
   * - Kick decay at the nodes, LO running (dB)
     - >= 20
     - 49.8
     - 46.5
     - 48.6
     - 54.1
     - extracted
   * - Kick decay, clock held, 8 mismatch samples (dB)
     - >= 20
     - 55.6 to 55.8
     -
     -
     -
     - extracted
   * - I output offset with the clock held, mean +- 3 sigma of 8 samples (mV)
     - within +-200
     - -15.2 to 14.3
     -
     -
     -
     - extracted
   * - Q output offset with the clock held, mean +- 3 sigma of 8 samples (mV)
     - within +-200
     - -31.1 to 32.7
     -
     -
     -
     - extracted
   * - Bias start-up (us)
     - <= 10
     - 0
     - 0
     - 0.45
     - 0
     - schematic
   * - Bias start-up, 8 mismatch samples (us)
     - <= 10
     - 0 in all 8
     -
     -
     -
     - schematic
   * - Model gain against transistors at LO + 5 MHz (dB)
     - <= 1
     - 0.005
     -
     -
     -
     - model, extracted
   * - Noise figure at LO + 5 MHz, estimate (dB)
     - stretch <= 9
     - 10.66
     - 11.18
     - 11.02
     - 10.72
     - extracted, .noise
   * - Out-of-band IIP3, tones at LO + 45 and LO + 85 MHz (dBm)
     - stretch >= 15
     - 15.4
     - 11.2
     - 10.8
     - 15.1
     - model

Every binding row is met at every corner. Both stretch rows are missed. The noise figure
estimate reads 10.66 to 11.18 dB against 9 dB, and the out-of-band IIP3 falls short of
15 dBm at ss_hot and ss_cold, by 3.8 and 4.2 dB. The kick decays are the lower of the
differential and the common-mode decay. A start-up time of 0 means that every bias output was
within 5% of its final value before the supply reached 90% of VDD. The power row is specified
at tt only. Both configurations ended in SIGNOFF PASS, and the planted faults were caught.

With the LO running the output offsets are wider: -33.5 to 30.1 mV on I and -39.0 to 49.6 mV
on Q, mean +- 3 sigma of the same 8 samples (`make rx-mismatch` on commit 1420792, extracted,
doc/corners.md).

signoff/npath_core.toml checks the drawn core alone. Its DRC is clean, including the kit's
rule MIM.gR, LVS matches, the planted layout fault is caught, and core_kick reads 55.8, 47.6
and 66.2 dB of kick decay at tt, ss_hot and ff_cold (extracted).

Area and MIM
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Part
     - Capacitors
     - MIM (um^2)
   * - npath_core (754 x 422 um, drawn)
     - C_d 16 x 68.8 um, C_cm 8 x 73.5 um, Cs 10 x 71 um
     - 169,363
   * - rf_coupling
     - C_ac 12 x 74.5 um
     - 66,603
   * - Both TIAs
     - C_F 8 x 63.25 um, C_c 2 x 73 um and one 36.5 um decoupling unit per TIA
     - 87,990
   * - bias
     - one 25.8 um and two 20 um units
     - 1,466
   * - Receiver
     -
     - 325,421

The kit recommends at most 174,800 um^2 of MIM for a whole chip. The drawn core stays under
it, but the receiver holds 1.86 times as much, mostly in C_ac and the TIAs' C_F, so a chip
with this IP exceeds the recommendation on its own. signoff/pending lists it as
receiver_mim_um2. The areas of the blocks other than the core follow when they are drawn.

Crossed corners
~~~~~~~~~~~~~~~

The specification's ranges also allow crossings of the paired corners. They are runs outside
CI: `make crossed-corners` on commit 1420792 ran sweeps/crossed_loops.toml and
sweeps/crossed.toml, and loops at ff_cold_high_wcs ran again on commit b398897, whose loops
testbench moves on to the next step when its operating point fails. signoff gave that run no
value, because its log keeps the failed step's error, so its four margins were read from its
records by the loops post script (doc/corners.md).

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 9 9 16

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_low_bcs
     - ff_cold_high_wcs
     - sf
     - fs
     - Source
   * - Conversion gain, LO 1.0 GHz, LO + 5 MHz (dB)
     - >= 10
     - 16.96
     - 18.48
     - 18.55
     - 18.52
     - 18.49
     - extracted
   * - Rejection of LO + 40 MHz against LO + 5 MHz (dB)
     - >= 18
     - 23.54
     - 22.63
     - 23.48
     - 23.26
     - 23.21
     - extracted
   * - S11 at LO + 5 MHz, LO 1.0 GHz (dB)
     - <= -8
     - -9.27
     - -11.33
     - -9.14
     - -10.30
     - -10.20
     - extracted
   * - Image rejection, LO + 5 MHz against LO - 5 MHz (dB)
     - >= 25
     - 45.9
     - 36.6
     - 47.8
     - 47.9
     - 44.5
     - extracted
   * - TIA differential phase margin (deg)
     - >= 55
     - 85.3
     - 81.8
     - 82.8
     - 83.9
     - 83.4
     - schematic
   * - TIA common-mode phase margin (deg)
     - >= 55
     - 86.8
     - 68.6
     - 75.8
     - 78.3
     - 79.2
     - schematic
   * - NIC common-mode phase margin (deg)
     - >= 55
     - 64.6
     - 69.5
     - 63.4
     - 62.9
     - 63.4
     - schematic
   * - VOCM buffer phase margin (deg)
     - >= 55
     - 83.1
     - 78.1
     - 82.5
     - 81.8
     - 81.7
     - schematic
   * - Kick decay at the nodes, clock held (dB)
     - >= 20
     - 53.9
     - 67.2
     - 49.3
     - 55.8
     - 55.7
     - extracted
   * - Bias start-up (us)
     - <= 10
     - 0
     - 0.66
     - 0
     - 0
     - 0
     - schematic

Every row is met at every crossed corner. The lowest image rejection, 36.6 dB at
ss_cold_low_bcs, lies close to the 36.8 dB of the locked ss_cold corner, and the lowest S11,
-9.14 dB at ff_cold_high_wcs, keeps more margin than ss_hot.

Model against transistors
-------------------------

The model's gain at LO + 5 MHz is held to the transistors at tt by row model_gain. The other
figures below are printed by model_linearity and compared here with rx_1g and desense of the
same sign-off run (extracted), at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, model / extracted
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at LO + 5 MHz, LO 1.0 GHz (dB)
     - 18.51 / 18.51
     - 15.99 / 15.85
     - 17.46 / 17.24
     - 20.16 / 20.17
   * - Rejection of LO + 40 MHz (dB)
     - 23.07 / 23.23
     - 24.45 / 24.77
     - 24.22 / 24.44
     - 21.53 / 21.63
   * - S11 at LO + 5 MHz (dB)
     - -10.46 / -10.24
     - -8.68 / -8.46
     - -10.37 / -10.14
     - -9.97 / -9.77
   * - Gain drop, -8 dBm blocker at LO + 40 MHz (dB)
     - 0.35 / 0.40
     - 0.37 / 0.38
     - 0.48 / 0.53
     - 0.54 / 0.67

At tt, model_agreement's own receiver run gives 18.50 dB against the model's 18.51 dB, so
gain_error_db is 0.005 dB. The model tracks gain within 0.22 dB, S11 within 0.23 dB and
rejection within 0.32 dB at every corner. Its S11 lies 0.20 to 0.23 dB below the
transistors' at every corner, against up to 0.1 dB with the single shunt capacitor. The
model gives each node one conductance for both modes, which may account for it, but the
cause was not traced.

The model predicts a smaller gain drop under the blocker than the transistors show, by 0.01
to 0.05 dB at tt, ss_hot and ss_cold and by 0.13 dB at ff_cold. Both stay inside the 1 dB
row. The model holds only the third-order terms of the NIC pair, the TIA
pair and the switch, and the TIA's output limit.

Curves
------

The curves are model sweeps at tt (`make datasheet-curves` on commit 3ff5b25, recorded in
doc/records), with the transistor figures of the whole run of a9d499c marked on them (`make
datasheet-values`, extracted). The transistor points of the blocker curves come from `make
desense-point` with the cells and the desense measurement of a9d499c (extracted). The cells
and the model's testbenches are the same in both commits. The plots are drawn by
tools/datasheet_plots.py (`make datasheet-plots`), and each names its runs.

.. image:: plots/gain_offset.png

Conversion gain of the I output against the RF offset from the LO. In band the TIA's R_F C_F
pole (2.6 MHz) sets the fall. At LO 1.0 GHz the model gives 26.1 dB at 1 MHz, 18.5 dB at
5 MHz and -4.6 dB at 40 MHz, and LO 0.3 GHz lies 0.4 to 0.5 dB higher.

.. image:: plots/node_response.png

Differential I node voltage over the available source voltage, with the NIC and with its pair
turned off in the model (nic_gm = 0, which leaves the pair's parasitic capacitance and
conductance on the node, as removing Cs does in `make nic-share`). Below 10 MHz the node
follows the source as the TIA loads it. Between 30 and 50 MHz the NIC steepens the fall to
about 24 dB per decade, against 18 dB per decade without it. The response stays well short of
40 dB per decade, because C_n (70 pF) is only half of the node's 136 pF, so the negative
capacitance acts only around the NIC's zero at 30 MHz. Beyond the zero the NIC is a negative
resistance, the fall returns to about 20 dB per decade, and the node sits 2.0 dB higher at
40 MHz than without the NIC.

.. image:: plots/s11_offset.png

Input reflection. In the model, S11 stays at or below -8 dB from 1 to 7 MHz at both LOs, and
it is specified at LO + 5 MHz only. Far from the LO the input sees the switches' RF node and
C_ac, and S11 settles near -3.5 dB at 1.0 GHz and -2.5 dB at 0.3 GHz.

.. image:: plots/blocker.png

Drop of the wanted gain at LO + 5 MHz against the power of a blocker at LO + 40 MHz. At
-8 dBm the model drops 0.35 dB, the desense testbench and `make desense-point` 0.40 dB. The
transistors show the larger drop at each blocker power that both swept (-8 to -2 dBm).

.. image:: plots/desense_point.png

Blocker power for 1 dB of desensitization against the blocker's offset from the LO, from the
model at offsets of 2 to 100 MHz. It rises from -15.6 dBm at 2 MHz to -3.6 dBm at 40 MHz and
+2.3 dBm at 100 MHz. At 40 MHz the transistors reach 1 dB at -4.3 dBm, interpolated between
the -5 and -2 dBm points of `make desense-point`, so the model is 0.7 dB optimistic there.

.. image:: plots/iip3.png

Two tones at LO + 45 and LO + 85 MHz and their third-order product at LO + 5 MHz, referred to
the input by the gain at LO + 5 MHz. The product keeps a slope of 3 up to tones of about
-15 dBm, and the intercept at -25 dBm tones is 15.4 dBm, as in model_linearity at tt.

.. image:: npath_core.png

The drawn core, 754 x 422 um (doc/layout.md).

Error budget
------------

The split comes from rx_1g of the sign-off run at tt, whose post script also reads the
differential I nodes (extracted), and from the model at tt. The NIC's share is the difference
with its pair turned off. On the transistors it comes from `make nic-share` on commit 1420792
(schematic core, Cs left out of a copy of nic_core), and in the model from nic_gm = 0
(`make datasheet-curves`).

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 18 20

   * - Quantity at tt
     - Source to node
     - TIA, node to output
     - NIC share, schematic / model
     - Receiver, extracted
   * - Gain at LO + 5 MHz (dB)
     - 3.09
     - 15.42
     - +0.74 / +0.76
     - 18.51
   * - Rejection of LO + 40 MHz (dB)
     - 9.46
     - 13.77
     - -1.27 / -1.28
     - 23.23
   * - S11 at LO + 5 MHz (dB)
     -
     -
     - -2.27 / not recorded
     - -10.24

The NIC adds 0.74 dB of gain and 2.27 dB of match at LO + 5 MHz, and costs 1.27 dB of
rejection at LO + 40 MHz (`make nic-share`, schematic core). The model gives the same gain
and rejection shares within 0.02 dB. The NIC's zero lies near 30 MHz, so at 40 MHz the NIC
is already a negative resistance that raises the node impedance. Most of the rejection comes
from the shunt capacitors and the TIA, whose R_F C_F pole sits at 2.6 MHz.

Power
-----

Supply power by block at tt with the 2 GHz clock, from `make power-split` on commit 1420792
(benches/power_split.sp, extracted core), which wires the receiver with one ammeter per
block:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Power (mW)
     - Share
   * - lo_gen with its drivers
     - 3.90
     - 25%
   * - npath_core (mixer and both NICs)
     - 4.32
     - 28%
   * - Both TIAs
     - 7.24
     - 46%
   * - bias
     - 0.16
     - 1%
   * - Total
     - 15.62
     -

The total equals rx_1g's power_mw at tt in the sign-off run (15.62 mW). The bias
block's four 20 uA references are drawn through the diodes of the core and the TIAs, so they
count there. The clock source's own power is not included. lo_gen draws almost no current at
DC, so its power is switching power and will fall with the LO frequency (power_split was not
run at 0.3 GHz).

LO emission at RFIN
-------------------

The LO leaks to RFIN through the switches' gate charge. The figures are the power delivered
into the 50 Ohm source at each harmonic, from rx_1g and rx_300m of the sign-off run
(extracted), over their 150 to 350 ns window. In brackets are the figures with the single
130 pF shunt capacitor per node (sign-off run of 33c437d, same testbenches but for the
truncation tolerance). The specification sets no limit on them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Emission at RFIN (dBm)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - LO 1.0 GHz, at f_LO
     - -87.2 (-87.2)
     - -87.7 (-87.6)
     - -86.7 (-86.5)
     - -90.2 (-90.5)
   * - LO 1.0 GHz, at 2 f_LO
     - -58.2 (-57.0)
     - -55.1 (-55.2)
     - -52.4 (-52.5)
     - -60.8 (-61.2)
   * - LO 1.0 GHz, at 4 f_LO
     - -32.2 (-32.4)
     - -29.7 (-29.8)
     - -28.2 (-28.3)
     - -34.6 (-35.3)
   * - LO 0.3 GHz, at f_LO
     - -86.2 (-87.9)
     - -87.6 (-87.4)
     - -86.2 (-85.6)
     - -88.3 (-91.2)
   * - LO 0.3 GHz, at 2 f_LO
     - -72.2 (-70.1)
     - -67.5 (-69.5)
     - -65.1 (-63.4)
     - -73.9 (-72.5)
   * - LO 0.3 GHz, at 4 f_LO
     - -44.1 (-44.8)
     - -43.6 (-44.3)
     - -42.0 (-42.4)
     - -45.8 (-46.6)

These lines come from runs without mismatch. On a die the f_LO and 2 f_LO lines are set by
the DC offsets that mismatch leaves at the baseband nodes, which the switches chop back to
RFIN, and they were not characterized with mismatch.

The four switches inject their charge at every LO edge, a quarter period apart, so the
injections add in phase at 4 f_LO. The injections also add in phase at 8 f_LO, which was not
measured. The 4 f_LO line is highest at ss_cold. The switch charge at 4 f_LO is common mode
in each pair, and the split leaves only C_cm to hold it, yet the 4 f_LO line rose by 0.1 to
0.8 dB only. In these runs the f_LO line still holds the baseband offset that settles through
the window, and it moved by up to 2.9 dB with the split. A radio maker should compare these
lines with the receiver spurious-emission limits of its market.

Noise
-----

The noise figure is an estimate from .noise on a baseband equivalent of the receiver, because
ngspice has no periodic noise analysis (doc/noise_figure.md). Each baseband node is fed from
the source as the mixer translates it (R_s over gamma, 247 Ohm with gamma = 2/pi^2, through a
held-on switch of R_on over gamma), and the 0.91 dB that harmonic folding adds in a four-phase
mixer (pi^2/8) is added to the .noise figure. The core is the extracted one.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Noise figure estimate (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - LTI part from .noise
     - 9.75
     - 10.27
     - 10.11
     - 9.81
   * - With harmonic folding
     - 10.66
     - 11.18
     - 11.02
     - 10.72

The shares below are of the output noise power at tt, integrated from 4 to 6 MHz, and the
last column gives each block in units of the source's own noise.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Share at tt
     - Units of the source's noise
   * - npath_core (NIC sinks, tails, pair and node load)
     - 51.9%
     - 5.5
   * - TIA (gain stage pair, loads, R_m, R_F, output stage)
     - 37.4%
     - 4.0
   * - Source (R_s over gamma)
     - 9.4%
     - 1
   * - Held-on switches (R_on over gamma)
     - 1.3%
     - 0.14
   * - Bias, ADC load
     - under 0.1%
     -

The units add to 10.7 against an LTI noise factor of 9.4 at tt. Each PSP device's own
total also holds the correlation of its gate and drain noise, and the shares are taken of
those totals.

The NIC's sinks carry most of the noise, because their bias current passes through the node at
the V_DSAT that the node's headroom allows. The TIA gives 4.0 units against 3.0 in the first
whole run of the second receiver (commit 62f7679). Its load sink now stays saturated at every
locked and crossed corner, which lowers the gain stage's gain from 2.9 to 2.1, so R_m, R_L
and the output stage count for more (doc/failures/tia_load_sink_hot.md). doc/noise_figure.md
lists the attempts at the 9 dB stretch row and what sets the floor.

The model
---------

model/npath_rx_model.sv is a real-number SystemVerilog model of the whole receiver, written as
its circuit equations and advanced by one time step per clock. A system team drives it with
the source EMF and the four LO gate voltages at each step and reads RFIN, the baseband nodes
and the I and Q outputs. All voltages are deviations from the operating point. It holds:

- the 50 Ohm source, the pad capacitance, C_ac and the RF node's capacitance, solved by
  backward Euler because the switch and the RF node have picosecond time constants,
- four switches whose conductance follows their gate voltage through the switch's measured
  conductance against gate voltage, shifted by the channel's own voltage (which gives the
  second-order term), with a fitted third-order term,
- at each baseband node its capacitance to ground (C_cm) and conductance, C_d across each
  pair, and across each pair the NIC as its own equation, -2 i_z = g_m (x + k_3 x^3), with
  the pair input x set by the node difference, Rz and the charge on Cs,
- the TIA as its OTA response (a feedthrough and two real poles), R_F and C_F, the input
  pair's third-order term and the output swing limit.

model/npath_rx_tb.sv is its Verilator testbench. It feeds up to four tones, runs a whole number
of LO periods per step count (128 steps per LO period, 1.5 us to settle and a 200 ns window,
1 us for the curves), and prints the complex amplitude of each output at each requested
frequency. On the first receiver's model at tt, a step count of 256 moved the gain by
0.017 dB and a 3 us settling time by under 0.001 dB. `make model` builds it; meas/model.py
runs the block decks of benches/model at the corner that signoff gives, fits the parameters
and runs the model.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Block run
     - Analysis
     - Parameters
   * - tia_ac
     - AC, TIA inputs driven differentially at VBB, outputs on the ADC load, and tia_fb alone
     - tia_d, tia_r1, tia_w1, tia_r2, tia_w2, tia_rf, tia_cf, OTA input capacitance
   * - tia_pair
     - DC sweep of the input, Miller nodes shorted together
     - tia_k3
   * - tia_swing
     - DC sweep of a differential input current, input CM held at VBB
     - tia_vsat
   * - core_ac
     - AC of the extracted core, switches off, the I pair driven differentially and then in
       common mode, and of the input coupling
     - c_cm, c_d, g_node, NIC C_n and R_n, c_rf, c_ac, c_pad
   * - nic_pair
     - DC sweep of the node difference, the pair's sources shorted
     - nic_gm, nic_k3, and nic_rz from R_n
   * - switch_dc
     - DC sweeps of the LO0 switch: gate voltage, then the voltage across it fully on
     - sw_slope, sw_vt, sw_vs, sw_c3
   * - lo_tran
     - transient of the receiver, baseband nodes held at VBB
     - the LO gate waveforms, one LO period
   * - rx_agreement
     - transient of the receiver, one tone at LO + 5 MHz (model_agreement only)
     - the transistors' gain

Every block run includes the bias block and the blocks that load its outputs, and fails when
VBB at its operating point lies outside 0.198 to 0.242 V. Parameters at tt and LO 1.0 GHz
(doc/records/model_parameters_1g.csv, `make datasheet-curves` on commit 3ff5b25, model). The
model_linearity and model_agreement runs of the sign-off run fitted the same values at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Parameter
     - tt
     - Meaning
   * - c_ac, c_pad, c_rf
     - 100.0, 0.47, 0.46 pF
     - input coupling, its pad-side load, RF node with the switches off
   * - sw_slope, sw_vt, sw_vs
     - 0.436 S/V, 0.762 V, 0.060 V
     - switch conductance g = sw_slope sw_vs ln(1 + exp((V_G - sw_vt) / sw_vs)), 0.19 S at 1.2 V
   * - sw_c3
     - -3.9 /V^2
     - switch current g v (1 + sw_c3 v^2)
   * - c_cm, c_d, g_node
     - 20.9 pF, 57.8 pF, 0.88 mS
     - each baseband node to ground, across each pair (C_d and the TIA's input), each node's
       conductance
   * - nic_gm, nic_rz, nic_cs
     - 17.1 mS, 33.7 Ohm, 35.3 pF
     - NIC pair, with R_n = 1/g_m + Rz/2 = 75.3 Ohm and C_n = 2 Cs = 70.5 pF
   * - nic_k3
     - -29.7 /V^2
     - NIC pair third-order term
   * - tia_rf, tia_cf
     - 2503 Ohm, 24.0 pF
     - feedback network
   * - tia_d, tia_r1, tia_w1, tia_r2, tia_w2
     - -0.98, 21.7, 2 pi 1.39 MHz, 0.52, 2 pi 48.6 MHz
     - OTA gain d + r1 / (1 + s/w1) + r2 / (1 + s/w2)
   * - tia_k3, tia_vsat
     - -11.4 /V^2, 1.88 V
     - TIA input pair third-order term, differential output limit of a tanh

The model's intercept with each block's term left out shows where the out-of-band IM3 is made
(model_linearity of the sign-off run):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Out-of-band IIP3 (dBm)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Model
     - 15.4
     - 11.2
     - 10.8
     - 15.1
   * - Without the switch's third-order term
     - 16.6
     - 13.7
     - 12.6
     - 15.3
   * - Without the TIA pair's
     - 17.9
     - 11.5
     - 11.2
     - 22.3
   * - Without the NIC pair's
     - 15.5
     - 11.3
     - 10.8
     - 14.9

The TIA pair's term sets most of the intercept at tt and ff_cold, and the switch's term at
the slow corners, where its gate overdrive is smallest. Leaving out the NIC pair's term moves
the intercept by 0.22 dB at most. The tia_vsat fit is a tanh through the measured swing, which
peaks at about 1.05 V differential at tt (tia_swing block run of the same model_linearity).
