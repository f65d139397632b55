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

Every figure in the first two tables comes from one run of `.ci/run` on a
clean clone at commit c51aee4, which ran `signoff run
signoff/demandsteer.toml` on the schematic netlists with estimated wire
loads. The circuits that those rows simulate are the same at this commit:
the four loop blocks are now wrapped in one cell, `calibration_loop`, whose
netlist holds the same devices. The bench is named with each row, and the
three columns are its corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C,
wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). Rows marked open
are on the pending list. The drawn calibration loop is judged by its own
configuration (third table and the section on the calibration loop), and on
its extraction the loop runs out of tuning range, so these schematic figures
are not yet the drawn design's.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| RMS phase error, 3 GHz | phase_3g | 2.8 deg | 0.45 | 0.73 | 0.49 | met |
| RMS amplitude error, 3 GHz | phase_3g | 0.5 dB | 0.069 | 0.114 | 0.074 | met |
| Quadrature amplitude mismatch, worst of 2, 3, 4 GHz and 6 samples | quadrature | 0.6 dB | 0.82 | 1.09 | 1.09 | open |
| S11, worst of 2 to 4 GHz | s11 | -10 dB | -13.1 | -12.7 | -12.0 | met |
| vctrl error 100 ns after enable | settle | 1 % | 1.03 | 0.10 | 0.05 | open at tt |
| Supply power | power | 24 mW | 18.1 | | | met |
| Worst state error, 64 states through the decoder | function_all | 5.625 deg | 2.08 | | | met |
| Worst state error, 8 states through the decoder | function_octants | 5.625 deg | 1.88 | 0.84 | 2.07 | met |
| Amplitude loop phase margin | loop_stability | 45 deg min | 53.1 | 49.7 | 97.3 | met |
| Common-mode loop phase margin | cmfb_stability | 45 deg min | 96.5 | 94.2 | 100.4 | met |
| Bias start-up time | startup | 1000 ns | 27 | 43 | 13 | met |
| Decoder bench failures, unknown outputs after reset | decoder_sim | 0 | 0, 0 | | | met |
| Peak phase error, model agreement | model | 5.625, 0.5 deg | | | | not built |
| Decoder slack and routing | decoder_flow | 0 | | | | not built |

The benches also print absolute figures beside the ratios. In the same run
the mean gain of the 64 states at 3 GHz read -1.09, -4.14 and -1.39 dB, the
supply current of the loop benches 12.7, 9.0 and 17.9 mA, and the I
amplitude in the quadrature runs at 3 GHz 45, 36 and 47 mV peak a side.

The project adds rows of its own for what the design reviews asked of the
blocks.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Adder port capacitance change, weights 0 to 31 | adder_ports | 1 % of 600 fF | 0.029 | 0.039 | 0.023 | met |
| Adder gain error after state changes | adder_switching | 1 % | 0.15 | 0.10 | 0.20 | met |
| Input conductance, lowest and highest | s11 | 16 to 26 mS | 20.1, 21.2 | 16.3, 17.1 | 24.1, 25.4 | met |
| State-0 gain at 3 GHz, vctrl forced to 0.6 V | state0_gain | -4.04 to 1.96 dB | -1.04 | -4.17 | -1.33 | open at ss_cold |
| Quadrature phase error, worst of 2, 3, 4 GHz and 6 samples | quadrature | 2 deg | 10.3 | 5.4 | 12.3 | open |

The drawn loop's configuration, `signoff/calibration_loop.toml`, judges the
extracted cell. Its figures come from the `.ci/run` run on a clean clone at
commit cc030b8. That run gave the same worst figures and ranges for every row
of the first two tables as the run at c51aee4.

| Row | Bench | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|---|
| DRC errors, LVS match | drc, lvs | 0, match | 0, match | | | layout | met |
| Quadrature amplitude mismatch of the loop alone, worst of 2, 3, 4 GHz | loop_quadrature | 0.6 dB | 4.94 | 4.13 | 5.48 | extraction | open |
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

The table gives the time of each bench in local runs of `signoff run` on
both configurations side by side at commit 6014415 (the same benches and
deck sizes as now, with the bias of design notes 3.13 that was taken back
afterwards), read from the start and end of each run while up to sixteen ran
on 8 cores. The longest single run comes first.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| loop_quadrature (extraction, calibration_loop.toml) | 9 | 28.6 min, then stopped at the 30-minute limit, now 60 | 77 min |
| function_all | 1 | 22.0 min | 22 min |
| function_octants | 3 | 8.9 min | 26 min |
| phase_3g | 3 | 8.0 min | 22 min |
| loop_stability | 3 | 6.0 min | 17 min |
| power | 1 | 5.9 min | 6 min |
| settle | 3 | 5.3 min | 16 min |
| quadrature | 54 | 3.7 min | 117 min |
| adder_switching | 3 | 2.6 min | 6 min |
| s11, cmfb_stability, startup, adder_ports, state0_gain, decoder_sim, centroid, DRC, LVS, extraction, faults | 30 | under 0.5 min | about 2 min |
| total | | | about 310 min |

The `demandsteer.toml` run took 37.5 minutes and the `calibration_loop.toml`
run 30 minutes beside it. The `.ci/run` run on a clean clone at cc030b8,
with the 60-minute limit, took 37 minutes in all (226 CPU minutes), and its
longest run was the ss_cold `loop_quadrature` point at 3 GHz (34 minutes).
Both are over the 30-minute aim, which is on the pending list. The whole-circuit runs on the extraction took about twice as long
(ss_cold quadrature runs about 20 minutes each), which is one reason they
stay on the schematic for now.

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
runs out of tuning range, because the drawn wiring puts about 255 fF on each
Q node against the 20 fF estimate (design notes, section 8.3). In a local
`signoff run` of `demandsteer.toml` on the extraction at commit 27b2d5b,
stopped after 29 of the 54 quadrature runs, Q sat 0.6 to 5.5 dB below I with
vctrl at 0.94 to 1.03 V, and each ss_cold run took about 20 minutes. Both are
on the pending list.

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
`.ci/run` run on a clean clone at commit cc030b8. The limit is 0.6 dB.

| Corner | Frequency | Q/I | I amplitude | Q amplitude | vctrl | Drift | Supply |
|---|---|---|---|---|---|---|---|
| tt | 2 GHz | -1.37 dB | 44.8 mV | 38.3 mV | 0.998 V | -2.3 mV | 7.97 mA |
| tt | 3 GHz | -3.22 dB | 32.0 mV | 22.1 mV | 0.980 V | -7.7 mV | 7.78 mA |
| tt | 4 GHz | -4.94 dB | 23.7 mV | 13.4 mV | 0.953 V | -26.9 mV | 7.57 mA |
| ss_cold | 2 GHz | -0.73 dB | 34.9 mV | 32.1 mV | 0.945 V | -12.0 mV | 6.39 mA |
| ss_cold | 3 GHz | -2.47 dB | 24.4 mV | 18.3 mV | 0.934 V | -21.5 mV | 6.29 mA |
| ss_cold | 4 GHz | -4.13 dB | 17.7 mV | 11.0 mV | 0.921 V | +79.8 mV | 6.20 mA |
| ff_hot | 2 GHz | -1.56 dB | 47.2 mV | 39.5 mV | 1.031 V | +0.7 mV | 10.30 mA |
| ff_hot | 3 GHz | -3.60 dB | 34.7 mV | 22.9 mV | 1.009 V | +0.6 mV | 10.09 mA |
| ff_hot | 4 GHz | -5.48 dB | 26.2 mV | 13.9 mV | 0.979 V | -4.6 mV | 9.84 mA |

In every run vctrl sits near the top of its range and Q stays below I, so
the loop has no tuning left. On the schematic the same bench read 0.03 to
0.74 dB with vctrl at 0.29 to 0.95 V. The difference is the wiring that the
drawn cell adds to the Q nodes and to the detector and pair inputs (design
notes, section 8.3).

### Corner crossings

`make crossings` ran once at commit c51aee4 (`signoff sim` of
`crossings/crossings.toml`). The block benches ran at five crossings: ss,
85 C, 1.08 V, wcs (lowest gm/C), ff, -40 C, 1.08 V, bcs (highest gm/C), ff,
85 C, 1.08 V, typical passives, and ss with bcs and ff with wcs passives at
1.2 V and 27 C. The table gives the block figures.

| Figure (limit) | ss 85 C 1.08 V wcs | ff -40 C 1.08 V bcs | ff 85 C 1.08 V | ss bcs | ff wcs |
|---|---|---|---|---|---|
| S11, worst (-10 dB) | -13.1 | -12.9 | -13.0 | -13.0 | -13.2 |
| Bias start-up (1000 ns) | 33 | 29 | 19 | 34 | 17 |
| Bias outputs within 5% after enable (20 ns) | 8.9 | 3.7 | 6.5 | 6.2 | 3.8 |
| Common-mode loop phase margin (45 deg) | 117.8 | 90.0 | 116.7 | 105.7 | 84.9 |
| vctrl error 100 ns after enable (1 %) | 0.07 | 2.03 | 0.05 | 0.49 | 0.45 |
| State-0 gain (-4.04 to 1.96 dB) | -5.15 | -1.59 | -4.81 | -3.16 | 0.67 |
| Adder port capacitance change (1 %) | 0.024 | 0.033 | 0.038 | 0.025 | 0.034 |
| Error amplifier gain at mid-window (46 dB) | 50.2 | 54.6 | 47.6 | 53.7 | 54.0 |
| Detector and amplifier lock error, no mismatch (0.6 dB) | 0.0004 | 0.019 | 0.064 | 0.010 | 0.047 |
| Balun I amplitude, light load (mV peak) | 45.3 | 56.1 | 53.5 | 51.9 | 67.2 |

The quadrature bench ran at the eight sub-band edges at the two gm/C
extremes, with the band table's code. At ff, -40 C, 1.08 V, bcs every edge
locks inside the window (vctrl 0.21 to 0.76 V) with 0.01 to 0.35 dB of
mismatch. At ss, 85 C, 1.08 V, wcs every edge misses, with 0.76 to 2.35 dB of
mismatch and vctrl at 0.79 to 0.85 V. The misses of this section (the
sub-band edges at the lowest gm/C, settling at the highest gm/C and the
state-0 gain at 1.08 V and 85 C) are not mended and stand on the pending list.
