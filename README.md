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

RESULTS_TABLE

## Set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with the
Icarus shim for d_cosim, Icarus Verilog, Python 3 and the sign-off command
`signoff`, which judges every row. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed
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

VERIFICATION
