# RAWMUL

RAWMUL is a four-quadrant analog multiplier on SKY130 for on-die power telemetry. It forms
the product of a scaled rail voltage (vX) and a sense-resistor drop (vY), each given as a
voltage of up to ±80 mV about the artificial ground VC, and puts K·vX·vY out as the
pseudo-differential voltage OUTP − OUTN. The core is a quarter-square multiplier built only
from CMOS inverters, after the inverter multipliers of Machowski, Kuta, Jasielski and
Kołodziejski (Fast Low Voltage Analog Four-Quadrant Multipliers Based on CMOS Inverters,
section III.B). The channel runs from 1.71 to 1.89 V over −20 to 105 C with nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1 only.

```
 X ─50Ω─►[inamp −1]────────xn─►[polinv −1]──xp──┐   ┌──────── rawmul_core (drawn) ─────────┐
 Y ─50Ω─►[inamp_range −1|−2]yn─►[polinv −1]─yp──┼──►│ adders  v1p = −(xn + yn)/2 ...       │
             ▲ RANGE                             │   │ squarer, four split-gate inverters   │
 vcgen    ─► VC pin                              │   │ n-well NWC                           │
 wellbias ─► NWC, forward at slow and cold       │   └──────────┬───────────────┬──────────┘
 cmcomp   ─► returns the biased core's common-mode current into L and R
 bias     ─► PB, NLS, NB                         │        L     │               │  R
 T5..T0 ─►[trimdac, squarer replica]── 4·(code − 32) units into L, R         │
                                        [tia, Rf 2.2 kΩ, level shift]  [tia]
                                        └─►[outbuf]─► OUTN             └─►[outbuf]─► OUTP
```

Every inverter is built of the same finger (2/0.15 N and 8/0.15 P, each a series pair, at
least four fingers a device), so each stage is biased at the replica's trip point VC. The
squarer's NMOS are stacks of four 4/0.15 devices, the unit's β at four times its gate area,
to cut their flicker noise. The input amplifiers and phase inverters run at unity gain with a
load that is a copy of their input, and the adders at −1/2 on each input. The Y amplifier
doubles its gain with RANGE high by switching off half of its load and switching in a
two-thirds unit of three unit-width devices in series. Every n-well is on VDD except the
core's, NWC, which rawmul_wellbias biases forward where a PMOS replica at VC carries less than
a resistor-defined floor, about 0.24 V at ss cold and none at tt and ff hot. The biased core
trips above VC, so the squarer then sinks a common-mode current from L and R, which
rawmul_cmcomp measures on a slice of an adder and a squarer inverter and returns through a
PMOS mirror. The trim DAC's unit follows a replica of the squarer's full-scale current, and
code 32 is its zero. rawmul is a thin wrapper of rawmul_open, which brings each feedback loop
out at a pair of pins so that the loop bench breaks every loop on the channel's own netlist.

rawmul_core is drawn by layout/rawmul_core.py in one common-centroid array of two rows: each
adder in two halves and the squarer's four inverters, the lower row the upper turned by 180
degrees, with dummies at every row end, one n-well on NW and a substrate ring to VSS
(117.05 × 84.93 µm). The channel's benches simulate it extracted, capacitance only. The
picture, doc/rawmul_core.png, is made by
`klayout -zz -r layout/plot_core.py -rd gds=build/gds/rawmul_core.gds -rd png=doc/rawmul_core.png`
after `make gds`.

## 1. Results

The table below gives the channel's figures at the three sign-off corners, in the standard
range and at trim code 32 unless the row says otherwise. They come from a whole
`signoff run signoff/rawmul.toml` at commit a8a355b (run W), with rawmul_core drawn and
extracted (capacitance only) and every other block on the schematic, except the DC
nonlinearity, which comes from `signoff sim signoff/rawmul.toml dcsweep --corner CORNER` with
the ramped DC sweep of design note 32 at the landing commit (run D). Run W used the DC sweep
itself, with 4.61, 1.56 and 2.04 %, and the well loop's earlier nulling resistor; the loop
figures at ss cold are from `signoff sim signoff/rawmul.toml loop --corner ss_cold` at the
landing commit. The closing `.ci/run` on a fresh clone at commit 6911e43 (21.5 minutes) gave
the same rows within rounding, except THD at ss_cold, 1.245 % after the well loop's change.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| function_tt, quadrant error | at most 10 % | 0.51 % | | | W | met |
| function, quadrant error | at most 10 % | 0.51 % | 1.97 % | 2.05 % | W | met |
| dc_nonlinearity | at most 3 % | 4.61 % | 1.60 % | 2.04 % | D | missed at tt |
| thd | at most 1 % | 0.527 % | 1.232 % | 0.201 % | W | missed at ss_cold |
| bandwidth | at least 100 MHz | 515 MHz | 173 MHz | 670 MHz | W | met |
| range_ratio | 1.92 to 2.08 | 2.050 | 1.931 | 2.037 | W | met |
| offset_trimmed, worst of 20 samples | at most 1 % | 0.70 % | | | W | met |
| offset_untrimmed, sigma of 20 samples | reported | 8.58 % | | | W | reported |
| snr, worst of four points | at least 50 dB | 51.73 dB | | | W | met |
| power | at most 12 mW | 11.43 mW | | | W | met |
| stability, worst loop | at least 60 deg | 62.8 deg | 68.8 deg | 78.1 deg | W, loop at ss_cold | met |
| startup, codes 0 and 63 | at most 1000 ns | 512 ns | 658 ns | 620 ns | W | met |
| model_k | at most 5 % | 0.05 % | 2.45 % | 0.47 % | W | met |
| trim_span, project row, 20 samples | 80 to 126 % | 82.3 to 110.8 % | | | W | met |
| trim_span_corners, project row, nominal | 80 to 126 % | 94.7 % | 80.5 % | 127.0 % | scratch tt, sim ss_cold and ff_hot | missed at ff_hot |
| function_high, project row | at most 10 % | 2.21 % | 1.45 % | 3.11 % | W | met |
| feedthrough_high, project row | at most 2 % | 0.79 % | 0.88 % | 1.64 % | W | met |
| core_nonlinearity, project row of rawmul_core | at most 1.7 % | 2.46 % | 1.01 % | 0.16 % | core, extracted core alone | missed at tt |
| thd_stretch | at most 0.3 % | 0.527 % | | | W | missed (stretch) |
| bandwidth_stretch | at least 300 MHz | 515 MHz | | | W | met (stretch) |

The loops of the stability row are the two TIAs, the level-shift servo and the core's well
loop; the well loop is idle at tt and ff hot and has 82.9 degrees at ss cold, and the
level-shift servo 81.9, 88.0 and 78.1 degrees. The trim DAC's own two servos have 74.7 to
79.2 degrees in scratch runs and are not in the loop bench yet. rawmul_core is clean in
Magic's and the kit's KLayout DRC and matched by netgen LVS; its finger tables did not
change, so it was not redrawn. The planted faults are caught: the layout fault (one squarer
NMOS finger fewer) fails LVS, the squarer's outputs exchanged fail function_tt, the range
control inverted fails range_ratio and v1p and v2p exchanged inside the core fail model_k.

Rows still missed and parts not built yet are listed in signoff/pending, which CI prints.
Design failures and the attempts at missed rows are in doc/notes.rst, and the design review
table in doc/design_review.rst. The block record, doc/blocks.md, is from the design before
this landing's changes and was not remade, except for the well bias bench, whose figures are
in design note 25.

## 2. Use

The commands below cover the project's work.

| Command | What it does |
|---|---|
| `make` | draws the core (`make gds`), then runs `signoff run` on every configuration in signoff/ |
| `make test` | installs the Python packages, runs the unit tests and the model's testbench, draws the core, runs every configuration, then prints signoff/pending |
| `make gds` | runs layout/rawmul_core.py, which writes build/gds/rawmul_core.gds |
| `make blocks` | block benches at tt, ss_cold and ff_hot and the short ones at four crossings, recorded in doc/blocks.md (over an hour on 8 cores; `run.py --benches` runs a subset) |
| `make model-tb` | the real-number model's self-checking testbench in Icarus (MODEL_TB_PARAMS sets its parameters) |
| `make records` | fits the model again at each corner and writes its linearity surface (33 × 33 points) and 64-code trim curve to build/model/CORNER/ |
| `make plots` | the datasheet's plots in doc/, from the last whole `signoff run signoff/rawmul.toml`, the model records and the step bench on the schematic |

`.ci/run` calls `make test`.

## 3. Required tools

`signoff` is the project's sign-off and a required tool; its last line is the verdict, and only
SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is on the pending list).
ngspice 45, Magic, Netgen, KLayout with its Python module klayout.db (in $PYTHON_EXE), Icarus
Verilog (iverilog and vvp), Python 3 with NumPy, pytest and Matplotlib (installed by `make test`
from requirements.txt) and the SKY130 kit under PDK_ROOT are needed too.

## 4. Files

The tree is laid out as below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and rawmul.spice, the channel |
| layout/ | rawmul_core.py, the core's klayout.db script, and plot_core.py, its picture |
| benches/ | the channel's ngspice decks, the core's deck, their fixture, measure.py, which computes each figure, model.py, the model bench, and plots.py, the datasheet's plots |
| benches/model/ | the model bench's block decks, each block alone with its next stage as load |
| benches/blocks/ | block benches and run.py, their corner runner |
| model/ | rawmul_model.sv, the real-number model, its testbench and the runner that the model bench and records use |
| signoff/ | the sign-off configurations (rawmul.toml, kind models, and rawmul_core.toml, kind analog), the locked limits and the pending list |
| tests/ | tests of the measurement, model-fitting and plot code, their cases and the planted faults |
| doc/ | the datasheet and its plots, the design review table, design notes, the block record and the core's picture |
