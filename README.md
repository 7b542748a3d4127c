# RAWMUL

RAWMUL is a four-quadrant analog multiplier on SKY130 for on-die power telemetry. It forms
the product of a scaled rail voltage (vX) and a sense-resistor drop (vY), each given as a
voltage of up to ±80 mV about the artificial ground VC, and puts K·vX·vY out as the
pseudo-differential voltage OUTP − OUTN. The core is a quarter-square multiplier built only
from CMOS inverters, after the inverter multipliers of Machowski, Kuta, Jasielski and
Kołodziejski (Fast Low Voltage Analog Four-Quadrant Multipliers Based on CMOS Inverters,
section III.B). It uses nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 only, and is
specified from 1.71 to 1.89 V over −20 to 105 °C. Its figures were taken at the corners and
crossings of those ranges that the results below name, and hold there alone.

The datasheet, doc/datasheet.rst, describes each block and its bias (section 1), the pins and
conditions, every figure with the run that made it, the model and the layout. rawmul_core,
the four adders and the squarer, is drawn by layout/rawmul_core.py in one common-centroid
array, and the channel's benches simulate it extracted, capacitance only; every other block is
simulated on the schematic. The picture, doc/rawmul_core.png, is made by
`klayout -zz -r layout/plot_core.py -rd gds=build/gds/rawmul_core.gds -rd png=doc/rawmul_core.png`
after `make gds`.

## 1. Results

The table below gives the channel's figures at the three sign-off corners, in the standard
range and at trim code 32 unless the row says otherwise. They come from the whole
`signoff run signoff/rawmul.toml` of `.ci/run` on a fresh clone of commit d935828 (run Z),
with rawmul_core drawn and extracted (capacitance only) and every other block, rawmul_sqbias
included, on the schematic. The core's own row comes from `signoff run signoff/rawmul_core.toml`
in the same `.ci/run` (run C4).

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| function_tt, quadrant error | at most 10 % | 0.66 % | | | Z | met |
| function, quadrant error | at most 10 % | 0.66 % | 3.67 % | 1.69 % | Z | met |
| dc_nonlinearity | at most 3 % | 1.20 % | 3.75 % | 1.75 % | Z | missed at ss_cold, and at four more crossings: ss 1.89 V −20 °C and 105 °C, ff 1.71 V −20 °C and 105 °C (dc_nonlinearity_ranges) |
| dc_nonlinearity_ranges, project row, 12 crossings | at most 3 % | 2.23 % | 4.43 % | 3.33 % | Z | missed at five crossings: ss 1.71 V −20 °C (ss_cold), ss 1.89 V at both temperatures and ff 1.71 V at both; met at the seven others |
| dc_nonlinearity_typical_cold and _typical_low, project rows | at most 3 % | 2.52 %, 2.27 % | | | Z | met |
| thd | at most 1 % | 0.291 % | 1.272 % | 0.168 % | Z | missed at ss_cold; met at the other fourteen points run (thd_ranges and the typical rows) |
| thd_ranges, project row, 12 crossings | at most 1 % | 0.804 % | 1.272 % | 0.690 % | Z | missed at one crossing, ss 1.71 V −20 °C (ss_cold); met at the eleven others |
| thd_typical_cold and _typical_low, project rows | at most 1 % | 0.557 %, 0.538 % | | | Z | met |
| bandwidth | at least 100 MHz | 458 MHz | 157 MHz | 632 MHz | Z | met |
| range_ratio, output change for vY from −40 to +40 mV at vX = +80 mV, high range over standard | 1.92 to 2.08 | 2.056 | 1.932 | 1.994 | Z | met |
| range_ratio_ranges, project row, 12 crossings, lowest and highest | 1.92 to 2.08 | 1.967, 2.068 | 1.932, 2.065 | 1.994, 2.056 | Z | met |
| offset_trimmed, worst of 20 samples | at most 1 % | 0.75 % | | | Z | met |
| offset_untrimmed, sigma of 20 samples | reported | 5.16 % | | | Z | reported |
| snr, worst of four points | at least 50 dB | 51.29 dB | | | Z | met |
| power | at most 12 mW | 10.44 mW | | | Z | met |
| stability, worst loop | at least 60 deg | 61.9 deg | 70.9 deg | 69.6 deg | Z | met |
| startup, codes 0 and 63 | at most 1000 ns | 652 ns | 908 ns | 565 ns | Z | met |
| model_k | at most 5 % | 0.02 % | 1.77 % | 0.50 % | Z | met |
| trim_span, project row, 20 samples | 80 to 126 % | 77.1 to 118.2 % | | | Z | missed in 1 sample |
| trim_span_corners, project row, nominal | 80 to 126 % | 97.1 % | 80.0 % | 119.4 % | Z | met |
| function_high, project row | at most 10 % | 0.39 % | 2.08 % | 1.69 % | Z | met |
| feedthrough_high, project row | at most 2 % | 0.32 % | 0.41 % | 0.13 % | Z | met |
| core_nonlinearity, project row of rawmul_core | at most 1.7 % | 3.14 % | 2.15 % | 0.55 % | C4, extracted core alone | missed at tt and ss_cold |
| thd_stretch | at most 0.3 % | 0.291 % | | | Z | met (stretch) |
| bandwidth_stretch | at least 300 MHz | 458 MHz | | | Z | met (stretch) |

The project rows dc_nonlinearity_ranges and thd_ranges run each process corner at 1.71 and
1.89 V and −20 and 105 °C; the table gives the worst crossing of each process corner, and the
datasheet, section 4, gives every crossing. The typical rows are tt at 1.8 V and −20 °C and
at 1.71 V and 27 °C.

The loops of the stability row are the two TIAs, the level-shift servo, the core's well loop
(active at ss cold alone), the two squarer rails and their two set-point loops, and the trim
DAC's replica and drive servos; the worst is the R-side TIA at tt. The squarer rails' own
figures are in the datasheet (block sqbias). The tighter budgets of the architecture's
section 11 are not all met: dc_nonlinearity at most 2.0 % (missed at ss_cold), thd at most
0.8 % (missed at ss_cold), snr at least 52 dB (51.29 dB) and range_ratio within 2.00 ± 3 %
(1.932 at ss_cold; the crossings span 1.932 to 2.068; run Z, extracted core).
Over five mismatch samples at tt the DC nonlinearity was 5.24 to 7.95 % at commit 971a9b6
(dcsweep, extracted core, a scratch configuration with samples, design note 42), and it was
not run with mismatch on this design; the specification sets that row at the nominal corners
alone, and the cause is listed in signoff/pending.

rawmul_core is clean in Magic's and the kit's KLayout DRC and matched by netgen LVS (80
devices and 11 ports, run C4). The planted faults are caught (faults checks of runs Z and
C4): the layout fault (one squarer
NMOS finger fewer) fails LVS, the squarer's outputs exchanged fail function_tt, the range
control inverted fails range_ratio and v1p and v2p exchanged inside the core fail model_k.

Rows still missed and parts not built yet are listed in signoff/pending, which CI prints.
Design failures and the attempts at missed rows are in doc/notes.rst, and the design review
table in doc/design_review.rst. The block record, doc/blocks.md, is from `make blocks` at
commit 971a9b6, an earlier design, and was not made from this one.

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
