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

The table below gives the first transistor-level channel's figures at the three sign-off
corners. All come from the whole `signoff run signoff/rawmul.toml` that `.ci/run` makes,
on the schematic (no layout exists yet), in the standard range and at trim code 32 unless
the row says otherwise. The same figures are printed by
`signoff sim signoff/rawmul.toml BENCH --corner CORNER`.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| function_tt, quadrant error | at most 10 % | 0.060 % | | | quadrants | met |
| function, quadrant error | at most 10 % | 0.060 % | 3.42 % | 2.90 % | quadrants | met |
| dc_nonlinearity | at most 3 % | 4.56 % | 8.45 % | 3.61 % | dcsweep | missed |
| thd | at most 1 % | 0.54 % | 1.04 % | 0.46 % | thd | missed at ss_cold |
| bandwidth | at least 100 MHz | 591 MHz | 197 MHz | 756 MHz | ac | met |
| range_ratio | 1.92 to 2.08 | 1.988 | 1.885 | 1.966 | range | missed at ss_cold |
| offset_trimmed, worst of 20 samples | at most 1 % | 0.63 % | | | trim | met |
| offset_untrimmed, sigma of 20 samples | reported | 10.97 % | | | trim | reported |
| snr | at least 50 dB | 50.6 dB | | | noise | met |
| power | at most 12 mW | 10.91 mW | | | power | met |
| stability, phase margin | at least 60 deg | 61.0 deg | 64.7 deg | 77.2 deg | loop | met |
| startup | at most 1000 ns | 520 ns | 611 ns | 425 ns | startup | met |
| trim_span, project row | 80 to 126 % | 83.1 % | 84.6 % | 192.6 % | trim | missed at ff_hot |
| model_k | at most 5 % | | | | model | not built |
| thd_stretch | at most 0.3 % | 0.54 % | | | thd | missed (stretch) |
| bandwidth_stretch | at least 300 MHz | 591 MHz | | | ac | met (stretch) |

Rows still missed, parts not built yet and faults not planted yet are listed in
signoff/pending, which CI prints. The block benches' record of the square term, level shift,
TIA loop gain, L and R excursion, Vds margins and poles at each corner is doc/blocks.md, written
by `make blocks` on the schematic. Three of its figures are open: the TIA loop
gain is 5.4 at tt and 2.5 at ff_hot against a budget of 20, so the TIA input (L or R) moves
by up to 43 mV at tt and 93 mV at ss_cold at full-scale current, and the trim DAC's sink
unit is 5.5 mV short of saturation at ss_cold. Design failures and the attempts at missed
rows are in doc/notes.rst, and the design review table in doc/design_review.rst.

## 2. Use

The commands below cover the project's work.

| Command | What it does |
|---|---|
| `make` | draws the core (`make gds`), then runs `signoff run` on every configuration in signoff/ |
| `make test` | installs the Python packages, runs the unit tests, draws the core, runs every configuration, then prints signoff/pending |
| `make gds` | runs layout/rawmul_core.py, which writes build/gds/rawmul_core.gds |
| `make blocks` | block benches at tt, ss_cold and ff_hot and the short ones at four crossings, recorded in doc/blocks.md (about an hour on 8 cores) |

`.ci/run` calls `make test`.

## 3. Required tools

`signoff` is the project's sign-off and a required tool; its last line is the verdict, and only
SIGNOFF PASS is signed off (SIGNOFF OPEN means that all that failed is on the pending list).
ngspice 45, Magic, Netgen, KLayout with its Python module klayout.db (in $PYTHON_EXE), Python 3
with NumPy and pytest (installed by `make test` from requirements.txt) and the SKY130 kit under
PDK_ROOT are needed too.

## 4. Files

The tree is laid out as below.

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and rawmul.spice, the channel |
| layout/ | rawmul_core.py, the core's klayout.db script, and plot_core.py, its picture |
| benches/ | the channel's ngspice decks, the core's deck, their fixture, and measure.py, which computes each figure |
| benches/blocks/ | block benches and run.py, their corner runner |
| signoff/ | the sign-off configurations (rawmul.toml, kind models, and rawmul_core.toml, kind analog), the locked limits and the pending list |
| tests/ | tests of the measurement code, their cases and the planted faults |
| doc/ | the design review table, design notes, the block record and the core's picture |
