# demandsteer

demandsteer is a 6-bit active vector-sum phase shifter for 2 to 4 GHz, for the
receive channel of an S-band phased-array chip in IHP SG13G2. It runs on
sg13_lv MOS from 1.08 to 1.32 V over -40 to 85 C. A CS/CG active balun turns
the 50 ohm input into a differential in-phase vector I, a gm-C integrator makes
the quadrature vector Q from it, and a sign-select adder weights and sums the
two, so the output phase follows the two 5-bit weights. An amplitude-locked
loop (two class-B detectors and an error amplifier that trims the integrator's
varactors) holds |Q| equal to |I| at the input frequency, across frequency and
corners. A two-bit MIM bank selects one of four sub-bands.

```
 rf_in ─┬─ pad 100 fF
        │
   ┌────┴────┐  I   ┌────────────┐  Q   ┌──────────────┐
   │ balun   ├──┬──►│ integrator ├──┬──►│ vector_adder ├──► out_p/out_n
   │ CS/CG + │  │   │ gm-C, CMFB │  │   │ sign + 2x5b  │
   │ pair    │  │   │ varactors  │  │   └──────▲───────┘
   └─────────┘  │   │ band_bank  │  │          │ signs, weights
                │   └─────▲──────┘  │   ┌──────┴──────┐
                │         │ vctrl   │   │ decoder     │◄─ code[5:0], load,
                │   ┌─────┴──────┐  │   │ (SV)        │   reset_n, test[1:0]
                └──►│ detector_  │◄─┘   └─────────────┘
                    │ pair       ├─► error_amplifier ─► loop_switches ─► vctrl
                    └────────────┘                      (reset, force, bus)
 bias: constant-gm reference with start-up and power-down, feeds every block
```

## Results

Every figure in the first two tables comes from a local `signoff run
signoff/demandsteer.toml` at commit 1b91e5e, beside `signoff run
signoff/calibration_loop.toml`, as `make test` runs them. The whole-circuit
rows simulate the schematic netlists with estimated wire loads, including the
calibration loop's schematic with 20 fF on each Q node. The bench is named
with each row, and the three columns are its corners: tt (1.2 V, 27 C),
ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs
passives). Rows marked open are on the pending list. The drawn calibration
loop is judged by its own configuration (third table and the section on the
calibration loop). On its extraction the loop runs out of tuning range at 3
and 4 GHz, so these schematic figures are not yet the drawn design's. The
`.ci/run` run on a clean clone at commit 8f58cbd gave the same value for
every row, corner and sample of both configurations.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| RMS phase error, 3 GHz | phase_3g | 2.8 deg | 0.66 | 1.01 | 0.91 | met |
| RMS amplitude error, 3 GHz | phase_3g | 0.5 dB | 0.102 | 0.155 | 0.137 | met |
| Quadrature amplitude mismatch, worst of 2, 3, 4 GHz and 6 samples | quadrature | 0.6 dB | 0.92 | 0.93 | 1.15 | open |
| S11, worst of 2 to 4 GHz | s11 | -10 dB | -13.1 | -12.7 | -12.0 | met |
| vctrl error 100 ns after enable | settle | 1 % | 1.30 | 3.97 | 0.03 | open at tt and ss_cold |
| Supply power | power | 24 mW | 19.2 | | | met |
| Worst state error, 64 states through the decoder | function_all | 5.625 deg | 1.59 | | | met |
| Worst state error, 8 states through the decoder | function_octants | 5.625 deg | 0.72 | 1.31 | 1.14 | met |
| Amplitude loop phase margin | loop_stability | 45 deg min | 65.1 | 56.6 | 99.5 | met |
| Common-mode loop phase margin | cmfb_stability | 45 deg min | 87.7 | 86.7 | 90.5 | met |
| Bias start-up time | startup | 1000 ns | 27 | 43 | 13 | met |
| Decoder bench failures, unknown outputs after reset | decoder_sim | 0 | 0, 0 | | | met |
| Peak phase error, model agreement | model | 5.625, 0.5 deg | | | | not built |
| Decoder slack and routing | decoder_flow | 0 | | | | not built |

The benches also print absolute figures beside the ratios. In the same run
the mean gain of the 64 states at 3 GHz read -1.67, -4.84 and -1.96 dB, the
supply current of the `settle` bench 13.7, 10.0 and 19.1 mA, and the I
amplitude of the first mismatch sample of the quadrature runs at 3 GHz 42,
33 and 44 mV peak a side.

The project adds rows of its own for what the design reviews asked of the
blocks.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Adder port capacitance change, weights 0 to 31 | adder_ports | 1 % of 600 fF | 0.029 | 0.039 | 0.023 | met |
| Adder gain error after state changes | adder_switching | 1 % | 0.15 | 0.10 | 0.20 | met |
| Input conductance, lowest and highest | s11 | 16 to 26 mS | 20.1, 21.2 | 16.3, 17.1 | 24.1, 25.4 | met |
| State-0 gain at 3 GHz, vctrl forced to 0.6 V | state0_gain | -4.04 to 1.96 dB | -1.65 | -4.84 | -1.88 | open at ss_cold |
| Quadrature phase error, worst of 2, 3, 4 GHz and 6 samples | quadrature | 2 deg | 3.64 | 4.71 | 4.86 | open |

The drawn loop's configuration, `signoff/calibration_loop.toml`, judges the
extracted cell. Its figures come from the local run at commit 1b91e5e.

| Row | Bench | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|---|
| DRC errors, LVS match | drc, lvs | 0, match | 0, match | | | layout | met |
| Quadrature amplitude mismatch of the loop alone, worst of 2, 3, 4 GHz | loop_quadrature | 0.6 dB | 2.87 | 2.63, not settled | 3.35 | extraction | open |
| Centroid error of the matched groups | centroid | 5 nm | 0 | | | layout | met |

## Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the
Icarus shim for d_cosim, Icarus Verilog, KLayout, Magic, netgen, Python 3 and
the sign-off command `signoff`, which judges every row. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the decoder's truth table and co-simulation image, draws
and extracts the calibration loop (`make layout`, `make extract`), runs the
pytest suite and then `signoff run` on `signoff/demandsteer.toml` and
`signoff/calibration_loop.toml` side by side, whole, printing each log when
both have ended. `make
phase` runs the main job on its own: the 64 states at 3 GHz at tt, with the RMS
phase and amplitude error and the state table. `make crossings` runs the
corner crossings and sub-band edges, outside CI. `.ci/run` installs what CI
needs and calls `make test`.

## Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and `demandsteer.spice`, the analog top |
| benches/ | ngspice decks and their shared includes |
| logic/ | `decoder.sv`, its testbench, the co-simulation wrapper and truth-table writer |
| scripts/ | `phase_error.py`, `loop_gain.py` and the decoder bench runner |
| layout/ | `calibration_loop.py` (the drawn loop), `merge_fingers.py` and `centroid_check.py` |
| signoff/ | `demandsteer.toml`, `calibration_loop.toml`, the copies of the locked limits, `pending` |
| crossings/ | `crossings.toml`, the corner crossings and sub-band edges run outside CI |
| tests/ | pytest tests, `cases/`, `fixtures/`, `faults/` |
| doc/ | `design_review.rst`, `design_notes.rst`, `datasheet.rst` |

## Verification

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at every
corner of its row. Loop figures (`quadrature`, `settle`, `loop_stability`) use
`demandsteer_loop`, the top without the adder, whose I and Q ports are loaded
by the adder's measured port capacitance (`adder_ports`), because the adder's
steering logic is static there and dominated the transient time. Each loop
bench closes the loop itself between the amplifier output (`amp_out`) and the
loop switches (`loop_in`). `loop_stability` breaks it there and measures the
loop gain by double injection at six tones from 5 to 40 MHz after lock
(`scripts/loop_gain.py`). Every loop bench prints the drift of vctrl between
two late windows beside its figure. The function benches run
`logic/decoder.sv` in ngspice through d_cosim. Block benches without a row of
their own (`balun_enable`, `balun_gain`, `bias_enable`, `adder_gain`,
`detector_offset`, `error_amplifier`, `balun_output`) are run by hand with
`signoff sim`, not in CI.

The table gives the time of each bench in the `.ci/run` run on a clean clone
at commit 8f58cbd, where `make test` runs both configurations side by side,
read from the start and end of each run's folder while up to sixteen ran on
8 cores. The longest single run comes first.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| function_all | 1 | 13.4 min | 13 min |
| function_octants | 3 | 6.1 min | 17 min |
| loop_stability | 3 | 5.3 min | 16 min |
| loop_quadrature (extraction, calibration_loop.toml) | 9 | 4.6 min | 32 min |
| phase_3g | 3 | 3.3 min | 10 min |
| quadrature | 54 | 2.7 min | 71 min |
| power | 1 | 2.4 min | 2 min |
| settle | 3 | 2.4 min | 7 min |
| adder_switching | 3 | 1.8 min | 5 min |
| s11, cmfb_stability, startup, adder_ports, state0_gain | 15 | under 0.2 min | under 1 min |
| total | | | about 172 min |

That `.ci/run` took 23.3 minutes in all, within the 30-minute aim: the
simulations spanned 22.7 minutes, the `calibration_loop.toml` run ended
after about 6 of them, and `function_all`, which starts after the
quadrature runs because the locked rows set the order, ended the
`demandsteer.toml` run. The `loop_quadrature` runs on the extraction had
taken up to 34 minutes each at ss_cold; with the drawn resistors' lengths
and the RF devices mended (design notes, section 8.2) they take under 5.

The pytest suite (`tests/`) covers `scripts/phase_error.py` and
`scripts/loop_gain.py` with known answers, worst values in both orders and
damaged inputs, the truth table of the vctrl switches, the decoder through
the d_cosim bridges, `layout/centroid_check.py` on small layouts that the
tests draw themselves, and `layout/merge_fingers.py` on a short netlist in
`tests/cases/`.

The calibration loop layout is checked for common-centroid placement by
`layout/centroid_check.py`, because neither LVS nor the mismatch models see
where the units of a matched group are placed. Every unit is placed as an
instance of its own wrapper cell (`match_<group>_<member>_<k>`, dummies
`dummy_<group>_<k>`), and the centroid of a member is the mean centre of the
Activ (1/0) bounding boxes of its units in the top cell. The matched groups
and their members are listed once, in `GROUPS` at the top of the script,
which the layout script imports. Every member centroid must lie within 5 nm
(one manufacturing grid step) of the mean of its group. Dummies are not
counted. The script prints `centroid_error_nm_<group>` for each group and
`centroid_error_nm` for the worst. It fails without a figure when the file
cannot be read or a group, member or unit is missing. The row
`centroid_error` of `signoff/calibration_loop.toml` judges the built GDS
through `scripts/centroid.sh`.

Three planted faults are applied to copies by the `faults` check. Swapping
the decoder's sine and cosine tables fails `decoder_bench`. Drawing the
balun's CG device with half its fingers fails `input_conductance_min`
(12.5 mS at ss_cold), but not `input_match`, which it moves only to
-10.7 dB. That entry stays on the pending list as a listed miss. Placing each
detector device's two units side by side in the layout script
(`tests/faults/detector_centroid_order.patch`, rebuilt with `make layout`)
fails `centroid_error` with 8100 nm.

### Calibration loop

The integrator, band bank, detector pair and error amplifier form one cell,
`calibration_loop`, drawn by `layout/calibration_loop.py` from the kit's
PCells (`make layout`, picture in `doc/calibration_loop.png`, made by `make
layout-png`). Its schematic reads the four block files with `.include`.
`signoff/calibration_loop.toml` judges the drawn cell: the kit's DRC, LVS
against the schematic, the extraction, the row `loop_quad_mismatch` on the
extracted netlist and the project row `centroid_error`. The extraction is
Magic's capacitance-only netlist with the MOS fingers of each device merged
into one instance (`make extract`, `layout/merge_fingers.py`), because the
netlist with wire resistance took over 26 CPU minutes for one 150 ns point
without finishing. The Q-node resistance was estimated from that netlist
instead (design notes, section 8.2).

The whole-circuit rows of `signoff/demandsteer.toml` still simulate the
cell's schematic with the estimated wire loads. On the extraction the loop
runs out of tuning range at 3 and 4 GHz: the drawn wiring puts 221 and 231
fF on the Q nodes against the 20 fF estimate, and 84 to 105 fF on the pair's
gates (design notes, sections 8.3 and 8.10). Both are on the pending list.

`loop_quadrature` drives the I ports from a Thevenin equivalent of the
balun, loads I and Q with the adder's 47 fF port capacitance, takes its bias
from the bias block and closes the loop through the loop switches, with
enable rising at 0. The equivalent is a source in series with R and a shunt
C on each side, measured by `balun_output` at 3 GHz (`signoff sim` at each
corner on the circuits of commit a73b9c5). The table gives its
values.

| Corner | R a side | C at i_p, i_n | Open-circuit amplitude, 2, 3, 4 GHz | Common mode |
|---|---|---|---|---|
| tt | 252 ohm | 23.4, 20.1 fF | 81.6, 76.9, 71.6 mV | 0.895 V |
| ss_cold | 278 ohm | 21.7, 18.6 fF | 67.8, 63.4, 58.5 mV | 0.884 V |
| ff_hot | 225 ohm | 25.1, 21.8 fF | 80.1, 76.0, 71.4 mV | 0.914 V |

The table gives the `loop_quadrature` figures on the extraction, from the
local run of `calibration_loop.toml` at commit 1b91e5e. The limit is 0.6 dB.

| Corner | Frequency | Q/I | I amplitude | Q amplitude | vctrl | Drift | Supply |
|---|---|---|---|---|---|---|---|
| tt | 2 GHz | -0.57 dB | 44.6 mV | 41.8 mV | 0.909 V | -10.7 mV | 8.65 mA |
| tt | 3 GHz | -1.96 dB | 32.2 mV | 25.7 mV | 0.944 V | +3.1 mV | 8.62 mA |
| tt | 4 GHz | -2.87 dB | 24.0 mV | 17.2 mV | 0.927 V | +108.4 mV | 8.60 mA |
| ss_cold | 2 GHz | -0.32 dB | 34.3 mV | 33.0 mV | 0.855 V | +149.1 mV | 7.14 mA |
| ss_cold | 3 GHz | -1.46 dB | 24.2 mV | 20.4 mV | 0.896 V | +245.4 mV | 7.12 mA |
| ss_cold | 4 GHz | -2.63 dB | 17.8 mV | 13.1 mV | 0.803 V | +351.2 mV | 7.10 mA |
| ff_hot | 2 GHz | -0.62 dB | 47.0 mV | 43.8 mV | 0.929 V | -6.2 mV | 11.23 mA |
| ff_hot | 3 GHz | -2.25 dB | 34.9 mV | 26.9 mV | 0.969 V | -1.6 mV | 11.19 mA |
| ff_hot | 4 GHz | -3.35 dB | 26.5 mV | 18.0 mV | 0.953 V | +10.3 mV | 11.16 mA |

Q stays below I in every run, with vctrl near the top of its range, and at
ss_cold vctrl is still rising, so those figures are not settled. On the
schematic the same bench reads 0.03 to 0.27 dB with vctrl at 0.30 to 0.88 V
(`signoff sim --schematic` at each corner, commit 1b91e5e). The difference
is the wiring that the drawn cell adds to the Q nodes and the pair's gates
(design notes, section 8.10).

### Corner crossings

`make crossings` ran at commit 1b91e5e (`signoff sim` of
`crossings/crossings.toml`; the block part and the edge part ran as two
commands, because the Makefile stopped after the block part's missed row,
which it no longer does). The block benches ran at five crossings: ss,
85 C, 1.08 V, wcs (lowest gm/C), ff, -40 C, 1.08 V, bcs (highest gm/C), ff,
85 C, 1.08 V, typical passives, and ss with bcs and ff with wcs passives at
1.2 V and 27 C. The table gives the block figures.

| Figure (limit) | ss 85 C 1.08 V wcs | ff -40 C 1.08 V bcs | ff 85 C 1.08 V | ss bcs | ff wcs |
|---|---|---|---|---|---|
| S11, worst (-10 dB) | -13.1 | -12.9 | -13.0 | -13.0 | -13.2 |
| Bias start-up (1000 ns) | 33 | 29 | 19 | 34 | 17 |
| Bias outputs within 5% after enable (20 ns) | 8.9 | 3.7 | 6.5 | 6.2 | 3.8 |
| Common-mode loop phase margin (45 deg) | 116.6 | 82.5 | 111.9 | 101.5 | 73.7 |
| vctrl error 100 ns after enable (1 %) | 0.26 | 1.19 | 0.01 | 0.48 | 0.22 |
| State-0 gain (-4.04 to 1.96 dB) | -5.80 | -2.17 | -5.42 | -3.73 | 0.03 |
| Adder port capacitance change (1 %) | 0.024 | 0.033 | 0.038 | 0.025 | 0.034 |
| Error amplifier gain at mid-window (46 dB) | 50.2 | 54.6 | 47.6 | 53.7 | 54.0 |
| Detector and amplifier lock error, no mismatch (0.6 dB) | 0.0004 | 0.019 | 0.064 | 0.010 | 0.047 |
| Balun I amplitude, light load (mV peak) | 45.3 | 56.1 | 53.5 | 51.9 | 67.2 |

The quadrature bench ran at the eight sub-band edges at the two gm/C
extremes, with the band table's code. At ff, -40 C, 1.08 V, bcs every edge
locks inside the window (vctrl 0.21 to 0.73 V) with 0.01 to 0.32 dB of
mismatch. At ss, 85 C, 1.08 V, wcs every edge misses, with 0.45 to 2.61 dB of
mismatch and vctrl at 0.73 to 0.86 V. The held-vctrl map at that crossing
(the hand-run deck of design notes 8.4) finds no lock at six of the eight
edges even with vctrl at 1.2 V, so there the integrator's gm/C is below the
tuning range. The misses of this section (the sub-band edges at the lowest
gm/C, settling at the highest gm/C and the state-0 gain at 1.08 V and 85 C)
are not mended and stand on the pending list.
