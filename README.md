# demandsteer

demandsteer is a 6-bit active vector-sum phase shifter for 2 to 4 GHz, for the
receive channel of an S-band phased-array chip in IHP SG13G2. It runs on
sg13_lv MOS from 1.08 to 1.32 V over -40 to 85 C. A CS/CG active balun turns
the 50 ohm input into a differential in-phase vector I, a gm-C integrator makes
the quadrature vector Q from it, and a sign-select adder weights and sums the
two, so the output phase follows the two 5-bit weights. An amplitude-locked
loop (two class-B detectors and an error amplifier that trims the integrator's
varactors) holds |Q| equal to |I| at the input frequency, across frequency and
corners, except in band 1 at fast and cold, where it finds no lock (pending).
A two-bit MIM bank selects one of four sub-bands.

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

Every figure in the first two tables comes from the `.ci/run` run on a clean
clone at commit 8ae66b5 (`signoff run` of `signoff/demandsteer.toml` beside
`signoff/calibration_loop.toml`, as `make test` runs them). The
whole-circuit rows simulate the schematic netlists with estimated wire
loads, including the calibration loop's schematic with the drawing budgets
of the Q core (80 fF on each Q node), the wiring that the first drawing
put on the pair's gates and the detector nodes, and the present drawing's
wiring on the amplifier output. The bench is named with
each row, and the three columns are its corners: tt (1.2 V, 27 C), ss_cold
(ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs
passives). Rows marked open are on the pending list. The drawn calibration
loop is judged by its own configuration (third table and the section on
the calibration loop).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| RMS phase error, 3 GHz | phase_3g | 2.8 deg | 0.78 | 0.43 | 2.45 | met |
| RMS amplitude error, 3 GHz | phase_3g | 0.5 dB | 0.122 | 0.068 | 0.374 | met |
| Quadrature amplitude mismatch, worst of 2, 3, 4 GHz and 6 samples | quadrature | 0.6 dB | 2.05 | 2.61 | 2.01 | open |
| S11, worst of 2 to 4 GHz | s11 | -10 dB | -13.1 | -12.8 | -11.9 | met |
| Largest vctrl error from 100 ns after enable | settle | 1 % | 0.68 | 0.34 | 0.73 | met |
| Supply power | power | 24 mW | 23.89 | | | met |
| Worst state error, 64 states through the decoder | function_all | 5.625 deg | 1.59 | | | met |
| Worst state error, 8 states through the decoder | function_octants | 5.625 deg | 0.54 | 0.38 | 3.30 | met |
| Amplitude loop phase margin, normal operation | loop_stability | 45 deg min | 121.5 | 75.0 | 111.1 | met |
| Common-mode loop phase margin | cmfb_stability | 45 deg min | 85.1 | 83.6 | 88.5 | met |
| Bias start-up time | startup | 1000 ns | 27 | 43 | 13 | met |
| Decoder bench failures, unknown outputs after reset | decoder_sim | 0 | 0, 0 | | | met |
| Decoder setup and hold slack, route violations | decoder_flow | 0 ns, 0 ns, 0 | 4.46, 1.82, 0 | | | met |
| Peak phase error, model agreement | model | 5.625, 0.5 deg | | | | not built |

The benches also print absolute figures beside the ratios. In the same run
the mean gain of the 64 states at 3 GHz read -3.39, -6.76 and -3.51 dB, the
supply current of the `settle` bench 17.6, 11.0 and 26.3 mA, the I
amplitude of the first mismatch sample of the quadrature runs at 3 GHz 34.0,
26.6 and 35.5 mV peak a side, and the least detector drive of the
quadrature runs 26.0, 18.6 and 27.0 mV (39.7, 28.8 and 40.9 mV at 3 GHz).
`settle` read the release 15.7, 19.9 and 12.8 ns after enable, 77, 77 and
82 ns from release to the 1% band and 0.0, 0.2 and 24.0% of overshoot (the
largest period mean of vctrl over the whole run against the final value),
and `loop_stability` crossovers of 4.3, 11.9 and 7.0 MHz. The detector
drive is still under the plan's 75 mV, and quad_mismatch is worst at 4 GHz
in one mismatch sample at every corner. The loop's amplifier mirrors and
detector load are sized for its margin on the drawn cell, and its PMOS
output cascodes for its balance (design notes, sections 11 and 12). The
whole circuit's `settle` enters the 1% band 93 to 97 ns after enable, a few
ns before it is read; the schematic's amp_out wire estimate now carries
the present drawing's 66 fF.

The project adds rows of its own for what the design reviews asked of the
blocks.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Adder port capacitance change, weights 0 to 31 | adder_ports | 1 % of 600 fF | 0.029 | 0.039 | 0.023 | met |
| Adder gain error after state changes | adder_switching | 1 % | 0.15 | 0.10 | 0.20 | met |
| Input conductance, lowest and highest | s11 | 16 to 26 mS | 20.2, 21.3 | 16.4, 17.2 | 24.1, 25.6 | met |
| State-0 gain at 3 GHz, vctrl forced to 0.6 V | state0_gain | -4.04 to 1.96 dB | -3.53 | -6.77 | -3.68 | open at ss_cold |
| Quadrature phase error, worst of 2, 3, 4 GHz and 6 samples | quadrature | 2 deg | 5.80 | 5.87 | 12.12 | open |
| Tuning margin at the eight sub-band edges, at -40 and 85 C, 1.08 and 1.32 V | tuning_margin | above 0 V | | -0.15 | -0.15 (+0.069 at 85 C, 1.32 V) | open |
| Amplifier gain at the locks of the same sweeps | tuning_margin | 46 dB | | 2.6 | 2.4 | open |

The two tuning rows run at ss_cold and ff_hot only, each at four
temperature and supply points, which include ss at 85 C and ff at -40 C,
both at 1.08 V. Every point but ff_hot itself (85 C, 1.32 V, +0.069 V)
reads the bench's floor of -0.15 V, because at least one sub-band edge
finds no lock inside 0 to vdd, and its amplifier gain is then read at a
rail.

`function_all` has a limit of 60 minutes in `signoff/demandsteer.toml`; in
that run it took 12.9 minutes (26.5 at 1e7a0e1; it had timed out at the
default 30 minutes in the run at 3b0833a, with sixteen runs sharing the
cores).

The drawn loop's configuration, `signoff/calibration_loop.toml`, judges the
extracted cell. Its figures come from the same `.ci/run` run at commit
8ae66b5. The loop's settling and margin rows run the reduced top of the
loop benches with the extracted cell in place of the schematic.

| Row | Bench | Limit | tt | ss_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|---|
| DRC errors, LVS match | drc, lvs | 0, match | 0, match | | | layout | met |
| Quadrature amplitude mismatch of the loop alone, worst of 2, 3, 4 GHz | loop_quadrature | 0.6 dB | 0.43 | 0.18 | 0.71 | extraction | open at ff_hot |
| The same at 3 GHz | loop_quadrature | 0.6 dB | 0.38 | 0.11 | 0.50 | extraction | met |
| Largest vctrl error from 100 ns after enable | settle | 1 % | 0.28 | 0.30 | 0.33 | extraction | met |
| Amplitude loop phase margin, normal operation | loop_stability | 45 deg min | 106.8 | 61.1 | 92.4 | extraction | met |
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
corner crossings and sub-band edges, outside CI. `make wire-lead` extracts
the drawn loop with wire resistance (`make extract-rc`) and runs the
`wire_lead` bench at the three corners, outside CI (17 minutes at ff_hot,
over 40 at ss_cold). `.ci/run` installs what CI
needs and calls `make test`.

## Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and `demandsteer.spice`, the analog top |
| benches/ | ngspice decks and their shared includes |
| logic/ | `decoder.sv`, its testbench, the co-simulation wrapper and truth-table writer, and `flow/` (the OpenROAD configuration and SDC) |
| scripts/ | `phase_error.py`, `loop_gain.py`, the decoder bench runner, and `decoder_flow.sh` with its report reader `flow_figures.py` |
| layout/ | `calibration_loop.py` (the drawn loop, with the hand-placed Q core), `merge_fingers.py`, `centroid_check.py` and `render_layout.py` (the PNGs) |
| signoff/ | `demandsteer.toml`, `calibration_loop.toml`, the copies of the locked limits, `pending` |
| crossings/ | `crossings.toml`, the corner crossings and sub-band edges run outside CI |
| tests/ | pytest tests, `cases/`, `fixtures/`, `faults/` |
| doc/ | `design_review.rst`, `design_notes.rst`, `datasheet.rst`, `decoder_flow.rst`, and the layout PNGs |

## Verification

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at every
corner of its row. Loop figures (`quadrature`, `settle`, `loop_stability`) use
`demandsteer_loop`, the top without the adder, whose I and Q ports are loaded
by the adder's measured port capacitance (`adder_ports`), because the adder's
steering logic is static there and dominated the transient time. Each loop
bench closes the loop itself between the amplifier output (`amp_out`) and the
loop switches (`loop_in`). `loop_stability` breaks it there and measures the
loop gain in normal operation, with the detector bus off, by double
injection at six tones from 2.5 to 40 MHz after lock
(`scripts/loop_gain.py`). `settle` takes the mean of vctrl over each RF
period and reads its largest error from 100 ns after enable to the end of
the run, against the mean over 380 to 420 ns. Every loop bench prints the
drift of vctrl between two late windows beside its figure. `settle` also
prints the release time, the time from release to the last sample outside
the 1% band, the overshoot and the error at the 100 ns instant. The drawn
loop's configuration runs `settle` and `loop_stability` on the same top
with the extracted cell in place of the schematic and its wire estimates
(`benches/device_drawn.inc`). `tuning_margin` opens the loop, forces vctrl and bisects it at
the eight sub-band edges until |Q| = |I| by AC, and prints the least
distance of the locks to the window from 0.15 V to vdd - 0.15 V and the
least DC gain of a copy of the error amplifier with its output servoed to
each lock. Its two rows run at ss_cold and ff_hot swept over -40 and 85 C
and 1.08 and 1.32 V, which reaches both gm/C extremes. `decoder_flow` runs
the decoder through the kit's stock OpenROAD flow at its slow and fast
corners with a 5% derate (`doc/decoder_flow.rst`). The function benches run
`logic/decoder.sv` in ngspice through d_cosim. Block benches without a row of
their own (`balun_enable`, `balun_gain`, `bias_enable`, `adder_gain`,
`detector_offset`, `error_amplifier`, `balun_output`) are run by hand with
`signoff sim`, not in CI.

The table gives the time of each bench in the `.ci/run` run on a clean clone
at commit 8ae66b5, where `make test` runs both configurations side by side
on 8 cores, read from the start and end of each run's folder.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| loop_stability (extraction, calibration_loop.toml) | 3 | 17.2 min | 51 min |
| function_all | 1 | 12.9 min | 13 min |
| loop_stability | 3 | 8.2 min | 25 min |
| settle (extraction, calibration_loop.toml) | 3 | 7.6 min | 23 min |
| function_octants | 3 | 5.8 min | 17 min |
| loop_quadrature (extraction, calibration_loop.toml) | 9 | 5.5 min | 47 min |
| phase_3g | 3 | 5.4 min | 16 min |
| settle | 3 | 3.7 min | 11 min |
| power | 1 | 3.4 min | 3 min |
| quadrature | 54 | 2.7 min | 95 min |
| adder_switching | 3 | 1.8 min | 5 min |
| tuning_margin | 8 | 1.5 min | 8 min |
| decoder_flow | 1 | 1.2 min | 1 min |
| s11, cmfb_stability, startup, adder_ports, state0_gain, decoder_sim | 16 | under 0.2 min | under 1 min |

That `.ci/run` took 26 minutes in all, inside the 30-minute aim. The run at
1e7a0e1 took 51 minutes, with every bench about twice as long, also
`decoder_flow` (2.1 minutes), whose design is the same at both commits, so
the speed of the machine that runs CI sets much of the total. The drawn loop's `loop_stability`
runs, 1150 ns transients on the extraction, are the longest.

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
PCells (`make layout`, pictures in `doc/calibration_loop.png` and
`doc/q_core.png`, made by `make layout-png`). Its schematic reads the four
block files with `.include`. The Q core is placed by hand: every device on
q_p or q_n, the bank and the detectors' couplings sit at coordinates that
the script names, around two mirror-symmetric TopMetal1 spines, each Q
terminal rising to its spine on a via tower, and no Q net enters the
channel; the pair and the varactors are cross-quads. The rest of the loop
stays in two rows beside the core, over a vss floor with TopMetal1 risers
(design notes, section 10). `signoff/calibration_loop.toml` judges the
drawn cell: the kit's DRC, LVS against the schematic, the extraction, the
row `loop_quad_mismatch` on the extracted netlist, the project rows
`loop_quad_mismatch_3ghz` (the same at 3 GHz alone),
`loop_settle_drawn` and `loop_stability_drawn`, which hold the loop's
settling and margin on the extracted cell with the rest of the loop
benches' reduced top around it, and the project row `centroid_error`. The extraction is Magic's capacitance-only netlist with
the MOS fingers of each device merged into one instance (`make extract`,
`layout/merge_fingers.py`).

On this drawing each Q node carries 92.3 fF in the capacitance extraction
(the two within 0.1%), of which 64.8 fF are the devices' own metal and the
capacitor plates, against the plan's 80 fF (the first drawing: 221 and 231
fF), and the Q wiring from the pair's drains to the varactors is 1.39 ohm
against 2 ohm (a DC solve of the extraction with wire resistance, `make
extract-rc`). `make wire-lead` runs the `wire_lead` bench at the three
corners: held-vctrl AC of both extractions side by side. It is not a row
of CI, because a corner took 17 minutes at ff_hot and over 40 at ss_cold;
it finds the resistance extraction 22 to 43 degrees behind in quadrature
phase (at ss_cold at 2 and 3 GHz only), nearly
all of it from the input coupling and the pair's gate feed, which are still
in the rows (design notes, section 10.3; pending).

The whole-circuit rows of `signoff/demandsteer.toml` still simulate the
cell's schematic with the drawing budgets as its wire estimates: 80 fF on
each Q node, the wiring that the first drawing put on the pair's gates,
the detector nodes, I and vctrl, and the present drawing's 66 fF on the
amplifier output (design notes, sections 9 and 12.3). On the extraction the whole circuit's settle run took three
times as long (design notes, section 10.5), so those rows have not moved to
it (pending); the loop's own settle and margin rows run it in the drawn
loop's configuration.

`loop_quadrature` drives the I ports through the balun's transistors from
the 50 ohm source and the 100 fF pad, as the whole circuit does, so that its
drive follows the corner and the supply of every run. It loads I with the
20 fF route estimates and I and Q with the adder's 47 fF port capacitance,
takes its bias from the bias block and closes the loop through the loop
switches, with enable rising at 0.

`loop_quadrature` integrates with the default (trapezoidal) rule at a
whole number of steps to the RF period and at most 5 ps, because Gear at a
40th of the period damps the RF and read the balance about 0.02 dB low
(design notes, section 12.1). It prints the drift of vctrl from 95 to 100
ns to 145 to 150 ns, and the late drift from 125 to 130 ns. Beside the
locked row, the project row `loop_quad_mismatch_3ghz` holds the 3 GHz
points at each corner on their own, because the pending entry of the
locked row for ff_hot and 2 GHz would hide a miss there.

The table gives the `loop_quadrature` figures on the extraction of the
hand-drawn Q core, from the `.ci/run` run on a clean clone at commit
8ae66b5. The limit is 0.6 dB. Supply is the current of the whole bench,
balun included.

| Corner | Frequency | Q/I | I amplitude | Q amplitude | vctrl | Drift | Late drift | Supply |
|---|---|---|---|---|---|---|---|---|
| tt | 2 GHz | +0.43 dB | 45.7 mV | 48.0 mV | 0.312 V | -0.2 mV | -0.03 mV | 17.6 mA |
| tt | 3 GHz | +0.38 dB | 33.0 mV | 34.5 mV | 0.473 V | -0.9 mV | -0.17 mV | 17.6 mA |
| tt | 4 GHz | +0.03 dB | 24.8 mV | 24.9 mV | 0.771 V | -0.7 mV | -0.10 mV | 17.6 mA |
| ss_cold | 2 GHz | +0.17 dB | 35.4 mV | 36.1 mV | 0.608 V | -0.8 mV | -0.35 mV | 11.0 mA |
| ss_cold | 3 GHz | +0.11 dB | 25.1 mV | 25.4 mV | 0.648 V | +0.9 mV | -0.15 mV | 11.0 mA |
| ss_cold | 4 GHz | -0.18 dB | 18.6 mV | 18.2 mV | 0.758 V | +5.4 mV | +0.15 mV | 11.0 mA |
| ff_hot | 2 GHz | +0.71 dB | 47.5 mV | 51.5 mV | 0.394 V | +1.7 mV | +0.16 mV | 26.3 mA |
| ff_hot | 3 GHz | +0.50 dB | 35.1 mV | 37.2 mV | 0.590 V | +1.7 mV | +0.20 mV | 26.3 mA |
| ff_hot | 4 GHz | +0.02 dB | 26.8 mV | 26.9 mV | 0.843 V | +0.4 mV | +0.05 mV | 26.3 mA |

The first drawing, with its long Q lanes, fell short by 0.56 to 0.77 dB at
4 GHz with vctrl near the top of the window. The hand-drawn core holds 4
GHz within 0.18 dB at every corner with vctrl at 0.76 to 0.84 V, and misses
only at ff_hot and 2 GHz, by 0.11 dB, with Q above I. There the lock takes
vctrl to 0.39 V, well under the error amplifier's balance point (0.80 V at
ff_hot), so its offset holds the Q detector 2.7 mV above the I detector,
and the Q detector's nodes carry more channel wiring than the I detector's
(design notes, sections 10.4 and 12.2). The error amplifier's PMOS cascodes
are sized so that its mirror copies within 0.3% at ff_hot; with the
earlier cascodes ff_hot and 3 GHz read 0.605 dB (design notes, section
12).

### Corner crossings

The crossings were not run again on the design re-centred on the budgeted
wiring. The tuning-margin rows now hold the two gm/C extremes in CI. The
figures below are those of the design of commit 1b91e5e.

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
locked inside the window (vctrl 0.21 to 0.73 V) with 0.01 to 0.32 dB of
mismatch on that design. The current design does not: band 1 finds no lock
at ff, -40 C, 1.32 V anywhere in the band, nor near its lower edge at
1.08 V, so at ff, -40 C, 1.32 V the 3 GHz rows fail (pending,
tuning_margin). At ss, 85 C, 1.08 V, wcs every edge misses, with 0.45 to
2.61 dB of mismatch and vctrl at 0.73 to 0.86 V. The held-vctrl map at that crossing
(the hand-run deck of design notes 8.4) finds no lock at six of the eight
edges even with vctrl at 1.2 V, so there the integrator's gm/C is below the
tuning range. The misses of this section (the sub-band edges at the lowest
gm/C, settling at the highest gm/C and the state-0 gain at 1.08 V and 85 C)
are not mended and stand on the pending list.
