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

Every figure below comes from the CI run of `signoff run
signoff/demandsteer.toml` at commit 2f4b026, on the schematic netlists with
estimated wire loads (no layout is extracted yet). The bench is named with
each row, and the three columns are its corners: tt (1.2 V, 27 C), ss_cold
(ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs
passives). Rows marked open are on the pending list.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| RMS phase error, 3 GHz | phase_3g | 2.8 deg | 0.56 | 7.70 | 1.71 | open at ss_cold |
| RMS amplitude error, 3 GHz | phase_3g | 0.5 dB | 0.084 | 1.16 | 0.26 | open at ss_cold |
| Quadrature amplitude mismatch, worst of 2, 3, 4 GHz and 6 samples | quadrature | 0.6 dB | 2.24 | 4.89 | 2.47 | open |
| S11, worst of 2 to 4 GHz | s11 | -10 dB | -13.6 | -12.9 | -12.3 | met |
| vctrl error 100 ns after enable | settle | 1 % | 14.8 | 89.0 | 21.6 | open |
| Supply power | power | 24 mW | 17.9 | | | met |
| Worst state error, 64 states through the decoder | function_all | 5.625 deg | 2.42 | | | met |
| Worst state error, 8 states through the decoder | function_octants | 5.625 deg | 1.31 | 10.12 | 2.12 | open at ss_cold |
| Amplitude loop phase margin | loop_stability | 45 deg min | 66.8 | 68.8 | 67.8 | met |
| Common-mode loop phase margin | cmfb_stability | 45 deg min | 58.7 | no crossing | 52.1 | open at ss_cold |
| Bias start-up time | startup | 1000 ns | 27 | 43 | 13 | met |
| Decoder bench failures, unknown outputs after reset | decoder_sim | 0 | 0, 0 | | | met |
| Peak phase error, model agreement | model | 5.625, 0.5 deg | | | | not built |
| Decoder slack and routing | decoder_flow | 0 | | | | not built |

The project adds rows of its own for what the design review asked of the
blocks.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Adder port capacitance change, weights 0 to 31 | adder_ports | 1 % of 600 fF | 0.053 | 0.033 | 0.050 | met |
| Adder gain error after state changes | adder_switching | 1 % | 0.18 | 0.25 | 0.16 | met |
| Input conductance, lowest and highest | s11 | 16 to 26 mS | 20.5, 21.3 | 16.3, 16.9 | 24.9, 25.9 | met |
| Quadrature phase error, 2, 3, 4 GHz, 6 samples | quadrature | 2 deg | 3.96 | | | open |


## Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the
Icarus shim for d_cosim, Icarus Verilog, Python 3 and the sign-off command
`signoff`, which judges every row. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list in `signoff/pending`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` builds the decoder's truth table and co-simulation image, runs the
pytest suite and then `signoff run signoff/demandsteer.toml`, whole. `make
phase` runs the main job on its own: the 64 states at 3 GHz at tt, with the RMS
phase and amplitude error and the state table. `.ci/run` installs what CI
needs and calls `make test`.

## Repository

The table lists the folders.

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file, and `demandsteer.spice`, the analog top |
| benches/ | ngspice decks and their shared includes |
| logic/ | `decoder.sv`, its testbench, the co-simulation wrapper and truth-table writer |
| scripts/ | `phase_error.py` and the decoder bench runner |
| signoff/ | `demandsteer.toml`, the copy of the locked limits, `pending` |
| tests/ | pytest tests, `cases/`, `fixtures/`, `faults/` |
| doc/ | `design_review.rst`, `design_notes.rst`, `datasheet.rst` |

## Verification

Each bench is a plain ngspice deck in `benches/`, run by `signoff` at every
corner of its row. Loop figures (`quadrature`, `settle`, `loop_stability`) use
`demandsteer_loop`, the top without the adder, whose I and Q ports are loaded
by the adder's measured port capacitance (`adder_ports`), because the adder's
steering logic is static there and dominated the transient time. The function
benches run `logic/decoder.sv` in ngspice through d_cosim. Block benches
without a row of their own (`balun_enable`, `balun_gain`, `bias_enable`,
`adder_gain`) are run by hand with `signoff sim`, not in CI.

The table gives the CPU time of each bench in the CI run at commit 2f4b026,
read from the start and end times of its runs while eight ran at once. One
whole-device 150 ns transient (`power`, tt) took 5.3 minutes.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| quadrature | 54 | 2.9 min | 97 min |
| function_octants | 3 | 8.9 min | 24 min |
| function_all | 1 | 20.8 min | 21 min |
| phase_3g | 3 | 6.7 min | 20 min |
| settle | 3 | 4.6 min | 13 min |
| loop_stability | 3 | 4.0 min | 12 min |
| adder_switching | 3 | 3.4 min | 10 min |
| power | 1 | 5.3 min | 5 min |
| s11, cmfb_stability, startup, adder_ports, decoder_sim, faults | 14 | under 0.1 min | under 1 min |
| total | | | 202 min |

The whole CI run took 34 minutes on 8 cores, over the 30-minute aim, because
`function_all` starts after the quadrature runs. This is on the pending list.
The pytest suite (`tests/`) covers `scripts/phase_error.py` with known
answers, worst values in both orders and damaged inputs, the truth table of
the vctrl switches, and the decoder through the d_cosim bridges.

Two planted faults are applied to copies by the `faults` check. Swapping the
decoder's sine and cosine tables fails `decoder_bench`. Drawing the balun's CG
device with half its fingers fails `input_conductance_min` (12.3 mS at
ss_cold), but not `input_match`, which it moves only to -10.5 dB. That entry
stays on the pending list as a listed miss.

