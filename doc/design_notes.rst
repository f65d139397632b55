.. ==========================================================================
.. design_notes.rst    design failures met on the way, cause and fix
.. ==========================================================================

=========================
demandsteer design notes
=========================

1 Scope
=======

Each note records a failure that was met while the first cut was designed,
its cause and the fix. Figures name the run that showed them. Runs named
"hand run" were plain ngspice decks outside the project benches, at the tt
corner unless stated.

2 Integrator
============

2.1 Common-mode sinks could not raise the output
-------------------------------------------------

The first common-mode feedback trimmed NMOS sinks on the Q nodes, under PMOS
loads sized 8% above the pair current. At ss_cold the loads gave less than the
pair took, the sinks turned off and the output common mode fell to 0.44 V
(``cmfb_stability``, ss_cold, no crossing of unity gain). Sinks can only take
current away. The fix splits each load into a fixed part (88 times the PMOS
reference, 2.2 mA) and a trim PMOS driven by the common-mode amplifier, which
can add or remove current. ``cmfb_stability`` then crossed unity at every
corner.

2.2 Common-mode amplifier in triode
-----------------------------------

With the sense node at 3/4 of the supply the amplifier tail sat at 0.38 V and
its output, which the sinks held at 0.45 V, left the input device in triode.
The loop gain was 0.28 at DC (hand run of ``cmfb_stability``). The sense
divider now weights the output common mode by 3/4 and the supply by 1/4, and
the amplifier loads use L = 1 um.

2.3 Common-mode loop with two low poles
---------------------------------------

The amplifier output (3 MHz) and the Q-node common mode (about 15 MHz) gave
50 to 52 degrees of phase margin, and a larger compensation capacitor made it
worse. A 17.7 kohm rppd in series with the 600 fF compensation capacitor puts a
zero near the second pole. ``cmfb_stability`` then read 80, 89 and 87 degrees
at tt, ss_cold and ff_hot.

2.4 Slow varactor gate bias
---------------------------

The varactor gates were AC-coupled through 1.35 pF and fed from 78 kohm, a
time constant of 105 ns. Every step of vctrl moved the gates, which then
relaxed over 100 ns, so the loop crept for the whole transient. The feeds are
now 3 kohm from a ladder of 2 kohm resistors with 1.35 pF bypass capacitors,
about 4 ns.

2.5 Fixed Q-node capacitance too high for 4 GHz
-----------------------------------------------

With a 4 mA pair and full-size band switches the integrator gain at 4 GHz in
band 0 stayed 1.2 dB below unity at the highest vctrl (hand run of the tuning
map). The pair now runs at 5 mA (gm near 14 mS) and the band switches are half
as wide, which brought the 4 GHz lock to vctrl = 0.7 V in band 0.

2.6 Quadrature phase error across the band
------------------------------------------

Output conductance and varactor loss left Q 3.4 degrees ahead of 90 at 3 GHz
(``quadrature``, tt, no mismatch). Raising the pair's gate resistors from 32 to
50 ohm, whose pole lags in proportion to frequency, brought 3 GHz to +0.4
degrees, but a map of the held-vctrl AC phase against vctrl and band (hand run)
then read +4.1, +0.6 and -3.5 degrees at the 2, 3 and 4 GHz lock points. Most of
the lead at 2 GHz came from the 3 kohm varactor gate feeds, whose Q against a
100 fF varactor is only 6 at 3 GHz and falls with frequency. The feeds are now
12 kohm (Q near 20, 17 ns), the coupling bias resistors 10 kohm, the gate
resistors 20 ohm, and the cross-coupled pair runs at 350 uA to cancel more of
the output conductance. The same map then read +2.1, +0.1 and -2.5 degrees.


2.7 Common-mode loop without gain at ss_cold
--------------------------------------------

At ss_cold the integrator tail sits at about 0.15 V, below its saturation
voltage, so the pair takes less than its share, the fixed PMOS loads supply
all the current that the pair and the cross-coupled pair draw, and the trim
loads turn off. The common-mode loop then has no gain (``cmfb_stability``,
ss_cold, unity gain never reached). Raising the replica's tail headroom to
0.27 V restored the loop at every corner in a hand run, but it moved the tt
current balance, the lock start-up and the quadrature error, so it was not
kept in this cut. The row stays open at ss_cold.

3 Detectors and loop
====================

3.1 Detector in moderate inversion
----------------------------------

Detector devices at 10 uA each in 8 um by 0.5 um detected only 5 mV for 38 mV
of input, because a class-B detector biased above threshold behaves as a
square law with a large overdrive. The devices now idle in weak inversion
(16 um by 0.26 um at 5 uA) into 30 kohm, which gives about 45 mV.

3.2 Slow loop with a five-transistor amplifier
----------------------------------------------

A five-transistor amplifier with 50 uA moved vctrl at well under 1 V/us for the
error that the detectors gave, and its output could not rise above about
0.85 V. The error amplifier is now a symmetrical OTA with a current gain of
four, whose output swings close to both rails.

3.3 Bias nodes slewing onto coupling capacitors
-----------------------------------------------

The detector gate bias (2.5 uA replica) and the integrator pair bias (25 uA
replica) each had to charge about 0.6 pF and 3 pF of coupling capacitance
after enable, which took 100 to 150 ns. Both replicas now run at ten and eight
times the current at the same density, and the integrator's coupling bias
resistors are 5.2 kohm.


3.4 Adder bias collapse on state changes
----------------------------------------

The first adder switched its tail gates between vbn and ground. Every state
change connected discharged tail gates to vbn, which only the 25 uA input
diode drives, and when weight and sign changed together a transmission gate
and a clamp conducted at once and shorted vbn to ground. The supply current
fell from 3.25 mA to 0.13 mA over two state changes and the output vanished
(``function_octants``, tt: 50.7 degrees of worst state error). The tails now
never switch. Three series switches under the pairs steer each tail, driven
by decode gates that close the new switch before the old one opens, and the
sources of open pairs are pulled up. ``adder_switching`` reads 0.18% of gain
error at tt, and ``function_octants`` 1.41 degrees.

3.5 Slow balun and bias start-up
--------------------------------

The balun's CG gate filter (2.4 pF) and its servo capacitor charged from 30 to
50 uA, so the balun needed 90 ns at tt and 190 ns at ss_cold to settle after
enable, and the detectors saw its moving DC level through their couplings.
The CG gate is now driven straight from a 400 uA replica, the DC block and
shunt capacitors are smaller and the servo runs at more current.
``balun_enable`` reads 11.4, 16.9 and 8.9 ns at tt, ss_cold and ff_hot. The
smaller DC block left the planted half-width CG fault inside the S11 limit
(-10.5 dB at ss_cold), so the fault is also aimed at the input conductance
row, which it fails.

3.6 Adder bias loop railed at ff_hot
------------------------------------

The adder's bias loop held the replica tail drain at a target made by a copy
of the input current in an rppd resistor. The input current comes from the
constant-gm reference, so the target, the tail currents and the load drop all
scaled with the same current-resistance product, which rises 2.4 times from
ss_cold to ff_hot. The tails also copied a diode-connected reference at a
higher drain voltage, so their current grew with the target. At ff_hot the
load drop, the 0.30 V target and the pair overdrive did not fit in 1.32 V.
The replica pair went into triode and the loop drove the gate bias to 1.313 V,
after which the open pairs conducted from their pulled-up sources into the
outputs. The state-0 gain fell to -23.4 dB (``state0_gain``, ff_hot), and at
ss_cold the same target left the tails 18 mV above saturation.

The reference device now runs under a cascode at the tail drain voltage, and
its drain is the loop target. A short diode of the cascode's length sets that
target about 60 mV above the tail saturation voltage at ss_cold, and the tails
copy the reference with no error from their drain voltage. The tail unit is
4/3 of the input current (35 uA at tt) and the loads are 376 ohm, so that the
pairs stay saturated at ff_hot. The table below gives the ``state0_gain``
figures after the change, with vctrl forced to 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - state0_gain_db
     - supply_current_ma
     - adder gate bias (V)
   * - tt
     - -2.28
     - 14.0
     - 0.898
   * - ss_cold
     - -5.06
     - 7.97
     - 0.883
   * - ff_hot
     - -3.04
     - 21.8
     - 0.940

Three crossings still read more than 3 dB below tt in ``state0_gain``, and
a hand run of the same deck split the loss between the balun and the adder. At 1.08 V and 85 C the state-0 gain is -6.09 dB with ss MOS
and wcs passives and -6.09 dB with ff MOS, and the adder alone loses 1.9 and
2.7 dB against tt. With ff MOS the pairs are within 30 mV of their saturation
voltage there. With ss MOS they keep 110 mV, and the loss appears to come from
the lower gm of the hot pairs at the same current. Weaker source pull-ups did not help
in either case. At ss_cold with bcs passives (-6.15 dB) most of the loss is in
the balun, whose gain falls 2.9 dB against tt.

4 Benches
=========

4.1 Held-vctrl AC run in power-down
-----------------------------------

The enable source was a PWL starting at 0 V, so the operating point of every
AC run after the transient had the whole device powered down, and
``quadrature`` read 34 dB of mismatch. The enable source now has a DC value
of vdd for operating points.

4.2 Loop variables lost between AC runs
---------------------------------------

In ``phase_3g`` the state counter was a vector, and every AC run opened a new
plot where the counter no longer existed. Loop counters are now shell
variables.

4.3 Transient cost of the whole device
--------------------------------------

A 150 ns transient of the whole device took 5 minutes (``phase_3g``, tt), most
of it in the adder's steering logic, which is static in the loop benches. The
benches whose figure is the loop's (``quadrature``, ``settle``,
``loop_stability``) instantiate ``demandsteer_loop`` and load I and Q with the
adder's port capacitance as measured by ``adder_ports``. Their transients take
about 1.5 minutes.

5 Loop settling
===============

The loop_settle row asks for vctrl within 1% of its final value 100 ns after
enable. The attempts so far are listed in order. All were run with ``settle``
at tt, with the loop benches' reduced top.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Attempt
     - Change
     - settle_error_pct at tt
   * - 0
     - first cut, vctrl released with enable
     - 35.7
   * - 1
     - vctrl switches follow enable delayed by about 30 ns, so that the loop
       does not chase the start-up of the bias and signal path, and a wider
       amplifier-path transmission gate
     - 55.0
   * - 2
     - integrator gate lines driven from 200 uA diodes instead of the 25 uA
       input, which had taken 70 ns to charge the tail gate
     - 14.8
   * - 3
     - fixed PMOS loads lowered to 2.0 mA to give the common-mode loop more
       pull-down range at start-up (reverted)
     - 30.9

Two causes remain. The Q-node common mode starts at vdd in power-down and
takes 25 to 45 ns to reach its operating point, during which the detectors
see a false amplitude through their coupling. Then the loop overshoots by about
30% and decays with a time constant near 25 ns, which matches the 17 ns of
the varactor gate feeds (12 kohm against 1.45 pF): each step of vctrl moves
the AC-coupled varactor gates by about a tenth of the step, and they relax
slowly. The feed resistance trades this tail against the varactor Q (see 2.6).
The row stays open with its best figure of 14.8%.
