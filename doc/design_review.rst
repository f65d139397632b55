.. ==========================================================================
.. design_review.rst    faults found in the architecture, fixes and tests
.. ==========================================================================

===============================
demandsteer design review table
===============================

1 Review
========

The architecture was reviewed against the specification before any circuit
was designed. Each finding below names a case that fails, its severity, the
fix that was folded into the architecture and the test or run that covers it.
A second set of cases (C1 and C2) was raised later from the architecture
alone and was checked by simulation where a circuit exists. A third set
(F1 to F6) came from reading the first cut's CI run and its waveforms, and F7
to F11 from the extraction of the drawn loop and the runs that followed it.
R14 to R23 are the cases of the shared review of the drawn loop and of the
revised plan, and F12 and F13 came from the extraction with wire resistance
of the hand-drawn Q core. F14 corrects what the documents said of band 1 at
fast and cold, F15 came from the amplitude loop on the extraction, and F16
from the balance of the repaired loop.

2 Findings
==========

The table lists every finding. "Covered" means the named test runs in CI now.
"To come" means the test belongs to a part that is not built yet and is listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test, status
   * - R1
     - The loop locks large-signal amplitudes while the rows read small-signal
       AC. A DC-coupled integrator pair at 0.05 V overdrive reads 0.9 to 2.35 dB
       high in AC at the held control voltage.
     - blocks rows
     - AC-coupled integrator input with its own replica bias, a pair sized for
       0.1 dB of compression at 100 mV differential, and identical couplings on
       both axes.
     - ``quadrature`` prints the mismatch from the transient and from AC, and
       ``quad_mismatch`` judges both. Covered. The model's two gm values are to
       come.
   * - R2
     - The 0.6 dB mismatch budget did not close at ss_cold, 4 GHz.
     - blocks quad_mismatch
     - More detected signal, detector and amplifier offset budgets at 3 sigma.
     - ``quad_mismatch`` at six mismatch samples, three corners, 2, 3 and
       4 GHz. Covered (run, not met, see pending).
   * - R3
     - Splitting an off adder bit changes its input capacitance, so C_Q moves
       with the state and the held control voltage is wrong for other states.
     - blocks rms_phase_error
     - Every bit steers its whole tail into one of three pairs.
     - ``adder_port_capacitance`` (``adder_ports``, weights 0 and 31, under 1%
       of C_Q) and ``rms_phase_error``. Covered.
   * - R4
     - The tuning range was sized to 1.8, but corners and tracking need 2.0.
     - blocks quad_mismatch at gm/C extremes
     - Ratio of 2.0 in every sub-band, fixed Q-node capacitance budget.
     - ``quad_mismatch`` in CI, and ``make crossings`` at the eight sub-band
       edges at both gm/C extremes (run once, misses at the lowest gm/C,
       see pending).
   * - R5
     - The settling budget did not close.
     - blocks loop_settle
     - Loop bandwidth by formula with the varactors counted, 60 V/us slew.
     - ``loop_settle`` and ``loop_stability``. Covered (loop_stability met,
       loop_settle not met at tt, see pending).
   * - R6
     - Enable, reset and force could fight.
     - blocks loop_settle, breaks a test mode
     - One enable pin. Ground = not enable, force = enable and force,
       amplifier = enable and not loop_open, in ``loop_switches``.
     - ``settle`` starts from power-down. The switch truth table is checked
       by ``tests/test_loop_switches.py``. Covered.
   * - R7
     - Test mode 10 put the bus on the detector filter node.
     - breaks a test mode
     - Bus taps through 200 kohm of rppd.
     - ``loop_stability`` runs with the bus on and 2 pF on each bus line.
       Covered.
   * - R8
     - The 0.26 um length rule broke the S11 budget.
     - costs input_match margin
     - CG and CS devices and the CG bias source at 0.13 um.
     - ``input_match``. Covered.
   * - R9
     - Two planted faults as first planned could not fail a row.
     - blocks the faults check
     - Centroid test for the layout fault, Q detector load fault for the
       model.
     - The two faults of this stage are in CI. Swapped decoder tables fail
       ``decoder_bench``. The balun CG at half its fingers fails
       ``input_conductance_min`` but not ``input_match`` (listed miss). The
       detector load and layout faults are to come.
   * - R10
     - The CI time budget left out faults, the drawn loop and stability runs.
     - costs CI
     - 210 CPU minutes with those counted, quadrature deck trimmed.
     - CPU times in the README's verification section. Covered.
   * - R11
     - Budget arithmetic.
     - cosmetic
     - Corrected in the architecture.
     - None needed.
   * - C1
     - PMOS varactors at L of 0.26 um reach a Q near 10 at 4 GHz, and a
       quasi-static model hides that loss.
     - blocks rms_phase_error
     - Held (simulated): lv PMOS and NMOS varactors at L = 0.26 um both read
       Q of 10 to 15 at 4 GHz with the non-quasi-static model, and 260 to
       800 without it. The varactors are NMOS inversion-mode pairs, DC-coupled
       to Q and simulated with ``rfmode=1``, so every row carries their loss.
       They are written finger by finger, as the drawn view is simulated
       (F10), which reads Q of 12 to 45 at 4 GHz. A negative conductance
       cannot cancel that loss (F11), and -1.7 to +4.4 degrees of quadrature
       error are left on the schematic, which stay open.
     - ``quadrature_phase`` (project row, quadrature error at 2, 3 and
       4 GHz, six samples, three corners). Covered.
   * - C2
     - The loop drawn as four separate cells leaves the Q wiring undrawn and
       unchecked, and 3 ohm of wire costs about 2 degrees.
     - blocks the drawn-loop rows
     - The calibration loop is drawn as one cell (``make layout``) that
       places and wires the four blocks, and its extraction replaces the
       schematic in every row. Magic's extraction with wire resistance
       matches the schematic but simulates too slowly, so the rows take the
       capacitance extraction and the Q resistance is estimated from the rc
       netlist (7.2 to 7.8 ohm, about 5 degrees of lead).
     - DRC, LVS and extraction in ``signoff/calibration_loop.toml``, with
       ``loop_quadrature`` and the centroid row. Covered. The Q resistance
       is listed in pending with a 'tool:' reason.
   * - F7
     - The drawn loop puts about 255 fF of wiring on each Q node against the
       20 fF that the schematic carried, and the tuning range runs out at
       4 GHz (Q 3.6 dB below I at tt with vctrl at 0.99 V).
     - blocks quad_mismatch and loop_quad_mismatch at 4 GHz
     - Not closed. Seven layout attempts took it from 500 to 221 and 231 fF
       (design notes 8.3), and with F8 to F11 mended the loop alone reads
       0.32 to 3.35 dB on the extraction. The budget of design notes 8.10
       asks for about 80 fF, from a Q core drawn around two short straps.
     - ``quad_mismatch`` and ``loop_quad_mismatch`` on the extraction.
       Listed in pending.
   * - F8
     - The layout script drew bent resistors with the bend length that LVS
       reads, which the kit's model reads shorter: the replica resistor of
       the pair's gate bias extracted 24% low and the pair's gate sat 48 mV
       below the schematic's.
     - skews every extracted bias
     - Resistors longer than 12 um are written in the schematic as drawn,
       with the PCell's leg and bends, and the script draws them as given.
     - LVS compares leg and bends; the operating points of schematic and
       extraction agree to 0.1 mV (design notes 8.4). Covered by LVS.
   * - F9
     - The Q detector's couplings sat at the end of the Q core, so its gate
       and source nets carried 65 to 89 fF against 40 to 47 fF for I, and
       the loop locked Q 1.4 to 4.9 dB below I with the detectors balanced.
     - blocks loop_quad_mismatch
     - The eight couplings sit interleaved next to the detector region and
       their nets read 33 to 57 fF.
     - ``loop_quad_mismatch``. Covered.
   * - F10
     - The schematic wrote RF devices as one device with ng fingers, for
       which the kit's RF model reads a gate resistance that leaves a
       varactor's Q near 4 at 4 GHz; the drawn view is simulated finger by
       finger, with 20% more capacitance.
     - every quadrature and tuning figure
     - Every rfmode=1 device is written finger by finger (w a finger, m
       fingers), and the integrator was re-centred on that form (design
       notes 8.7 and 8.9).
     - ``loop_quadrature`` on both views, the held-vctrl map at the eight
       sub-band edges. Covered by the rows of the quadrature benches.
   * - F11
     - The cross-coupled pair cancelled more than the low-frequency output
       conductance, so the integrator was bistable with mismatch (q_p and
       q_n up to 470 mV apart); this was the quadrature-phase spread of the
       mismatch samples (up to 13.6 degrees).
     - blocks quadrature_phase, corrupts quad_mismatch
     - Four fingers a side with one tail resistor leave 320 to 506 uS of
       differential conductance at low frequency at every corner (design
       notes 8.8).
     - ``quadrature_phase`` with six samples at three corners. Covered; the
       row stays open for the lead of F10.
   * - F1
     - The loop was not settled when the rows read it. The Q common mode
       started at vdd and fell for 60 to 150 ns after enable, the detectors
       read the fall as amplitude, and AC-coupled varactor gates relaxed
       after every vctrl step (``settle``: 14.8, 89.0, 21.6%).
     - blocks loop_settle and every loop row
     - Integrator nodes held at their operating levels in power-down,
       DC-coupled varactor pairs on a virtual ground with no feed resistor,
       detectors driven on gate and source from opposite sides so that an
       input common-mode step cancels.
     - ``loop_settle`` and the late drift printed by ``quadrature``,
       ``settle`` and ``loop_stability``. Covered.
   * - F2
     - At ss_cold the integrator tail sat at 0.125 V, the trim loads were
       off and the common-mode loop had no gain.
     - blocks every ss_cold row
     - Pair gate replica with its own low-overdrive source, output common
       mode at 0.6 vdd, fixed loads below the pair current.
     - ``cmfb_stability`` at three corners. Covered.
   * - F3
     - Detector and amplifier mismatch spread the lock over -1.28 to
       +0.74 dB at tt, about twice the random budget.
     - blocks quad_mismatch
     - Offset budget in the design notes, gate-and-source drive of the
       detectors, larger amplifier devices, more I amplitude from the
       balun.
     - ``quad_mismatch`` at six samples, three corners, 2, 3 and 4 GHz.
       Covered (run, see pending).
   * - F4
     - The quadrature phase read 6.3 to 7.9 degrees at ff_hot and 2 GHz, and
       the project row judged tt only.
     - puts the model's peak row at risk
     - Feed-resistor lead removed with the DC-coupled varactors, gate
       resistors lowered, cross-coupled pair current switched with the band
       code. The band switching was later removed, because it made the
       integrator latch with mismatch (F11).
     - ``quadrature_phase`` now at tt, ss_cold and ff_hot. Covered (run,
       see pending).
   * - F5
     - The adder's replica bias loop railed at ff_hot and the state-0 gain
       fell to -23.4 dB, which no ratio row saw.
     - hides a dead stage
     - Cascoded tail reference as the loop target, lower tail unit and
       larger loads.
     - ``state0_gain`` (project row, within 3 dB of its tt value at every
       corner). Covered.
   * - F6
     - The phase margin was read from a step's overshoot, which assumes two
       poles and cannot see a doublet's tail.
     - can pass an unstable or slow loop
     - Loop gain measured by double injection at the amplifier output, six
       tones in one transient.
     - ``loop_stability`` with ``scripts/loop_gain.py`` and its tests.
       Covered.
   * - R14
     - The drawn Q wiring (221 and 231 fF) left no tuning range at 3 and
       4 GHz, and the loop alone locked with Q 0.6 to 3.4 dB below I.
     - blocks every binding row on the extraction
     - Q core to be drawn by hand around two straps, with a budget of 80 fF
       a Q node and 2 ohm to the varactors. The schematic now carries that
       budget (design notes 9).
     - Q-node table in the design notes (9.1), and ``loop_quad_mismatch``
       on the extraction. Run; the redrawn core is to come (pending).
   * - R15
     - At the lowest gm/C (ss, 85 C, 1.08 V, wcs) the integrator could not
       reach six of the eight sub-band edges, and no CI row ran there.
     - blocks quad_mismatch inside the operating range
     - Pair and balun re-centred on the budgeted wiring, band-switched
       varactors, a temperature-rising share of the pair current (design
       notes 9.2).
     - ``tuning_margin`` at ss_cold and ff_hot, swept over -40 and 85 C and
       1.08 and 1.32 V. Covered (run, not met, see pending).
   * - R16
     - The detectors saw about half of a 24 to 47 mV I swing, against the
       75 mV that the offset budget assumes.
     - blocks quad_mismatch with mismatch
     - Larger couplings against the detector nodes' wiring; matched gain
       stages were tried and not adopted (design notes 9.3).
     - ``detector_drive_mv`` printed by ``quadrature``, and
       ``quad_mismatch`` at six samples. Run, not met (pending).
   * - R17
     - The settle bench read vctrl 104 ns after enable, because its include
       set the enable time again, and the loop missed its timing budget.
     - blocks loop_settle
     - One enable time, read exactly 100 ns after the edge; release,
       settling from release and overshoot printed (design notes 9.5).
     - ``loop_settle`` with ``release_ns``, ``settle_from_release_ns`` and
       ``overshoot_pct``. Run; met at tt, ss_cold and ff_hot after the
       repairs of design notes 9.8 (0.67, 0.81 and 0.65% in ``signoff sim``
       runs), with the plan's crossover and settling terms still missed
       (pending, loop_timing_budget).
   * - R18
     - The Q wire resistance was estimated and never simulated.
     - blocks rms_phase_error on the drawn loop
     - Q core budget of 2 ohm and an AC bench on the resistance extraction.
     - The hand-drawn core reads 1.39 ohm from the pair's drains to the
       varactors (DC solve of ``make extract-rc``); ``wire_lead`` (``make
       wire-lead``, not in CI) finds the resistance extraction 23 to 42
       degrees behind at tt, the Q wiring +1.9 degrees (design notes 10.3).
       Open (pending).
   * - R19
     - A larger I swing or larger couplings alone cannot give the detector
       drive without breaking the integrator's compression line or the Q
       budget.
     - costs the offset budget
     - Matched gain stages ahead of the detectors, with their current,
       input capacitance and gain match in the budgets.
     - Tried (design notes 9.3): 49 to 57 mV at ss_cold for 1.3 mA, not
       adopted within the power budget. Open (pending).
   * - R20
     - The 80 fF wiring budget was set from a lock at tt.
     - blocks the tuning range at the lowest gm/C
     - The schematic carries 80 fF on Q and the drawn gate wiring, and is
       re-centred against the tuning-margin row.
     - ``tuning_margin``. Covered (run, not met, see pending).
   * - R21
     - The tuning-margin row ran the highest gm/C at 1.32 V and accepted
       locks where the amplifier has lost its gain.
     - blocks the tuning range at the narrowest window
     - The row sweeps vdd over 1.08 and 1.32 V with temperature and holds
       the least amplifier gain at the lock to 46 dB.
     - ``tuning_amplifier_gain``. Covered (run, not met, see pending).
   * - R22
     - The resistance-extraction bench printed the wire's lead under no
       limit.
     - lets a 7.5 ohm core pass
     - A project row on the lead of the resistance extraction.
     - The bench is built; a corner takes 17 to over 40 minutes, so it runs as
       ``make wire-lead`` with its figures recorded, not as a row of CI, and
       the lead misses (pending, wire_resistance_lead).
   * - R23
     - A 20-80% slope fails a loop that meets the settle row.
     - misjudges the loop
     - Release time and time from release to the 1% band, with crossover
       and margin from ``loop_stability``.
     - ``settle`` prints both terms; ``loop_stability``. Covered.
   * - F12
     - The row's NMOS sources and the core's loads reached their supplies up
       thin Metal4 columns through one or two vias a level: 59 to 73 mV under
       the tail mirror, 55 mV at the loads, and 4.1 mA less loop current in
       the extraction with wire resistance than without.
     - bias off by 35% on the drawn loop
     - A vss floor under the lower row with TopMetal1 risers, NMOS sources on
       vss drawn onto the tie strip, and vdd risers for the core's loads
       (design notes 10.3).
     - Hand runs of both extractions: 9.9 and 24.6 mV left, 0.94 mA. No CI
       test; the rows simulate the capacitance extraction (pending, tool).
   * - F13
     - The input coupling's top plate sits 36 ohm from the I port and the
       pair's gates 71 ohm from the coupling, through vias and columns of
       the rows, in series with the 1.9 pF coupling and the pair.
     - 12 to 14 degrees of quadrature each at 3 GHz
     - The input coupling and gate feed inside the core beside the pair, on
       short wide straps.
     - ``wire_lead`` (``make wire-lead``). Open (pending,
       wire_resistance_lead).
   * - F14
     - The documents said every sub-band edge locks at ff, -40 C (1b91e5e);
       band 1 of the current design finds no lock there at 1.32 V.
     - misleads users
     - The README, datasheet and pending state the failing case.
     - ``tuning_margin``. Open (pending).
   * - F15
     - On the extraction at ss_cold the loop kept 29 degrees and rang
       through the 1% band past 100 ns.
     - misses loop_settle
     - Amplifier mirrors 0.5 um long, detector load 15 kohm.
     - ``loop_settle_drawn``, ``loop_stability_drawn``. Covered.
   * - F16
     - Q/I at ff_hot and 3 GHz read 0.605 dB: the amplifier's PMOS mirror
       cascode ran in triode, offsetting the detectors.
     - misses loop_quad_mismatch
     - PMOS cascodes twice as wide.
     - ``loop_quad_mismatch_3ghz``. Covered.
