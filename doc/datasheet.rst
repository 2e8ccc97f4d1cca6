npath_rx datasheet
==================

npath_rx is a mixer-first receiver front end for 0.3 to 1.0 GHz on IHP SG13G2. A
single-ended 50 Ohm input is AC-coupled into four NMOS switches driven by 25% LO phases.
Each switch ends on a baseband node with a 130 pF shunt capacitor, and a negative-RC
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
   RFIN --C_ac--+-----------------+   +--v------------------------------- npath_core -----+
    (50 Ohm)    | mixer: four     |   |  BBI_P, BBI_N --130 pF each-- nic(I) --> tia(I) --> IOUTP, IOUTN
                | switches, C_sh  |---+  BBQ_P, BBQ_N --130 pF each-- nic(Q) --> tia(Q) --> QOUTP, QOUTN
                +-----------------+   +--------------------------------------------------+
                 bias: four 20 uA references, VBB 0.22 V, VOCM 0.605 V

Every figure below names its source:

- extracted: the drawn core (mixer and both NICs) extracted with its wiring capacitance, with
  lo_gen, the TIAs and bias as schematics with estimated wire loads,
- schematic: the whole receiver as schematics with estimated wire loads,
- model: the real-number model of model/npath_rx_model.sv under Verilator, with its
  parameters taken from block runs at the same corner.

Unless stated otherwise the figures come from the whole sign-off run of commit 33c437d, named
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
ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). Two crossings of the supply
and temperature ranges are signed off as well (signoff/npath_rx_crossed.toml), and the other
crossed corners are run outside sign-off (sweeps/crossed.toml).

Performance
-----------

All figures in this section come from the whole sign-off run of commit 33c437d, `.ci/run` on a
clean clone with an empty HOME, which signs off signoff/npath_rx.toml,
signoff/npath_core.toml and signoff/npath_rx_crossed.toml. The mismatch rows use 8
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
     - 18.61
     - 15.92
     - 17.35
     - 20.21
     - extracted
   * - Conversion gain, LO 0.3 GHz, LO + 5 MHz (dB)
     - >= 10
     - 18.92
     - 16.71
     - 18.18
     - 20.51
     - extracted
   * - Rejection of LO + 40 MHz against LO + 5 MHz (dB)
     - >= 18
     - 23.16
     - 24.70
     - 24.40
     - 21.51
     - extracted
   * - S11 at LO + 5 MHz, LO 1.0 GHz (dB)
     - <= -8
     - -10.74
     - -8.71
     - -10.50
     - -10.06
     - extracted
   * - S11 at LO + 5 MHz, LO 0.3 GHz (dB)
     - <= -8
     - -11.78
     - -11.24
     - -12.90
     - -10.26
     - extracted
   * - Gain drop with a -8 dBm blocker at LO + 40 MHz (dB)
     - <= 1
     - 0.18
     - 0.20
     - 0.36
     - 0.60
     - extracted
   * - TIA differential phase margin (deg)
     - >= 55
     - 83.6
     - 85.1
     - 83.1
     - 82.5
     - schematic
   * - TIA common-mode phase margin (deg)
     - >= 55
     - 75.0
     - 81.5
     - 68.6
     - 67.5
     - schematic
   * - NIC common-mode phase margin (deg)
     - >= 55
     - 67.0
     - 68.3
     - 72.0
     - 65.0
     - schematic
   * - VOCM buffer phase margin (deg)
     - >= 55
     - 79.5
     - 82.8
     - 81.2
     - 74.8
     - schematic
   * - Supply power, 2 GHz clock (mW)
     - <= 20 at tt
     - 15.61
     -
     -
     -
     - extracted
   * - Image rejection, LO + 5 MHz against LO - 5 MHz (dB)
     - >= 25
     - 48.3
     - 39.1
     - 37.3
     - 43.3
     - extracted
   * - Kick decay at the nodes, clock held (dB)
     - >= 20
     - 54.0
     - 43.6
     - 48.1
     - 66.3
     - extracted
   * - Kick decay at the nodes, LO running (dB)
     - >= 20
     - 39.8
     - 26.6
     - 36.5
     - 48.7
     - extracted
   * - Kick decay, clock held, 8 mismatch samples (dB)
     - >= 20
     - 53.7 to 54.4
     -
     -
     -
     - extracted
   * - I output offset, mean +- 3 sigma of 8 samples (mV)
     - within +-200
     - -14.5 to 9.1
     -
     -
     -
     - extracted
   * - Q output offset, mean +- 3 sigma of 8 samples (mV)
     - within +-200
     - -14.2 to 17.0
     -
     -
     -
     - extracted
   * - Bias start-up (us)
     - <= 10
     - 0
     - 0
     - 0.44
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
     - 0.07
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
     - 11.3
     - 10.8
     - 15.0
     - model

Every binding row is met at every corner. Both stretch rows are missed. The noise figure
estimate reads 10.66 to 11.18 dB against 9 dB, and the out-of-band IIP3 falls short of
15 dBm at ss_hot and ss_cold, by 3.7 and 4.2 dB. The kick decays are the lower of the
differential and the common-mode decay. A start-up time of 0 means that every bias output was
within 5% of its final value before the supply reached 90% of VDD. The power row is specified
at tt only.

The run's verdict for signoff/npath_rx.toml was SIGNOFF FAIL on its planted faults alone. The
VOCM fault was caught, but the patch that plants the TIA's Miller-length fault no longer
applied to the redesigned TIA, so that fault was never planted. Commit 539a710 adapts the
patch, and no cell, limit or signed-off testbench changed between 33c437d and 539a710. A whole
run of `.ci/run` on a clean clone of commit 4adcc78, which adds only documents to 539a710,
gave SIGNOFF PASS for signoff/npath_rx.toml with the same value for every row, and both
planted faults were caught.

signoff/npath_core.toml ended in SIGNOFF OPEN on one rule. The core's MIM area
(396,154 um^2) exceeds the kit's recommended total for a chip (174,800 um^2, rule MIM.gR),
which is listed in signoff/pending. LVS matches, the planted layout fault is caught, and
core_kick reads 54.0, 43.6 and 66.3 dB of kick decay at tt, ss_hot and ff_cold (extracted).

Crossed corners
~~~~~~~~~~~~~~~

The specification's ranges also allow crossings of the paired corners. The loops and
bias_startup rows at ff_hot_low and ss_cold_low_bcs are signed off by
signoff/npath_rx_crossed.toml in the same whole run, which ended in SIGNOFF PASS. The other
figures come from `make crossed-corners` (sweeps/crossed.toml), run on main with the cells and
testbenches of commit 539a710, which met all of its rows (SIGNOFF PASS).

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
     - 17.01
     - 18.60
     - 18.60
     - 18.64
     - 18.57
     - extracted
   * - Rejection of LO + 40 MHz against LO + 5 MHz (dB)
     - >= 18
     - 23.46
     - 22.56
     - 23.37
     - 23.21
     - 23.13
     - extracted
   * - S11 at LO + 5 MHz, LO 1.0 GHz (dB)
     - <= -8
     - -9.69
     - -11.79
     - -9.40
     - -10.78
     - -10.66
     - extracted
   * - Image rejection, LO + 5 MHz against LO - 5 MHz (dB)
     - >= 25
     - 46.3
     - 36.6
     - 52.0
     - 56.3
     - 42.2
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
     - 84.5
     - 64.3
     - 71.8
     - 74.0
     - 75.5
     - schematic
   * - NIC common-mode phase margin (deg)
     - >= 55
     - 65.0
     - 72.5
     - 68.4
     - 67.0
     - 66.9
     - schematic
   * - VOCM buffer phase margin (deg)
     - >= 55
     - 81.3
     - 76.3
     - 80.3
     - 79.6
     - 79.6
     - schematic
   * - Kick decay at the nodes, clock held (dB)
     - >= 20
     - 46.4
     - 67.2
     - 47.8
     - 54.7
     - 53.1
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
ss_cold_low_bcs, lies close to the 37.3 dB of the locked ss_cold corner. At ff_hot_low the
TIA common-mode loop now has 84.5 degrees, where the first whole run of the second receiver
(commit 62f7679) found its loop gain below one (doc/failures/tia_load_sink_hot.md).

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
     - 18.52 / 18.61
     - 16.01 / 15.92
     - 17.47 / 17.35
     - 20.18 / 20.21
   * - Rejection of LO + 40 MHz (dB)
     - 23.01 / 23.16
     - 24.40 / 24.70
     - 24.17 / 24.40
     - 21.47 / 21.51
   * - S11 at LO + 5 MHz (dB)
     - -10.66 / -10.74
     - -8.78 / -8.71
     - -10.50 / -10.50
     - -10.15 / -10.06
   * - Gain drop, -8 dBm blocker at LO + 40 MHz (dB)
     - 0.36 / 0.18
     - 0.37 / 0.20
     - 0.49 / 0.36
     - 0.55 / 0.60

At tt, model_agreement's own receiver run gives 18.60 dB against the model's 18.52 dB, so
gain_error_db is 0.07 dB. The model tracks gain within 0.12 dB, S11 within 0.1 dB and
rejection within 0.31 dB at every corner.

The model predicts a larger gain drop under the blocker than the transistors show at tt,
ss_hot and ss_cold, by 0.13 to 0.18 dB, and a smaller one at ff_cold, by 0.05 dB. Both stay
well inside the 1 dB row. The model holds only the third-order terms of the NIC pair, the TIA
pair and the switch, and the TIA's output limit.

Curves
------

The curves are model sweeps at tt (`make datasheet-curves`, recorded in doc/records), with
the transistor figures of the sign-off run of 33c437d marked on them (`make datasheet-values`,
extracted). The transistor points of the blocker curves come from `make desense-point`
(extracted). Both make targets ran on main with the cells and testbenches of commit 539a710.
Their records name commits 4adcc78 and a31b2c1, which follow 539a710 with changes to
README.md and doc/design_review.rst only. The plots are drawn by tools/datasheet_plots.py
(`make datasheet-plots`), and each names its runs.

.. image:: plots/gain_offset.png

Conversion gain of the I output against the RF offset from the LO. In band the TIA's R_F C_F
pole (2.6 MHz) sets the fall. At LO 1.0 GHz the model gives 26.1 dB at 1 MHz, 18.5 dB at
5 MHz and -4.5 dB at 40 MHz, and LO 0.3 GHz lies 0.4 to 0.5 dB higher.

.. image:: plots/node_response.png

Differential I node voltage over the available source voltage, with the NIC and with its pair
turned off in the model (nic_gm = 0, which leaves the pair's parasitic capacitance and
conductance on the node, as removing Cs does in `make nic-share`). Below 10 MHz the node
follows the source as the TIA loads it. Between 30 and 50 MHz the NIC steepens the fall to
about 24 dB per decade, against 18 dB per decade without it. The response stays well short of
40 dB per decade, because C_n (70 pF) is only half of the node's 136 pF, so the negative
capacitance acts only around the NIC's zero at 30 MHz. Beyond the zero the NIC is a negative
resistance, the fall returns to about 20 dB per decade, and the node sits 2.1 dB higher at
40 MHz than without the NIC.

.. image:: plots/s11_offset.png

Input reflection. In the model, S11 stays at or below -8 dB from 1 to 7 MHz at both LOs, and
it is specified at LO + 5 MHz only. Far from the LO the input sees the switches' RF node and
C_ac, and S11 settles near -3.5 dB at 1.0 GHz and -2.3 dB at 0.3 GHz.

.. image:: plots/blocker.png

Drop of the wanted gain at LO + 5 MHz against the power of a blocker at LO + 40 MHz. At
-8 dBm the model drops 0.36 dB, the desense testbench 0.18 dB and `make desense-point`
0.18 dB. The model shows the larger drop at each blocker power that both swept (-8 to
-2 dBm).

.. image:: plots/desense_point.png

Blocker power for 1 dB of desensitization against the blocker's offset from the LO, from the
model at offsets of 2 to 100 MHz. It rises from -15.6 dBm at 2 MHz to -3.7 dBm at 40 MHz and
+0.4 dBm at 100 MHz. At 40 MHz the transistors reach 1 dB at -2.9 dBm, interpolated between
the -5 and -2 dBm points of `make desense-point`, so the model is 0.8 dB pessimistic there.

.. image:: plots/iip3.png

Two tones at LO + 45 and LO + 85 MHz and their third-order product at LO + 5 MHz, referred to
the input by the gain at LO + 5 MHz. The product keeps a slope of 3 up to tones of about
-15 dBm, and the intercept at -25 dBm tones is 15.4 dBm, as in model_linearity at tt.

.. image:: npath_core.png

The drawn core, 754 x 736 um (doc/layout.md).

Error budget
------------

The split comes from rx_1g of the sign-off run at tt, whose post script also reads the
differential I nodes (extracted), and from the model at tt. The NIC's share is the difference
with its pair turned off. On the transistors it comes from `make nic-share` on main with the
cells of commit 539a710 (schematic core, Cs left out of a copy of nic_core), and in the model
from nic_gm = 0 (`make datasheet-curves`).

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 18 20

   * - Quantity at tt
     - Source to node
     - TIA, node to output
     - NIC share, schematic / model
     - Receiver, extracted
   * - Gain at LO + 5 MHz (dB)
     - 3.19
     - 15.41
     - +0.73 / +0.75
     - 18.61
   * - Rejection of LO + 40 MHz (dB)
     - 9.39
     - 13.76
     - -1.28 / -1.30
     - 23.16
   * - S11 at LO + 5 MHz (dB)
     -
     -
     - -2.47 / not recorded
     - -10.74

The NIC adds 0.73 dB of gain and 2.47 dB of match at LO + 5 MHz, and costs 1.28 dB of
rejection at LO + 40 MHz (`make nic-share`, schematic core). The model gives the same gain
and rejection shares within 0.03 dB. The NIC's zero lies near 30 MHz, so at 40 MHz the NIC
is already a negative resistance that raises the node impedance. Most of the rejection comes
from the shunt capacitors and the TIA, whose R_F C_F pole sits at 2.6 MHz.

Power
-----

Supply power by block at tt with the 2 GHz clock, from `make power-split` on main with the
cells of commit 539a710 (benches/power_split.sp, extracted core), which wires the receiver
with one ammeter per block:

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
     - 15.61
     -

The total equals rx_1g's power_mw at tt in the sign-off run of 33c437d (15.61 mW). The bias
block's four 20 uA references are drawn through the diodes of the core and the TIAs, so they
count there. The clock source's own power is not included. lo_gen draws almost no current at
DC, so its power is switching power and will fall with the LO frequency (power_split was not
run at 0.3 GHz).

LO emission at RFIN
-------------------

The LO leaks to RFIN through the switches' gate charge. The figures are the power delivered
into the 50 Ohm source at each harmonic, from rx_1g and rx_300m of the sign-off run (extracted),
over their 150 to 350 ns window. The specification sets no limit on them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Emission at RFIN (dBm)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - LO 1.0 GHz, at f_LO
     - -87.2
     - -87.6
     - -86.5
     - -90.5
   * - LO 1.0 GHz, at 2 f_LO
     - -57.0
     - -55.2
     - -52.5
     - -61.2
   * - LO 1.0 GHz, at 4 f_LO
     - -32.4
     - -29.8
     - -28.3
     - -35.3
   * - LO 0.3 GHz, at f_LO
     - -87.9
     - -87.4
     - -85.6
     - -91.2
   * - LO 0.3 GHz, at 2 f_LO
     - -70.1
     - -69.5
     - -63.4
     - -72.5
   * - LO 0.3 GHz, at 4 f_LO
     - -44.8
     - -44.3
     - -42.4
     - -46.6

The four switches inject their charge at every LO edge, a quarter period apart, so the
injections add in phase at 4 f_LO. That line is the strongest at both LOs and is highest at
ss_cold. A radio maker should compare these lines, 4 f_LO first, with the receiver
spurious-emission limits of its market.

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
     - 10.10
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
- at each baseband node its capacitance and conductance, and across each pair the NIC as its
  own equation, -2 i_z = g_m (x + k_3 x^3), with the pair input x set by the node difference,
  Rz and the charge on Cs,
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
     - AC of the extracted core, switches off, nodes driven differentially, and of the input
       coupling
     - c_node, g_node, NIC C_n and R_n, c_rf, c_ac, c_pad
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
(doc/records/model_parameters_1g.csv, `make datasheet-curves` on commit 4adcc78, model). The
model_linearity and model_agreement runs of the sign-off run of 33c437d fitted the same
values at tt.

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
   * - c_node, g_node
     - 136.0 pF, 0.88 mS
     - each baseband node
   * - nic_gm, nic_rz, nic_cs
     - 17.1 mS, 33.5 Ohm, 35.1 pF
     - NIC pair, with R_n = 1/g_m + Rz/2 = 75.2 Ohm and C_n = 2 Cs = 70.3 pF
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
     - 11.3
     - 10.8
     - 15.0
   * - Without the switch's third-order term
     - 16.5
     - 13.7
     - 12.6
     - 15.2
   * - Without the TIA pair's
     - 18.0
     - 11.6
     - 11.3
     - 22.2
   * - Without the NIC pair's
     - 15.5
     - 11.4
     - 10.9
     - 14.8

The TIA pair's term sets most of the intercept at tt and ff_cold, and the switch's term at
the slow corners, where its gate overdrive is smallest. Leaving out the NIC pair's term moves
the intercept by 0.22 dB at most. The tia_vsat fit is a tanh through the measured swing, which
peaks at about 1.05 V differential at tt (tia_swing block run of the same model_linearity).
