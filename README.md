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
 X ─50Ω─►[inamp −1]──xn──►[polinv −1]──xp──┐   ┌──────── rawmul_core (drawn) ─────────┐
 Y ─50Ω─►[inamp −1|−2]─yn─►[polinv −1]─yp──┼──►│ adders  v1p = −(xn + yn)/2 ...       │
             ▲ RANGE                        │   │ squarer, four split-gate inverters   │
 vcgen    ─► VC pin                         │   └──────────┬───────────────┬──────────┘
 wellbias ─► NW, n-well of the inverters    │        L     │               │  R
 bias     ─► PB, NLS, NB                    │              │               │
 T5..T0 ─►[trimdac, squarer replica]── (2·code − 63) steps into L, R       │
                                        [tia, Rf 2.2 kΩ, level shift]  [tia]
                                        └─►[outbuf]─► OUTN             └─►[outbuf]─► OUTP
```

Every inverter is built of the same finger (2/0.15 N and 8/0.15 P, each a series pair, at
least four fingers a device), so each stage is biased at the replica's trip point VC. The
squarer's NMOS are stacks of four 4/0.15 devices, the unit's β at four times its gate area,
to cut their flicker noise. The input amplifiers and phase inverters run at unity gain with a
load that is a copy of their input, and the adders at −1/2 on each input. The n-wells of all
these PMOS are on NW, which rawmul_wellbias holds at VDD while a PMOS replica carries more
than a resistor-defined floor. The floor is set so that the loop stays off over the
specification's range (design note 12). The trim DAC's unit current follows a replica of the
squarer's full-scale current, so the trim span holds at every corner. Each TIA brings its
feedback node out as FB, which rawmul ties to OUT, so that the loop bench can open the loop
there.

rawmul_core is drawn by layout/rawmul_core.py in one common-centroid array of two rows: each
adder in two halves and the squarer's four inverters, the lower row the upper turned by 180
degrees, with dummies at every row end, one n-well on NW and a substrate ring to VSS
(117.05 × 84.93 µm). The channel's benches simulate it extracted, capacitance only. The
picture, doc/rawmul_core.png, is made by
`klayout -zz -r layout/plot_core.py -rd gds=build/gds/rawmul_core.gds -rd png=doc/rawmul_core.png`
after `make gds`.

## 1. Results

The table below gives the channel's figures at the three sign-off corners, in the standard
range and at trim code 32 unless the row says otherwise. The extracted figures come from the
whole `signoff run signoff/rawmul.toml` at commit ca4d24e (the circuit is the same as at
632c115, whose CI run gave the same figures), with rawmul_core drawn and extracted
(capacitance only) and every other block on the schematic.
The schematic figures of the rows that the specification sets on the extracted core come
from `signoff sim signoff/rawmul.toml BENCH --corner CORNER --schematic` at the same commit.
The schematic dc_nonlinearity would come from the whole-channel netlist of the
linearity_channel block bench, which timed out on a loaded machine and was not run again.
The model rows come from `make records` at commit ce2bae3, which runs the model bench at each
corner: the model, fitted from block simulations on the schematic, against the channel with
the extracted core. The datasheet, doc/datasheet.rst, gives every figure with its run, the
model's parameters at each corner and the typical curves.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| function_tt, quadrant error | at most 10 % | 0.37 % | | | quadrants, extracted | met |
| function, quadrant error | at most 10 % | 0.37 % | 2.33 % | 1.44 % | quadrants, extracted | met |
| dc_nonlinearity | at most 3 % | 4.53 % | 8.10 % | 1.86 % | dcsweep, extracted | missed |
| dc_nonlinearity | at most 3 % | not run | not run | not run | block linearity_channel, schematic | timed out in `make blocks` |
| thd | at most 1 % | 0.528 % | 1.141 % | 0.241 % | thd, extracted | missed at ss_cold |
| thd | at most 1 % | 0.526 % | 1.042 % | 0.375 % | thd, schematic | missed at ss_cold |
| bandwidth | at least 100 MHz | 515 MHz | 160 MHz | 674 MHz | ac, extracted | met |
| bandwidth | at least 100 MHz | 588 MHz | 197 MHz | 732 MHz | ac, schematic | met |
| range_ratio | 1.92 to 2.08 | 2.057 | 1.940 | 2.037 | range, extracted | met |
| offset_trimmed, worst of 20 samples | at most 1 % | 0.81 % | | | trim, extracted | met |
| offset_untrimmed, sigma of 20 samples | reported | 7.23 % | | | trim, extracted | reported |
| snr, worst of four points | at least 50 dB | 51.69 dB | | | noise, extracted | met |
| power | at most 12 mW | 11.72 mW | | | power, extracted | met |
| stability, phase margin | at least 60 deg | 62.9 deg | 66.5 deg | 79.1 deg | loop, extracted | met |
| startup | at most 1000 ns | 104 ns | 136 ns | 751 ns | startup, extracted | met |
| trim_span, project row | 80 to 126 % | 98.1 % | 85.0 % | 122.2 % | trim, extracted, nominal | met |
| core_nonlinearity, project row of rawmul_core | at most 1.7 % | 2.46 % | 7.11 % | 0.16 % | core, extracted core alone | missed at tt and ss_cold |
| model_k, model K against the channel's | at most 5 % | 0.08 % | 0.56 % | 0.15 % | model | met |
| DC nonlinearity of the model's surface | reported | 4.34 % | 3.07 % | 0.74 % | model records | reported |
| thd_stretch | at most 0.3 % | 0.528 % | | | thd, extracted | missed (stretch) |
| bandwidth_stretch | at least 300 MHz | 515 MHz | | | ac, extracted | met (stretch) |

The trim span covers the untrimmed spread: half the nominal span over 3.5 sigma of the
untrimmed offset at tt is 1.94 at tt, 1.68 at ss_cold and 2.41 at ff_hot. Mismatch moves the
span itself (52.9 to 133.5 % over the 20 samples), and the narrowest sample still covers
3.5 sigma by a ratio of 1.05. Sigma was simulated at tt alone, as the lock sets it.
rawmul_core is clean in Magic's and the kit's KLayout DRC, matched by netgen LVS (80
devices) and extracted with 2312 fF of wiring; the layout fault (one squarer NMOS finger
fewer) fails LVS, and the three circuit faults are caught: the squarer's outputs exchanged
(function_tt), the range control inverted (range_ratio) and v1p and v2p exchanged inside the
core, which moves the channel's K but no block's (model_k).

Rows still missed and parts not built yet are listed in
signoff/pending, which CI prints. The block benches' record of the linearity budget by stage,
the output noise by device, the square term, level shift, TIA loop gain, L and R excursion,
Vds margins, poles and the well bias at each corner, and of the short benches at four
crossings, is doc/blocks.md, written by `make blocks` on the schematic. Its last run left out
the trim DAC bench and the channel half of the linearity bench, which had timed out on a
loaded machine, and it says so. Three of the budgets are open: the TIA loop gain is 5.8 at
tt, 4.0 at ss_cold and 3.1 at ff_hot against 20, so L and R move by up to 49 mV at tt and
103 mV at ss_cold at full-scale current (block tia), and the trim DAC's sink unit is 3.8 mV
short of saturation at ss_cold (block trimdac, run alone at that corner). Design failures and the attempts at missed rows
are in doc/notes.rst, and the design review table in doc/design_review.rst.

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
