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
   wellbias ─► NW, n-well of the inverters    │        L     │               │  R
   bias     ─► PB, NLS, NB                    │              │               │
   T5..T0 ─►[trimdac, squarer replica]── (2·code − 63) steps into L, R       │
                                          [tia, Rf 2.2 kΩ, level shift]  [tia]
                                          └─►[outbuf]─► OUTN             └─►[outbuf]─► OUTP

The input amplifiers and phase inverters give xn, xp, yn and yp at unity gain. Four adders form
v1p, v1n, v2p and v2n, and the squarer's four split-gate inverters put (βn + βp)(v1² − v2²),
which is proportional to vX·vY, into the difference of the currents into L and R. Two inverter
transimpedance amplifiers hold L and R at VC and turn the currents into voltages, which two
PMOS followers buffer onto the outputs. A 6-bit current-steering DAC, whose unit follows a
replica of the squarer's full-scale current, trims the output offset. The RANGE pin doubles the
gain of the Y amplifier for a ±40 mV high-sensitivity range.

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

@CHARACTERISTICS@

5. Typical characteristics
==========================

@CURVES@

6. Layout
=========

@LAYOUT@

7. Behavioural model
====================

@MODEL@

8. What was not run
===================

@NOT_RUN@
