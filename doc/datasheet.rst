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
NMOS and 8/0.15 PMOS, each a series pair), so every stage is biased at the trip point VC of a
replica inverter and needs no bias current of its own.

::

   X ─50Ω─►[inamp −1]──xn──►[polinv −1]──xp──┐   ┌──────── rawmul_core (drawn) ─────────┐
   Y ─50Ω─►[inamp −1|−2]─yn─►[polinv −1]─yp──┼──►│ adders  v1p = −(xn + yn)/2 ...       │
               ▲ RANGE                        │   │ squarer, four split-gate inverters   │
   vcgen    ─► VC pin                         │   └──────────┬───────────────┬──────────┘
   wellbias ─► NWC, the core's n-well         │        L     │               │  R
   cmcomp   ─► common-mode return into L, R  │              │               │
   bias     ─► PB, NLS, NB                    │              │               │
   T5..T0 ─►[trimdac, squarer replica]── 4·(code − 32) units into L, R      │
                                          [tia, Rf 2.2 kΩ, level shift]  [tia]
                                          └─►[outbuf]─► OUTN             └─►[outbuf]─► OUTP

The input amplifiers and phase inverters give xn, xp, yn and yp at unity gain. Four adders form
v1p, v1n, v2p and v2n, and the squarer's four split-gate inverters put (βn + βp)(v1² − v2²),
which is proportional to vX·vY, into the difference of the currents into L and R. Two inverter
transimpedance amplifiers hold L and R at VC and turn the currents into voltages, which two
PMOS followers buffer onto the outputs. A 6-bit current-steering DAC, whose unit follows a
replica of the squarer's full-scale current, trims the output offset, with code 32 as its zero.
The RANGE pin doubles the gain of the Y amplifier for a ±40 mV high-sensitivity range. At slow
process and cold, where the unit finger has no overdrive left at VC, a well loop biases the
core's n-well forward by about 0.24 V, and a replica returns the common-mode current that the
biased squarer then sinks from L and R. Every other n-well is on VDD.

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

Every figure of section 4 holds under the conditions below unless its row says otherwise.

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
     - standard range, trim code 32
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
   * - W
     - the whole ``signoff run signoff/rawmul.toml`` at commit a8a355b, which took the DC
       sweep point by point and had the well loop's earlier nulling resistor
     - extracted core
   * - D
     - ``signoff sim signoff/rawmul.toml dcsweep --corner CORNER`` with the ramped sweep, at
       this landing
     - extracted core
   * - L
     - ``signoff sim signoff/rawmul.toml loop --corner ss_cold`` at this landing
     - extracted core
   * - S
     - ``signoff sim signoff/rawmul.toml trim --corner CORNER --samples 0`` at this landing
       (ss_cold, ff_hot), and a scratch run of the trim deck (tt)
     - extracted core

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
     - 160.6 mV
     - 99.2 mV
     - 67.8 mV
     - W
   * - K, least squares over the DC sweep
     - reported
     - 25.13 /V
     - 15.34 /V
     - 10.72 /V
     - D
   * - Quadrant error
     - at most 10 %
     - 0.51 %
     - 1.97 %
     - 2.05 %
     - W
   * - DC nonlinearity
     - at most 3 %
     - 4.61 % (missed)
     - 1.60 %
     - 2.04 %
     - D
   * - THD, 80 mV at 10 MHz on vY
     - at most 1 %
     - 0.527 %
     - 1.232 % (missed)
     - 0.201 %
     - W
   * - THD, stretch goal
     - at most 0.3 %
     - 0.527 % (missed)
     -
     -
     - W
   * - −3 dB bandwidth from vY
     - at least 100 MHz
     - 515 MHz
     - 173 MHz
     - 670 MHz
     - W
   * - Bandwidth, stretch goal
     - at least 300 MHz
     - 515 MHz
     -
     -
     - W
   * - Range ratio, high over standard
     - 1.92 to 2.08
     - 2.050
     - 1.931
     - 2.037
     - W
   * - High-range quadrant error
     - at most 10 %
     - 2.21 %
     - 1.45 %
     - 3.11 %
     - W
   * - High-range output in vX alone
     - at most 2 % of its FS
     - 0.79 %
     - 0.88 %
     - 1.64 %
     - W
   * - Offset after trim, worst of 20 samples
     - at most 1 % of FS
     - 0.70 %
     -
     -
     - W
   * - Offset before trim, sigma of 20 samples
     - reported
     - 8.58 % of FS
     -
     -
     - W
   * - Trim span, 20 samples
     - 80 to 126 % of FS
     - 82.3 to 110.8 %
     -
     -
     - W
   * - Trim span, nominal
     - 80 to 126 % of FS
     - 94.7 %
     - 80.5 %
     - 127.0 % (missed)
     - S
   * - SNR, 1 kHz to 100 MHz, worst of four points
     - at least 50 dB
     - 51.73 dB
     -
     -
     - W
   * - Output noise at (+80, +80) mV
     - reported
     - 416 µV rms
     -
     -
     - W
   * - Supply power at full scale
     - at most 12 mW
     - 11.43 mW
     -
     -
     - W
   * - Phase margin, worst loop
     - at least 60°
     - 62.8°
     - 68.8°
     - 78.1°
     - W, L
   * - Start-up at codes 0 and 63
     - at most 1000 ns
     - 512 ns
     - 658 ns
     - 620 ns
     - W
   * - Model K against the channel's K
     - at most 5 %
     - 0.05 %
     - 2.45 %
     - 0.47 %
     - W

The trimmed offset, the spread before trim, the noise and the power are set at tt alone. The
DC nonlinearity at tt, the THD at ss_cold and the nominal trim span at ff_hot miss their limits
and are listed with their attempts (design notes, sections on THD, trim and DC nonlinearity).
Run W read the DC nonlinearity point by point as 4.61, 1.56 and 2.04 %. The closing CI run at
commit 6911e43 gave the same figures within rounding, except THD at ss_cold, 1.245 %. The error at tt is a
cubic compression in vY that every stage adds to; the core's well bias that closed ss cold is
held off at tt.

5. Typical characteristics
==========================

The plots below are made by benches/plots.py from the data of runs A, C and M, with
``make plots``. Each plot's footnote names its run. Runs A (the whole signoff run at commit
ca4d24e), C (the step bench on the schematic at ca4d24e) and M (``make records`` at ce2bae3)
are of the design before the core's well bias, the split Y amplifier, the level-shift servo and
the trim DAC changes; the plots were not made again for this landing.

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
klayout.db in one common-centroid array of two rows, 117.05 × 84.93 µm (9941 µm²). Each adder is
split into two equal halves, and the eight halves sit with the squarer's four inverters in the
order ABCD over DCBA, the lower row the upper turned by 180 degrees, so that v1 and v2 and the
L and R sides share one centroid. Dummy fingers close both ends of every row. The PMOS sit in
one n-well on NW, and a p-tap ring to VSS surrounds the block. ``make gds`` writes the GDS to
build/gds/. The other blocks are not drawn.

.. figure:: rawmul_core.png

   The drawn core, made by layout/plot_core.py from the GDS.

The table below gives the core's physical checks, from ``signoff run
signoff/rawmul_core.toml`` at commit ce2bae3.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Check
     - Result
   * - DRC, Magic and the kit's KLayout deck
     - no violation
   * - LVS, netgen
     - 80 devices and 9 ports match
   * - Extraction, capacitance only
     - 2312 fF of wiring
   * - Layout fault, one squarer NMOS finger fewer
     - caught by LVS
   * - core_nonlinearity, L and R held at VC
     - 2.46, 7.11 and 0.16 % at tt, ss_cold and ff_hot, against the project's 1.7 %
       (missed at tt and ss_cold)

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

   K(ax, ay) = 2·gA·gB·gx·(gpx − 1)·gy·(gpy − 1)·ksq·Rt·gf

with the input amplifier and phase inverter gains gx, gpx (and gy, gpy) at each amplitude, the
adder gains gA and gB and the squarer's gain ksq at that pair, the transimpedance Rt and the
follower gain gf. The three values give K, CX and CY. QX, QY and OFFSET come from the squarer's
current at (80, 0), (0, 80) and (0, 0) mV, the trim terms from the DAC currents, RANGE_RATIO from
the input amplifier's high-range gain at 40 mV over its gain at 80 mV, and BW_HZ from the −3 dB
point of the product of the blocks' frequency responses. The bench also simulates the channel
itself, with the extracted core, at the same input points, runs the model in Icarus at those
points, and prints k_error_pct, the difference of the two Ks from the four quadrant points at
±80 mV over the channel's. It runs the model's testbench with the fitted parameters too.

The fitted parameters are given below (run M, of the design before this landing; the model
bench of run W gives the K errors of section 4). The block gains are printed for reference.
QX, QY and OFFSET are zero to within rounding, because the schematic blocks are symmetric.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - K (/V)
     - 25.98
     - 16.02
     - 10.80
   * - CX, CY (/V²)
     - −2.87
     - −2.05
     - −0.50
   * - QX, QY (/V)
     - 0.000
     - 0.000
     - 0.000
   * - TRIM_ZERO (mV)
     - −78.71
     - −42.86
     - −41.55
   * - TRIM_BIT0 (mV)
     - 2.508
     - 1.376
     - 1.323
   * - RANGE_RATIO
     - 2.090
     - 1.938
     - 2.043
   * - BW_HZ (MHz)
     - 547.5
     - 180.9
     - 688.7
   * - input amplifier, phase inverter gain at 80 mV
     - −0.926, −0.926
     - −0.958, −0.954
     - −0.883, −0.885
   * - adder gain, each input
     - −0.463
     - −0.475
     - −0.443
   * - squarer gain ksq (mA/V²)
     - 10.74
     - 7.61
     - 6.70
   * - transimpedance Rt (Ω), follower gain
     - 1820, 0.938
     - 1358, 0.954
     - 1643, 0.898

The higher trim bits scale as the lowest does, within 0.5 %. The table below sets the model
against the channel. The channel's figures are from run A, and the model's from run M.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, model against channel
     - tt
     - ss_cold
     - ff_hot
   * - K from the quadrants at ±80 mV (/V)
     - 25.03, 25.05
     - 15.60, 15.52
     - 10.73, 10.71
   * - k_error_pct, limit 5 %
     - 0.08 %
     - 0.56 %
     - 0.15 %
   * - K error at (40, 80) and (80, 40) mV
     - 0.11 %
     - 1.55 %
     - 0.11 %
   * - Offset at code 32 and zero input
     - 1.256, 1.258 mV
     - 0.742, 0.740 mV
     - 0.676, 0.677 mV
   * - Trim span, share of FS
     - 98.0, 98.1 %
     - 85.3, 85.0 %
     - 122.2, 122.2 %
   * - Range ratio, as the range bench takes it
     - 2.057, 2.057
     - 1.920, 1.940
     - 2.038, 2.037
   * - −3 dB bandwidth
     - 548, 515 MHz
     - 181, 160 MHz
     - 689, 674 MHz
   * - DC nonlinearity, as the dcsweep bench takes it
     - 4.34, 4.53 %
     - 3.07, 8.10 %
     - 0.74, 1.86 %

The model follows the channel's gain, compression, offset and trim at tt and ff_hot. Its form
cannot carry the adders' (x − y)²(x + y) term that dominates at ss cold, so there its DC
nonlinearity is less than half the channel's, and its surface must not stand in for the
dcsweep bench there. The model's bandwidth, from block responses on the schematic, is 3 to 13 %
above the channel's with the extracted core. The channel has a small vX² term (−0.12 mV at
vX = 80 mV, tt, run A) that the symmetric schematic blocks do not show.

``make records`` fits the model again at each corner and writes its linearity surface (vX and
vY on a 33 × 33 grid, build/model/CORNER/surface.csv, with its DC nonlinearity in summary.txt)
and its 64-code trim curve (trim.csv). ``make model-tb`` runs the model's self-checking
testbench, model/rawmul_model_tb.sv, which checks the four quadrant signs and sizes, the range
ratio, a monotonic trim sweep and its span, the fault output for unknown and out-of-range inputs,
and the pole's time constant, and exits non-zero on any failure.

A planted fault exchanges the nets v1p and v2p inside rawmul_core, in the schematic and the
layout script alike. No block's gain changes, while the channel's K collapses (−0.85 /V at
tt), so k_error_pct reads 2220 to 4750 % over the three corners and model_k fails (faults
check of run A).

8. What was not run
===================

The items below were not run or are not built, and are listed in the project's pending list
with their figures.

* The DC nonlinearity at tt, the THD at ss_cold and the nominal trim span at ff_hot miss their
  limits after the recorded attempts, and the drawn core's own nonlinearity misses the
  project's 1.7 % at tt.
* A front-end gain that follows the overdrive was tried and not built; the core's well bias
  stands in for it at ss cold.
* The TIA's loop gain is 5.6 at tt against a budget of 20, and the balance of N and P strength
  in the front end is measured only.
* The trim DAC's two servos are shown stable in scratch runs only, not in the loop bench.
* Mismatch was simulated at tt alone, as the specification sets it, and only the core is drawn
  and extracted; the other blocks are simulated on the schematic.
* The block record of ``make blocks`` is from the design before this landing, apart from the
  well bias bench, and the plots and the model parameter table of section 7 were not remade.
* The step response comes from the schematic, not from the extracted core.
* The model carries no noise, no supply or temperature dependence within a corner, no mismatch
  and no second pole.
