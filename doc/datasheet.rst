.. ==========================================================================
.. datasheet.rst    ports, blocks and operating modes of demandsteer
.. ==========================================================================

======================
demandsteer datasheet
======================

1 Description
=============

demandsteer is a 6-bit active vector-sum phase shifter for 2 to 4 GHz on
sg13_lv MOS in IHP SG13G2, supplied from 1.08 to 1.32 V over -40 to 85 C. The
single-ended input is matched to 50 ohm through a 100 fF pad. The output is
differential and drives the next stage's 100 fF a side. Its measured figures
are listed in the README's results table, each with the run that made it.

2 Ports
=======

The analog top is the subcircuit ``demandsteer`` in
``circuits/demandsteer.spice``. The decoder (``logic/decoder.sv``) drives the
state and test inputs on chip.

.. list-table::
   :header-rows: 1
   :widths: 30 12 58

   * - Port
     - Direction
     - Function
   * - rf_in
     - input
     - RF input at the pad, 50 ohm
   * - out_p, out_n
     - output
     - differential output
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - enable
     - input
     - high powers every block and releases vctrl, low holds vctrl at ground
   * - band0, band1
     - input
     - sub-band: 0 is 3.36 to 4.00 GHz, 1 is 2.83 to 3.36, 2 is 2.38 to 2.83,
       3 is 2.00 to 2.38
   * - sign_i, sign_q, weight_i[4:0], weight_q[4:0]
     - input
     - decoded state, CMOS levels
   * - loop_open, force, bus_enable
     - input
     - decoded test mode
   * - vctrl_force
     - analog input
     - drives vctrl while force is high
   * - bus_i, bus_q
     - analog output
     - detector outputs through 200 kohm while bus_enable is high

Each frequency takes the one band code of its sub-band at every corner. On
the current design sub-band 1 finds no lock at ff, -40 C, 1.32 V, and none
near its lower edge at ff, -40 C, 1.08 V (listed as pending).

3 Decoder
=========

The decoder registers ``code[5:0]`` on the rising edge of ``load`` and clears
it to state 0 while ``reset_n`` is low. State k shifts the output phase by
k x 5.625 degrees. The quadrant ``k[5:4]`` sets the signs, and ``k[3:0]``
indexes a table of round(31 cos) and round(31 sin) of k x 5.625 degrees that
gives the two weights, with the axes swapped in quadrants 1 and 3. A set sign
subtracts its axis. ``test[1:0]`` is decoded without a register, as the table
shows.

.. list-table::
   :header-rows: 1

   * - test[1:0]
     - loop_open
     - force
     - bus_enable
     - Mode
   * - 00
     - 0
     - 0
     - 0
     - normal operation
   * - 01
     - 1
     - 1
     - 0
     - loop open, vctrl forced from vctrl_force
   * - 10
     - 0
     - 0
     - 1
     - loop closed, detectors on the bus
   * - 11
     - 1
     - 1
     - 1
     - forced and on the bus

The vctrl switches obey ground = not enable, force path = enable and force,
amplifier path = enable and not loop_open, so no two paths ever fight.

4 Blocks
========

Each block is one hand-written subcircuit in ``circuits/``. The table gives
the point each block is sized for at tt. Measured figures are in the README,
each with its run.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Function
     - Design point
   * - bias
     - constant-gm beta multiplier with start-up and power-down
     - sized for five 25 uA outputs that track 1/R
   * - balun
     - CS/CG active balun with a replica-biased CG device, DC-coupled pair
     - sized for Re(Yin) of 16 to 26 mS, with a 3.3 mA pair tail into about
       190 ohm loads that drive the wired I nodes
   * - integrator
     - AC-coupled NMOS pair with a corner-flat current, PMOS loads with
       common-mode trim, a cross-coupled pair that leaves the low-frequency
       conductance positive,
       three DC-coupled NMOS varactor pairs on vctrl and its followers,
       power-down holds
     - sized for the budgeted wiring (80 fF on each Q node, the drawn gate
       wiring), a 9.0 mA tail at tt whose share of ib rises with temperature,
       and varactors simulated finger by finger
   * - band_bank
     - two binary cap_cmim steps a side, NMOS switches to ground
     - sized for steps of about 225 and 620 fF a side, so that 2.00 GHz locks
       inside the window at tt, ss_cold and ff_hot
   * - detector_pair
     - two full-wave class-B PMOS detectors in weak inversion, each device
       driven on its gate from one side and on its source from the other,
       replica bias
     - sized for 5 uA a device at idle into 15 kohm, through 150 fF
       couplings with 8 kohm gate and source feeds
   * - error_amplifier
     - symmetrical OTA with cascoded outputs
     - sized for a 62 uA tail and a current gain of 10 through 0.5 um
       mirrors, 4.1 mS at tt (``error_amplifier``, ``signoff sim``,
       design notes, section 11.2), with PMOS output cascodes wide enough
       for the mirror to copy within 0.3% at ff_hot (design notes, section
       12.3)
   * - loop_switches
     - vctrl ground, amplifier, force and bus switches with their logic
     - truth table as in section 3, vctrl released about 16 ns after enable
       at tt
   * - vector_adder
     - per axis five binary cells, each steering its whole tail into a
       positive, negative or dummy pair, shared rppd loads
     - sized for 2.3 mA in every state at tt, 376 ohm loads and 47 fF a side
       at each port

5 Drawn calibration loop
========================

The integrator, band bank, detectors and error amplifier are drawn as one
cell, ``calibration_loop``, by ``layout/calibration_loop.py`` (``make
layout``) from the kit's PCells. The Q core is placed by hand: the pair,
loads, cross-coupled pair, varactors, bank and the detectors' couplings
sit around two mirror-symmetric TopMetal1 spines, each Q terminal rising
to its spine on a via tower, and no Q net enters the wiring channel. The
rest of the loop sits in a lower NMOS row over a vss floor and an upper
PMOS, resistor and capacitor row, on either side of the channel. The
integrator pair and the varactor pairs are cross-quads, and the detector
devices and the amplifier inputs are common-centroid rows, all with dummies.
The cell passes the kit's DRC and matches its schematic in LVS, and the
drawn loop's own row simulates its capacitance extraction with the MOS
fingers merged (``make extract``). The figures below are made by ``make
layout-png`` from the built GDS: the whole cell, and the Q core alone.

.. image:: calibration_loop.png
   :width: 100%

.. image:: q_core.png
   :width: 100%

The table gives the wiring on the loop's key nodes in the capacitance
extraction of this drawing (``make extract``, every capacitor on the net
summed), and the Q wiring's resistance from a DC solve of the extraction
with wire resistance (``make extract-rc``). The whole-circuit netlist
still carries the first drawing's figures as its wire estimates, and 80 fF
on Q; the loop's own bench carries none, because it simulates the
extraction.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Node
     - Wiring capacitance
     - Series resistance
   * - Q (q_p, q_n)
     - 92.3, 92.3 fF, of which 64.8 fF a node are the devices' own metal
       and the capacitor plates
     - 1.39, 1.39 ohm from the pair's drains to the varactors
   * - pair gates
     - 111, 104 fF
     - 71 ohm from the input coupling to the pair (Magic's network)
   * - detector gate and source nodes
     - 34 to 84 fF
     -

At tt the extraction with wire resistance is 23 to 42 degrees behind the
capacitance extraction in quadrature phase at 2 to 4 GHz (``wire_lead``),
nearly all of it from the input coupling and the pair's gate feed, which
still run through the rows and the channel (design notes, section 10.3).
The whole-circuit rows simulate the schematic, because a run on the
extraction takes about three times as long (design notes, section 10.5).
