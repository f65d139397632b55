.. ==========================================================================
.. decoder_flow.rst    decoder through the stock OpenROAD flow
.. ==========================================================================

==================
Decoder flow notes
==================

1 Flow
======

The decoder RTL is synthesised, placed, routed and timed by
OpenROAD-flow-scripts on the ihp-sg13g2 platform, through
``scripts/decoder_flow.sh`` and the configuration in ``logic/flow``. The
script runs the flow's ``finish`` target in ``$SIGNOFF_DIR`` (``build/decoder_flow``
when run by hand, or ``make logic-flow``), so nothing is written under
``$FLOW_HOME``. It then prints three figures parsed from the finish report, the
detailed router's log and its DRC report (``scripts/flow_figures.py``). A
failed flow step, a missing report or a line that cannot be read ends the
script with a non-zero exit and a message. The flow's LVS target fails as
installed and is not run.

The flow is configured with the settings below.

=====================  ==============================================================
Setting                Value
=====================  ==============================================================
CORNERS                slow fast
SLOW_LIB_FILES         kit standard cells, slow 1.08 V 125 C
FAST_LIB_FILES         kit standard cells, fast 1.32 V -40 C
Synthesis library      the platform's typical 1.20 V 25 C view (flow default)
CORE_UTILIZATION       30%, core margin 17.5 um for the supply rings
PLACE_DENSITY          0.60
CTS_CLUSTER_SIZE       8 (Liberty fanout limit)
CTS_BUF_DISTANCE       100 um
HOLD_SLACK_MARGIN      0.05 ns
MAKE_TRACKS            0.48 um in x and 0.42 um in y on Metal1 to Metal5
FASTROUTE_TCL          layer adjustment 0.3 on Metal2 to Metal5
FILL_CELLS             sg13g2_fill_1, sg13g2_fill_2 (no decap cells)
OR_SEED                20731
NUM_CORES              1
=====================  ==============================================================

2 Constraints
=============

The load strobe is the only clock. The decoder registers code[5:0] on its
rising edge, and reset_n clears the register asynchronously. The port
constraints in ``logic/flow/decoder.sdc`` are listed below.

=================  ======================================================================
Port or object     Constraint
=================  ======================================================================
load               clock, 10 ns (100 MHz), uncertainty 0.2 ns setup and 0.05 ns hold
code[5:0]          input delay 2 ns after the load edge, for both setup and hold
test[1:0]          input delay 2 ns after the load edge
reset_n            at most 5 ns to the register reset pins, removal not checked
every output       output delay 2 ns, load 10 fF
every input        driven by sg13g2_buf_4
every path         derate 0.95 early and 1.05 late, on cells and nets
=================  ======================================================================

The hold figure assumes that the bus holds code until its input delay has
passed. reset_n must be released while load is idle, because its removal
against load is not checked.

3 Results
=========

The figures of the bench are listed below. They come from ``signoff sim
signoff/demandsteer.toml decoder_flow`` at commit 10dc6d7. The bench has no
analog corner, so signoff files them under tt. Each is the worst over the
slow and fast Liberty corners with the derate applied.

====================  ========  ======  ======================================
Figure                Value     Limit   Worst path
====================  ========  ======  ======================================
setup_slack_ns        4.46      >= 0    reset_n to state[3] reset pin, slow
hold_slack_ns         1.82      >= 0    code[5] to state[5], slow
route_violations      0         <= 0    detailed router, after 4 iterations
====================  ========  ======  ======================================

The finish report prints slack to 10 ps, so the figures carry two decimals.
The corners were separated in an OpenROAD session that read the same run's
final database, SDC and SPEF, with and without the derate. Its worst slack
for each path group is given below in ns.

============================  ============  ============  =============  =============
Path group                    slow, derate  fast, derate  slow, none     fast, none
============================  ============  ============  =============  =============
load, setup                   5.679         5.789         5.774          5.789
reset_n bound (path delay)    4.457         4.788         4.469          4.793
load, hold                    1.817         1.897         1.834          1.904
============================  ============  ============  =============  =============

The routed block holds 110 standard cells (6 sg13g2_dfrbpq_1 registers, 29
repair buffers and 3 clock buffers) with 1,232 um^2 of cell area, in a die of
9,855 um^2 that is mostly the ring margin. The finish report shows no slew,
capacitance or fanout violation. The GDS is streamed but not checked by
KLayout's DRC.

4 Run time
==========

The bench took 131 s of CPU time (116 s user and 15 s system) in 130 s of
wall time on one core, at commit 10dc6d7. Three steps take most of it, as
listed below from the flow's own logs of that run. Pin access of the 38 cell
patterns is computed in both routing steps and is the slowest part, and its
time varied by about 10 s between runs on the shared machine.

======================  ==========  ================================================
Step                    Wall (s)    Main cost
======================  ==========  ================================================
5_1_grt                 27          pin access, 25 s
5_2_route               29          pin access, 15 s, then four router iterations
4_1_cts                 11          clock tree synthesis, 10 s
every other step        14
======================  ==========  ================================================

The remaining wall time is taken by the flow's make calls and tool start-ups.
Three runs of the same configuration gave identical databases at every
step, so the result is reproducible with the fixed seed.

5 Failures met
==============

No design failure was met. The first run of the configuration routed with no
violation and met both slack rows at both corners.
