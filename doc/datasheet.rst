=================
RAWMUL datasheet
=================

1. Design
=========

RAWMUL is a four-quadrant analog multiplier on SKY130 for on-die power telemetry. It takes a
scaled rail voltage vX and a sense-resistor drop vY, each up to ±80 mV about the artificial
ground VC, and puts out K·vX·vY as the pseudo-differential voltage OUTP − OUTN. The core is a
quarter-square multiplier built only from CMOS inverters, after the inverter multipliers of
Machowski, Kuta, Jasielski and Kołodziejski (Fast Low Voltage Analog Four-Quadrant Multipliers
Based on CMOS Inverters, section III.B). Every stage is an inverter of one unit finger (2/0.15
NMOS and 8/0.15 PMOS, each a series pair, at least four fingers a device; the Y amplifier's two
load halves within 5 % of that width), so every stage is biased at the trip point VC of a
replica inverter and needs no bias current of its own. The squarer's NMOS are stacks of four
4/0.15 devices, the unit's β at four times its gate area, to cut their flicker noise.

::

   X ─50Ω─┬──────────────────────────────────── xp ─┐
          └─►[inamp −1]───────────────────────── xn ─┤   rawmul_core (drawn)
   Y ─50Ω───►[inamp_range −1|−2]─┬─►[polinv −1]─ yp ─┼─► adders, v1p = −(xp + yp)/2 ...
               ▲ RANGE           └────────────── yn ─┘   squarer, P on VDDQ, N on VSSQ
                                                          │ L                 │ R
   vcgen    ─► VC pin                                    [tia, Rf 2.2 kΩ]    [tia]
   wellbias ─► NWC, forward at slow and cold              │                   │
   sqbias   ─► VDDQ, VSSQ, VA, from squarer replicas    [outbuf]─► OUTN     [outbuf]─► OUTP
   bias     ─► PB, NLS, NB
   T5..T0   ─►[trimdac, squarer replica]─ 4·(code − 32) units into L and R

X itself is the positive phase xp, and an inverting amplifier at unity gain, whose load is a
copy of its input, gives xn. The Y amplifier and a phase inverter of the same kind give yn and
yp, so yp passes the same stages in both ranges. Four adders, each at −1/2 on both inputs,
form v1p, v1n, v2p and v2n, and the squarer's four split-gate inverters, of 16 fingers each, put
(βn + βp)(v1² − v2²), which is proportional to vX·vY, into the difference of the currents into
L and R. Two inverter transimpedance amplifiers hold L and R near VC and turn the currents
into voltages, which two PMOS followers buffer onto the outputs. A 6-bit current-steering DAC,
whose unit follows a replica of the squarer's fingers, trims the output offset, with code 32
as its zero. The RANGE pin doubles the gain of the Y amplifier for a ±40 mV high-sensitivity
range: the amplifier's diode load is split 3.8 : 4.2 units of fingers within 5 % of the unit,
and RANGE high switches off the 4.2-unit part, so the fixed part's ideal gain of 2.11 makes up
for the input's own gds.

The squarer's idle point sets its fourth-order term, so its P sources sit on VDDQ and its N
sources on VSSQ, which rawmul_sqbias makes. Each rail is a common-source pass device in a
flipped-follower loop, and a slow loop moves each rail until a replica of 16 squarer fingers,
gates at the adders' idle level VA, carries four times its set point. The set point places
the squarer where its expansion cancels the front end's compression of vY, which grows at cold
and at low supply. It is the sum of a Widlar current, which rises with temperature, and a tenth
of a unit finger's current at VC, which falls with the supply, and a boost raises it at slow
process, low supply and cold, where the unit finger carries less than two NB units. There
the N half runs harder than the P half, whose rail is short of headroom, and the well loop of
rawmul_wellbias biases the core's n-well NWC forward, by about 0.32 V at ss cold: it acts
where a PMOS replica at VC carries less than a resistor-defined floor, and not at tt or ff
hot. Every other n-well is on VDD.

The channel rawmul is a thin wrapper of rawmul_open, which brings each feedback loop out at a
pair of pins, so that the loop bench breaks every loop on the channel's own netlist.

2. Pins
=======

The channel rawmul has the pins below. Analog voltages are given about VC.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - X
     - analog in
     - vX, ±80 mV about VC, a gate with no DC current
   * - Y
     - analog in
     - vY, ±80 mV about VC in the standard range, ±40 mV with RANGE high
   * - VC
     - analog out
     - artificial ground, the replica's trip point; the input sources are stacked on it
   * - RANGE
     - CMOS in
     - high selects the high-sensitivity range, in which the Y gain doubles
   * - T5 to T0
     - CMOS in
     - trim code, 0 to 63; a larger code raises OUTP − OUTN
   * - OUTP, OUTN
     - analog out
     - OUTP − OUTN = K·vX·vY plus offset and trim, about 0.3 V below VDD, for up to
       500 fF each

3. Operating conditions
=======================

The channel is specified over the conditions below. Each figure of section 4 was taken at the
corners or crossings that its row or table names, and holds there alone: the main table at
the three sign-off corners that follow the conditions, and the crossing table at the fifteen
points of the supply and temperature ranges that it lists. Nothing was run between those
points.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Condition
     - Value
   * - Supply VDD
     - 1.71 to 1.89 V
   * - Temperature
     - −20 to 105 °C
   * - Input source
     - 50 Ω, edges of 100 ps, stacked on VC
   * - Load
     - 500 fF on each output
   * - Range and trim
     - standard range, trim code 32, unless the row names others
   * - Mismatch
     - none, unless the row names its samples
   * - Full scale (FS)
     - V(+80, +80) − V(0, 0) in mV, taken at the same trim code as the figure it scales

The sign-off corners are tt (1.80 V, 27 °C, typical resistors and capacitors), ss_cold (ss,
1.71 V, −20 °C, high resistors and capacitors) and ff_hot (ff, 1.89 V, 105 °C, low resistors
and capacitors).

4. Electrical characteristics
=============================

Every figure below names its run by a letter, from the table that follows. The rows that the
specification sets on the extracted core were simulated with rawmul_core drawn and extracted
(capacitance only) and every other block on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 60 20

   * - Run
     - Command
     - Circuit
   * - Z
     - the whole ``signoff run signoff/rawmul.toml`` of ``.ci/run`` on a fresh clone of
       commit d935828
     - extracted core
   * - C4
     - the whole ``signoff run signoff/rawmul_core.toml`` of the same ``.ci/run``
     - extracted core alone
   * - Q
     - ``python3 benches/blocks/run.py --benches sqbias tt ss_cold ff_hot`` at commit
       a546de8
     - schematic

The table below gives the channel's figures at the three sign-off corners. A blank cell is a
corner that the specification does not set for that row.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 12 12 8

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Run
   * - Full scale FS
     - reported
     - 129.3 mV
     - 168.9 mV
     - 103.2 mV
     - Z
   * - K, least squares over the DC sweep
     - reported
     - 20.13 /V
     - 25.75 /V
     - 16.24 /V
     - Z
   * - Quadrant error
     - at most 10 %
     - 0.66 %
     - 3.67 %
     - 1.69 %
     - Z
   * - DC nonlinearity; also missed at ss 1.89 V −20 °C, ss 1.89 V 105 °C, ff 1.71 V
       −20 °C and ff 1.71 V 105 °C (crossing table below)
     - at most 3 %
     - 1.20 %
     - 3.75 % (missed)
     - 1.75 %
     - Z
   * - THD, 80 mV at 10 MHz on vY; missed at ss_cold alone of the fifteen points run
       (crossing table below)
     - at most 1 %
     - 0.291 %
     - 1.272 % (missed)
     - 0.168 %
     - Z
   * - THD, stretch goal
     - at most 0.3 %
     - 0.291 %
     -
     -
     - Z
   * - −3 dB bandwidth from vY
     - at least 100 MHz
     - 458 MHz
     - 157 MHz
     - 632 MHz
     - Z
   * - Bandwidth, stretch goal
     - at least 300 MHz
     - 458 MHz
     -
     -
     - Z
   * - Range ratio: output change for vY from −40 to +40 mV at vX = +80 mV, high range
       over standard
     - 1.92 to 2.08
     - 2.056
     - 1.932
     - 1.994
     - Z
   * - High-range quadrant error
     - at most 10 %
     - 0.39 %
     - 2.08 %
     - 1.69 %
     - Z
   * - High-range output in vX alone
     - at most 2 % of its FS
     - 0.32 %
     - 0.41 %
     - 0.13 %
     - Z
   * - Offset after trim, worst of 20 samples
     - at most 1 % of FS
     - 0.75 %
     -
     -
     - Z
   * - Offset before trim, sigma of 20 samples
     - reported
     - 5.16 % of FS
     -
     -
     - Z
   * - Trim span, 20 samples
     - 80 to 126 % of FS
     - 77.1 to 118.2 % (missed)
     -
     -
     - Z
   * - Trim span, nominal
     - 80 to 126 % of FS
     - 97.1 %
     - 80.0 %
     - 119.4 %
     - Z
   * - SNR, 1 kHz to 100 MHz, worst of four points
     - at least 50 dB
     - 51.29 dB
     -
     -
     - Z
   * - Output noise at (+80, +80) mV
     - reported
     - 352 µV rms
     -
     -
     - Z
   * - Supply power at full scale
     - at most 12 mW
     - 10.44 mW
     -
     -
     - Z
   * - Phase margin, worst loop
     - at least 60°
     - 61.9°
     - 70.9°
     - 69.6°
     - Z
   * - Start-up at codes 0 and 63
     - at most 1000 ns
     - 652 ns
     - 908 ns
     - 565 ns
     - Z
   * - Model K against the channel's K
     - at most 5 %
     - 0.02 %
     - 1.77 %
     - 0.50 %
     - Z

The trimmed offset, the spread before trim, the noise and the power are set at tt alone. A
ratio of K fitted by least squares over each range's own span, as the DC nonlinearity row fits
K, is another figure than the range ratio row's, and was not run. The misses marked here and in
the crossing table are listed with their attempts in the pending list (design notes 40, 41 and
44). At ss cold the squarer's P rail is short of headroom (design note 38), and the THD there
is set by the front end's and the TIA's distortion at 10 MHz (design note 40). The trim span's
corner ratio fills the window, so the mismatch spread takes samples outside it (design note
41).

The DC nonlinearity, the THD and the range ratio are also run at each crossing of the supply
and temperature ranges, with the process corner's own resistors and capacitors (run Z). The
table below gives them; the typical rows at 1.8 V and −20 °C and at 1.71 V and 27 °C carry no
range ratio. The DC nonlinearity misses its limit at the five points marked, the THD at one,
ss_cold, and every other point of the table meets both limits. The range ratio meets its limits
at every point run, from 1.9316 (ss, 1.71 V, −20 °C) to 2.0682 (tt, 1.89 V, −20 °C), 0.6 % of
the ratio inside them at each end; its spread comes mostly from the high range's compression
near threshold (design note 46).

.. list-table::
   :header-rows: 1
   :widths: 28 20 18 18

   * - Crossing
     - DC nonlinearity (at most 3 %)
     - THD (at most 1 %)
     - Range ratio (1.92 to 2.08)
   * - tt, 1.80 V, 27 °C
     - 1.20 %
     - 0.291 %
     - 2.0555
   * - tt, 1.80 V, −20 °C
     - 2.52 %
     - 0.557 %
     - not run
   * - tt, 1.71 V, 27 °C
     - 2.27 %
     - 0.538 %
     - not run
   * - tt, 1.71 V, −20 °C
     - 2.03 %
     - 0.804 %
     - 1.9665
   * - tt, 1.71 V, 105 °C
     - 1.91 %
     - 0.347 %
     - 2.0369
   * - tt, 1.89 V, −20 °C
     - 2.08 %
     - 0.377 %
     - 2.0682
   * - tt, 1.89 V, 105 °C
     - 2.23 %
     - 0.251 %
     - 2.0250
   * - ss, 1.71 V, −20 °C
     - 3.75 % (missed)
     - 1.272 % (missed)
     - 1.9316
   * - ss, 1.71 V, 105 °C
     - 2.12 %
     - 0.250 %
     - 2.0577
   * - ss, 1.89 V, −20 °C
     - 3.12 % (missed)
     - 0.458 %
     - 2.0645
   * - ss, 1.89 V, 105 °C
     - 4.43 % (missed)
     - 0.518 %
     - 2.0517
   * - ff, 1.71 V, −20 °C
     - 3.26 % (missed)
     - 0.661 %
     - 2.0143
   * - ff, 1.71 V, 105 °C
     - 3.33 % (missed)
     - 0.690 %
     - 2.0085
   * - ff, 1.89 V, −20 °C
     - 1.92 %
     - 0.304 %
     - 2.0556
   * - ff, 1.89 V, 105 °C
     - 1.75 %
     - 0.168 %
     - 1.9942

The squarer's rails are given below, from rawmul_sqbias driving the squarer with its four
gates at the adder copy's level VA, its outputs at VC and VC, NB and the core's well from
their own blocks (run Q).

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VDDQ, VSSQ
     - 1.629, 0.159 V
     - 1.697, 0.066 V
     - 1.555, 0.294 V
   * - Squarer's idle current from VDDQ and into VSSQ
     - 107.7, 107.3 µA
     - 183.6, 242.9 µA
     - 190.8, 223.0 µA
   * - VDDQ impedance at 1 kHz, 20 MHz, 300 MHz
     - 0.26, 35.7, 91 Ω
     - 0.58, 29.0, 34 Ω
     - 0.39, 38.7, 78 Ω
   * - VSSQ impedance at 1 kHz, 20 MHz, 300 MHz
     - 0.03, 26.1, 175 Ω
     - 0.02, 13.8, 86 Ω
     - 0.05, 9.1, 124 Ω
   * - Noise, 1 kHz to 100 MHz, VDDQ and VSSQ
     - 128, 165 µV
     - 187, 241 µV
     - 130, 166 µV
   * - Settling after the supply ramp
     - 0.45 µs
     - 0.72 µs
     - 0.27 µs

At ss cold the rails' noise exceeds the 200 µV that the rails were budgeted, because the
boost of the set point there is 4.75 times a difference of two currents. The SNR row is set
at tt alone, where the boost carries no current; the output noise at ss cold was not run.

5. Typical characteristics
==========================

The plots below are made by benches/plots.py from the data of runs A, C and M, with
``make plots``. Each plot's footnote names its run. Runs A (the whole signoff run at commit
ca4d24e), C (the step bench on the schematic at ca4d24e) and M (``make records`` at ce2bae3)
are of an earlier design, which lacked the core's well bias, the level-shift servo, the
squarer's rails and X's positive phase from the input, and had another Y amplifier and trim
DAC. The curves are that design's, and none of the figures of section 4 can be read from
them.

.. figure:: dc_transfer.png

   OUTP − OUTN against vY at five vX, tt (run A).

.. figure:: nonlinearity.png

   DC nonlinearity against vY, as the dcsweep bench defines it, at tt for every vX and at the
   three corners for vX = +80 mV (run A).

.. figure:: frequency_response.png

   Gain from vY with vX at +80 mV at the three corners (run A).

.. figure:: thd_spectrum.png

   Harmonics of the output for 80 mV at 10 MHz on vY with vX at +80 mV, tt (run A).

.. figure:: step_response.png

   Output after a vY step from −80 to +80 mV with a 100 ps edge through 50 Ω, vX at +80 mV,
   500 fF on each output (run C).

.. figure:: trim_curve.png

   Output at zero input against trim code: the model's 64 codes (run M) and the codes that
   the trim bench simulates on the channel (run A).

6. Layout
=========

rawmul_core, the four adders and the squarer, is drawn by layout/rawmul_core.py with
klayout.db in one common-centroid array of two rows, 156.25 × 87.73 µm (13708 µm²). Each adder is
split into two equal halves, and the eight halves sit with the squarer's four inverters in the
order ABCD over DCBA, the lower row the upper turned by 180 degrees, so that v1 and v2 and the
L and R sides share one centroid. Dummy fingers close both ends of every row. The PMOS sit in
one n-well on NW, and a p-tap ring to VSS surrounds the block. The squarer's P sources are
wired to the pin VDDQ and its N sources to VSSQ, the rails of rawmul_sqbias. ``make gds``
writes the GDS to build/gds/. The other blocks are not drawn.

.. figure:: rawmul_core.png

   The drawn core, made by layout/plot_core.py from the GDS.

The table below gives the core's physical checks, from ``signoff run
signoff/rawmul_core.toml`` in the ``.ci/run`` of run Z (run C4).

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Check
     - Result
   * - DRC, Magic and the kit's KLayout deck
     - no violation
   * - LVS, netgen
     - 80 devices and 11 ports match
   * - Extraction, capacitance only
     - 3236 fF of wiring
   * - Layout fault, one squarer NMOS finger fewer
     - caught by LVS
   * - core_nonlinearity, L and R held at VC, rails from rawmul_sqbias
     - 3.14, 2.15 and 0.55 % at tt, ss_cold and ff_hot, against the project's 1.7 %
       missed at tt and ss_cold; the squarer's set point is placed to cancel the front end's
       compression, not the core's own error

7. Behavioural model
====================

model/rawmul_model.sv is a real-number SystemVerilog model of the channel that runs in
Icarus (``iverilog -g2012``). With vY' = vY in the standard range and RANGE_RATIO·vY with
RANGE high, it computes

::

   vout = K·vX·vY'·(1 + CX·vX² + CY·vY'²) + QX·vX² + QY·vY'² + OFFSET
          + TRIM_ZERO + T0·TRIM_BIT0 + ... + T5·TRIM_BIT5

and passes vout through one pole at BW_HZ. Its output ``fault`` is asserted, and a line is
printed, for an unknown RANGE or trim bit, or an input outside ±80 mV (±40 mV for vY in the
high range); vout then reads zero.

The model bench (benches/model.py, the bench ``model`` of signoff/rawmul.toml) fits the
parameters at each corner from simulations of each block alone, with its next stage as load,
through the netlists that signoff supplies. The blocks and their benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 50 30

   * - Block
     - Bench
     - Result
   * - rawmul_inamp
     - ±80 and ±40 mV through 50 Ω, both ranges; load a phase inverter and two adder inputs
     - gains at each amplitude, high-range gain
   * - rawmul_polinv
     - the amplifier's output swings; load two adder inputs
     - gain at each swing
   * - rawmul_adder
     - the four sign points of each amplitude pair; load a squarer input
     - gains of inputs A and B
   * - rawmul_squarer
     - gates at the adder outputs of each input point, into two TIAs with followers
     - current into L less current into R
   * - rawmul_tia
     - an ideal current over the squarer's peak; load a follower and 500 fF
     - transimpedance
   * - rawmul_outbuf
     - the TIA's output swing; load 500 fF
     - gain
   * - rawmul_trimdac
     - codes 0, each bit alone and 63, idle squarer and TIAs on its nodes
     - current into the TIAs

The product of the block gains gives K at three amplitude pairs, (80, 80), (40, 80) and
(80, 40) mV, as

::

   K(ax, ay) = 2·gA·gB·(gxp − gxn)·(gyp − gyn)·ksq·Rt·gf

with the gains from vX to xp and xn (and from vY to yp and yn) at each amplitude, the adder
gains gA and gB and the squarer's gain ksq at that pair, the transimpedance Rt and the
follower gain gf. The bench reads from the channel's netlist which input has a phase
inverter: X has none, so gxp = 1 and gxn is the X amplifier's gain, and Y has one, so gyn is
the Y amplifier's gain and gyp = gyn·gpy with the phase inverter's gain gpy. The squarer
bench simulates rawmul_squarer on VDDQ and VSSQ from rawmul_sqbias, with its replicas on the
adder copy's level VA. The three values give K, CX and CY. QX, QY and OFFSET come from the squarer's
current at (80, 0), (0, 80) and (0, 0) mV, the trim terms from the DAC currents, RANGE_RATIO from
the input amplifier's high-range gain at 40 mV over its gain at 80 mV, and BW_HZ from the −3 dB
point of the product of the blocks' frequency responses. The bench also simulates the channel
itself, with the extracted core, at the same input points, runs the model in Icarus at those
points, and prints k_error_pct, the difference of the two Ks from the four quadrant points at
±80 mV over the channel's. It runs the model's testbench with the fitted parameters too.

The fitted parameters are given below (the model bench of run Z, fitted from block
simulations on the schematic). The block gains are printed for reference. QX, QY and OFFSET
are zero to within rounding, because the schematic blocks are symmetric.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - K (/V)
     - 19.95
     - 25.43
     - 16.22
   * - CX (/V²)
     - 1.56
     - 3.99
     - −0.17
   * - CY (/V²)
     - 0.24
     - 1.72
     - −0.50
   * - QX, QY (/V)
     - 0.000
     - 0.000
     - 0.000
   * - TRIM_ZERO (mV)
     - −63.73
     - −69.78
     - −62.56
   * - TRIM_BIT0 (mV)
     - 1.997
     - 2.192
     - 1.959
   * - RANGE_RATIO
     - 2.051
     - 1.920
     - 1.998
   * - BW_HZ (MHz)
     - 485.6
     - 178.2
     - 658.6
   * - gain to xn, X amplifier (xp is X, gain 1)
     - −0.926
     - −0.954
     - −0.884
   * - gains to yn and yp, Y amplifier and phase inverter
     - −0.926, 0.857
     - −0.958, 0.915
     - −0.883, 0.781
   * - adder gain, each input
     - −0.463
     - −0.453
     - −0.443
   * - squarer gain ksq (mA/V²)
     - 8.01
     - 13.18
     - 8.92
   * - transimpedance Rt (Ω), follower gain
     - 1820, 0.939
     - 1393, 0.953
     - 1643, 0.897

The higher trim bits scale as the lowest does, within 0.5 %. The table below sets the model
against the channel, both from run Z: the model's figures from the fitted model in Icarus,
the channel's from the channel with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, model against channel
     - tt
     - ss_cold
     - ff_hot
   * - K from the quadrants at ±80 mV (/V)
     - 20.18, 20.18
     - 26.36, 25.90
     - 16.15, 16.23
   * - k_error_pct, limit 5 %
     - 0.02 %
     - 1.77 %
     - 0.50 %
   * - K error at (40, 80) and (80, 40) mV
     - 0.00, 0.05 %
     - 1.75, 1.66 %
     - 0.49, 0.48 %
   * - Offset at code 32 and zero input
     - −0.0083, −0.0083 mV
     - −0.0379, −0.0372 mV
     - 0.0032, 0.0032 mV
   * - Range ratio, model and range bench
     - 2.054, 2.056
     - 1.934, 1.932
     - 1.993, 1.994
   * - −3 dB bandwidth, model and ac bench
     - 486, 458 MHz
     - 178, 157 MHz
     - 659, 632 MHz

The model follows the channel's gain, offset and range ratio within 1.8 % at every corner. Its
bandwidth, from block responses on the schematic, is 4 to 13 % above the channel's with the
extracted core. Its form carries a cubic compression of each input alone, which at ss cold
does not hold the expansion that the forward-biased core gives there, so its surface must not
stand in for the dcsweep bench; the model's own DC nonlinearity was not taken
from this fit (``make records`` was not run on this design).

``make records`` fits the model again at each corner and writes its linearity surface (vX and
vY on a 33 × 33 grid, build/model/CORNER/surface.csv, with its DC nonlinearity in summary.txt)
and its 64-code trim curve (trim.csv). ``make model-tb`` runs the model's self-checking
testbench, model/rawmul_model_tb.sv, which checks the four quadrant signs and sizes, the range
ratio, a monotonic trim sweep and its span, the fault output for unknown and out-of-range inputs,
and the pole's time constant, and exits non-zero on any failure.

A planted fault exchanges the nets v1p and v2p inside rawmul_core, in the schematic and the
layout script alike. No block's gain changes, while the channel's K collapses (0.79 /V at
tt against the model's 20.18 /V), so k_error_pct reads 2451, 3777 and 1549 % at tt, ss_cold
and ff_hot and model_k fails (faults check of run Z, extracted core).

8. What was not run
===================

The items below were not run or are not built, and are listed in the project's pending list
with their figures.

* The DC nonlinearity and the THD at ss_cold and the trim span over 20 samples miss their
  limits after the recorded attempts. The DC nonlinearity also misses at four more crossings
  of the supply and temperature ranges: with slow transistors at 1.89 V and −20 °C and at
  1.89 V and 105 °C, and with fast transistors at 1.71 V and −20 °C and at 1.71 V and 105 °C
  (section 4). The THD meets its limit at the other fourteen points run, and neither row was
  run between those points. The drawn core's own nonlinearity misses the project's 1.7 %,
  because the squarer's set point cancels the front end's compression rather than the core's
  own error.
* The rails' noise at ss cold is above their 200 µV budget (run Q), and the channel's output
  noise was run at tt alone.
* Over five mismatch samples at tt the DC nonlinearity was 5.24 to 7.95 % at commit 971a9b6
  (dcsweep, extracted core, a scratch configuration, design note 42), and it was not run with
  mismatch on this design; the specification sets that row at the nominal corners, and an
  offset trim of the X path, which the cause asks for, is not built.
* A front-end gain that follows the overdrive was tried and not built; the core's well bias
  and the squarer's rail control stand in for it at ss cold.
* The TIA's loop gain is 3.3 to 8.9 over the corners (loop, run Z, extracted core) against a
  budget of 20, and the balance of N and P strength in the front end is measured only.
* Mismatch was simulated at tt alone, as the specification sets it, and only the core is drawn
  and extracted; the other blocks, rawmul_sqbias among them, are simulated on the schematic.
* The plots of section 5, the model records (``make records``) and the block record
  (``make blocks``, but for the sqbias bench of run Q) were not made from this design.
* The step response comes from the schematic, not from the extracted core.
* The model carries no noise, no supply or temperature dependence within a corner, no mismatch
  and no second pole.
