==========================
RAWMUL design review table
==========================

The plan was checked against its requirements by working concrete cases through it at the
worst corner, before any circuit was drawn. A second set of cases came later from the
specification and the plan alone. The table below keeps each failing case, how severe it
was, the fix (or the reason for none) and the test or run that covers it. Cases 13 to 17
are the second set. Cases 18 to 20 came from the first corner runs of the channel, which
changed the follower bias and the trim DAC's references. Cases 21 to 24 came from the
review of the revision after the first channel, worked by reading and arithmetic like the
first set. Cases 25 to 30 came from a review of the landed design after the model, which
read the netlists and benches and re-ran the channel's decks. Cases 31 to 35 came from the
review of the revision for linearity at typical (architecture, section 11), worked by reading
and arithmetic. Cases 36 and 37 came from runs of the channel at the crossings of the supply and
temperature ranges. The failing cases of rows 1 to 17
were worked out by hand from the plan's figures, before any simulation. Figures in the fix
column are from the schematic, and name their run as the design notes do: (BENCH, CORNER)
for the channel's benches in the whole signoff run of CI, (block BENCH, CORNER) for
``make blocks``, and (scratch, CORNER) for sizing runs that are not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - With replica sizing the front end has a square term of -1.3 /V, so the quadrants
       spread from 0.80 to 1.22 of full scale
     - blocks four rows
     - N and P at equal gm/Id (2/0.15 and 8/0.15 fingers, each a series pair); the input
       amplifiers and phase inverters run at unity with a load that is a copy of the input,
       which cancels the square term
     - function_tt, function, dc_nonlinearity, thd; block bench of xp - xn
   * - 2
     - A level shift made by a replica current through Rf moved from 0.07 to 0.64 V
       over the corners
     - blocks every row at two corners
     - shift set by the ratio of matched resistors, ΔLS = Rf·(VDD - VC)/RLS, and a sink
       mirrored from a replica of the RLS path
     - block bench tia at three corners
   * - 3
     - Five poles of 250 MHz give under 100 MHz at ss cold
     - blocks bandwidth at ss cold
     - every pole above 300 MHz at ss cold is the budget; the pole list is in the block
       record
     - bandwidth at three corners; make blocks
   * - 4
     - The range ratio loses 3 % to the input device's gds and more to the cubic term at
       ss cold
     - blocks range_ratio
     - the range switch acts on gates only, and a 3/8-unit input inverter is switched in
       with the high range to make up the gds loss
     - range_ratio at three corners; inverted-RANGE fault
   * - 5
     - Full scale and the quadrant error were defined on a mean near zero, and a negative
       full scale passed by its sign
     - measurement error
     - FS = V(+80, +80) - V(0, 0), signed, at the same code; quadrants compared with
       abs(FS) (case 16)
     - tests of the measurement code; function and offset rows
   * - 6
     - Squarer gm_p/gm_n of 1.64 lets adder noise and offset reach the output
     - margin on snr and offset
     - equal gm/Id sizing of case 1
     - snr, offset_trimmed, offset_untrimmed
   * - 7
     - Trim residual of 0.64 % plus 0.3 of a step reaches 1.02 %
     - margin on offset_trimmed
     - step of 1.32 % of full scale (trim, tt); unit sigma 1.4 % for P and 1.7 % for N in
       20 samples (block trimdac, tt); worst trimmed offset 0.63 % in 20 samples (trim, tt)
     - offset_trimmed; block bench trimdac
   * - 8
     - A single 0.15 µm TIA inverter gives a loop gain near 5
     - margin on linearity
     - stacked devices; the loop gain is still 5.4 at tt (block tia, tt) against a budget of 20, which is
       open and listed with dc_nonlinearity
     - stability; block bench tia
   * - 9
     - A finger 10 % short moves a merged width by 0.7 %, inside LVS's 1 %
     - fault not caught
     - the layout fault removes a whole finger
     - fault on lvs of rawmul_core
   * - 10
     - A model that takes rawmul_core as one block follows a swap inside it
     - fault result arbitrary
     - K is composed of block gains simulated one block at a time, the adders and squarer
       each alone, with the next stage as load
     - fault on model_k (v1p and v2p exchanged inside rawmul_core, schematic and layout)
   * - 11
     - With unequal β, L carries 0.73 of the differential current
     - margin on headroom
     - equal gm/Id sizing; L and R carry equal and opposite currents
     - block bench tia
   * - 12
     - The analog configuration was thought to need a locked limits file of its own
     - none
     - the lock check only notes its absence; no change
     - review of signoff/ at each landing
   * - 13
     - At ss cold the two overdrives sum to 30 mV, so an 80 mV drive leaves the core's
       inverters far outside it
     - blocks ss cold rows
     - not fixed in this cut; the forward body bias and a smaller core drive are the
       levers, and are listed. With unit fingers the front end keeps a square term of
       0.26 % of its output at ss cold (block frontend, ss_cold), and dc_nonlinearity
       there is 8.45 % (dcsweep, ss_cold)
     - dc_nonlinearity and range_ratio at ss cold (listed)
   * - 14
     - One fixed P/N geometry cannot hold abs(a2/a1) at 0.05 /V at all three corners
     - blocks dc_nonlinearity
     - holds at two corners: the chosen finger gives +0.017, +0.046 and -0.11 /V at tt, ss
       cold and ff hot (scratch). The unity stages cancel most of it, so the square term of xp - xn is
       -0.94 % at ff hot (block frontend, ff_hot), but replica-controlled strength balance is not built and is
       listed
     - square term of xp - xn in the block record; dcsweep at three corners
   * - 15
     - A trim DAC on the followers' replica current spans ±11 % of full scale at ss cold
       and ±130 % at ff hot
     - blocks trim at the corners
     - a resistor-defined NB held the span at 83 % at tt and 85 % at ss cold, but 193 % at
       ff hot, where the full-scale current halves. The unit now follows a replica of the
       squarer's full-scale current: the span is 98.1, 85.0 and 122.2 % at tt, ss cold and
       ff hot (trim, each corner, nominal)
     - project row trim_span at three corners (at least 80 %, one step at most 2 %)
   * - 16
     - An inverted multiplier passes the quadrant row with a negative full scale
     - function not checked
     - quadrant error taken against abs(FS), so an inverted output reads 200 %
     - tests of the measurement code (inverted case); planted fault with the squarer's
       outputs exchanged, which must fail function_tt
   * - 17
     - Adders mirrored in pairs have two centroids, so a gradient changes v1 and v2
       gains differently
     - layout
     - each adder is split into halves in one common-centroid array with the squarer,
       ABCD over DCBA
     - layout of rawmul_core, DRC and LVS in signoff/rawmul_core.toml
   * - 18
     - Followers biased by one replica unit run at 23 µA at ss cold, so their pole falls
       to 85 MHz (scratch, ss_cold) and the bandwidth to 94 MHz (ac, ss_cold, an earlier
       whole signoff run)
     - blocks bandwidth at ss cold
     - the bias diode carries one replica unit and one resistor-defined sink unit; the
       follower pole is 310 MHz (block outbuf, ss_cold) and the bandwidth 197 MHz (ac,
       ss_cold)
     - bandwidth at three corners; block bench outbuf
   * - 19
     - Trim references built of unit devices load PB and NS with their own gate area, so
       the output settles after 1.6 µs at ss cold (startup, ss_cold, with the step cut
       of design note 9)
     - blocks startup at ss cold
     - references of single W=2 L=2 devices at 16 µA; 611 ns (startup, ss_cold)
     - startup at three corners
   * - 20
     - A DC sweep over the trim codes needs gmin stepping at every point, so the 20-sample
       trim run alone would take most of the CI budget
     - CI time
     - the trim bench predicts the best code from the bit responses and simulates it
       with two codes each side; the measurement rejects a best code at the edge of the
       search
     - tests of the measurement code (trim search cases)
   * - 21
     - Taking each stage's share as the difference of nested netlists, the squarer,
       adders, back end and front end already sum to 3.4 % at tt before extraction, and
       the front end's square term stays at 3.1 % at ff hot
     - blocks dc_nonlinearity at tt and ff hot
     - the linearity-budget block benches split the error by stage at three corners:
       squarer 1.41 and core 2.46 % at tt (block linearity, tt). A first run of all four
       netlists in one deck, before the level-shift and trim changes, gave 3.13 % from
       the core to the followers and 4.39 % for the channel at tt (block linearity, tt,
       not kept in the record). The TIA loop gain, the strength balance and a lever for the
       squarer's compression are open (design notes 17 to 19), and dc_nonlinearity is listed
     - block bench linearity at three corners; dc_nonlinearity
   * - 22
     - Forward well bias raises VC, so ΔLS falls and the follower's bias source goes
       into triode at ss cold
     - blocks bandwidth and linearity at ss cold
     - RLS of 10 segments; ΔLS 0.366, 0.342 and 0.283 V (block tia), peak Vsd of the bias
       source 110 mV at ss cold with NW applied (block outbuf). The well loop is then held
       off at the corners, because the front end's square term grows with the bias
       (design note 12)
     - block benches outbuf and tia at ss cold; bandwidth
   * - 23
     - Both input paths reach the output in proportion to the other input, so (+80, +80)
       mV is the worst noise point, about 49.4 dB with unit-finger squarer NMOS
     - blocks snr
     - the noise bench takes the worst of four points; the squarer NMOS is a stack of four
       4/0.15 devices at the unit's β, and the SNR is 51.69 dB at (+80, +80) (noise, tt).
       The noise share by device is in the block record (block noise, tt)
     - snr; block bench noise
   * - 24
     - A switched second input in the amplifier cell that X and Y share costs 0.85 mW and
       half as much amplifier noise again
     - blocks power and snr margin
     - not built; only the Y amplifier is to carry it, as its own block, and range_ratio at
       ss cold stays listed
     - power; snr; range_ratio
   * - 25
     - The level-shift servo in rawmul_bias has 6 degrees of phase margin at tt and ff hot;
       a 5 µA, 1 ns kick into NLS rings at 160 MHz
     - blocks stability
     - single-finger stages and a 550 Ω zero in series with the servo's MIM; 81.9, 88.0 and
       78.1 degrees (loop, each corner), and the servo is broken in the loop bench on the
       channel's own netlist (design note 27)
     - stability (pm_nls_deg at three corners)
   * - 26
     - The start-up bench runs at code 32, where the DAC adds half a step inside the settle
       band; at code 0 the output settles after 661 to 891 ns
     - margin on startup
     - start-up at codes 0 and 63, each against its own operating point; the DAC's replica
       servo has eight tails and its Miller capacitors moved to the mirror side: 499, 637
       and 612 ns (startup, each corner, design note 28)
     - startup at three corners
   * - 27
     - The DAC's levels 2·code − 63 have no zero, so a matched part trims to 0.78 % at best,
       and the span falls below 80 % in seven of 20 samples
     - blocks offset_trimmed margin and trim_span
     - a held pair of units gives 4·Iu·(code − 32) with a zero at code 32; references of
       W = 4, L = 4 devices and a doubled replica drive. trim_span is judged over the 20
       samples and is still missed (design note 28)
     - offset_trimmed; trim_span over 20 samples (listed)
   * - 28
     - The well loop turns on inside the specification's range (ss, 1.71 V, −20 C, low
       resistors)
     - an unplanned bias at one corner
     - the loop now biases the core's well alone on purpose, with its floor set for 0.24 V
       at ss cold and its phase margin in the loop bench (design note 25); every other n-well
       is strapped to VDD. Its common-mode current was first returned by rawmul_cmcomp,
       which the squarer's rail control has since replaced (finding 33)
     - stability (pm_well_deg, active at ss cold); dc_nonlinearity at ss cold
   * - 29
     - The high range's 11/16-unit input trips 0.96 mV off VC at tt and 2.58 mV at ss cold,
       an output term in vX alone that trim cannot remove
     - margin on the high range
     - a two-thirds unit of three unit-width devices in series, 0.6 of a unit since
       design note 44; the vX term is 0.76, 1.01 and 1.63 % of the high range's full
       scale (quadrants_high, each corner, design note 24)
     - project rows function_high and feedthrough_high at three corners
   * - 30
     - At ss cold the unit finger is below threshold at VC, so the core's ±80 mV inputs have
       no overdrive to use
     - blocks dc_nonlinearity and thd at ss cold
     - a front-end gain that follows the overdrive was tried and is worse (design note 22);
       the core's well is biased forward at ss cold instead (design note 25)
     - dc_nonlinearity, thd and core_nonlinearity at ss cold
   * - 31
     - The squarer's rails carry its common-mode signal current, about 65 µA at full scale,
       and near the null K moves about 0.95 % per mV of rail, so neither rail can be a
       follower
     - blocks dc_nonlinearity and thd
     - each rail is a common-source pass device in a flipped-follower loop with a MIM,
       started at VDD and VSS (design notes 33 and 41). VDDQ is 0.21, 0.58 and 0.49 Ω at 1 kHz,
       26.7, 28.4 and 47.7 Ω at 20 MHz and 75, 33 and 88 Ω at 300 MHz, VSSQ 0.03, 0.02 and
       0.06 Ω, 13.8, 13.9 and 13.0 Ω and 139, 86 and 147 Ω, and their noise from 1 kHz to
       100 MHz is 150, 91 and 172 µV (VDDQ) and 175, 146 and 199 µV (VSSQ) (block sqbias,
       tt, ss_cold and ff_hot, schematic, at commit 971a9b6). The rails' devices give 21.6, 11.7 and
       16.8 % of the channel's output noise power (block noise, each corner, ``make
       blocks`` at commit 971a9b6, schematic). Ideal sources on both rails moved
       THD at ss cold from 1.32 to 1.30 % (thd, ss_cold, scratch copy, design note 40)
     - stability (rail and null loops at three corners); dc_nonlinearity, thd and snr with
       rawmul_sqbias on transistors; block sqbias
   * - 32
     - yp taken from Y in the standard range and through the phase inverter in the high
       range gives a range ratio of about 1.81 to 1.90
     - blocks range_ratio
     - Y keeps its phase inverter in both ranges and X alone takes its positive phase from
       the input (design note 39): range_ratio 2.069, 1.941 and 2.044 (range, each corner,
       run X of the design notes, extracted core)
     - range_ratio, function_high and feedthrough_high at three corners
   * - 33
     - rawmul_cmcomp is sized for the landed squarer and sits on VDD and VSS, so with a
       larger squarer half of the well bias's common-mode current goes unreturned
     - blocks the follower's headroom at ss cold
     - rawmul_cmcomp is removed: the rail control holds the squarer's P and N halves at
       set points of their own, so the squarer's idle current into L and R no longer
       follows the well bias. At ss cold L − VC is −7.3 mV at zero input, and L and R sit at
       +31.0 and −60.2 mV at full scale, their mean −14.6 mV; at tt L − VC is +13.0 mV at
       zero input, the TIA's own offset (scratch operating points of the quadrants deck of
       the whole signoff run at commit b135fae). The 5 mV of the review is not met at zero
       input at tt for that reason
     - quadrants and the ss_cold rows
   * - 34
     - The trim DAC's replica on VDD and VSS stops following full scale once the squarer
       sits on its own rails and grows
     - blocks trim_span_corners and offset_trimmed
     - the DAC's replica is made of the squarer's fingers on VDDQ, VSSQ and NWC at VA
       (design note 33); trim_span_corners 87.0, 80.0 and 125.3 % (trim, each corner, extracted
       core, at commit 971a9b6, design note 41), offset_trimmed 0.80 % at worst over 20 samples
       (trim, tt, extracted core, same commit); trim_span over the 20 samples is 71.3 to 114.9 % and
       missed. At the block benches' four crossings the channel's trim deck gives a span of
       84.5, 105.3, 83.8 and 90.0 % (ss_cold_rc_low, ff_hot_rc_high, tt_r_low and
       tt_r_high, trim, extracted core, a scratch configuration that adds the crossings as corners, at
       commit 5c0560b)
     - trim_span_corners, trim_span and offset_trimmed
   * - 35
     - A one-finger replica has about 4 mV sigma of threshold mismatch against a null about
       ±10 mV wide, a res_high_po reference adds 6 to 7 mV, and a replica that nulls its own
       second difference also rests at zero current
     - blocks dc_nonlinearity over mismatch
     - replicas of 16 fingers a type, set points that are currents (no null of a second
       difference, so no zero-current state) and rails that start at VDD and VSS. The set
       points follow NB, whose resistor corner is not cancelled, because the channel's
       best set point is not a constant current anyway (design note 33). Over five
       mismatch samples at tt the DC nonlinearity is 5.24 to 7.95 % against 2.15 %
       nominal, and K 23.4 to 29.3 /V (dcsweep, tt, extracted core, scratch configuration with five samples,
       at commit 971a9b6): the samples miss 3 %, mostly through an output term in vY alone
       that the input offsets of the X path leave (design note 42); start-up at codes 0 and
       63 is 674, 771 and 661 ns (startup, each corner, extracted core, same commit)
     - startup at three corners; the five-sample run (not in CI)
   * - 36
     - DC nonlinearity 7.12 % at tt, 1.8 V, −20 °C: the front end compresses more at cold, and a constant squarer set point stops cancelling it
     - high
     - set point of a Widlar current, a unit-finger share and a slow-cold boost (design note 44)
     - the rows at every crossing
   * - 37
     - Range ratio 2.0806 at tt, 1.89 V, −20 °C (scratch): the extra input's share fell with overdrive; the high range compresses near threshold
     - blocks range_ratio
     - no extra input; load split 3.8 : 4.2 (design note 46); compression stays
     - range_ratio_ranges
