=======================
RAWMUL design notes
=======================

Each note gives a failure met while the channel was designed, its cause and its fix. The
attempts at a limit still missed are recorded at the end. Figures are from the schematic
unless they say that they come from the extracted core (rawmul_core drawn by
layout/rawmul_core.py and extracted by signoff, capacitance only). The model bench's
figures compare the model, fitted from block simulations on the schematic, with the channel
on the extracted core. Each note is written as of its fix: its "now" is the design of that
time, and a later note may change it. The datasheet gives the present design and figures.
Each figure names its run in one of the ways below.

.. list-table::
   :header-rows: 1

   * - Label
     - Run
   * - (BENCH, CORNER)
     - ``signoff sim signoff/rawmul.toml BENCH --corner CORNER`` on the circuit of that
       time, or the whole ``signoff run`` where the note says so
   * - (block BENCH, CORNER)
     - the block bench benches/blocks/BENCH.sp through ``make blocks``
   * - (scratch, CORNER)
     - a single-device or single-block operating point or sweep made while sizing, which
       is not kept in the project and cannot be rerun from it
   * - (BENCH, CORNER, scratch copy)
     - ``signoff sim signoff/rawmul.toml BENCH --corner CORNER`` on a copy of the channel
       with the change that the note names, which was not kept
   * - (BENCH, CORNER, run W)
     - the whole ``signoff run signoff/rawmul.toml`` at commit b135fae, the first whole
       run with the squarer's rails
   * - run X
     - the whole ``signoff run signoff/rawmul.toml -j 4`` at commit 5c0560b
   * - run Y, run C3
     - the whole ``.ci/run`` on a fresh clone of commit a546de8: its ``signoff run`` of
       signoff/rawmul.toml (Y) and of signoff/rawmul_core.toml (C3)
   * - run Z, run C4
     - the same at commit d935828, the datasheet's runs Z and C4

1. Wide devices trip low
========================

A k-unit inverter drawn as one device of width 2k and 8k µm tripped at 0.861 V, against
0.877 V for the unit, because the kit's models bin on width (scratch, tt). A 30-unit squarer
drawn that way sank 232 µA at VC (scratch, tt). Every inverter is now built of 2/0.15 and 8/0.15 fingers
with at least four fingers a device (nf), which trip at 0.8666 V (scratch, tt) for any finger count from
four up. The trim DAC's units and the TIA sinks keep their own single-finger units, whose
trip point does not matter.

2. Range switch moved the trip point
====================================

Headers and footers on the input amplifier's three pieces degenerated them, so the
amplifier tripped off VC. The resulting 0.6 mV offset on Y fed a term in vX alone to the
output, 1.15 µA of core current at vX = 80 mV, vY = 0 (scratch, tt, front end and core with
ideal virtual grounds). The switch now acts on the gates of the switched half only, and no
switch carries DC. The feedthrough fell to 0.11 µA (same scratch run).

3. Quarter unit in the standard range
=====================================

A quarter-unit device added to the switched half raised the range ratio from 1.916 to 1.966 (range, tt)
(range, tt), but it is a single finger and trips off VC. The input amplifiers' offset gave
a quadrant error of 3.66 % (quadrants, tt). It was replaced by a 3/8-unit input inverter that
is switched in with the high range only, so the standard range is unchanged: range ratio
1.988, quadrant error 0.06 % (range and quadrants, tt).

4. Supply power at zero input over the limit
============================================

With Rf of 1.1 kΩ and RLS of 2.75 kΩ the level-shift path drew 335 µA a side, and the channel
drew 6.77 mA (12.2 mW) at zero input (scratch, tt, operating point of the channel). Rf is now
2.2 kΩ and RLS 6.6 kΩ, which keeps ΔLS near 0.3 V at 139 µA a side, and the followers were
cut to 9 units. The supply current at zero input fell to 6.28 mA (11.3 mW, same scratch run)
and the power bench gave 10.83 mW (power, tt). After the follower change of note 8 the
whole signoff run of CI gives 10.91 mW (power, tt).

5. Trim DAC slow to start
=========================

The DAC's PMOS reference node slewed down from VDD at 6 µA into about 10 pF of unit gates,
and the output settled only after 1.47 µs (startup, tt). The reference was raised to 24 µA
into a diode four times as large, at the same density, and the output settled in 646 ns
(startup, tt). A later cut of the step (note 9) slowed it again, and the references were then
rebuilt.

6. TIA loop gain
================

One inverter stage of unit fingers has an intrinsic gain near 27, and the squarer's drains
load the summing node, so the TIA's loop gain is 5.4 at tt and 2.5 at ff hot (block tia)
against the plan's budget of 20. L sits 16 mV above VC at zero input (block frontend, tt)
because the TIA output is ΔLS below its trip point. The phase margin is 61.0 degrees at tt
(loop, tt, whole signoff run of CI). A three-inverter TIA is the fix in view; it is not
built, and the loop gain is open.

7. Trim sweep stalled the DC solver
===================================

Every point of the trim bench's DC sweep over the codes fell back to dynamic gmin stepping,
about 300 Newton iterations a point, so one mismatch sample took over three minutes. Two
causes were found with the DAC on its own. The complement inverter of each bit was a series
pair whose middle node is held only by leakage when the pair is off, and the fixture's code
decoder (B sources built on floor()) kept Newton from settling even at an unchanged code.
These were shown by scratch runs of the DAC and of the trim deck at tt, with the
mismatch switched off. The inverter is now a pair of single devices. The decoder was left as
it is, because the bench no longer sweeps. It runs separate operating points: code 0, each bit
alone and code 63 at zero input. It predicts the best code from those (the DAC is linear in
its bits), simulates two codes each side of it at zero input, and takes full scale at the
best of them and at code 32. The measurement rejects a best code whose neighbours were not
run. A first cut of the search ran only one code each side. At ff hot codes 31 and 32 tie
within 3 nV, the measured best fell on the edge of the search and the measurement refused
it (trim, ff_hot); the search now runs two codes each side. One mismatch sample took
about 3.3 minutes before and takes about 26 s now (wall time of each sample in the CI run,
eight runs at a time).

8. Followers starved at ss cold
===============================

The followers' bias came from one replica unit, whose current falls tenfold from tt to ss
cold. Each follower then ran at 23 µA and its pole fell to 85 MHz (scratch, ss_cold, run of
the outbuf block bench), and the channel's bandwidth fell to 94 MHz against the limit of
100 MHz (ac, ss_cold, whole signoff run). The bias
diode now carries one replica unit and one sink unit, whose current is set by
(VDD - VC)/RLS, into two copies, and the follower has 13 source copies. The follower runs at
112 µA at ss cold and 252 µA at tt, and its pole is at 310 MHz at ss cold (block outbuf). The
channel's bandwidth is 197 MHz there (ac, ss_cold, whole signoff run of CI).

9. Trim DAC start-up after the step cut
=======================================

The trim span must be at least 80 % of full scale and one step as small as that allows. A
reference of four NB copies into a 28-unit diode gave a span of 78 % (trim, tt), and
shrinking the diode to 26 units was meant to raise it to 84 %. With only 8 µA left to slew
PB, the output settled after 1619 ns at ss cold (startup, ss_cold). That run also ended too
soon to judge the settling, so the startup record was lengthened from 2 to 5 µs. Doubling
the reference into a 52-unit diode gave 1173 ns (startup, ss_cold). The references were then rebuilt from single W=2 L=2 devices, each
worth about four units, so that their own gate area no longer loads PB and NS. The PB and NS
references carry 16 and 17 µA, and the cascode biases 2.5 µA. The single devices match the
units less well, which moves only the span. Thirteen diode devices gave a span of 77 %
(trim, tt), so the diode is twelve devices. The output now settles in 520 ns at tt, 611 ns
at ss cold and 425 ns at ff hot, and the span is 83.1 % at tt (startup and trim, whole
signoff run of CI).

10. Block benches with stale stand-ins
======================================

The block benches of the back end were written before the blocks settled, and their first
``make blocks`` run found several faults in the benches themselves. The TIA bench loaded IN
with a squarer stand-in of ``mult=30``, which the kit's subcircuit takes as a mismatch
factor and not as a device count, so the load was one unit. Its VC stand-ins were single
unit fingers, which trip 10 mV high (note 1). The bias bench still held the old RLS of five
segments, a shift of 0.4 (VDD - VC), a sink of 14 units and a follower of 11. The trim DAC
bench divided its step by a full-scale current of 267 µA, three times the channel's. The
front-end bench took the follower's Vds margin from the upper device of the stack, which is
in triode by design, and the TIA bench printed its unity-gain frequency in Hz under a name in
MHz. Its excursion of IN was written with ``>`` inside a ``let``, which ngspice takes as an
output redirection, so it gave the positive excursion alone and wrote a stray file. Every back-end bench now uses rawmul_vcgen for VC and the real squarer width, the
constants follow the blocks, the stale step figure was removed, and the margin is taken on
the lower device. The record in doc/blocks.md comes from the corrected benches.

11. Channel DC analyses fall back to gmin stepping
==================================================

Every point of the channel's DC analyses falls back to dynamic gmin stepping (297 of the 297
points of dcsweep at tt), so one point takes about 1.3 s and the dcsweep bench about 7
minutes at tt and 12 at ss cold (dcsweep, tt and ss_cold). Scratch runs traced it to the
level-shift servo of rawmul_bias: a series NMOS pair driven by a loop of gain 3 or more does
not converge from its own solution when ngspice runs in its HSPICE compatibility mode
(ngbehavior=hsa, the kit's own setting, which signoff uses). The same two-device test circuit
converges directly with ngbehavior=a, but that mode changes the channel's output by 0.3 %
(scratch, tt), so it is not used. The cause in the model is not found and the slow analyses
stay.

12. Forward well bias made the channel worse
============================================

rawmul_wellbias drives the n-well NW of every PMOS in an inverter that trips at VC: a PMOS
replica on NW is compared with a current floor VC/R, and below the floor a loop lowers NW,
clamped by a divider at 0.238 VDD below VDD. With the floor first chosen (R about
105 kΩ at ss cold) the loop held NW 0.356 V below VDD at ss cold and at VDD at tt and ff
hot, drew 23 nA of well current at most, settled in 556 ns and had 106 degrees of phase
margin (block wellbias, each corner). The core's own error at ss cold fell from 6.87 % to
3.81 % (core, ss_cold, extracted core), but the channel's rose to 13.23 %
(dcsweep, ss_cold, extracted core) and the quadrant error to 8.3 % (quadrants, ss_cold).
The forward bias strengthens the PMOS of every unit finger, so the unity stages no longer
cancel their square term: the square term of xp - xn grows from 0.91 % with NW at VDD to
1.85 % at 0.2 V and 2.94 % at 0.36 V (scratch, block frontend with NW forced, ss_cold).
VC also rises by 47 mV, which takes the follower's bias source to 35 mV above its Vdsat at
the peak (same scratch runs). With NW forced at 0, 0.12 and 0.24 V below VDD, three vX
curves of the dcsweep deck gave 5.72, 8.68 and 10.80 % (scratch, ss_cold, extracted core).
The floor resistor is now three times as long, so the loop stays off at the three corners
(replica 3.49 µA against a floor of 2.55 µA at ss cold, block wellbias) and acts only below
the specification's range. The channel's DC nonlinearity at ss cold is then 8.10 %
(dcsweep, ss_cold, extracted core). The front end must be balanced for a biased well before the
bias can serve the core; this stays open under core_drive.

13. Follower headroom with the level shift
==========================================

The follower's bias source kept 86.5 mV of Vsd at the peak at ss cold with NW applied
(scratch, block outbuf with the real ΔLS), against 120 mV, because ΔLS = Rf·(VDD − VC)/RLS
falls as VC rises. RLS is now 10 segments instead of 12, and the bias block's replica string
follows it. ΔLS is 0.366, 0.342 and 0.283 V at tt, ss cold and ff hot (block tia), and the
source keeps 110 mV at the peak at ss cold with NW applied (block outbuf). The TIA bench's
squarer stand-in had its wells on VDD and the outbuf bench a fixed ΔLS of 0.35 V; both
benches now follow the channel.

14. Squarer NMOS noise
======================

With unit fingers the squarer NMOS flicker noise set 60 % of the output noise, and the
noise bench took only (0, 0). The bench now takes the worst of (0, 0), (+80, 0), (0, +80)
and (+80, +80) mV. Each squarer NMOS is now a stack of four 4/0.15 devices, the unit's β at
four times its gate area; the stack trips within 1.3 mV of the unit finger at every corner
(scratch, diode-connected inverter). The SNR is 51.69 dB at (+80, +80), the worst point
(noise, tt, extracted core, whole signoff run of CI). There the squarer NMOS flicker is
15.3 % of the output noise power, its thermal noise 16.4 %, the squarer PMOS 15.9 % and the
rest 52.4 % (block noise, tt).

15. Schematic fingers and the kit's corner shift
================================================

The kit's corner threshold shift of nfet_01v8 and pfet_01v8 grows for narrow and short
devices, and it is computed from the instance's total w even when nf is given. At ss and
cold one w=8 nf=4 device drew 70.4 µA against 65.0 µA for four separate w=2 fingers
(scratch, ss_cold); at tt the two agree. A unit inverter of four fingers trips 2.8 mV apart
in the two forms at ss cold and ff hot (scratch). Magic extracts the drawn core finger by
finger, so the extracted figures are the ones to trust. The core reads 4.14 % on the
schematic and 3.81 % extracted at ss cold, with NW applied (core, ss_cold). The blocks
that stay schematic keep nf.

16. Phase margin with the extracted core
========================================

The extracted core added capacitance to L and R, and the L loop's phase margin fell to
59.4 degrees at tt (loop, tt, extracted core). Cf is now 3.4 by 3.4 µm instead of 3 by 3,
which gives 62.9, 63.0 and 79.2 degrees at tt, ss cold and ff hot (loop, each corner,
extracted core, with RLS of note 13).

17. A cascoded TIA
==================

The TIA's loop gain stays near 5.6 at tt (block tia), against a budget of 20. Its
inverter's gain is gm·(ro ∥ (Rf + Z_in)), and the feedback path of about 3.7 kΩ loads the
output far more than the devices' ro, so a cascode alone does not help: a trial with
cascodes on VC gave a loop gain of 4.6 at tt and lost the input at ss cold (scratch, block
tia). A buffered output or a three-stage amplifier is needed. Not built.

18. Strength of the unit finger at ff hot
=========================================

At the unit finger's trip point with its drain held at VC, gm is 902 µS for the NMOS and
787 µS for the PMOS of four fingers at ff hot, 520 and 492 µS at tt, and 132 and 121 µS at
ss cold (scratch, each corner). The PMOS is the weaker device at every corner, by 13 % at ff
hot. The well loop could strengthen it at ff hot, but note 12 shows that the front end then
gains a square term of its own, so the balance is not built.

19. A compressive adder load
============================

The squarer compresses at tt, and a load that compresses more than the adders' inputs makes
the adders expand. A load of single 0.15 µm devices, scaled to keep K, gave a core
nonlinearity of 0.32 % at tt, 11.1 % at ss cold and 0.40 % at ff hot with NW at VDD, and
2.08 % at ss cold with NW 0.45 V below VDD (scratch, core bench). But the single devices trip
37, 22 and 60 mV above VC at tt, ss cold and ff hot (scratch), which puts up to 0.85 mA of
common-mode current into the TIAs, so the load stays a copy of the unit finger.

20. Trim span at ff hot
=======================

The DAC's unit current came from the resistor-defined NB, while full scale follows the
squarer's transistors and falls from about 160 mV at tt to 68 mV at ff hot, so the span was
193 % of full scale at ff hot (trim, ff_hot, first channel). The unit now comes from a replica
of the squarer's full-scale current: two four-finger unit NMOS pairs with their gates at
VC + dV and VC - dV against an eight-finger unit PMOS pair at VC, with the replica's node
held at VC by a servo whose sources feed the DAC's mirrors. dV is a fixed share of VDD - VC,
about 90 mV at every corner (block trimdac). The servos' tails run from NB, because tails that
followed the corner oscillated near 30 MHz (scratch transients of the reference). The span is
98.1, 85.0 and 122.2 % at tt, ss cold and ff hot (trim, each corner, nominal). Over 20
mismatch samples at tt the span ranges from 52.9 to 133.5 %, the worst trimmed offset is
0.81 % and the untrimmed sigma 7.23 % of full scale (trim, tt, 20 samples). Power at tt rose
to 11.72 mW (power, tt), under the limit but over the plan's 11.5 mW.

21. Model K six per cent low
============================

The first fit of the model gave K 6.3 % below the channel's at tt (model, tt). Node by node,
the squarer bench's TIA outputs matched the channel's within 0.1 %, so the squarer and the
front end were right, and the TIA bench's transimpedance (1708 Ω) was low against the 1821 Ω
that the squarer bench's own currents and outputs give. The TIA bench fed its input with an
ideal current and the idle squarer on the node, so the squarer's output conductance took part
of that current, while the squarer bench measures the current after that conductance, between
the squarer and the TIA. The conductance was counted twice. The TIA bench now feeds its input
with the ideal current alone, and the model's K is within 0.1 % of the channel's at tt (model,
tt). The trim DAC's bench had the opposite fault: it measured the DAC's current straight into
the TIAs, while in the channel the idle squarer on L and R takes part of it, so the model's
trim steps were 7 % larger than the channel's (``make records`` at commit 507d7c3 against
the trim bench's codes in the whole signoff run at ca4d24e, tt). The DAC bench now has the idle squarer on its nodes and measures the
current where it enters the TIAs, and the model's output at code 32 and zero input is within
2 µV of the channel's at tt (model, tt).

The model's range ratio first came from the input amplifier's high-range gain at 40 mV over
its standard gain at 40 mV, and read 1.900 against the channel's 1.940 at ss cold (model,
ss_cold). The high range's 40 mV leaves the amplifier at the swing that 80 mV gives in the
standard range, so the later stages' compression, which CY already holds, was counted again.
The ratio is now taken against the standard gain at 80 mV, and the model reads 2.057, 1.920
and 2.038 against the channel's 2.057, 1.940 and 2.037 at tt, ss cold and ff hot (model, each
corner).

22. A front end whose gain follows the overdrive
================================================

At ss cold the unit finger sits below threshold at VC, and the core's error falls from 6.87 to
1.63 % when its drive swing is cut to 0.6 (ideal drivers, L and R held). The front end was
therefore given a gain that falls with the finger's transconductance: each of xn and xp
comes from a stage of k input fingers and m diode fingers with a res_high_po conductance to a
common node, unity at tt, with xn = F(X) and xp = F(U(X)) through a unity stage U, so that
the resistor currents of xn and xp cancel. The table gives the front end and schematic core
with L and R held at VC (scratch, each corner), against 3.83 % at tt and 8.13 % at ss cold
for the landed front end in the same bench.

.. list-table::
   :header-rows: 1

   * - k, m, R
     - swing at ss cold
     - tt
     - ss cold
   * - 8, 4, 550 Ω, node VC
     - 0.52
     - 7.67 %
     - 24.6 %
   * - 9, 8, 2.75 kΩ, node VC
     - 0.86
     - 4.84 %
     - 5.76 %
   * - 20, 16 (nf=4 devices), 745 Ω, floating common node
     - 0.79
     - 4.13 %
     - 9.02 %
   * - 12, 8 (nf=4 devices), 745 Ω, floating common node
     - 0.70
     - 4.36 %
     - 14.3 %

The swing falls as planned, but the stage's input inverter still takes the whole ±80 mV, and
its load no longer copies it. The stage's own cubic error is then about
a3/a1 · v² · (k − m a³)/k, which at ss cold (a3/a1 near +11 to +26 /V²) outweighs what the
smaller swing removes from the core. The nine-finger stage also trips 0.7 to 1.4 mV off VC,
and a stage returned to VC itself moved VC by 1.8 mV at vX = 80 mV, because U is not exactly
unity. A gain that follows the overdrive needs a linear attenuator in front of the first
inverter, and none was found among the kit's devices that keeps its ratio at unity at tt.
The front end stays at unity.

23. Cascoded adders and front end
=================================

The upper device of each series pair in the adders' inputs and loads was put on a bias,
VC + dN for the NMOS and VC − dP for the PMOS, from ideal sources. The core with ideal drivers
and L and R held gave the figures below (scratch, each corner), against 2.46, 6.87 and
0.17 % for the landed adders.

.. list-table::
   :header-rows: 1

   * - dN, dP
     - tt
     - ss cold
     - ff hot
   * - 0.45, 0.45 V
     - 2.05 %
     - 4.81 %
     - 2.08 %
   * - 0.55, 0.50 V
     - 1.89 %
     - 4.43 %
     - 1.68 %
   * - 0.65, 0.60 V
     - 1.78 %
     - 3.84 %
     - 1.48 %
   * - 0.75, 0.70 V
     - 1.84 %
     - 3.32 %
     - 1.24 %
   * - inputs only, 0.55, 0.50 V
     - 8.70 %
     - 27.5 %
     - 3.17 %

The cascode gains 0.7 points at tt and half the error at ss cold, but costs 1.1 to 1.9 points
at ff hot, where the landed core is at 0.17 %, so the core row would then fail at ff hot and
the channel's 1.86 % there would rise. It was not built. The same bias on the copy stages of
the front end (dN 0.65 V, dP 0.60 V) moved their trip points by 3.5 mV at tt and 6.9 mV at ff
hot, and the front end and core gave 5.53, 8.51 and 9.48 % (scratch, each corner).

24. High range of unit-width devices
====================================

The high range's extra input was a single 11/16-unit device, which trips off VC, so in the
high range the output carried a term in vX alone of 1.20, 2.55 and 0.81 % of the high
range's full scale at tt, ss cold and ff hot (quadrants_high, each corner, the landed
amplifier). A Y amplifier with two equal six-finger inputs and a six-finger load, the second
input's gate switched between IN and VC, gives a range ratio of exactly two on small
signals, but its high range compresses at ss cold, where the input takes 40 mV and the load
80 mV: the channel's ratio was 1.981 at tt and 1.862 at ss cold, and a half-unit stack on the
second input moved it to 2.050, 1.910 and 2.082 (range, each corner), outside 1.92 to 2.08
at both ends. The amplifier then kept the switched load half, with an extra input of a
two-thirds unit of three unit-width devices in series on each side (design note 46 later
removed the extra input). The range ratio was
2.050, 1.931 and 2.036 and the vX term 0.76, 1.01 and 1.63 % (range and quadrants_high,
each corner, schematic core). The X amplifier has no range switch and is a plain eight-finger
copy stage. The stack tripped 0.7 mV below the fingers at tt and 1.3 mV at ff hot
(scratch, amplifier alone).

25. Forward bias of the core's well
===================================

The well loop of note 12 biased every inverter, and at ss, 1.71 V, −20 C with low resistors
it turned on inside the specification's range (replica 3.50 µA against a floor of 3.41 µA).
It now biases the core alone. With NW of the adders and squarer 0.2 V below VDD and
everything else as landed, the core with ideal drivers gives 1.16 % at ss cold against 6.87 %
(scratch, ss_cold), because the forward bias gives the core's inverters the overdrive that
ss cold takes away. At tt the same bias would help too (1.90, 1.39 and 0.99 % at 0.1, 0.2
and 0.3 V, scratch), but the loop holds the bias off there, because the replica already
clears its floor and the common-mode current would cost power.

The biased core trips above VC while the front end still drives it from VC, so the adders
sit above the squarer's trip point and the squarer sinks a common-mode current from L and
R, 64 µA a side at 0.2 V (scratch, ss_cold). Carried by the TIAs, it lifted their outputs and
left the channel at 5.78 % (scratch, ss_cold, five vX curves, against 7.97 % unbiased); a
bench-only current of the same size into L and R brought it to 2.52 % at 0.2 V and 1.97 % at
0.3 V (same scratch bench). Leaving the adders' pMOS offset devices on an unbiased well did
not remove the current (55 µA, 2.69 % core). rawmul_cmcomp now returns it: a one-finger slice
of an adder with its input at VC and a one-eighth slice of a squarer inverter on the same
well measure it, and a PMOS mirror puts sixteen copies into each of L and R. It can only
source, so it is off wherever the well sits at VDD. Its slice trips 5.7 mV above the real
adders at ss cold, so it returns a little too much and L sits 10.6 mV above VC there
(scratch, ss_cold); a two-finger slice halved that but cost 0.1 mW at tt. rawmul_cmcomp
has since been removed: the squarer's rails now hold its P and N halves at set points of
their own (notes 33 and 38, design review, finding 33).

The floor is now four segments of l = 20 µm, and the loop holds the well 0.24 V below VDD at
ss cold, 0.31 V at ss cold with low resistors and at VDD at tt, ff hot and the other crossings
(block wellbias, each corner). The loop is in the loop bench (pm_well_deg). With the nulling
resistor of the old loop (two segments) it had 63.3 degrees at full scale (loop, ss_cold) but
58.3 at zero input (block wellbias, ss_cold, with the core's extracted well capacitance of
0.73 pF added to the schematic); with one segment it has 82.9 degrees at full scale (loop,
ss_cold) and 82.1 and 85.2 degrees at zero input at ss cold and ss cold with low resistors
(block wellbias). A capacitor on the comparator's input instead made the loop unstable
(−60 degrees, block wellbias, ss_cold). It is idle at tt and ff hot. With the well biased the core alone gives 1.01 % at ss cold (core, ss_cold, extracted
core), and the quadrant error there is 2.26 % (quadrants, ss_cold).

26. Model of the biased core
============================

With the core's well biased the model's K came out 10.8 % above the channel's at ss cold
(model, ss_cold). The squarer's P and N are then unequal, so the even part of the adders'
output (−3.0 mV for inputs of one sign and +3.5 mV for inputs of opposite signs at full
scale, model bench adder, ss_cold), which a linear adder gain leaves out, reaches the output.
The adder bench now takes its output about the idle adders' level, the model bench adds
each pair's even part to the squarer's drive, and the squarer bench carries the
common-mode return. A second fault showed up on the way: the follower bench took its gain
over the swing it asked for, and when rounding dropped the DC sweep's last point the gain
read 0.477 instead of 0.954. It now divides by the input points that the sweep reached. The
model's K is within 0.05 % of the channel's at tt and 1.14 % at ss cold (model, each corner).

27. Level-shift servo
=====================

The servo that drives NLS had about 6 degrees of phase margin at tt and ff hot: its three
four-finger inverter stages put a second pole near 45 MHz, and a 5 µA, 1 ns kick into NLS
rang at 160 MHz (design review). The stages are now single fingers, which moves that pole to
about 100 MHz, and a 550 Ω segment in series with the 40 × 40 µm MIM adds a zero near
90 MHz. Single fingers without the resistor gave 41 degrees and a two-finger middle stage 58.8
(scratch loop deck, tt). The margin is 81.9, 88.0 and 78.1 degrees at tt, ss cold and ff hot
(loop, each corner, extracted core), and 77.2 to 87.6 degrees at four crossings (scratch).
The servo's loop is now broken in the loop bench on the channel's own netlist, through pin
pairs of rawmul_open, so a change to rawmul.spice reaches the stability row. The single
fingers cut the bias block's current and the channel's power at tt from 11.72 to 11.29 mW
(power, tt).

28. Trim DAC zero level, references and start
=============================================

The DAC's levels were 2·code − 63 units, so a matched part trimmed only to 0.78 % of full
scale. One pair of units is now held at the low state, so the output is 4·Iu·(code − 32)
and code 32 is zero. The DAC started slowly at code 0 (661 to 891 ns at the three corners,
figures of the design review) because its reference servos slewed from tails of two NB copies; the replica servo
now has eight, and both Miller capacitors sit on the mirror side. The start-up bench runs at
codes 0 and 63, each settled against its own operating point: 499, 637 and 612 ns at tt, ss
cold and ff hot (startup, each corner). Over 20 mismatch samples the span ranged from 52.9 to
133.5 %. Most of that spread came from the replica, whose current is a small difference of
large ones, not from the single-device references: doubling dV to about 180 mV with half the
replica, and references of W = 4, L = 4 devices, brought the span to 77.4 to 110.3 % over 20
samples at tt (scratch seeds), but the span's ratio from ss cold to ff hot rose to 1.59,
wider than the row's window of 1.575, so the nominal span is 80.1 % at ss cold and 127.2 %
at ff hot (scratch). The row trim_span was then judged over the 20 samples, where it was met, and a row
trim_span_corners holds the nominal span at every corner and is listed. Taking the static pins
from v(vdd) first broke the range bench, which altered the old range source by name; the range
level is now a source of its own that the bench alters.

29. A TIA with a loop gain of several hundred
=============================================

The TIA's inverter was replaced by two inverter stages driving the level-shift sink as the
output stage, with Miller compensation of 0.7 pF and 1.8 kΩ. Its loop gain is 248, 1216 and
53 at tt, ss cold and ff hot (loop, each corner), and L and R stay within 2 mV of VC at tt and
ss cold. But the channel's bandwidth at ss cold fell from 160 to 112 MHz (ac, ss_cold), the
R loop kept 59.97 degrees (loop, ss_cold, with the biased core), L and R sat 6 to 7 mV off VC
at ff hot, and THD at ss cold was 1.20 % against 1.23 % without it (thd, ss_cold). A grid of
177 compensations at ss cold gave at most 35 degrees for the three-stage form without the
diode-loaded first stage. Two inverter stages of unit stacks have about 0.75 GHz of
gain-bandwidth at ss cold, so a loop gain of 20 at 60 degrees and a 200 MHz TIA do not fit
in 950 µA there. The landed TIA is kept, and its loop gain stays listed.

30. THD at ss cold
==================

THD at ss cold is 1.23 % with the biased core (thd, ss_cold, extracted core). At vX = +80 mV
the channel's DC transfer in vY has a2/a1 of 0.079 /V and a3/a1 of −0.28 /V², worth about
0.3 % of THD (scratch, ss_cold), but at 10 MHz the second harmonic is 0.90 % and the third
0.64 % (scratch transient, ss_cold). Node by node, the Y amplifier's output already carries
0.71 % of second and its phase inverter's output 1.15 % of third harmonic at 10 MHz,
against 0.9 % and 0.67 % predicted by their DC transfers, so the front end's own distortion at
ss cold sets the figure. Holding the core's well by an ideal source did not change it (1.12 %
against 1.11 %, scratch), and a deeper well bias (floor of l = 14 µm, 0.31 V at ss cold) gave
1.13 % (scratch, ss_cold). The three attempts at this row are the core's well bias (1.23 %,
thd, ss_cold, whole signoff run at commit a8a355b), the TIA of note 29 (1.20 %) and the deeper bias; the row stays
listed.

31. DC nonlinearity
===================

The limit is 3 % at every corner. The three attempts below were made at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
   * - 1
     - first channel, front end and core alone with ideal virtual grounds on L and R
     - 3.49 % (scratch, tt)
   * - 2
     - whole channel, TIA of 1.1 kΩ
     - 4.19 % (dcsweep, tt)
   * - 3
     - whole channel, TIA of 2.2 kΩ, range-switch fix
     - 4.53 % (dcsweep, tt)

After the follower and trim DAC changes of notes 8 and 9, the whole signoff run of CI gives
4.56 % at tt, 8.45 % at ss cold and 3.61 % at ff hot (dcsweep).

The three attempts below were made at ss cold, on the extracted core, after the squarer,
level-shift and trim changes of notes 13, 14 and 20.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
   * - 1
     - well loop at its first floor, NW 0.356 V below VDD
     - 13.23 % (dcsweep, ss_cold)
   * - 2
     - NW held 0.12 V below VDD, three vX curves of the dcsweep deck
     - 8.68 % against 5.72 % with NW at VDD in the same three curves (scratch, ss_cold)
   * - 3
     - floor three times lower, so NW stays at VDD
     - 8.10 % (dcsweep, ss_cold)

The whole signoff run of CI at commit 632c115 gives 4.53 % at tt, 8.10 % at ss cold and
1.86 % at ff hot (dcsweep, extracted core), so the row was then met at ff hot.

The project row core_nonlinearity (the drawn core alone,
at most 1.7 %) has one attempt, the compressive adder load of note 19, which was not kept.
THD at ss cold follows the DC nonlinearity there and has no attempt of its own.

The error is a symmetric cubic compression in vY: the slope at ±80 mV is 4 % below the
slope at zero, for every vX (dcsweep, tt). Node by node, at vX = 80 mV, the input amplifier
gives a cubic coefficient of -0.8 /V², the phase inverter adds -0.7, the adders -0.6 and the
squarer -0.6 (scratch, tt, node voltages of the dcsweep deck). The stages' finite intrinsic
gain (about 27) and their gds nonlinearity cause it. A stage with more intrinsic gain, or an
expanding stage, are the next attempts.

Six more attempts were made after the model, with the levers of architecture section 10. The
table gives each with its best figure.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
   * - 4
     - front-end gain that follows the overdrive, three sizings (note 22)
     - at best 4.13 % at tt and 5.76 % at ss cold, against 3.83 and 8.13 % landed (scratch,
       front end and core)
   * - 5
     - cascoded adders, four biases (note 23)
     - core 1.78 % at tt and 3.32 % at ss cold, but 1.24 to 2.08 % at ff hot (scratch, core)
   * - 6
     - cascoded front end (note 23)
     - 5.53, 8.51 and 9.48 % (scratch, front end and core)
   * - 7
     - TIA with a loop gain of several hundred (note 29)
     - not kept: bandwidth 112 MHz and 59.97 degrees at ss cold
   * - 8
     - core's well biased forward at ss cold, common-mode current returned (note 25)
     - 1.56 % at ss cold, 4.61 % at tt, 2.04 % at ff hot (dcsweep, whole signoff run,
       extracted core)
   * - 9
     - the same, well bias at tt too (scratch, core alone only)
     - core 1.39 % at tt at 0.2 V, but 161 µA of common-mode current a side, 0.58 mW

The row was then met at ss cold and ff hot and missed at tt, where the well loop is off. The
core_nonlinearity row was met at ss cold (1.01 %) and ff hot (0.16 %) and missed at tt
(2.46 %, core, each corner, extracted core).

32. DC sweep time
=================

Every point of the DC sweep falls back to gmin stepping (note 11), and with the well loop and
the common-mode return it took 52 minutes of a 60-minute limit at ss cold in a whole signoff
run. The bench now drives each vY sweep as a ramp of 80 mV/µs from −90 mV, after 1 µs at the
start, and reads it on the 5 mV grid from −80 to +80 mV; the ramp is 300 times slower than the
slowest loop, and the output lags the input by about 0.2 mV, which moves no slope. The ramp
gives 4.612, 1.601 and 2.042 % against 4.611, 1.558 and 2.041 % for the DC sweep at tt, ss
cold and ff hot (dcsweep, each corner, extracted core; the ss cold DC figure is from the
whole run before the well loop's nulling resistor was halved), and takes about 7 minutes a
corner. A first ramp that started at −80 mV read 4.98 % at ss cold, because the first point
lay on the ramp's start.

33. Squarer rails
=================

The squarer's idle point sets its fourth-order term, and neither a fixed rail offset nor a
fixed current holds it over the corners (architecture, section 11). rawmul_sqbias moves the
squarer's P sources to VDDQ and its N sources to VSSQ. Each rail is a common-source pass
device in a flipped-follower loop with a 30 × 30 µm MIM, and both start at VDD and VSS. A
slow loop moves each rail until a replica of 16 squarer fingers, gates on VA, carries four
times its set point. VA comes from a copy of the adders with both inputs at VC, so the
replicas see the squarer's own gate level.

A first law held the replica at a constant current of about 3.25 µA a finger, which a
scratch null map of the core alone pointed to; the core bench then gives 0.97, 1.02 and
0.35 % at tt, ss cold and ff hot (core, each corner, with the rail control of that time). In the channel the front end's own cubic
adds to the squarer's, so the set point that gives the least error is lower at tt and
higher at ss cold. The table below gives the DC nonlinearity for the set point scaled by s
from that first law (dcsweep, each corner, scratch copy of the channel with X's positive
phase from the input and the reference filter of note 36, extracted core).

.. list-table::
   :header-rows: 1

   * - s
     - tt
     - ss cold
     - ff hot
   * - 1.00
     - 3.55 %
     - 3.31 %
     - 1.84 %
   * - 0.85
     - 2.70 %
     - not run
     - 1.44 %
   * - 0.75
     - 2.00 %
     - 4.93 %
     - 1.65 %
   * - 1.15
     - not run
     - 2.94 %
     - not run

The set points are therefore built from NB through two kinds of mirror output, some on VDD
and some on the core's well. The well is forward only at ss cold, where the outputs on it
carry about 1.5 times their tt current (scratch, ss_cold), so the set points rise there and
not at tt or ff hot. Note 38 gives the headroom that limits the P rail at ss cold and the
reason the N half is run harder than the P half there.

34. Scratch runs in the sign-off's compatibility mode
=====================================================

signoff runs every deck with ``set ngbehavior=hsa``, and the first null maps of this design
were made without it. They are not recorded here, and every scratch run since uses a
.spiceinit with the sign-off's settings. The figures of note 33 all come from signoff's own
runs.

35. Node names that differ only in case
=======================================

When the adder copy was written into rawmul_sqbias, its internal nodes took the adder's names
(na, nb, pa, pb). ngspice folds case, so nb became the port NB and the reference was joined
to the copy's inner node, with no error or warning. The copy's nodes are now ana, anb, apa,
apb and so on.

36. Start-up of the reference filter
====================================

A filter of four 115 kΩ segments and two 30 × 30 µm MIMs (about 1.7 µs) on NB took the bias
block's noise off the rail set points, but the channel then settled in 2439 ns (startup, tt),
because the rails follow the filtered reference. One segment and a 20 × 20 µm MIM (about
90 ns, a pole near 1.7 MHz) settle in 908 ns (startup, tt, scratch copy) and still filter the
reference above 1.7 MHz. That estimate left out the gates of the rail's sink units on the
filtered node; note 41 gives the filter as it now is.

37. Multi-finger devices against single fingers
===============================================

The adder copy that sets VA was written with nf devices, as the adder's schematic is, while
the drawn core has single fingers. The kit's models give the two forms different thresholds:
the copy idled 5.2 mV below the extracted adders at ss cold and 4.9 mV above at ff hot
(scratch, core bench operating point), more than the 3 mV null budget. The copy and the
replicas are now single fingers with m and the drawn core's diffusion areas.

38. Headroom of the P rail at ss cold
=====================================

At ss cold the squarer's P devices are near weak inversion even with VDDQ at VDD and the
well 0.24 V forward: the P replica carried at most 45 µA, with VDDQ 11 mV below VDD, and its
current fell by 30 % for 15 mV of rail (scratch, ss_cold). A set point above that drove the
rail loop's input device off, so the loop had no gain (the loop bench read
\|T\| = 6.6·10⁻⁸ at its lowest frequency, loop, ss_cold, scratch copy) and the rail became
the pass device's on-resistance. Three changes keep the loop alive there. The well floor is
three segments, which puts the well about 0.32 V forward at ss cold and lets the P replica
reach 47 µA. The pass device is wider, so it keeps loop gain with about 13 mV across it.
Three times the first width gave a rail_p loop gain of 92 at 67 degrees (loop, ss_cold,
scratch copy) but put VDDQ at 99.9 Ω at 20 MHz at ff hot (block sqbias, scratch copy),
because its gate slows the flipped follower. The landed pass device is twice the first
width, and the follower's input device (32 µm) runs on 32 sink units: VDDQ is then 46.6 Ω at
20 MHz at ff hot (block sqbias, ff_hot, before note 41's changes; 47.7 Ω after them), and the rail_p loop gain at ss cold is 28.2 at
110.0 degrees (loop, ss_cold, extracted core, at commit 971a9b6, with the zero segment of note 41). The P set point stays
below the headroom, and the N half is run harder instead: its set point is a quarter of the
P replica's current and three quarters from a mirror on the well, so N is 0.9 times P at tt
and 1.2 times at ss cold (scratch, core bench operating point). Running N harder moved ss
cold from 4.87 % (N set to the P replica's current) to 4.75 % (1.15 times at every corner), 3.87 % (1.3 times)
and 3.77 % (the final form), while 1.3 times at every corner cost tt 0.8 points (dcsweep,
each corner, scratch copies). A deeper well (two floor segments, 0.40 V, where the drive's
clamp holds it) gave 5.69 %, because the adders on the same well expand, and a squarer P of
twice the width gave 0.46 % at tt and 7.89 % at ss cold, because its fingers then run at
half the current density (dcsweep, schematic core, scratch copies).

39. Positive phases
===================

X's positive phase is now X itself, which removes one inverting stage from the x path: at
tt the x³y term fell from −1.41 to −0.98 % of full scale, and the figure from 3.74 to 3.55 %
with the previous rail control (dcsweep, tt, terms from a polynomial fit of its output). Taking Y's positive phase from the input too
gave 0.99 % at tt but 4.98 % at ss cold and 3.58 % at ff hot, and THD 1.83 % at ss cold
(dcsweep and thd, scratch copy), and it would need the high range's doubling moved into the
core's adders (design review, finding 24). Y keeps its phase inverter, so yp passes the same
stages in both ranges. The X pair's common mode is the inverting amplifier's gain error,
3.5 to 12.7 % of vX over the corners; it reaches the output only through the squarer's odd
term, which the equal P and N halves keep small at tt and ff hot.

40. DC nonlinearity and THD with the rail control
=================================================

The table below gives this design's attempts at the two rows still missed at ss cold
(dcsweep and thd, ss_cold, scratch copies, extracted core).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - dc_nonlinearity at ss cold
     - thd at ss cold
   * - 10
     - rail control with one set point from NB, X through its phase inverter
     - 3.28 %
     - 1.22 %
   * - 11
     - set point 1.15 times, X from the input
     - 2.94 %
     - 1.19 %
   * - 12
     - ideal sources on VDDQ and VSSQ at their DC levels
     - not run
     - 1.30 % against 1.32 % with the rail control
   * - 13
     - well floor of three and two segments, P rail at its headroom
     - 2.85 and 3.51 %
     - 1.30 and 1.27 %
   * - 14
     - the final form of note 38
     - 3.77 %
     - 1.22 %

Attempts 11 and 13 hold the P rail at its headroom, where its loop has no gain (note 38), so
they are not a design. THD at ss cold is set by the front end's and the TIA's distortion at
10 MHz: at 1 MHz the output carries 0.43 % of second and 0.11 % of third harmonic, at 10 MHz
0.96 % and 0.90 %, and yp − yn alone carries 0.52 % and 0.77 % at 10 MHz (scratch transient,
ss_cold, attempt 12's circuit with its own rail control). L moves 45 mV for 80 mV at the TIA's output, because the TIA's loop gain is 3.4
to 4.4 at ss cold (loop, ss_cold, scratch copy); note 29 gives the attempt at a TIA of more
gain.

41. Rail loops, start-up and trim span after the whole run
==========================================================

The whole signoff run of note 38's design (run W) found three faults that the scratch copies
had not run. The rail loops had 56.5 degrees (rail_p, tt) and 59.1 and 56.4 degrees (rail_n,
tt and ff hot), because the bare 30 × 30 µm MIM on each rail put the output pole close to the
crossover of the flipped follower; the DAC's replica servo had 50.95 degrees at ff hot; and
start-up took 1036.7, 1174.0 and 968.3 ns (loop and startup, each corner, run W).

* Each rail MIM now has a 550 Ω segment in series, a zero below the crossover: rail_p 80.2,
  110.0 and 84.8 degrees, rail_n 71.1, 75.2 and 68.5 degrees, and the rail_p loop gain at
  ss cold 28.2 (loop, tt, ss_cold and ff_hot, extracted core, at commit 971a9b6).
* The replica servo's Miller zero resistor is 8.8 kΩ, not 4.4 kΩ: 84.8, 100.3 and
  69.2 degrees (same runs, extracted core). The worst loop of the channel is the R-side TIA at tt,
  62.2 degrees.
* Start-up was slow because the reference filter of note 36 also carried the gates of the
  32 XPB sinks of the P rail's follower, about a 0.23 µs time constant in all, and the DAC,
  whose unit follows the rails, settled last. The MIM of that filter is gone, the gates are
  its capacitance, and its resistor is 14 µm long instead of 20 µm: the channel settles
  in 674, 771 and 661 ns at codes 0 and 63 (startup, each corner, extracted core, at commit 971a9b6), and
  the rails alone in 0.38, 0.54 and 0.36 µs (block sqbias, each corner, schematic). The rails' noise
  from 1 kHz to 100 MHz with the shorter filter is 150, 91 and 172 µV (VDDQ) and 175, 146
  and 199 µV (VSSQ), inside the budget of 200 µV.

The trim DAC's replica, built from the squarer's fingers on VDDQ, VSSQ and the core's well
(design review, finding 34), delivers less current than the replica on VDD and VSS did, and
with 21 PR copies into M the nominal span fell to 59.7, 54.1 and 86.7 % at tt, ss cold and
ff hot, and to 50.2 to 79.1 % over 20 samples at tt (trim, run W). With 13.85 copies (13
whole and one of 3.4/4) it is 87.0, 80.0 and 125.3 % (trim, each corner, extracted core, at commit
971a9b6), so trim_span_corners is met, but with almost no margin at ss cold and ff hot:
the span's ratio from ss cold to ff hot is 1.566 against the window's 1.575. Over the 20
samples at tt the span is 71.3 to 114.9 % (sigma 12.4 %), three samples below 80 %, so the
row trim_span, judged over the samples, is missed; the trimmed offset is 0.80 % at worst
(trim, tt, 20 samples, extracted core, at commit 971a9b6). The two rows pull against each other: the
corner ratio fills the window, so any spread from mismatch puts samples outside it. The
attempts at trim_span are run W's 21 copies (50.2 to 79.1 %), the 13.85 copies above
(71.3 to 114.9 %), and note 28's halved replica (77.4 to 110.3 % over scratch seeds,
before the replica moved to the squarer's rails). The spread comes from the replica's
output being a small difference of large currents (note 28); a replica with more fingers
at the same density, with the copies scaled to match, is the next lever, at the cost of
area and of the DAC's servo load.

With the rail control the drawn core alone gave 0.66, 2.14 and 1.45 % at tt, ss cold and
ff hot (core, each corner, whole ``signoff run signoff/rawmul_core.toml`` at commit 971a9b6):
the project row core_nonlinearity was then met at tt and missed at ss cold, where the
squarer's P rail is at its headroom (note 38). The whole channel run at commit 5c0560b (run
X, extracted core) gave 2.15, 3.82 and 1.54 % for dc_nonlinearity and 0.366, 1.224 and 0.181 % for
THD; run W's 3.64 % at ss cold became 3.82 % with this note's filter and rail changes.

42. DC nonlinearity over mismatch
=================================

The design review asked for the DC sweep over five mismatch samples at tt (finding 35). A
scratch configuration that adds the dcsweep row with five samples at tt to the channel's
configuration gives 5.24 to 7.95 % against 2.15 % nominal, and K from 23.4 to 29.3 /V
(sigma 2.75 /V) (dcsweep, tt, five samples, extracted core, at commit 971a9b6; the configuration is not kept
in the project). A least-squares fit of each sample's slope error, in % of K times full
scale, to the terms 1, vY, vX², vX·vY, vY², vX³ and vX·vY² (scratch fit of the samples'
dcsweep data) puts most of it in the constant term, −2.05 to +6.42 % against 0.00 %
nominal: an output term in vY alone, which the bench's slope against K·vX counts in full at
vX = 0. The compression term vX·vY² moves from −0.84 to −3.17 % with K (nominal −1.86 %),
so the squarer's null also moves with the samples.

A term in vY alone is what a DC offset on the x side of the squarer's inputs gives: the
quarter-square product turns an offset Δ on xp or xn into Δ·vY at the output, about 1.25 %
of full scale for each mV. The adders' and the X inverting amplifier's trip points, and the
squarer fingers' thresholds, all mismatch by about a mV or more. The trim DAC removes the
output offset at zero input, not this term. The specification sets the DC nonlinearity at
the nominal corners and mismatch at tt for the offset rows alone, so no row of the sign-off
fails, but a part would miss 3 %. Not built yet: an offset trim on the X path (a second DAC
into the X amplifier's output, trimmed against the vY feedthrough at vX = 0), or larger
front-end and adder devices; it is listed in the pending list as mismatch_feedthrough.

43. Full-scale points of the trim bench
=======================================

The trim bench took full scale at the best code and at code 32 as operating points straight
at (+80, +80) mV, and the one at code 32, run after code 31, sometimes failed to converge and
voided the sample (seen in scratch runs at tt). Each full-scale point is now a transient: its
operating point is at zero input, where that code has already converged, and both inputs
ramp to 80 mV in 300 ns and hold for 700 ns, about ten time constants of the slowest loop
that the ramp moves. The output at the end equals the operating point's: 167.40 mV
at (+80, +80) mV and code 32, and a span of 87.008 %, at tt both ways (trim, tt, extracted
core, at commits 971a9b6 and 5c0560b). The first form of the change wrote each final point from
a new plot whose first vector, code, became the file's scale column, so the header read "code
code vx vy vout" and measure.py refused the file (trim, tt, scratch edit of the deck); the
final point now writes vdd first, as the operating-point rows do.

44. Set point over the supply and temperature ranges
====================================================

The DC nonlinearity held at the three sign-off corners but missed by more than twice its
limit at other crossings of 1.71 to 1.89 V and −20 to 105 °C: 7.12 % at tt, 1.8 V and −20 °C,
7.33 % at ff, 1.71 V and −20 °C and 4.58 % at tt, 1.71 V and 27 °C (scratch five-curve
dcsweep with 10 ns steps, extracted core; the same copy with the bench's nine curves and 2 ns
steps gives the whole bench's 2.148 % at tt). The sign-off ran dcsweep and thd at tt, ss_cold
and ff_hot only, so no row saw it. The rows dc_nonlinearity_ranges, thd_ranges and the two typical rows of each now
run both benches at every crossing.

The cause is the front end, not the squarer alone. With the channel's nodes written out, the
product (X − xn)(yp − yn) of the front end's own outputs already carries most of the error:
the Y amplifier and the phase inverter each compress vY by about 4 % at 80 mV at −20 °C, and
yp − yn by 6.1 to 7.3 % (scratch DC sweep of inamp_range and polinv, schematic), against
2.5 % at 27 °C and 0.8 % at ff hot. The squarer's expansion cancels it only where its set
point makes it expand by as much. The previous set point, NB through mirrors, is nearly a
constant current, about 2.5 µA a finger at every corner, which is right at 27 °C only.

A map of the channel against a scale s on that set point (scratch three-curve dcsweep, 10 ns
steps, extracted core; it reads 2.20 % against the whole bench's 2.148 % at tt) put the best
scale near 0.72 at tt, 27 °C, 0.40 to 0.6 at −20 °C for every process at 1.89 V and for tt
and ff at 1.71 V, near 1.0 at ff hot, and 1.25 or more at ss, 1.71 V and −20 °C, where the
P rail is then at its headroom. That corner is the exception. The well depth does not explain
it (four and five floor segments gave the same figures), and the unit finger's current at VC
is a third of its value at any other crossing there.

The set point PR is now built from three currents (rawmul_sqbias).

* A Widlar source, fed by one NB copy, puts about 70 mV over a res_high_po resistor in weak
  inversion. Its current rises with temperature.
* A tenth of the N half of one unit finger at VC falls with the supply and at cold.
* A boost of 4.75 times the excess of two NB units over that finger's current is zero at
  every crossing but ss, 1.71 V and −20 °C (its set point is unchanged to the microvolt at
  the other ones run, scratch operating points). There it holds the squarer where it was
  before, with the P rail a few millivolts inside VDD and its loop alive (note 38).

The attempts are in the table below (scratch three-curve dcsweep of the channel, extracted
core, figures in %). Attempt 15 was the Widlar current less one NB copy. Attempt 16 was the
Widlar current plus a share of the unit finger, fitted by least squares to the mapped best
currents with ss at 1.71 V and −20 °C left out; its scratch copy named a node TN, which
ngspice joined to the N set point's node tn (note 35's trap again), so the unit finger's
share also went into the N set point, and its figures are those of that copy. Attempt 17 is
the committed form with a boost of 3.1 times. The boost of 3.1 times left ss cold with less
current than before, 4.60 % there against 3.82 % (dcsweep, ss_cold, the .ci/run of commit c1666bb, stopped by
hand after its benches had run, extracted core),
and the present 4.75 times puts its operating point back on the earlier one.

.. list-table::
   :header-rows: 1

   * - Crossing
     - before
     - 15
     - 16
     - 17
   * - tt, 1.8 V, 27 °C
     - 2.20
     - 1.81
     - 1.55
     - 0.96
   * - tt, 1.8 V, −20 °C
     - 6.85
     - 2.42
     - 2.47
     - 2.62
   * - tt, 1.71 V, −20 °C
     - 6.10
     - 2.42
     - 2.49
     - 2.07
   * - tt, 1.71 V, 27 °C
     - 4.49
     - 2.61
     - 2.25
     - 2.16
   * - ss, 1.71 V, −20 °C
     - 3.17
     - 5.34
     - 3.17
     - 3.86
   * - ss, 1.89 V, −20 °C
     - 5.50
     - 4.66
     - 2.88
     - 2.56
   * - ff, 1.71 V, −20 °C
     - 7.05
     - 2.96
     - 3.12
     - 3.28
   * - ff, 1.89 V, −20 °C
     - 4.25
     - 3.14
     - 1.26
     - 2.05
   * - ff, 1.89 V, 105 °C
     - 1.46
     - 2.48
     - 1.92
     - 1.72
   * - tt, 1.89 V, 105 °C
     - not run
     - 3.04
     - 2.12
     - 2.29
   * - tt, 1.71 V, 105 °C
     - not run
     - 1.43
     - not run
     - 1.74
   * - ss, 1.71 V, 105 °C
     - not run
     - 0.89
     - not run
     - 1.85
   * - tt, 1.89 V, −20 °C
     - not run
     - 4.43
     - 1.79
     - not run
   * - ss, 1.89 V, 105 °C
     - not run
     - 4.68
     - 4.13
     - not run
   * - ff, 1.71 V, 105 °C
     - not run
     - 3.32
     - 3.58
     - not run

The three-curve copy reads low where the error peaks on the inner curves of vX: at ss, 1.89 V
and −20 °C it gave 2.56 % against the whole bench's 3.12 % (dcsweep, run Y, extracted core). At
ss, 1.89 V and 105 °C and at ff, 1.71 V and 105 °C the front end's own product carries a square
term in vY of about 3.5 % of its own (same scratch runs), which no setting of the squarer's
even law removes. The crossings still missed are listed with the rows dc_nonlinearity_ranges
and thd_ranges in the pending list. The form of this note gave the figures of run Y at every
crossing; those of the present design are in the datasheet, section 4. With it the drawn core
alone misses the project's 1.7 % at tt as well (run C3), because the set point cancels the
front end's compression rather than the core's own error.

The squarer's expansion also raises the high range's gain at ±40 mV, where the core sees the
full ±80 mV: the range ratio rose from 2.069 to 2.087 at tt (range, tt, the stopped .ci/run
of c1666bb, extracted core). The high range's extra input was then cut to three 0.9-width
devices in series, 0.6 of a unit (removed in design note 46), which put the ratio at 2.0715,
1.9319 and 2.0237 at tt, ss_cold and ff_hot and lowered the high range's vX term at ff hot
from 1.68 to 1.22 % (range and quadrants_high, scratch copies of the whole run's decks with
the extracted core). It acted in the high range alone: the standard range's dcsweep and thd
at tt agreed to the fifth digit between the two runs.

45. Parallel scratch runs and memory
====================================

Each ngspice run of the channel with the kit's models holds about 1.4 GB. Seventeen at once
(scratch copies beside ``signoff sim`` runs with their mismatch samples) filled the machine's
23 GB, and the kernel ended some of them part way, so their data files held one or two vX
curves and measure.py refused them. Those runs were made again with at most twelve at once,
and sample runs are started only where a row asks for them (``--samples 0`` otherwise).

46. Range ratio over the supply and temperature ranges
======================================================

The range ratio was run at the crossings of 1.71 and 1.89 V with −20 and 105 °C for the
first time, and with the 0.6-unit extra input of design note 44 it spanned 1.9296 (ss,
1.71 V, −20 °C) to 2.0806 (tt, 1.89 V, −20 °C) (scratch, every crossing, whole channel with
the schematic core): outside 1.92 to 2.08 at the top and 0.5 % inside it at the bottom.

Cause. Split by stage (scratch, schematic, the Y amplifier with its phase inverter, VC from
its own generator), the ratio has three parts. The small-signal doubling falls as gds/gm rises, from
2.078 at ss cold to 2.020 at ff hot. The extra input, three short devices in series, has a
longer channel than the fingers, and its share of the gain falls as the overdrive falls, so
it works against the fingers' own trend. The largest part is the high range's cubic term: the
fixed half of the load swings twice as far as the input, so where the fingers run near
threshold the high range compresses, by 9.2 % at 40 mV at ss, 1.71 V, −20 °C and 6.1 % at tt,
1.71 V, −20 °C, against 0.16 % at tt, 1.8 V, 27 °C (end-point slope over the slope at
zero). In the standard range the load is a copy of the input and the term cancels (0.5 % at
most). The squarer adds up to 2.1 % at ss cold (channel over front end, same scratch runs).

No split of matched fingers cancels that cubic term. A load device driven from OUT carries
four times the input's cubic share for twice its linear share, and every device here is
driven from IN or from OUT. Only a load that sees half of the output swing through a divider
would, and that draws signal current from Y, whose pin is a gate.

Attempts (scratch, schematic, the Y amplifier alone at the thirteen crossings, with the
squarer's share from the whole channel runs):

1. The extra input of other geometries. Two unit-length devices in series (1.2/0.15 N) gave
   the same spread as the landed three (±3.78 % about the centre). A single short device
   follows the overdrive better (±2.85 %), but it trips off VC, so the high range's output
   sat 2 to 9 mV off (the single 11/16-unit device of design note 24 did the same). Left out.
2. Three devices in series in every finger, to cut gds/gm: ±4.30 %, worse, and the cubic
   term unchanged. Left out.
3. A low-threshold extra input (nfet_01v8_lvt and pfet_01v8_lvt), whose share rises where the
   fingers near threshold: its own trip point moved the high range's output 12 to 102 mV off
   VC and varied with the corner. Left out.
4. Landed: no extra input. The load is split 3.8 : 4.2 units instead of 4 : 4, so the fixed
   half sets the high range's ideal gain at 8/3.8 = 2.11, and the gds it makes up for is that
   of fingers of the same geometry (5 % narrower and wider than the input's). Without the
   extra input the spread is ±3.04 % (the 4 : 4 load alone, centred at 1.90), and the
   uneven split adds 0.4 points. The fixed half's P fingers are about 1 % narrower than four times
   its N, and the switched half's as much wider, so the standard range's load keeps the
   input's ratio and the high range trips within 0.7 mV of VC at every crossing (scratch).
   The high range still compresses by 9.3 % at ss cold.

The front end's standard-range transfer over ±40 mV is unchanged within 7.3 µV and its gain
within 0.002 % at every crossing (scratch, schematic, the two amplifiers side by side).
Against run Y the DC nonlinearity moved by at most 0.006 points at any corner or crossing and
the THD by at most 0.021 points (at ss_cold, to 1.272 %), and the bandwidth rose to 458, 157
and 632 MHz with less capacitance on the Y amplifier's output (run Z, extracted core). The range ratio
is now 1.9316 to 2.0682 over the crossings: 1.9316 at ss, 1.71 V, −20 °C and 2.0682 at tt,
1.89 V, −20 °C, with 2.0555, 1.9316 and 1.9942 at tt, ss_cold and ff_hot (range, each corner
and crossing, ``signoff sim`` with the extracted core at the commit of this note). The high
range's quadrant error fell to 0.39, 2.08 and 1.69 % and its vX term to 0.32, 0.41 and
0.13 % (quadrants_high, each corner, same). The margin is 0.6 % of the ratio at each end;
the high range's cubic term at low overdrive sets both ends and is not mended here.

The mismatch samples changed with the netlist: the kit draws each device's mismatch in the
netlist's order, so with 12 devices fewer in the Y amplifier every later device draws other
values under the same seeds. The whole run after the change (run Z) gives a
trim span of 77.1 to 118.2 % over its 20 samples, one below 80 %, against 80.6 to 127.1 %,
one above 126 %, in run Y; the trimmed offset's worst sample is 0.75 % and the untrimmed
sigma 5.16 % of full scale. The samples' mean span is 99.6 % with a sigma of 11.0 %, against
99.8 and 14.5 % in run Y, and the nominal trim spans agree with run Y within 0.01 points:
the change reaches the trim span through its draws, not through the trim path.
