npath_rx datasheet
==================

npath_rx is a mixer-first receiver front end for 0.3 to 1.0 GHz on IHP SG13G2. A
single-ended 50 Ohm input is AC-coupled into four NMOS switches driven by 25% LO phases.
Each switch ends on a baseband node with a 130 pF shunt capacitor, and a negative-RC
synthesizer (NIC) across each pair of nodes makes the node impedance second order. The
switches translate that impedance to the input as a band-pass around the LO, so a blocker
40 MHz from the LO reaches the baseband already attenuated. One two-stage Miller TIA per
I/Q pair drives the ADC. The IP needs only its supply and a clock at twice the LO.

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

Unless stated otherwise the figures come from the sign-off run named in the performance table.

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
     - common mode 0.605 V nominal (VOCM), differential swing up to about 1.1 V, where the output stage
       saturates (tia_swing block run at tt)
     - ADC input per pin: 100 Ohm rppd in series with 1 pF cap_cmim, plus 10 fF of wire
   * - QOUTP, QOUTN
     - output
     - as IOUTP, IOUTN
     - as IOUTP, IOUTN
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - 11.0 mA at tt with the 2 GHz clock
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
ss_cold (1.08 V, -40 C, wcs) and ff_cold (1.32 V, -40 C, bcs). The crossed corners of the
supply and temperature ranges were run outside sign-off on the schematic (doc/corners.md).

Performance
-----------

Note that the figures in this section, and in the sections on the model, the error budget,
power, LO emission and noise below, are those of the first receiver. The second receiver
(gain-stage TIA, quieter NIC, VBB from the sink replica, redrawn core) has not signed off yet,
and the README gives its first whole run (commit 62f7679). The model curves and their records
in doc/records are of the second receiver (`make datasheet-curves` on commit 633d865), and the
plots in doc/plots have not been redrawn from them.

All figures in this section come from one whole run of `.ci/run` on a clean clone of commit
fa040e6 with an empty HOME (signoff run of signoff/npath_rx.toml and signoff/npath_core.toml).
Two more whole runs, on commits 22575f5 and ee13c20, gave the same value for every row and
signed off the receiver (SIGNOFF PASS). The mismatch rows use 8 fixed-seed samples at tt.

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
     - 18.29
     - 16.00
     - 17.04
     - 19.84
     - extracted
   * - Conversion gain, LO 0.3 GHz, LO + 5 MHz (dB)
     - >= 10
     - 18.58
     - 16.62
     - 17.73
     - 20.14
     - extracted
   * - Rejection of LO + 40 MHz against LO + 5 MHz (dB)
     - >= 18
     - 23.53
     - 24.52
     - 25.04
     - 22.37
     - extracted
   * - S11 at LO + 5 MHz, LO 1.0 GHz (dB)
     - <= -8
     - -11.81
     - -9.11
     - -9.59
     - -12.54
     - extracted
   * - S11 at LO + 5 MHz, LO 0.3 GHz (dB)
     - <= -8
     - -13.62
     - -11.67
     - -12.77
     - -13.18
     - extracted
   * - Gain drop with a -8 dBm blocker at LO + 40 MHz (dB)
     - <= 1
     - -0.06
     - 0.09
     - 0.18
     - 0.04
     - extracted
   * - TIA differential phase margin (deg)
     - >= 55
     - 81.7
     - 82.5
     - 77.9
     - 81.8
     - schematic
   * - TIA common-mode phase margin (deg)
     - >= 55
     - 81.3
     - 82.4
     - 82.1
     - 79.5
     - schematic
   * - NIC common-mode phase margin (deg)
     - >= 55
     - 116.9
     - 151.8
     - 119.6
     - 111.2
     - schematic
   * - VOCM buffer phase margin (deg)
     - >= 55
     - 81.5
     - 83.8
     - 82.1
     - 78.6
     - schematic
   * - Supply power, 2 GHz clock (mW)
     - <= 20 at tt
     - 13.21
     - 11.05
     - 9.81
     - 15.89
     - extracted
   * - Image rejection, LO + 5 MHz against LO - 5 MHz (dB)
     - >= 25
     - 47.4
     - 40.6
     - 38.8
     - 49.3
     - extracted
   * - Kick decay at the nodes, clock held (dB)
     - >= 20
     - 45.3
     - 33.2
     - 38.1
     - 56.9
     - extracted
   * - Kick decay at the nodes, LO running (dB)
     - >= 20
     - 38.8
     - 35.2
     - 36.3
     - 43.3
     - extracted
   * - Kick decay, clock held, 8 mismatch samples (dB)
     - >= 20
     - 44.8 to 45.6
     -
     -
     -
     - extracted
   * - I output offset, mean +- 3 sigma of 8 samples (mV)
     - within +-200
     - -46.9 to 51.3
     -
     -
     -
     - extracted
   * - Q output offset, mean +- 3 sigma of 8 samples (mV)
     - within +-200
     - -45.9 to 69.9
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
     - 0.16
     -
     -
     -
     - model, extracted
   * - Noise figure at LO + 5 MHz, estimate (dB)
     - stretch <= 9
     - 20.18
     - 20.45
     - 20.20
     - 20.11
     - extracted, .noise
   * - Out-of-band IIP3, tones at LO + 45 and LO + 85 MHz (dBm)
     - stretch >= 15
     - 18.0
     - 12.1
     - 11.1
     - 21.9
     - model

Every binding row is met at every corner. Both stretch rows are missed, the noise figure by
11.1 to 11.4 dB and the out-of-band IIP3 at ss_hot and ss_cold by 2.9 and 3.9 dB. A start-up
time of 0 means that every bias output was within 5% of its final value before the supply
reached 90% of VDD. The power row is specified at tt, and the other corners are given for
reference.

One case of the crossed corners is open (doc/corners.md, schematic). At ff MOS, 1.08 V and
125 C the NIC common-mode loop has a DC loop gain of 0.85, so it has no phase margin to
state. The core's MIM area (396,154 um^2) exceeds the kit's recommended total for a chip
(174,800 um^2, rule MIM.gR).

Model against transistors
-------------------------

The model's gain at LO + 5 MHz is held to the transistors at tt by row model_gain. The other
figures below are printed by model_linearity and compared here with the transistor benches of
the same sign-off run, at every corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure, model / extracted
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at LO + 5 MHz, LO 1.0 GHz (dB)
     - 18.14 / 18.29
     - 15.94 / 16.00
     - 16.99 / 17.04
     - 19.76 / 19.84
   * - Rejection of LO + 40 MHz (dB)
     - 23.27 / 23.53
     - 24.42 / 24.52
     - 24.68 / 25.04
     - 22.14 / 22.37
   * - S11 at LO + 5 MHz (dB)
     - -11.91 / -11.81
     - -9.21 / -9.11
     - -9.84 / -9.59
     - -12.60 / -12.54
   * - Gain drop, -8 dBm blocker at LO + 40 MHz (dB)
     - 0.07 / -0.06
     - 0.20 / 0.09
     - 0.29 / 0.18
     - 0.08 / 0.04

At tt, model_agreement's own receiver run gives 18.30 dB against the model's 18.14 dB, so
gain_error_db is 0.16 dB. The model tracks gain and S11 within 0.25 dB and rejection within
0.4 dB at every corner.

The blocker row is compared once, at tt: the model drops the wanted gain by 0.07 dB, while
the transistors raise it by 0.06 dB. Both are far inside the 1 dB row. The model holds only
the third-order terms of the NIC pair, the TIA pair and the switch, and it shows a small
compression where the transistors show a small expansion.

Curves
------

The curves are model sweeps at tt (`make datasheet-curves` on commit a413935, recorded in
doc/records), with the transistor figures of the sign-off run marked on them
(`make datasheet-values`). The plots are drawn by tools/datasheet_plots.py
(`make datasheet-plots`), and each names both runs.

.. image:: plots/gain_offset.png

Conversion gain of the I output against the RF offset from the LO. In band the TIA's R_F C_F
pole (2.6 MHz) sets the fall: at LO 1.0 GHz the model gives 28.4 dB at 1 MHz, 18.1 dB at 5 MHz
and -5.1 dB at 40 MHz, and LO 0.3 GHz lies about 0.4 dB higher.

.. image:: plots/node_response.png

Differential I node voltage over the available source voltage, with the NIC and with its pair
turned off in the model (nic_gm = 0, which leaves the pair's parasitic capacitance and
conductance on the node, as removing Cs does in `make nic-share`). Below 10 MHz the node
follows the source as the TIA loads it. Between 30 and 50 MHz the NIC steepens the fall to
about 23 dB per decade, against 17 dB per decade without it. The response stays well short of
40 dB per decade, because C_n (67 pF) is only half of the node's 132 pF, so the negative
capacitance acts only around the NIC's zero at 31 MHz. Beyond the zero the NIC is a negative
resistance, the fall returns to 20 dB per decade, and the node sits 2 dB higher at 40 MHz
than without the NIC.

.. image:: plots/s11_offset.png

Input reflection. In the model, S11 stays at or below -8 dB from 1 to 7 MHz at LO 1.0 GHz and
from 2 to 7 MHz at LO 0.3 GHz, and it is specified at LO + 5 MHz only. Far from the LO the
input sees the switches' RF node and C_ac, and S11 settles near -3.5 dB at 1.0 GHz.

.. image:: plots/blocker.png

Drop of the wanted gain at LO + 5 MHz against the power of a blocker at LO + 40 MHz.

.. image:: plots/iip3.png

Two tones at LO + 45 and LO + 85 MHz and their third-order product at LO + 5 MHz, referred to
the input by the gain at LO + 5 MHz.

.. image:: npath_core.png

The drawn core, 754 x 736 um (doc/layout.md).

Error budget
------------

The split comes from the rx_1g runs above at tt, whose post script also reads the
differential I nodes (extracted), and from the model at tt. The NIC's share is the difference
with its pair turned off: on the transistors by `make nic-share` (commit 60e9e02, schematic
core, Cs left out of a copy of nic_core), in the model by nic_gm = 0 (`make datasheet-curves`).

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 18 20

   * - Quantity at tt
     - Source to node
     - TIA, node to output
     - NIC share, schematic / model
     - Receiver, extracted
   * - Gain at LO + 5 MHz (dB)
     - 4.07
     - 14.22
     - +0.70 / +0.70
     - 18.29
   * - Rejection of LO + 40 MHz (dB)
     - 10.29
     - 13.24
     - -1.29 / -1.29
     - 23.53
   * - S11 at LO + 5 MHz (dB)
     -
     -
     - -3.20 / not recorded
     - -11.81

The NIC adds 0.7 dB of gain and 3.2 dB of match at LO + 5 MHz, and costs 1.3 dB of rejection
at LO + 40 MHz. Its zero lies near 30 MHz, so at 40 MHz it is already a negative resistance
that raises the node impedance. Most of the rejection comes from the shunt capacitors and the
TIA, whose R_F C_F pole sits at 2.6 MHz.

Power
-----

Supply power by block at tt with the 2 GHz clock, from `make power-split` (benches/power_split.sp,
extracted core, run on commit bf85209), which wires the receiver with one ammeter per block:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Power (mW)
     - Share
   * - lo_gen with its drivers
     - 3.82
     - 29%
   * - npath_core (mixer and both NICs)
     - 5.71
     - 43%
   * - Both TIAs
     - 3.53
     - 27%
   * - bias
     - 0.15
     - 1%
   * - Total
     - 13.21
     -

The total equals rx_1g's power_mw at tt. The bias block's four 20 uA references are drawn
through the diodes of the core and the TIAs, so they count there. The clock source's own power
is not included. lo_gen draws almost no current at DC, so its power is switching power and
will fall with the LO frequency (power_split was not run at 0.3 GHz).

LO emission at RFIN
-------------------

The LO leaks to RFIN through the switches' gate charge. The figures are the power delivered
into the 50 Ohm source at each harmonic, from the rx_1g and rx_300m runs above (extracted core),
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
     - -72.6
     - -72.7
     - -73.8
     - -74.9
   * - LO 1.0 GHz, at 2 f_LO
     - -57.8
     - -55.7
     - -53.1
     - -61.2
   * - LO 1.0 GHz, at 4 f_LO
     - -33.6
     - -31.2
     - -29.0
     - -36.6
   * - LO 0.3 GHz, at f_LO
     - -73.4
     - -72.6
     - -73.1
     - -75.9
   * - LO 0.3 GHz, at 2 f_LO
     - -70.6
     - -69.5
     - -63.7
     - -72.8
   * - LO 0.3 GHz, at 4 f_LO
     - -46.1
     - -45.7
     - -43.1
     - -47.8

The four switches inject their charge at every LO edge, a quarter period apart, so the
injections add in phase at 4 f_LO, which is the strongest line and is highest at ss_cold.
The line at f_LO is
still settling within the window: at tt it falls from about -62 dBm in 50 to 150 ns to
-75.8 dBm in 250 to 350 ns, with the 130 ns time constant of the baseband offset after the LO starts, so
the figures above are upper bounds of the settled leak (fits of sub-windows of the tt record,
not part of the sign-off). A radio maker should compare these lines, 4 f_LO first, with the
receiver spurious-emission limits of its market.

Noise
-----

The noise figure is an estimate from .noise on a baseband equivalent of the receiver: ngspice
has no periodic noise analysis. Each baseband node is fed from the source as the mixer
translates it (R_s over gamma = 2/pi^2, through a held-on switch), and the 0.91 dB that
harmonic folding adds in a four-phase mixer (pi^2/8) is added to the .noise figure. The NIC's
part is on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Noise figure estimate (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - LTI part from .noise
     - 19.27
     - 19.53
     - 19.29
     - 19.20
   * - With harmonic folding
     - 20.18
     - 20.45
     - 20.20
     - 20.11

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Block
     - Share of output noise power at tt
   * - TIA (input pair, its loads and degeneration)
     - 88.0%
   * - npath_core (NIC tails and sinks)
     - 10.9%
   * - Source (R_s over gamma)
     - 1.0%
   * - Held-on switches, bias, ADC load
     - under 0.1%

The TIA dominates because its input pair is degenerated for linearity and carries 40 uA per
side, so its input-referred noise is several times that of the 247 Ohm source equivalent. The
stretch row of 9 dB needs a quieter TIA input stage first.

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
frequency. A step count of 256 moved the gain at tt by 0.017 dB and a 3 us settling time by
under 0.001 dB (model, tt). `make model` builds it; meas/model.py runs the block decks of
benches/model at the corner that signoff gives, fits the parameters and runs the model.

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
     - DC sweep of the input, first-stage outputs shorted together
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
(`make datasheet-curves` on commit a413935, model):

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Parameter
     - tt
     - Meaning
   * - c_ac, c_pad, c_rf
     - 100.0, 0.47, 0.41 pF
     - input coupling, its pad-side load, RF node with the switches off
   * - sw_slope, sw_vt, sw_vs
     - 0.388 S/V, 0.733 V, 0.060 V
     - switch conductance g = sw_slope sw_vs ln(1 + exp((V_G - sw_vt) / sw_vs)), 0.18 S at 1.2 V
   * - sw_c3
     - -4.1 /V^2
     - switch current g v (1 + sw_c3 v^2)
   * - c_node, g_node
     - 131.5 pF, 1.01 mS
     - each baseband node
   * - nic_gm, nic_rz, nic_cs
     - 16.8 mS, 36.6 Ohm, 33.4 pF
     - NIC pair, with R_n = 1/g_m + Rz/2 = 77.7 Ohm and C_n = 2 Cs = 66.9 pF
   * - nic_k3
     - -11.5 /V^2
     - NIC pair third-order term
   * - tia_rf, tia_cf
     - 2503 Ohm, 24.0 pF
     - feedback network
   * - tia_d, tia_r1, tia_w1, tia_r2, tia_w2
     - -1.02, 117.2, 2 pi 215 kHz, 0.90, 2 pi 56 MHz
     - OTA gain d + r1 / (1 + s/w1) + r2 / (1 + s/w2)
   * - tia_k3, tia_vsat
     - -1.42 /V^2, 2.13 V
     - TIA input pair third-order term, differential output limit of a tanh

The model's intercept with each block's term left out shows where the out-of-band IM3 is made
(model_linearity, run of commit fa040e6):

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Out-of-band IIP3 (dBm)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Model
     - 18.0
     - 12.1
     - 11.1
     - 21.9
   * - Without the switch's third-order term
     - 20.6
     - 15.1
     - 13.3
     - 23.4
   * - Without the TIA pair's
     - 18.5
     - 12.1
     - 11.1
     - 24.5
   * - Without the NIC pair's
     - 18.1
     - 12.1
     - 11.1
     - 21.7

The switch sets most of the intercept at the slow corners, where its gate overdrive is
smallest. The tia_vsat fit is a tanh through the measured swing, which saturates at about
1.1 V differential. With the limit removed, the intercept at tt moves by 0.005 dB and the
blocker's gain drop by 0.003 dB (model, tt).
