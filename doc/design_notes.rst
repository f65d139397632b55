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
------------------------------------------------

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
Note 2.10 describes the arrangement that replaced it.


2.7 Common-mode loop without gain at ss_cold
--------------------------------------------

At ss_cold the integrator tail sits at about 0.15 V, below its saturation
voltage, so the pair takes less than its share, the fixed PMOS loads supply
all the current that the pair and the cross-coupled pair draw, and the trim
loads turn off. The common-mode loop then has no gain (``cmfb_stability``,
ss_cold, unity gain never reached). Raising the replica's tail headroom to
0.27 V restored the loop at every corner in a hand run, but it moved the tt
current balance, the lock start-up and the quadrature error, so it was not
kept at that point. Note 2.9 gives the fix that was kept.

2.8 Varactor feed relaxation and start-up from power-down
---------------------------------------------------------

In power-down the Q common mode sat at vdd. After enable it needed about
60 ns at tt and 150 ns at ss_cold to reach its operating level, and the
detectors read the fall through their couplings as amplitude, so the loop
held vctrl at ground until about 70 ns (``settle``: 14.8, 89.0 and 21.6% at
tt, ss_cold and ff_hot). The AC-coupled varactor gates, fed through
12 kohm, also moved by a tenth of every vctrl step and relaxed with 17 ns, a
slow pole-zero doublet in the loop.

The varactors are now NMOS inversion devices with their gates on q_p and q_n
and no coupling capacitor. Each segment is a pair whose common source-drain
node is a differential virtual ground, so no signal current flows in the
node that biases it. One segment sits on vctrl itself, one on an NMOS
follower of vctrl (vfol) and one on a tap 0.2 V above the follower (vtap,
2 kohm from vfol). The follower's gate-source voltage tracks the varactor
threshold, so the segments turn off in sequence across the vctrl window at
every corner. The path from vctrl to the capacitance is a plain low-pass
with poles near 320 MHz (vfol) and 150 MHz (vtap) and no zero, so no
fraction of a step relaxes later (hand run of a vctrl port AC, tt).

The integrator has an enable port. In power-down the Q nodes, the pair gate
bias and the common-mode amplifier output are held near their operating
levels from a 100 kohm rppd divider, the replica and cross-coupled pair tails
are opened so that they do not load those holds, and the trim-load gates are
parked at vdd. ``settle`` then reads 1.6% at tt and 3.4% at ss_cold. The Q
common mode is within 10 mV of its final value 37 ns after enable at tt and
36 ns at ss_cold, which is longer than the 15 ns aimed for because the pair
gate bias and the tail follow the bias reference as it comes up.

2.9 Tail headroom at ss_cold
----------------------------

The pair gate bias came from a PMOS source on the load reference line. At
ss_cold the gate must sit near 0.95 V, so that source ran out of drain
voltage, the tail fell to 0.125 V and the trim loads turned off. The replica
source now has its own diode at an eighth of the load density, the replica
degeneration is 1.4 kohm, and the output common mode is set to 0.6 vdd
instead of vdd/2, which gives the pair room at ff_hot. The pair is 80 um wide
at 4 mA, so that its saturation voltage is lower at the same gm. The fixed
loads carry 1.6 mA and the trim loads the rest. The common-mode compensation
is 1.2 pF with 5.2 kohm.

2.10 Quadrature phase across band and corner
--------------------------------------------

Removing the varactor feeds removed the lead term that fell with frequency.
The gate resistors were lowered to 6.5 ohm, which flattened the lag slope to
about 2 degrees per GHz. The cross-coupled pair has an rppd tail, so its
current follows the output common mode less a gate-source voltage, and the
band pins switch two further tail resistors so that each sub-band gets its
own share of lead cancellation (band 0 at about half the current of band 3).
At tt the held-vctrl tuning map reads -1.0 to +1.0 degrees at every sub-band
edge. The corners still differ by an offset: about -2.5 degrees at ss_cold and
+4 to +6 degrees at ff_hot. The cause is the pair current, which the
constant-gm reference moves from 1.2 to 3.4 mA per side between ss_cold and
ff_hot while gm moves only from 13.7 to 19.2 mS, so the output conductance
against gm nearly triples. A cross-coupled pair 2.5 times wider, closer to
weak inversion so that its gm follows its current, narrowed the spread to
about -1.5 degrees at tt and +3 degrees at ff_hot, but its gate capacitance
lost the 4 GHz lock at tt and every lock at ss_cold, so it was not kept.

2.11 Tuning range short of a ratio of 2.0
-----------------------------------------

The held-vctrl tuning map finds no lock at ss_cold for 3.00, 3.36 (band 1),
2.83, 2.38 and 4.00 GHz, and none at ff_hot for 2.00 GHz. The capacitance
ratio over 0 to vdd is 1.3 to 1.5 in each sub-band, against the 2.0 that the
corner spread needs. The same map of the previous integrator misses the same
edges. An NMOS varactor gives about 2.2 to 1 on its own, and with the fixed
Q-node capacitance a ratio of 2.0 is out of reach without finer band steps or
a second tuning element.

2.12 Loop still moving at 4 GHz
-------------------------------

``quadrature`` at tt and 4 GHz, without mismatch, reads 1.07 dB (AC) and
1.16 dB (transient) of amplitude mismatch, with vctrl at 0.58 V and still
falling by 41 mV between 100 and 150 ns, while the held-vctrl map puts the
small-signal lock at 0.83 V. The previous integrator reads 0.54 and 0.63 dB
in the same run, with vctrl rising by 124 mV. Neither loop has settled at
150 ns. The cause of the difference has not been found. A second-harmonic
common mode on Q was checked and ruled out (0.19 mV, against 0.24 mV with the
previous integrator, hand run of the same deck). The I amplitude is 26.7 mV
per side against 30.4 mV before, because the wider pair loads the I nodes
more. At 2 and 3 GHz the same bench reads 0.48 and 0.35 dB.

2.13 Large-signal gm
--------------------

A hand run drives two copies of the integrator at 3 GHz in band 1 with vctrl
at 0.6 V, one at about 74 mV peak per side on I and one at a tenth of that,
and compares the magnitude of Q/I. The large drive reads 0.24, 0.57 and 0.12 dB low at tt,
ss_cold and ff_hot. The previous integrator, in the same deck at about
84 mV, reads 0.21, 0.36 and 0.10 dB low. Both miss the 0.1 dB budget at
ss_cold, and the 80 um pair, at a lower overdrive, is the worse of the two
there.

2.14 Tuning range with a corner-flat pair current
-------------------------------------------------

Three causes kept the capacitance ratio near 1.3 to 1.6. The pair current came
straight from the constant-gm reference, which moves it from 1.2 to 3.4 mA per
side between ss_cold and ff_hot, so gm/C spread by about 1.7 over the corners.
The varactors were a small share of C_Q (about 490 fF fixed against a 350 fF
swing in band 0 at tt). The tap segment sat 0.2 V above the follower, so at
ss_cold it stayed half off even at vctrl = 0, and C_max at ss_cold was 190 fF
below that at ff_hot (tuning map, all three corners).

The pair is now biased from an rppd that carries the gate-source voltage of a
diode (XRX, XMRD), taken as the difference of two copies of ib, plus one ib to
centre gm/C. The pair current is 2.06, 2.31 and 2.89 mA per side at ss_cold,
tt and ff_hot, and gm 18.6, 17.9 and 18.2 mS. The varactors are 56 um by
0.3 um per segment (from 48 um by 0.26 um), with a ratio near 4 instead of
3.5. The follower now drives the tap segment directly and the third segment
sits 0.13 V below it, so both fall to ground together at low vctrl. The
cross-coupled pair is 11 um wide instead of 16 um. Every one of the nine
points locks inside the window at every corner (table below), and C(vctrl) is
monotonic over 0 to vdd in every band at 2, 3 and 4 GHz at the three corners.

The held-vctrl tuning map at the final state reads as follows (lock vctrl in
volts, quadrature error in degrees).

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 14 14 14

   * - Band
     - GHz
     - tt vctrl
     - tt error
     - ss_cold vctrl
     - ss_cold error
     - ff_hot vctrl
     - ff_hot error
   * - 0
     - 4.000
     - 0.948
     - -1.77
     - 0.821
     - -0.07
     - 1.079
     - -1.39
   * - 0
     - 3.360
     - 0.764
     - +0.42
     - 0.652
     - +1.93
     - 0.868
     - +0.92
   * - 1
     - 3.359
     - 0.952
     - -1.65
     - 0.836
     - +0.21
     - 1.061
     - -1.10
   * - 1
     - 3.000
     - 0.808
     - -0.49
     - 0.693
     - +1.28
     - 0.901
     - +0.10
   * - 1
     - 2.830
     - 0.742
     - -0.02
     - 0.640
     - +1.71
     - 0.822
     - +0.59
   * - 2
     - 2.829
     - 0.937
     - -1.11
     - 0.831
     - +0.76
     - 1.024
     - -0.45
   * - 2
     - 2.380
     - 0.696
     - +0.14
     - 0.593
     - +1.91
     - 0.755
     - +0.85
   * - 3
     - 2.379
     - 0.868
     - -0.88
     - 0.768
     - +1.06
     - 0.916
     - -0.14
   * - 3
     - 2.000
     - 0.511
     - +0.10
     - 0.268
     - +1.94
     - 0.570
     - +0.87

The narrowest margins are band 3 at 2.00 GHz at ss_cold (0.12 V above the
window) and band 0 at 4.00 GHz at ff_hot (0.09 V below it). The fixed share of
C_Q was not measured by itself at the final state.

2.15 Quadrature phase across corners
------------------------------------

The corner offset of note 2.10 came from the pair current. With the current
steady across corners the pair's gds/gm is 0.054, 0.060 and 0.070 at ss_cold,
tt and ff_hot, against a near threefold spread before. The remaining lead is
mostly varactor channel loss, about 4.5 degrees at the lock points (tuning
map with rfmode=0, all corners), which is why the 0.3 um channel needs more
cancellation than the 0.26 um one. The cross-coupled pair sets the
cancellation at every corner at once, about 0.5 degree per micrometre of
width. Its tail is rppd only. A second tail from an ib mirror tracked ff_hot
better but sat in triode at every corner and lowered the common-mode loop gain
to 9 dB, so it was removed. With the pair at 11 um and the band tails at 4.6,
5.2 and 2.4 um, the map reads -1.77 to +1.93 degrees at the nine points and
three corners, inside 2 degrees but not inside the 1.5 degrees aimed for at
ss_cold. The spread inside each band (about 2 degrees from the lower to the
upper edge) is varactor loss, which grows as the varactor is more inverted.

``quadrature`` at 3 GHz without mismatch, with the current detector pair and
error amplifier, gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 20 16 16

   * - Corner
     - vctrl held (V)
     - drift 100 to 150 ns (mV)
     - quadrature error (deg)
     - mismatch, transient (dB)
     - mismatch, AC (dB)
   * - tt
     - 0.777
     - +2.3
     - -0.37
     - 0.17
     - 0.20
   * - ss_cold
     - 0.750
     - +439
     - +1.12
     - 0.29
     - 0.40
   * - ff_hot
     - 0.877
     - -51
     - +0.17
     - 0.25
     - 0.12

At ss_cold the loop is still moving at 150 ns (note 2.17), so its held vctrl
is not yet the lock point of the map (0.69 V).

2.16 Large-signal gm
--------------------

The hand run of note 2.13 now drives about 40 mV peak per side, with vctrl
at the 3 GHz lock of each corner in band 1. It reads 0.57, 0.09 and 0.26 dB
low at tt (0.8 V), ss_cold (0.69 V) and ff_hot (0.9 V). The previous
integrator reads 0.07, 0.19 and 0.03 dB in the same deck at 0.6 V. At tt the
figure barely changes with amplitude (0.42 dB at 12 mV, 0.58 dB at 59 mV) and
falls to 0.27 dB at vctrl = 0.3 V, so most of it is not gm compression but a
difference between the two copies that grows where C(vctrl) is steep. The
cause has not been found and the row is not met at tt or ff_hot.

2.17 Loop settling with the larger varactors
--------------------------------------------

``settle`` reads 7.5% at tt and 41.9% at ss_cold with the current detector
pair and error amplifier, against 1.6% at tt for the previous integrator in
the same run. At tt vctrl overshoots to 0.85 V at 100 ns and settles at
0.79 V, because the tuning slope at lock is about twice what it was. At
ss_cold the 3 GHz lock lies just above a flat part of C(vctrl) between the
direct segment (off near 0.3 V) and the follower segments (from about 0.6 V),
so the detected error stays at a few millivolts and vctrl climbs at about
8 V/us. Spreading the segments evenly over the window, for example with a
fourth segment on a lower-threshold follower, would remove the flat part; it
was not tried.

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

3.7 I amplitude below the plan
------------------------------

The plan assumed 70 to 100 mV peak per side on I. The first cut gave 45 mV
from the balun alone and about 37 mV in the loop at tt (``balun_gain``,
``quadrature``), because the CG and CS stages had a voltage gain near 1.4
and the integrator's input coupling loads the I nodes. At that drive the
class-B detectors give 6 to 9 mV per dB, a fifth of the planned detected
signal, so detector offset, loop gain and loop speed all missed their
budgets (see 6). The CG and CS loads are now 150 and 250 ohm, half again
their first values, with equal DC drops. ``balun_gain`` reads 60.4, 45.8 and
64.0 mV at tt, ss_cold and ff_hot with 0.10, 0.15 and 0.09 dB of
compression, and about 43 mV reach the integrator in the loop at tt. The CG
stage's higher load raised its input resistance, so the shunt branch was
raised from 6.8 to 7.3 mS, and ``s11`` reads 16.3 to 25.4 mS of input
conductance over the three corners. A larger step was not taken, because the
integrator's compression grows with the square of the amplitude.

3.8 Detector offset against a 37 mV input
-----------------------------------------

In the loop I and Q reach the detectors at about 37 mV peak per side, not the
70 to 100 mV that the plan assumed (``quadrature``, tt, 3 GHz). A class-B
detector in weak inversion whose gate sees a peak a detects the factor
I0(x), x = a/(n UT), so a threshold offset dV moves the locked amplitude by
dV/(n UT g(x)) neper with g(x) = x I1(x)/I0(x). At 28 mV on the gate (x near
0.85, g near 0.32) that is 0.09 neper for each millivolt between the two
detectors, and the 16 um by 0.26 um devices (1.1 mV sigma) gave 0.9 dB sigma
of lock (``detector_offset``, tt, 6 samples, loop
run as a behavioural varactor). Larger gates do not help at a fixed input
load, because the drive ratio falls as the gate capacitance rises.

Each detector device now has its gate coupled to one side and its source
coupled to the other. Its gate-source voltage carries the whole differential
signal, and the source, referred to the well at vdd, acts with 1/UT rather
than 1/(n UT), so the same input gives a larger x. The source is fed from vdd
through 50 kohm. Its DC drop degenerates the device, which scales gain and
offset alike and leaves their ratio unchanged. The gate bias replica carries
the same resistor, scaled. With 8 um by 0.26 um devices the detector sigma
fell to 0.31 dB, and a 1 mV shift in one device now moves the lock by
0.084 dB (``detector_offset``, tt). The gate and source couplings together
present 31 fF and 77 uS to each input at 3 GHz, against 23 fF and 26 uS
before (hand run of the pair alone). The extra 8 fF counts against the tuning
range and the extra conductance against the integrator's phase. Without
mismatch, ``quadrature`` at 3 GHz moved from 0.80 to 0.94 degrees of
quadrature error at tt and from 4.40 to 4.76 degrees at ff_hot, and the I
amplitude at tt fell from 36.9 to 35.5 mV.

The offset budget below gives each term as the device or resistor sigma and
as the sigma of locked amplitude that it causes, from the measured
sensitivity at tt. Resistor sigmas are estimates from the kit's rppd
mismatch parameters.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Term
     - Sigma
     - Locked amplitude
   * - detector devices, 4 of 8 um by 0.26 um
     - 1.53 mV each
     - 0.26 dB
   * - detector loads, 2 of 60 kohm
     - 0.12 %
     - 0.04 dB
   * - source feeds, 4 of 50 kohm
     - 0.13 %
     - 0.02 dB
   * - couplings, 8 of 100 fF
     - 0.12 %
     - below 0.01 dB
   * - amplifier pair, 2 of 32 um by 0.5 um
     - 0.55 mV each
     - 0.09 dB
   * - amplifier NMOS mirrors
     - 0.5 to 0.7 mV each
     - 0.18 dB
   * - amplifier PMOS mirror
     - 0.25 mV each
     - 0.04 dB
   * - total
     -
     - 0.34 dB

Six samples of ``detector_offset`` read 0.28, 0.25 and 0.32 dB sigma of lock
at tt, ss_cold and ff_hot. The whole budget for six samples inside 0.6 dB is
about 0.2 dB, so the detector devices alone use more than all of it.

3.9 Common-mode steps at the detector inputs
--------------------------------------------

After enable the Q common mode falls from vdd to about 0.6 V, and the
gate-coupled detectors read the fall as amplitude (det_q 0.59 V above idle,
against 27 mV of detected signal, ``detector_offset`` with the Q common mode
starting at vdd, old detector). With gate and source coupled through equal
capacitors from opposite sides, the step reaches both terminals and is not
detected. The same bench reads 16 mV of excess, and the gate and source
time constants (30 kohm and 50 kohm against about 120 fF) are both near 4 ns,
so the residue is forgotten quickly. In ``quadrature`` at ss_cold and 3 GHz
the old detectors held vctrl at 0.04 V until 100 ns after enable. The new
ones let it reach 0.95 V by 150 ns, where the integrator runs out of range
(-0.49 dB). That run took about 24 minutes of CPU, against about 3 minutes
with the old blocks, and the cause has not been found.

3.10 Bias start-up
------------------

The detector replica runs at 100 uA at the detector density, so that vgb and
the eight gate couplings (about 1 pF through 30 kohm) reach their level in
time. ``detector_offset`` reads vgb within 2 mV of its final value 17.6, 21.9
and 14.2 ns after enable at tt, ss_cold and ff_hot, and the amplifier
reference 6 to 7 ns after enable. The bias block's outputs rise about 3 ns
after enable.

3.11 Error amplifier
--------------------

The first symmetrical OTA with NMOS diode loads had 29 dB of gain and 5 mV
of systematic offset (hand run at tt, inputs at 0.2 V). Cascoding the two
NMOS mirror outputs raised the gain to 40 dB, with about 100 kohm at the
output, because the PMOS output mirror was left without a cascode.

A loop-gain measurement by double injection at the amplifier output (tt,
3 GHz) then gave a DC loop gain of only 1 to 3. The output resistance was
comparable to 1/(n D S Gm), so vctrl was no longer integrated and the lock
settled where the amplifier's output conductance balanced the loop. The
output node also carried 0.2 to 0.3 pF of its own drain capacitance (120 um
NMOS cascodes and an 80 um PMOS output device), comparable to the 0.22 pF on
the vctrl side, which halved the loop crossover.

Both output devices are now cascoded. The PMOS output mirror is a
low-voltage cascode mirror, and each cascode gate comes from a diode at the
cascode's density stacked on a short triode device, which sets the sink
drains near 0.19 V (NMOS) and 0.25 V (PMOS) at tt. Both output cascodes are
15 um wide (L = 1 um for the NMOS, 0.5 um for the PMOS) and carry about
80 uA, so the output node holds about 30 fF in mid-window. The tail runs at
62 uA into a 40 um by 0.5 um PMOS pair in weak inversion, and the mirror
gain is 2.5.

The table gives the figures of ``error_amplifier`` with the inputs at 0.2 V.
Gain is read from a DC sweep with the output open, the output capacitance
from the output susceptance at 10 MHz with the inputs balanced, slew into
0.3 pF between 0.3 V and vdd - 0.3 V, and the bias error at the tail and
cascode gates 10 ns after a 25 uA reference step. The offset sigma comes
from six mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transconductance (mS)
     - 1.11
     - 0.85
     - 1.38
   * - output resistance in mid-window (kohm)
     - 443
     - 706
     - 245
   * - gain at 0.15 V (dB)
     - 13.5
     - 26.8
     - 6.4
   * - gain at vdd/2 (dB)
     - 53.9
     - 55.6
     - 50.6
   * - gain at vdd - 0.15 V (dB)
     - 8.8
     - 19.6
     - 4.6
   * - output node capacitance in mid-window (fF)
     - 32
     - 31
     - 33
   * - output node capacitance at 0.15 V and vdd - 0.15 V (fF)
     - 473, 251
     - 323, 238
     - 552, 252
   * - slew into 0.3 pF (V/us)
     - 218
     - 155
     - 245
   * - offset sigma, 6 samples (mV)
     - 0.68
     - 0.66
     - 0.73
   * - systematic offset (mV)
     - 0.16
     - 0.01
     - 0.76
   * - amplifier supply current (uA)
     - 387
     - 215
     - 613
   * - bias error 10 ns after the reference step (%)
     - 5.9
     - 5.1
     - 1.8
   * - transconductance phase at 30 MHz (deg)
     - -40
     - -44
     - -38
   * - detector filter pole (MHz)
     - 19.2
     - 18.3
     - 20.4

The mid-window gain falls 4 to 10 dB short of 60 dB, and the gain at the
window ends is far below 46 dB. The lv devices reach an intrinsic gain of only 25
to 35 at L = 1 to 2 um, even well into saturation, so a single cascode gives
about 1 Mohm per side at 80 uA. At 0.15 V from a rail the sink and its
cascode share 150 mV, while the model gives each device a saturation
voltage of 0.13 V or more even in weak inversion, so one of the two is in
triode there. With both devices in weak inversion the ends reached only
about 20 dB (tt), and the mid-window gain fell to 45 dB. Meeting both limits
needs gain-boosted cascodes, which have not been tried.

The output node capacitance rises to 0.25 to 0.5 pF at the window ends,
where the cascode enters triode and couples the sink drain to the output.
The 1 pF mirror gates at the diode loads also set a pole near 70 MHz, so
the transconductance lags by about 40 degrees at 30 MHz, against 17 degrees
before. The same mirror gates take about 10 ns to charge from the pair
current at start-up, and their settling couples into the PMOS cascode gate,
which is why the bias error at 10 ns exceeds 1%. The larger input pair
(20 um2 against 16 um2) lowers the detector filter pole from 21 to 24 MHz
to 18 to 20 MHz. The supply current is 387 uA at tt but reaches 425 uA in
one of the six mismatch samples.

In the whole loop at tt the new amplifier gives 50 degrees of phase margin
and 17.9% overshoot (``loop_stability``, against 59 degrees and 9.6%
before), and ``settle`` reads 22.1% against 14.9%. The loop now crosses
higher, with less capacitance on vctrl, and meets the lag of the mirror
poles, so these poles must move up before the loop can use the gain.

3.12 Detector gain against loop speed and amplifier gain
--------------------------------------------------------

At 37 mV per side the detectors give 7.1, 8.5 and 5.9 mV per dB at tt,
ss_cold and ff_hot (32, 41 and 26 mV detected), a fifth of the 150 mV that
the loop budget assumed. The detector load (60 kohm) and the amplifier input
set the filter pole at 21 to 24 MHz, so the detector gain cannot be raised by
the load without lowering the pole, and it cannot be raised by current without
loading I and Q further. Two budget terms then fail.

- The loop crossover n D S Gm/(2 pi C) with C = 1 pF is about 5 MHz at the tt
  lock for 3 GHz (S near 0.5 per volt), 3 MHz at the flattest lock and 9 MHz at
  the steepest, against 15 MHz. ``settle`` at tt reads 14.9%, and
  ``loop_stability`` at tt reads 59 degrees of phase margin (9.6% overshoot).
- With 40 dB of amplifier gain, 0.1 V of control voltage away from the
  amplifier's balance point costs about 0.13 dB of lock. In the whole loop the
  integrator's own mismatch spreads the lock voltage over 0.44 to 0.82 V, and
  the amplitude mismatch follows it (``quadrature``, tt, 3 GHz, 6 samples:
  -0.92 to +0.77 dB). Two of the samples rerun to 400 ns moved by less than
  0.1 dB, so the spread is not a settling residue.

The plan's detector figures assume 70 to 100 mV per side. Because the
detector is near its square-law region, twice the amplitude should give about
four times the detector gain at the same current and load, and about a
quarter of the offset in dB. This has not been simulated.

3.13 State-0 gain at ss_cold
----------------------------

``state0_gain`` read -1.04, -4.17 and -1.33 dB at tt, ss_cold and ff_hot,
so ss_cold missed the row by 0.13 dB. A hand run of the same deck, with AC
gains read at the I nodes, split the loss at ss_cold into 2.26 dB in the balun
(+2.70 to +0.44 dB from the source to the I difference) and 0.87 dB in the
adder (-3.74 to -4.61 dB). The operating points at tt and ss_cold show the
cause. The constant-gm reference lowers ib from 26.0 to 15.8 uA at ss_cold,
because its own devices are long and near weak inversion, where the same gm
needs less current when cold. The balun and adder devices are short and run
with saturation voltages of 0.17 to 0.28 V, so their gm follows their current
instead. The CG device fell from 1.20 to 0.63 mA and from 12.4 to 8.8 mS, the
balun pair from 6.6 to 5.5 mS and the adder's bit 4 pair from 1.71 to
1.42 mS. None of these devices left saturation at ss_cold.

A hand run that scaled the balun and adder outputs of the bias block showed
that current alone cannot be raised everywhere. At ss_cold 1.63 times ib (the
tt current) gave -0.27 dB. At tt 1.6 times ib lowered the adder by 2.8 dB,
and at ff_hot 1.3 times ib lowered it by 4.3 dB, because the larger load drop
pushes the adder pairs into triode. The balun and adder therefore need a
current that rises less than ib from ss_cold to ff_hot.

The balun and adder outputs of the bias block now carry 1.82 times the
current of an rppd (Xflat_res, 0.5 um by 60.1 um) that holds the gate-source
voltage of a diode (Xflat_diode). Each output copies 1.82 ib and removes 1.82
times the diode current, as the integrator's pair reference does (2.14). The
threshold rises when cold and slow, so this current moves by 0.86 and 1.20
against tt where ib moves by 0.61 and 1.51. The other three outputs are
unchanged. The attempts are listed below with ``state0_gain`` at tt, ss_cold
and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Change
     - tt (dB)
     - ss_cold (dB)
     - ff_hot (dB)
   * - none
     - -1.04
     - -4.17
     - -1.33
   * - 1.7 times the rppd current, 60 um rppd
     - -1.43
     - -1.55
     - -2.21
   * - 1.8 times
     - -1.10
     - -1.15
     - -1.96
   * - 1.82 times, 60 um rppd
     - -1.03
     - -1.07
     - -1.92
   * - 1.82 times, 60.1 um rppd (kept)
     - -1.04
     - -1.08
     - -1.93

The tt value is unchanged, so the row keeps its limits. The table gives the
stage gains at 3 GHz from the same hand run at the kept state, with the
former figures in parentheses. The two crossings are those of ``make
crossings`` at 1.08 V and 85 C.

.. list-table::
   :header-rows: 1
   :widths: 20 16 22 22 20

   * - Corner
     - ib_balun (uA)
     - balun (dB)
     - adder (dB)
     - state0_gain_db
   * - tt
     - 26.0 (26.0)
     - +2.70 (+2.70)
     - -3.74 (-3.74)
     - -1.04 (-1.04)
   * - ss_cold
     - 22.5 (15.8)
     - +2.50 (+0.44)
     - -3.58 (-4.61)
     - -1.08 (-4.17)
   * - ff_hot
     - 31.3 (39.2)
     - +2.23 (+3.11)
     - -4.15 (-4.44)
     - -1.93 (-1.33)
   * - ss, 85 C, 1.08 V, wcs
     - 24.9 (24.6)
     - +0.57 (+0.52)
     - -5.74 (-5.67)
     - -5.16 (-5.15)
   * - ff, 85 C, 1.08 V
     - 25.7 (30.6)
     - +0.94 (+1.62)
     - -5.10 (-6.43)
     - -4.15 (-4.81)

With ff MOS at 1.08 V and 85 C the lower current gives the adder pairs
0.12 V above their saturation voltage instead of 0.03 V, which recovers
1.3 dB in the adder. With ss MOS at 1.08 V and 85 C the current barely moves
and the gain stays 4.1 dB below tt. There the adder pairs reach only 1.36 mS
at 266 uA (gm/Id of 5.1 against 6.1 at tt) with 0.10 V of margin, and the
balun pair tail sits below its saturation voltage (0.23 against 0.29 V), so
its current is about 17% below the mirrored value. Neither more current nor a
wider tail mends that crossing. A tail of 96 um at 0.26 um or at 0.5 um left
the balun within 0.05 dB of its figure there and lost 0.10 to 0.12 dB at tt
(hand runs). The crossing needs more headroom in the adder and the balun pair
at 1.08 V, which was not tried.

The table gives the block figures that the change can move, from
``signoff sim`` at each corner, with the figures before the change in
parentheses. ``balun_gain`` drives a light load, and ``phase_3g`` gives the
mean gain of the 64 states beside its error figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - I amplitude, ``balun_gain`` (mV peak)
     - 59.7 (59.8)
     - 57.7 (45.4)
     - 57.3 (63.4)
   * - worst S11 (dB)
     - -13.1 (-13.1)
     - -13.2 (-12.7)
     - -12.4 (-12.0)
   * - input conductance, lowest and highest (mS)
     - 20.1, 21.2 (20.1, 21.2)
     - 17.7, 18.6 (16.3, 17.1)
     - 22.7, 24.0 (24.1, 25.4)
   * - bias outputs within 5% after enable (ns)
     - 4.3
     - 5.2
     - 4.7
   * - RMS phase error, ``phase_3g`` (deg)
     - 0.45 (0.45)
     - 0.74 (0.73)
     - 0.51 (0.49)
   * - RMS amplitude error, ``phase_3g`` (dB)
     - 0.069 (0.069)
     - 0.116 (0.114)
     - 0.076 (0.074)
   * - mean gain of 64 states, ``phase_3g`` (dB)
     - -1.09 (-1.09)
     - -1.04 (-4.14)
     - -2.00 (-1.39)
   * - supply power, ``power`` (mW)
     - 18.1 (18.1)
     - 12.7
     - 26.1

The power row is judged at tt only. At ff_hot the supply current of
``state0_gain`` fell from 21.3 to 19.7 mA, so the ff_hot power fell with it.
The adder's own benches (``adder_gain``, ``adder_ports``,
``adder_switching``) feed the adder from a fixed 25 uA and do not see the
change. The I amplitude at ss_cold is now 27% higher, which the loop benches
(``quadrature``, ``settle``, ``loop_stability``, ``detector_offset``) had
not been run to see.

A ``signoff run`` of ``demandsteer.toml`` with this bias (commit 6014415)
then read ``loop_stability`` at 39.8 degrees at ss_cold, against 49.7 before
and the 45-degree limit, because the larger I amplitude raises the detector
gain and with it the loop gain and crossover. The bias change was therefore
taken back, and ``state0_gain`` misses at ss_cold again. Keeping it needs
the loop gain at ss_cold brought back down first, for example with the
detector's source degeneration.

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

4.4 Phase margin from a step
----------------------------

``loop_stability`` first stepped 1 uA into vctrl and took the phase margin
from the overshoot, which assumes a loop with two poles and cannot see the
slow tail of a pole-zero doublet. The bench now breaks the loop where the
amplifier output meets the loop switches (the ``amp_out`` and ``loop_in``
ports of ``demandsteer_loop``, joined in the top) and measures the loop gain
at six tones from 5 to 40 MHz in one transient. A current injection alone
read a crossover near 16 MHz with 120 degrees of margin at tt. That figure
was wrong, because the amplifier's output node carries about as much
capacitance as the vctrl side (about 0.2 and 0.22 pF) and its output
resistance is of the order of 1/(loop transconductance), so the returned
current splits between the two sides. A second window with a voltage
injected in series with the break gives the other half of Middlebrook's
double injection, and ``scripts/loop_gain.py`` combines the two. Repeated
with a sixth of the current and with the two windows swapped, the combined
figures moved by under 0.05 in magnitude (hand runs, tt, on the loop with the
first repairs of the integrator and detectors). A current step into
the same node settled at 12.9 mV for 0.3 uA, a total conductance of 23 uS,
of which the voltage-injection window attributes about half to the
amplifier's own output conductance. The loop's DC gain was therefore near 1,
which the current injection alone had hidden (see 6).

5 Loop settling
===============

The loop_settle row asks for vctrl within 1% of its final value 100 ns after
enable. The attempts so far are listed in order. All were run with ``settle``
on the loop benches' reduced top, at tt and, where given in parentheses, at
the other corners.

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
   * - 4
     - DC-coupled varactor pairs (no feed relaxation), power-down holds on the
       Q nodes, pair gate bias and common-mode amplifier, tail headroom fix
     - 1.6 (3.4 at ss_cold)
   * - 5
     - corner-flat pair current, larger varactors with follower-tracked
       segments (note 2.14), run with the current detector pair and error
       amplifier, which read 1.6 at tt with the previous integrator
     - 7.5 (41.9 at ss_cold)
   * - 6
     - detectors driven on gate and source from opposite sides, which no
       longer read the Q common-mode fall as amplitude, faster detector bias,
       cascoded error amplifier, run with the first-cut integrator
     - 14.9
   * - 7
     - attempts 5 and 6 together, balun loads raised by half (3.7), error
       amplifier with cascoded outputs and 32 fF on its own output (3.11),
       detectors at twice the idle current into half the load, which moves
       their pole from 20 to about 40 MHz at the same gain
     - 0.25 (1.71 at ss_cold, 0.09 at ff_hot)
   * - 8
     - vctrl released about 20 ns after enable instead of 30 ns
     - 1.14 (0.28 at ss_cold)
   * - 9
     - vctrl released about 25 ns after enable
     - 1.03 (0.10 at ss_cold, 0.05 at ff_hot)
   * - 10
     - integrator re-centred (sections 8.7 to 8.9), in the local signoff run
       at 1b91e5e
     - 1.30 (3.97 at ss_cold, 0.03 at ff_hot)
   * - 11
     - vctrl released about 18 ns after enable (XRD 110 um instead of 150
       um), ``signoff sim`` of ``settle`` at tt and ss_cold with the
       circuits of 4aa085a otherwise (reverted)
     - 1.17 (4.03 at ss_cold)

Attempts 0 to 6 were each made on one block while the others were still the
first cut, so only 7 to 9 show the whole repaired loop. After attempt 7 the
loop reaches its lock within about 60 ns of release at every corner and then
rings with about 50 degrees of phase margin (section 6), so the error at
100 ns depends on where the ringing stands. An earlier release helps ss_cold,
where the amplifier slews longest, and costs tt, where vctrl then passes its
final value just before 100 ns. Attempt 9 is kept, and the row stays open at
tt with 1.03%. Choosing the delay does not fix the cause, which is the phase
margin: the detector pole and the amplifier's mirror poles at 40 and 70 MHz
take about 40 degrees at a 15 MHz crossover.

After the integrator was re-centred (attempt 10), ``loop_stability`` reads
65.1, 56.6 and 99.5 degrees with crossovers at 13.2, 12.6 and 10.3 MHz at tt,
ss_cold and ff_hot, and the error at 100 ns grew at ss_cold, where vctrl
settles at 0.70 V and still overshoots it by 28 mV at 100 ns. An earlier
release (attempt 11) leaves that overshoot as it is and moves tt only a
little, so the release delay is not the cause; the ss_cold step response
after the re-centring has not been analysed yet.

The loop was re-centred again on the budgeted wiring of section 9, and its
attempts from there on are in section 9.5.

6 Envelope loop model
=====================

The amplitude loop is slow against the carrier, so it is described by its
envelope. A change dV of vctrl changes the Q-node capacitance by S dV (S is
the fractional slope (dC/dvctrl)/C) and the Q amplitude by -S dV neper, with
no delay worth counting, because the integrator's envelope time constant
C/G_out is near 1 ns. The Q detector turns that into k_d per neper, through
its load pole p_d. The error amplifier turns the detector difference into a
current Gm, into its own output node (r_o and C_A) and, through the
amplifier-path switch, into the vctrl node (C_B). The loop gain is

    T(s) = k_d S Gm r_o / ((1 + s r_o (C_A + C_B)) (1 + s/p_d))

and for frequencies above 1/(r_o (C_A + C_B)) its crossover is

    f_c = k_d S Gm / (2 pi (C_A + C_B)).

The DC loop gain k_d S Gm r_o sets the lock error that the loop leaves of
an open-loop amplitude error, and the detector pole must lie three times
above f_c. With the DC-coupled varactors there is no pole-zero doublet
between vctrl and C. The follower and the resistor tap that bias two of the
three segments add plain poles, which were near 320 and 150 MHz in the first
version of this topology (2.8) and were not measured again after the
segments were resized (2.14). The start-up has three parts in series: the
bias and signal path, which the power-down holds shorten to about 20 ns, the
release of vctrl about 25 ns after enable, and the slew of the amplifier from
ground to the lock, which is the lock voltage over I_max/(C_A + C_B).

The table gives the terms at the three corners, from ``error_amplifier``
and ``detector_offset`` (block benches, 40 mV a side on the detectors) and
the measured loop from ``loop_stability`` in the CI run named in the README.
The amplifier pole is r_o (C_A + C_B) with C_B taken as 0.25 pF. The
amplifier's current mirrors add a further pole near 70 MHz, which shows as
40 degrees of Gm phase at 30 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - detector gain k_d (mV per dB)
     - 5.9
     - 7.3
     - 4.7
   * - detector pole p_d (MHz)
     - 40.3
     - 38.5
     - 42.7
   * - amplifier Gm (mS)
     - 1.11
     - 0.85
     - 1.38
   * - amplifier r_o (kohm)
     - 443
     - 706
     - 245
   * - amplifier output node C_A at mid-window (fF)
     - 32
     - 31
     - 33
   * - amplifier pole (MHz)
     - 1.3
     - 0.8
     - 2.3
   * - slew into 0.3 pF (V/us)
     - 218
     - 155
     - 245
   * - detector bias within 2 mV after enable (ns)
     - 23.6
     - 27.7
     - 19.8
   * - measured crossover (MHz)
     - 17.1
     - 14.8
     - 12.3
   * - measured phase margin (deg)
     - 53.1
     - 49.7
     - 97.3
   * - measured loop gain at 5 MHz (dB)
     - 8.7
     - 13.0
     - 2.5

At ff_hot the loop gain at 5 MHz is only 2.5 dB, because the detector gain
is lowest and the amplifier's output resistance is a third of the ss_cold
value, so the loop there is close to a plain RC and its margin reads high.
The 15 MHz floor of the plan is met at tt only. The phase margin at tt and
ss_cold is what leaves the settling error at 100 ns near 1% (section 5).

7 Corner crossings
==================

The crossings of the ranges were run with ``make crossings``, last at commit
1b91e5e (results in the README), and were not run again on the design of
section 9. Three cases were found and are not mended.

- At ss, 85 C, 1.08 V with wcs passives, the lowest gm/C, every sub-band edge
  reads Q 0.45 to 2.61 dB below I with vctrl settled at 0.73 to 0.86 V,
  inside the window. The held-vctrl map there finds no lock at six of the
  eight edges even with vctrl at 1.2 V, so the integrator's gm/C falls below
  its tuning range at that crossing: the pair current is held flat over
  ss_cold to ff_hot (2.14), and hot ss devices with wcs capacitors fall
  outside it. (At commit c51aee4 the error amplifier's output range had been
  the first suspect; the map shows the range itself is short.)
- At ff, -40 C, 1.08 V with bcs passives, ``settle`` reads 1.19% (2.03% at
  c51aee4). The cause was not analysed.
- The state-0 gain falls 4.2 dB below tt at 1.08 V and 85 C with ss MOS and
  wcs passives, and 3.8 dB with ff MOS, against the project row's 3 dB, for
  the reasons in 3.6 and 3.13.

8 Drawn calibration loop
========================

8.1 Floorplan and wiring
------------------------

``layout/calibration_loop.py`` draws the integrator, band bank, detectors and
error amplifier as one cell from the kit's PCells, with sizes and nets read
from the four block subcircuits. Two rows face one wiring channel. NMOS
devices sit in the lower row over a continuous substrate-tie strip, and PMOS
devices, resistors and capacitors in the upper row, where every run of PMOS
shares one n-well with an n-tap strip. Resistors and capacitors of the lower
row are mirrored, so that their heads face the channel. The cell is split
into six regions (bias, common-mode loop, Q core, detectors and amplifier,
with the input coupling at the end of the Q core), and both rows start every
region at the same x, so that a net stays inside its region.

Every device has at most five Metal4 columns (gate, then drain and source
alternately; a varactor's gate takes every other column), each with two vias
a level. A column rises to its net's Metal3 lane in the channel. Columns of
the upper row change to Metal2 at the channel's edge, so that they never meet
a column of the lower row. Lanes are packed left to right, one net a lane
where their spans overlap. The Q, I and tail lanes lie next to the lower row,
which holds the pair and the varactors. The Q lanes are 1.5 um of Metal3
under a 2 um TopMetal1 strap, spaced 1.35 um from their neighbours, and the
supplies run along the upper row under 6.6 um of TopMetal1.

The integrator pair, each varactor pair and the error amplifier's inputs are
ABBA with a dummy at each end, and the four detector devices are ABCDDCBA
with dummies. ``layout/centroid_check.py`` reads the GDS and the centroid row
checks that every member's centroid lies within 5 nm of its group's.

8.2 Extraction
--------------

Magic's extraction with wire resistance (``parasitics = "rc"``) runs in about
25 s and matches the schematic, but it writes every MOS finger on its own
nodes: 1,043 devices and about 5,400 resistors. One 150 ns point of
``loop_quadrature`` ran for more than 26 CPU minutes without finishing, and
the whole-circuit ``settle`` run for more than 25 minutes against 3.2 for the
schematic. The rows therefore simulate the capacitance-only extraction, in
which the fingers of a device share their nets. ``layout/merge_fingers.py``
writes those fingers back as one device with m equal to the finger count and
the mean junction geometry (993 fingers as 148 devices), and the
configurations name that netlist as their own extraction. The ``settle`` run
then takes 5.8 minutes. This is listed in pending with a 'tool:' reason. The
ss_cold runs of ``loop_quadrature`` on the capacitance extraction had taken
20 to 34 minutes each; after the changes of 8.4 and 8.7 one took 2.8 minutes
(a ``signoff sim`` at ss_cold and 3 GHz before commit 1c08a62), and the
nine runs of the row took 517 s together in the local run at 1b91e5e.

The wire resistance on Q was taken from the rc extraction instead. A DC solve
of its Q-net resistor network, with the pair's drain nodes as the source and
equal currents into every varactor gate node, gives 7.2 ohm (q_p) and
7.8 ohm (q_n) from the pair drains to the varactors, and 15 to 33 ohm to a
single varactor unit. Two vias a level brought the mean down from 15.0 ohm,
and the varactor gate columns from 9.0 ohm. At lock 1/(wC) is near 80 ohm, so
7.5 ohm in series leads by about atan(7.5/80), or 5 degrees. No row sees this
lead, because the rows simulate the capacitance extraction.

8.3 Wiring capacitance against the estimate
-------------------------------------------

The schematic carried 20 fF of estimated wiring on each Q node. The drawn loop
adds far more, and the attempts to bring it down are listed in order, each
read from Magic's capacitance extraction of the cell (``signoff extract``,
run on each trial layout before commit 27b2d5b, which holds attempt 6).

.. list-table::
   :header-rows: 1
   :widths: 8 62 15 15

   * - Attempt
     - Layout
     - q_p (fF)
     - q_n (fF)
   * - 1
     - rows by block, one lane a net, port lanes run to the left edge for
       their labels
     - 485
     - 512
   * - 2
     - regions in both rows, labels on the lanes, 0.9 um column pitch,
       narrow drain bars, 5 um Q lanes
     - 456
     - 454
   * - 3
     - pair between the varactors, Q lanes 1.5 um under a TopMetal1 strap
       and spaced from their neighbours, packed lanes
     - 317
     - 316
   * - 4
     - Q, I and tail lanes next to the lower row
     - 297
     - 299
   * - 5
     - five columns a device at most
     - 243
     - 242
   * - 6
     - two vias a level, varactor gate columns
     - 261
     - 252
   * - 7
     - detector couplings interleaved at the end of the Q core's lower row,
       the integrator's tail lane between the Q lanes, varactors in 9.32 um
       fingers, the input coupling next to the pair (kept, at 1b91e5e)
     - 221
     - 231

The rest of the loop's nodes read, in the kept layout: i_p 45 fF, pair gates
95 and 101 fF, detector gate and source nodes 76 to 89 fF, det_i 118 fF,
det_q 96 fF, the amplifier's mirror nodes 93 and 97 fF, vctrl 48 fF and
amp_out 27 fF. The detector nodes sit behind the 100 fF coupling capacitors,
so each coupling now loads Q with about 47 fF and passes only about 0.53 of
the Q swing to the detector.

Two trial layouts on attempt 4 show where the capacitance lies. Q lanes drawn
0.39 um wide with no strap took 70 fF off (297 to 228 fF), and three columns a
device instead of nine took 78 fF off (297 to 219 fF). Both together left 168
fF, of which 68 fF is to ground. Lane-to-lane coupling falls with a wider gap
(0.8 um instead of 0.3 um took the detector gate nodes from 90 to 62 fF) but
lengthens every column, which raised Q to 312 fF, so it was not kept.

With attempt 3 the whole-circuit ``settle`` run at tt and 3 GHz locked at
0.987 V against 0.792 V for the schematic, and with attempt 4 the quadrature
run at tt and 4 GHz ran out of tuning range: vctrl settled at 0.986 V, and Q
was 3.6 dB below I. With attempt 6, a ``signoff run`` of the whole circuit on
the extraction (commit 27b2d5b, stopped after 29 of the 54 quadrature runs)
gave Q 0.6 to 2.4 dB below I at 2 GHz, 2.3 to 3.9 dB at 3 GHz and 4.7 to 5.5
dB at 4 GHz (tt only), with vctrl at 0.94 to 1.03 V in every run. The I
amplitude fell too, from 45 to about 33 mV at 3 GHz at tt, because the
detector couplings and the pair's input coupling now see the wiring on their
far sides. Each ss_cold run took about 20 minutes, against 5 for tt, so the
whole-circuit rows were left on the schematic until the Q core is re-centred.
At 4 GHz the bank is off and the varactors are near their least capacitance,
so the extra 255 fF on each Q node, about 36% of the 720 fF that an 18 mS
pair tunes out at 4 GHz, can only be met by about 36% more gm or by a Q core
with far less wiring. Neither was done here. A compact Q core would place the pair, the
loads, the varactors and the bank switches around two short Q straps, with the
varactor pairs sharing their source-drain strap, instead of bringing every
terminal to a channel.

8.4 Resistor lengths in the drawn view
--------------------------------------

The layout script cut a long rppd into an even number of legs and took each
bend as 2 w + 0.18 um of length, the length that the LVS comparison reads.
The kit's ngspice model reads a bend as 2 weff / 1.85 + 0.18 um, so every
bent resistor simulated short in the extraction: the replica resistor of the
pair's gate bias (4 um wide, 15 um long, one bend) by 24%, the detector loads
by 7% and the pair-current resistor XRX by 4%. On the extraction the pair's
gate bias sat at 0.832 V against 0.880 V on the schematic, and its tail at
0.236 V against 0.277 V at tt (the ``tune`` deck, a held-vctrl AC run of
the loop alone by hand, outside the project benches, as are the ``probe``
deck and the removal runs below). The
schematic now writes every resistor longer than 12 um as the PCell draws it,
with l one leg and b its bends, each leg cut so that the model's length is
the one the design used, and the script draws l and b as given. LVS compares
the same l and b on both sides, and the operating points of the two views now
agree to 0.1 mV.

8.5 An error in the layout script passed silently
-------------------------------------------------

KLayout ends a script that raises SystemExit with a message quietly and with
status 0, so ``make layout`` reported success and kept the old GDS when the
script refused a device. The script now prints its error and leaves with
status 1; the first test was a resistor drawn with an odd number of legs,
and ``make layout`` then failed as it should.

8.6 Detector couplings
----------------------

The Q detector's four coupling capacitors sat at the end of the Q core and
the I detector's in the detector region, so the Q detector's gate and source
nets ran across the Q core. They read 65 to 89 fF of wiring against 40 to 47
fF on the I side (the extraction of commit 93369e3). Behind 100 fF couplings
that passes about 0.52 of the Q swing to its detector against 0.65 of the I
swing, and the loop locked with Q 1.4 to 4.9 dB below I (clean-clone CI at
cc030b8) while the detector outputs agreed to within 5 mV (a run of
``loop_quadrature`` on the extraction at 93369e3, tt, 4 GHz). The eight
couplings now sit interleaved (I gate, Q gate, I source, Q source and so on)
at the end of the Q core's lower row, next to the detector region, and the
eight nets read 33 to 57 fF.

8.7 RF devices finger by finger
-------------------------------

The sign-off extraction simulates an RF transistor finger by finger (signoff's
notes on drawn cells say so). The kit's RF model of one device with ng
fingers gives a varactor far more gate resistance than the same fingers in
parallel. For one 56 um varactor segment at 4 GHz (hand run, tt), ng = 24
gives 215 to 61 fF with Q of 4.1 to 5.7 over vctrl 0 to 1.2 V, while 24
fingers of 2.33 um give 264 to 77 fF with Q of 15 to 66. The schematic had
used the first form, so its varactors were lossy and smaller, and the
cross-coupled pair had been sized to cancel that loss. With the finger form,
the held-vctrl quadrature phase at 4 GHz, tt and vctrl = 0.8 V fell from
89.7 to 85.3 degrees, and 4 GHz locked near 0.97 V, at the top of the window.

The schematic now writes every rfmode=1 device finger by finger (w a finger,
m fingers), as its drawn view is simulated. The integrator was re-centred on
that form in the steps of 8.8 and 8.9.

8.8 The cross-coupled pair latched
----------------------------------

With mismatch samples, the held-vctrl AC phase jumped between about 89 and
103 degrees from one vctrl step to the next (``tune`` deck, tt, 2 GHz, six
samples, at commit 1c08a62), and the operating point showed why: q_p and
q_n sat 440 to 470 mV apart in some steps and 30 to 50 mV apart in others.
The cross-coupled pair, with its band-switched tail, cancelled more than the
differential conductance of the pair and loads, and relied on the varactors'
and the bank's losses to keep the net conductance positive at RF. Those
losses vanish at low frequency, so the integrator was bistable at DC. This
is the cause of the quadrature-phase spread with mismatch that section 2.15
and the pending list had left unexplained (up to 13.6 degrees in the
``quadrature`` runs of the local signoff run at 1c08a62). Coupling the
pair's gates through 200 fF removed the latch but left the differential
impedance negative from about 40 MHz up (``probe`` deck, a held-vctrl
current probe, 2 GHz band code, with nine fingers, the band-switched tail and the gates biased
from the common-mode sense node). In a 400 ns hand run of ``loop_quadrature``
at tt and 2 GHz in that state, q_p - q_n swung by 283 mV against a 94 mV
peak fundamental, and the loop settled with Q 1.16 dB below I.

A negative conductance can only cancel the part of the output conductance
that is there at every frequency. The pair is now four 2.2 um fingers a
side, DC-coupled, with one tail resistor and no band switching, and the
differential conductance at low frequency stays 320, 506 and 389 uS at tt,
ss_cold and ff_hot, against about 1 mS without the pair (``probe`` deck, all
vctrl, both band codes). With six samples at 2 GHz the operating point is
single-valued and q_p and q_n sit 6 to 103 mV apart, and the held-vctrl
phase moves smoothly with vctrl (91.1 to 96.3 degrees over the samples and
corners).

8.9 The integrator re-centred
-----------------------------

Against the varactors finger by finger and the cross-coupled pair of 8.8:

- The pair, its tail and the fixed loads grew by a quarter at the same
  current density (100 um, 5.75 mA at tt, 108 um), for about 1.4 dB more
  gm/C.
- The varactors are six 9.32 um fingers a segment instead of 24 of 2.33 um:
  fewer finger ends take about 10% off the least capacitance and 30 fF of
  wiring off each Q node, and Q stays 12 or more at 4 GHz.
- The 6.5 ohm gate resistors stay, for a lag of about 1.2 degrees at 2 GHz
  and 2.2 at 4 GHz.
- The bank switches are 0.13 um long, which about halves their on-resistance
  at the same off capacitance, and the steps are 255 and 360 fF (from 137
  and 271 fF), so that 2.00 and 2.38 GHz lock above 0.15 V at ss_cold.

Held-vctrl lock and quadrature phase on the schematic at the eight sub-band
edges (``tune`` deck, AC, no mismatch, at commit 1b91e5e; lock vctrl in
volts, phase of Q against I in degrees):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - GHz
     - tt vctrl
     - tt phase
     - ss_cold vctrl
     - ss_cold phase
     - ff_hot vctrl
     - ff_hot phase
   * - 2.00
     - 0.45
     - 93.3
     - 0.25
     - 94.4
     - 0.55
     - 94.3
   * - 2.37
     - 0.89
     - 92.7
     - 0.79
     - 93.9
     - 0.93
     - 93.7
   * - 2.38
     - 0.45
     - 92.3
     - 0.24
     - 93.3
     - 0.57
     - 93.3
   * - 2.82
     - 0.83
     - 91.6
     - 0.73
     - 92.7
     - 0.90
     - 92.3
   * - 2.83
     - 0.71
     - 92.0
     - 0.56
     - 92.7
     - 0.78
     - 92.6
   * - 3.35
     - 0.94
     - 90.9
     - 0.82
     - 92.4
     - 1.04
     - 91.6
   * - 3.36
     - 0.51
     - 89.8
     - 0.26
     - 90.4
     - 0.69
     - 90.8
   * - 4.00
     - 0.79
     - 88.3
     - 0.67
     - 89.1
     - 0.90
     - 89.4

Every edge locks inside the window (0.15 V to vdd - 0.15 V), with 0.11 to
0.13 V to spare at the top of sub-band 1 and 0.09 V at the bottom of
sub-bands 2 and 3 at ss_cold. The quadrature phase now errs by
up to 4.4 degrees at 2 GHz, where the bank and the varactors near their
transition are lossiest, and by -1.7 degrees at 4 GHz. The lead of the lower
sub-bands grows with the bank's and varactors' losses, which a stable
negative conductance cannot cancel; a lag switched with the band code (a
gate resistance or a gate-node capacitor switched in below 3.36 GHz) is the
next step, and quadrature_phase stays open.

The loop alone on the schematic (``loop_quadrature``, ``signoff sim
--schematic`` at 1b91e5e) locks with Q within 0.03 to 0.12 dB of I at tt,
0.04 to 0.11 dB at ss_cold and 0.10 to 0.27 dB at ff_hot over 2, 3 and 4 GHz,
with vctrl at 0.53 to 0.79, 0.30 to 0.69 and 0.60 to 0.88 V and 30 mV or
less of drift between the two late windows. The loop draws 8.6 mA at tt,
7.1 mA at ss_cold and 11.2 mA at ff_hot.

8.10 Capacitance budget of the drawn Q core
-------------------------------------------

The kept layout (attempt 7 in 8.3) reads 221 and 231 fF of wiring on q_p
and q_n, and 84 and 91 fF on the pair's gates. On the extraction the loop
alone still runs out of tuning range (``loop_quadrature``, local ``signoff
run`` of ``calibration_loop.toml`` at 1b91e5e): Q sits 0.57, 1.96 and 2.87 dB
below I at 2, 3 and 4 GHz at tt, 0.32 to 2.63 dB at ss_cold and 0.62 to 3.35
dB at ff_hot, with vctrl at 0.80 to 0.97 V. At ss_cold vctrl is still
rising by 149 to 351 mV between the two late windows, so those three
figures are not settled. The held-vctrl map of the same commit at tt and 4
GHz reads Q against I from -3.09 to +2.20 dB over vctrl on the schematic and
from -5.59 to -2.02 dB on the extraction, and the quadrature phase 87.2 to
88.7 degrees against 84.0 to 84.5.

The budget behind those figures, at 4 GHz in sub-band 0 with vctrl at the top
of its range: the schematic's Q-node capacitance is about 0.78 of
gm_eff/omega (Q 2.2 dB above I), and the extraction's about 1.26 (2.0 dB
below), so the drawn wiring costs 4.2 dB of gm/C there, through the Q nodes
and the pair's gates. Of the schematic's part, the bank's off state is about
10% and the detector couplings about 6.5% (runs with each removed, held
vctrl, at 1c08a62); the varactors at their least and the pair's, loads' and
cross-coupled pair's own capacitance make the rest, and were not separated.
The device capacitance grows with gm, so more gm alone does not restore the
range. A rough budget from the two maps puts the Q wiring that would let 4
GHz lock near 0.8 V at tt at about 80 fF, which asks for a Q core drawn
around two short straps rather than brought to a channel, as 8.3 says. That
is listed in pending with this attempt's figures.

9 Designed against the drawn wiring
===================================

The first drawing put 221 and 231 fF of wiring on the Q nodes and 84 to
105 fF on the pair's gates, against 20 fF in the schematic. The schematic
now carries the drawing budgets as its wire estimates, in
``demandsteer_loop``: 80 fF on each Q node, and on the pair's gates, the
detector nodes, I, vctrl and the amplifier output the figures that the
extraction of 35f5ed9 gave (wiring to ground and to other nets, all taken
to ground). Nets inside the blocks are reached by their hierarchical names.
This section records what the estimates broke and how the loop was
re-centred on them. Runs named "hand run" are plain decks of this session
outside the project benches.

9.1 Q-node capacitance at the lowest gm/C
-----------------------------------------

The table gives each contributor to one Q node at 4 GHz in sub-band 0, at
ss, 85 C and 1.08 V with wcs passives, with vctrl forced to vdd - 0.15 V,
where the varactors are at their least inside the window. Each contributor
was read as the imaginary part of its own terminal current, through a 0 V
source, with a differential current driven into Q (hand run, AC). The
schematic and extraction columns hold the blocks of 35f5ed9, the extraction
column with the extracted wiring of its Q node and gates. The last column
is the design of this section (commit 8f93f19) with its budgeted wiring.
gm/omega is the
pair's transconductance at 4 GHz, read with Q shorted at RF, divided by
omega.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Contributor (fF)
     - schematic, 35f5ed9
     - extraction, 35f5ed9
     - this design, 80 fF wiring
   * - pair and loads
     - 196
     - 169
     - 217
   * - cross-coupled pair
     - 48
     - 48
     - 59
   * - common-mode sense and power-down holds
     - 9
     - 9
     - 9
   * - varactors at vdd - 0.15 V
     - 223
     - 223
     - 232
   * - bank steps, off
     - 59
     - 59
     - 41
   * - detector taps
     - 39
     - 92
     - 107
   * - adder tap (bench stand-in)
     - 47
     - 47
     - 47
   * - wiring
     - 20
     - 220
     - 80
   * - total
     - 640
     - 868
     - 791
   * - gm/omega
     - 583
     - 510
     - 747
   * - total against gm/omega
     - 1.10
     - 1.70
     - 1.06

The plan asks that all fixed capacitance stay under half of gm/omega here.
No column comes near it, and at this point none locks 4 GHz inside the
window: the capacitance exceeds gm/omega even with vctrl at the top. The
pair's and loads' own capacitance is about 29% of gm/omega in every
column, the varactors' least capacitance about 31%, and the taps and
wiring together 31%, so no single term can bring the total to half. The
extraction's gate wiring costs 13% of gm (583 to 510 fF), and its detector
nodes double the detector taps. The row stays open (section 9.3).

9.2 Tuning range against the budgeted wiring
--------------------------------------------

With the wire estimates alone, the integrator of 35f5ed9 no longer reached
I at 4 GHz even at tt: ``quadrature`` read Q 1.65 dB below I with vctrl at
0.92 V, I fell from 39.5 to 29.7 mV a side, and the state-0 gain fell from
-1.65 to -4.11 dB at tt (hand runs of ``quadrature`` and ``state0_gain``
with the estimates on the circuits of 35f5ed9). The gate wiring sits behind
the pair's 1 pF input coupling and cut the pair's share of I to 0.72.

The tuning-margin bench (``tuning_margin``) forces vctrl through the test
path, bisects it at each of the eight sub-band edges until |Q| = |I| by AC,
and prints the least distance of the lock to the window from 0.15 V to
vdd - 0.15 V. An edge with no lock between 0 V and vdd counts as 0.15 V
outside. At the locked vctrl it reads the DC gain of a copy of the error
amplifier whose output is servoed there through a 1 GH choke. The three
attempts below were each run at tt, ss_cold, ff_hot and at the two gm/C
extremes (ss, 85 C, 1.08 V, wcs and ff, -40 C, 1.08 V, bcs) with ``signoff
sim`` of a scratch configuration that lists the bench at those corners.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change
     - Result
   * - 1
     - PMOS loads driven from I through 1 pF couplings, so that they add
       their transconductance to the pair's (gm 14.7 to 21.6 mS at the
       lowest gm/C for the same current)
     - Q reached I everywhere but at the lowest gm/C, but the couplings hung
       about 160 fF more on each I node: I fell to 21.4 mV a side at tt and
       the state-0 gain to -10.5 dB at ss_cold. Taken back.
   * - 2
     - Pair, fixed and trim loads, tail and cross-coupled pair a quarter
       larger at the same density, input coupling 1.9 pF, bank switches at
       half width (bank off 59 to 41 fF), balun pair tail 1.4 times with
       its loads at 0.7 times
     - At tt every edge but 2.38 and 2.83 GHz locked, with 4 GHz at 0.78 V.
       At the lowest gm/C four upper edges found no lock, at the highest the
       lower edge of sub-band 3 locked below 0 V. State-0 gain -3.27 dB at tt.
   * - 3
     - Attempt 2 with a varactor pair switched onto vtap with the step 2 pin
       (six fingers a side, source-drain held at vdd when off), steps of 225
       and 350 fF, varactor segments of six fingers, and 2.33 ib with 4
       resistor currents in the pair reference in place of 1 ib with 8
     - The three CI corners locked at every edge with 0.13 V (tt), 0.06 V
       (ss_cold) and 0.07 V (ff_hot) to spare. The lowest gm/C still found
       no lock at 2.38, 2.83, 3.36 and 4.00 GHz (Q/I at vdd -0.7 to -1.2 dB),
       and the highest locked 2.00 GHz below 0 V (Q/I +0.6 dB at 0 V). The
       switched pair was then taken out (section 9.7).
   * - 3a
     - Attempt 3 without the switched pair, with step 2 at about 620 fF
     - 2.00, 3.00 and 4.00 GHz lock inside the window at the three CI
       corners (0.43, 0.78 and 0.46 V at 2.00 GHz with a 660 fF step, hand
       run of ``tuning_margin``), but sub-band 3 no longer spans its own
       range: 2.38 GHz with code 3 and 2.83 GHz with code 2 find no lock at
       tt. Kept, and the figures of the CI run are in the pending list.

Attempt 3a is the design now. Its larger reference share of ib rises with
temperature and cut the spread of the 4 GHz Q/I at vdd between ss at -40 C
and 85 C from 2.6 to 1.7 dB. The spread that is left between the two
gm/C extremes is about 3.5 dB at 4 GHz, and each sub-band has a range of
about 3.3 to 4.0 dB of Q/I over 0 V to vdd, so no choice of bank steps
covers both extremes in one sub-band. What remains is the fixed
capacitance of section 9.1: with it under half of gm/omega the varactors
would swing twice their present share. The row stays open, with the
figures of the CI run in the pending list.

9.3 Detector drive
------------------

Each detector device sees about twice the coupling's pass ratio times the
swing a side. With the drawn wiring on the detector nodes (33 to 57 fF
each) the 100 fF couplings passed about half of the swing, and with I at
30 mV a side the devices saw about 30 mV. The couplings are now 150 fF,
which pass about 0.6, and the balun delivers more I (section 9.2).
``quadrature`` prints the least peak gate-to-source drive of the four
devices (``detector_drive_mv``). In the ``.ci/run`` run at 3b0833a its least value over
the 18 runs of each corner (2, 3 and 4 GHz, six samples) is 26.1, 20.2 and
26.9 mV at tt, ss_cold and ff_hot, and 42.9, 33.3 and 43.0 mV at 3 GHz in
the first sample, against 75 mV. The row of the plan is not met.

Matched gain stages ahead of the detectors were tried (commit d14e909,
``detector_offset`` at 28 mV a side at the ports): one NMOS pair a side on
a 700 uA tail with 1.14 kohm loads, fed through 65 fF couplings, each
detector device 4 um wide behind 60 fF. The drive reached 53 mV at ss_cold
at 3 GHz (49 mV at 4 GHz) for a port load of 24.8 fF and 86 uS, and the I
and Q chains matched to 0.05 dB sigma over six samples. Within 25 fF a port
one stage has a gain near 1 from port to device at 3 GHz, so 75 mV needs a
second stage. The stages drew 1.3 mA at tt, which the power budget does not
hold with the integrator and balun of section 9.2 (23.8 mW at tt without
them), and their six mismatch samples spread the lock over +0.23 to
+1.18 dB, one-sided, where the detector of 35f5ed9 in the same bench read
-0.44 to +1.02 dB. They were not adopted.

The offset budget at the present drive follows from the detector gain. A
millivolt of offset between det_i and det_q moves the lock by 1/k_d dB,
and a millivolt of threshold offset in one detector device moves its
output by about half of that. ``detector_offset`` with 32 mV a side at tt
(commit 3b0833a, without the wiring of the detector nodes, so an upper
bound) reads k_d of 6.1 mV per dB and 26 mV detected: 0.16 dB per
millivolt at the outputs and about 0.08 dB per millivolt of device offset.
At 75 mV at the devices k_d would be about three times larger, since the
detector is near its square law. The same run reads the detector bias
within 2 mV 38 ns after enable, against about 24 ns before the replica was
rescaled, so the loop is now released before the detector bias has
settled. In the same run the six-sample quad_mismatch row reads 1.94, 2.04 and 2.00
dB at tt, ss_cold and ff_hot, worst of 2, 3 and 4 GHz, where the lock
moves with mismatch and the loop has not settled at 150 ns (pending).

9.4 Error amplifier
-------------------

Section 9.8 takes this further: the output mirrors are now ten times the
input branch, 1 um long, with cascodes and PMOS mirror twice as wide. At
3b0833a the output mirrors were five times its input branch instead of 2.5
times, which doubled its transconductance (about 2.2 mS at tt) to
make up part of the loop gain that the lower detector gain lost (section
9.5). It was first doubled whole, input pair included, but the doubled
pair hung twice its gate capacitance on the detector outputs, whose pole
then fell below 20 MHz: ``loop_stability`` read 39.4 degrees of margin at
5.3 MHz at ss_cold (hand run of the project bench), against the row's 45.
The output branches keep the density of section 3.11, so the gain across
the window should stay as it was (46 dB from about 0.35 to 0.76 V at tt);
``error_amplifier`` was not run again on the present amplifier.

A gain-boosted version was tried (commit 3de458b, ``error_amplifier``): a
follower and a common-source booster on each of the four cascodes, and
shorter mirrors. Its 46 dB window grew to 0.21 to 0.94 V at tt, 0.13 to
0.90 V at ss_cold and 0.33 to 0.97 V at ff_hot, and the transconductance
phase at 30 MHz fell from 40 to 18 degrees. Its boosters started 0.3 to
0.7 V from their final levels, so the bias was 60 to 220% off 10 ns after
the reference stepped on, and its offset was 2.23 mV sigma over six
samples, against 1 mV. It was not adopted, and tuning_amplifier_gain stays
open.

9.5 Loop timing
---------------

The settle deck had set t_enable to 5 ns while its stimulus include set it
again to 1 ns, and the later value won, so vctrl was read 104 ns after the
edge. The deck now takes the one enable time of the include and reads
vctrl exactly 100 ns after the midpoint of the edge. It prints the release
time (the amplifier path switching on), the time from release to the last
sample outside the 1% band, and the overshoot beside the error.

The estimates slowed the loop by more than half. Its crossover is k_d S Gm
/ (2 pi C) (section 6), and the detector gain k_d fell with the square of
the drive: I fell by about a fifth and the wired detector nodes cut the
couplings' pass ratio from about 0.7 to 0.5. ``loop_stability`` found no
crossover above 5 MHz at tt, and ``settle`` read 26% at tt. The repairs,
in order, each with ``loop_stability`` and ``settle`` at tt (hand runs of
the project benches): the amplifier at twice its transconductance (settle
6.6%, crossover still under 5 MHz), the couplings at 150 fF with the
detector devices at twice the current density into half the load (4.4%,
crossover 5.6 MHz, 10% overshoot), the load back at 30 kohm (1.3%,
crossover 5.8 MHz and 55 degrees, 25% overshoot), and the amplifier's
input pair back at its own size, with the doubled transconductance taken
from the output mirrors (section 9.4). The release delay was shortened
from 150 to 90 um of rppd.

The table gives the terms in the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term
     - tt
     - ss_cold
     - ff_hot
   * - release after enable (ns)
     - 15.7
     - 19.9
     - 12.8
   * - time from release to the 1% band (ns)
     - 130.9
     - 190.7
     - 125.5
   * - overshoot (%)
     - 52.6
     - 18.8
     - 93.2
   * - error 100 ns after enable (%)
     - 14.1
     - 17.5
     - 4.8
   * - final vctrl (V)
     - 0.501
     - 0.666
     - 0.633
   * - crossover at 3 GHz (MHz)
     - 6.08
     - 6.41
     - 6.30
   * - phase margin at 3 GHz (deg)
     - 91.4
     - 48.1
     - 73.7

The budget of the plan (release 20 ns, settling from release 80 ns,
crossover 15 MHz at the flattest lock and 60 degrees at the fastest) is
met only in its release term, and loop_settle reads worse than before
(1.30, 3.97 and 0.03% at 1b91e5e). The crossover is under half of its
budget. The overshoot is far larger than the small-signal margin suggests
(53% at tt with 91 degrees), because the loop is released at 16 ns while
the detector bias takes 38 ns to settle (section 9.3), so the loop first
chases the detectors' start-up and then slews back. A faster loop needs the
detector drive of section 9.3, which raises k_d with its square, then a
lower detector load for the pole that the wired det nodes (96 and 111 fF)
hold near 20 MHz, and a release on the detector bias being ready rather
than on a fixed delay. The crossover at the flattest and the fastest lock
points was not measured, because ``loop_stability`` runs at 3 GHz only.
The table and this paragraph describe 3b0833a; section 9.8 gives the
repairs that followed and their figures.

9.6 Power and I amplitude
-------------------------

The integrator tail grew from 5.75 to 9.0 mA at tt, the balun pair tail
from 2.3 to 3.3 mA and the error amplifier from 0.39 to 0.78 mA. ``power``
reads 23.51 mW at tt, against 24 mW, so the 1.3 mA of the detector gain
stages of section 9.3 does not fit without current given back by the
adder or the balun. I reaches the loop at 34.1, 26.6 and 35.7 mV a side at 3 GHz at tt,
ss_cold and ff_hot (``quadrature``, first sample), and the mean gain of
the 64 states at 3 GHz reads -3.40 and -6.82 dB at tt and ss_cold
(``phase_3g``), against -1.67 and -4.84 dB at 1b91e5e.

9.7 Failures met
----------------

- The layout script placed devices from a fixed list per region and
  refused the band bank's new devices. They were added to the Q core's
  region, and the switched varactor pair joined the matched groups of the
  centroid check (``varactorb``).
- Layout groups split each device into two units, so a device in a
  matched group must have an even finger count. The varactor segments
  were first tried at seven fingers and are six.
- With the switched varactor pair on the non-quasi-static model, every
  ss_cold transient stalled: ``loop_stability`` at ss_cold had not ended
  after 30 minutes, and a 150 ns ``quadrature`` run at 3 GHz took over 10
  minutes. Runs with the pair removed (2.5 minutes) and with the pair
  quasi-static (2.9 minutes) found the cause. The extraction marks a
  device as RF by its gate net, which the pair shares with the varactors
  on Q, so a quasi-static pair in the schematic would still have stalled
  the drawn loop's runs. An off state held at about 0.2 V by a weak divider
  ran in 3.1 minutes but left the pair inverted (the 3 GHz lock at ss_cold
  moved from 0.73 to 0.86 V), and one held 0.13 V below vdd stalled again.
  The pair was taken out and step 2 enlarged instead (section 9.2).
- A detector load written as 6.606 um legs put the resistor's shapes off the
  5 nm grid, and DRC failed on four layers of the drawn loop. The leg is
  6.605 um (20.0 kohm).
- The amplifier at gain 10 with its cascodes at their old width (30 um)
  read 39.7 dB of mid-window gain in ``error_amplifier`` instead of 52: the
  cascodes, at twice their bias diode's current density, took the output
  sinks toward triode. In ``loop_stability`` the loop gain then read -5 to
  -7 dB at 5 MHz with only 27 to 55 degrees of lag at tt and ff_hot, an
  amplifier that no longer integrates below about 10 MHz, and no crossover
  between the tones. The cascodes and the PMOS mirror now scale with the
  output current (section 9.8).
- An RC (5 kohm) on the gates of the integrator's fixed loads, meant to
  turn them on with the tail and keep Q from rising to 1.03 V at enable at
  ss_cold, made the start worse: Q's common mode fell to 0.40 V and Q rang
  at 119 mV, and loop_settle read 1.55% at ss_cold. It was not adopted.

9.8 Detector feeds, detector load and amplifier mirrors
-------------------------------------------------------

The waveforms of ``settle`` at 3b0833a (hand run of the project deck with
the detector nodes, I, Q and vctrl written out) showed three causes of the
slow and overshooting lock.

- The detector gates settled slowly. vgb steps by about 0.45 V at enable,
  and each gate follows it through its 30 kohm feed and about 210 fF, a
  time constant near 6 ns, while the sources sat behind 12.5 kohm. The gate
  of the Q detector was still 13 mV from its level 40 ns after enable at tt,
  and the difference between det_i and det_q, a few millivolts at lock, was
  wrong in sign from release to about 35 ns.
- The amplifier's diodes and output mirrors, 2 um long, put a pole near
  20 MHz on its internal nodes (``error_amplifier``: transconductance phase
  -55 degrees at 30 MHz), and the 30 kohm detector load another near 21 MHz
  with the drawn 111 fF on det_i. The loop lagged its own ramp and overshot
  by 53% at tt.
- Across most of the ramp the error is small: at ss_cold Q/I moves by about
  1.2 dB from vctrl at 0.17 V to the lock, so the detectors see 1 to 3 mV
  and the ramp runs at the amplifier's Gm times that error.

The changes, each run as a hand run of the ``settle`` netlist of
``signoff sim`` with the blocks edited, at the three CI corners at 3 GHz,
and ``loop_stability`` at the same corners where the table shows it:

.. list-table::
   :header-rows: 1
   :widths: 6 40 22 32

   * - Step
     - Change
     - loop_settle tt / ss_cold / ff_hot (%)
     - loop_stability crossover (MHz) and margin (deg)
   * - 0
     - design of 3b0833a
     - 14.1 / 17.5 / 4.8
     - 6.1 / 91, 6.4 / 48, 6.3 / 74 (CI run)
   * - A
     - gate and source feeds 8 kohm, replica resistor 200 ohm
     - 18.4 / 4.07 / -
     -
   * - B
     - A, and the amplifier's diodes and output mirrors 1 um long, W/L kept
     - 3.26 / 5.77 / -
     - 6.8 / 80 at tt, 13.0 / 52 at ss_cold
   * - C
     - B with the output mirrors at 7.5 times
     - 1.52 / 1.54 / -
     - 7.0 / 89 at tt, 12.9 / 49 at ss_cold
   * - Dp
     - C with the detector load at 20 kohm
     - 0.42 / 1.75 / 0.43
     - none above 5 MHz at tt (-0.7 dB at 5 MHz), 11.0 / 73 at ss_cold
   * - E
     - B with the detector load at 20 kohm
     - 0.20 / 2.50 / 0.81
     -
   * - H
     - Dp with 4 kohm feeds (less degeneration)
     - 0.65 / 2.54 / 0.68
     -
   * - J2
     - Dp at gain 10, cascodes at 30 um
     - 0.40 / 0.68 / 0.31
     - no crossover at any corner; amplifier gain 39.7 dB (section 9.7)
   * - K
     - Dp at gain 7.5, cascodes and PMOS mirror 1.6 times
     - 0.16 / 2.68 / 0.40
     -
   * - J2c
     - Dp at gain 10, cascodes and PMOS mirror twice as wide
     - 1.08 / 0.56 / 0.93
     - 7.0 / 92, 14.5 / 54, 9.9 / 89
   * - G9
     - J2c at gain 9
     - 0.54 / 2.24 / 0.60
     -
   * - V1
     - J2c with the detector load at 22 kohm
     - 1.67 / 2.17 / -
     -
   * - V2
     - J2c at gain 11
     - 1.31 / 0.39 / -
     -
   * - V3
     - J2c with the detector load at 18 kohm (adopted)
     - 0.67 / 0.81 / 0.65
     - 6.3 / 98, 14.1 / 57, 8.7 / 98

Lower feeds (H) raised the detector gain and with it the overshoot at
ss_cold. A lower load with more Gm (J2c, V3) keeps the loop gain and moves
the detector pole, by estimate, to about 35 MHz at 18 kohm. The remaining
trade is between tt, which overshoots with more Gm (10% in J2c), and
ss_cold, whose ramp wants it. The figure at ss_cold moves from 0.56 to
2.24% between gain 10 and 9, and from 0.81 to 2.17% between 18 and 22 kohm,
which shows how much of it is the phase of the last overshoot at 100 ns:
the row is met at the three corners with a margin that a small change
takes away. The steps from J2c on were run with the project netlists of
J2c as their base (``signoff sim`` of ``settle``), edited the same way. The
``.ci/run`` run on a clean clone at 3ddfecd, the commit of V3, reads the
same figures for loop_settle and loop_stability, and 23.93 mW for
``power``.

The detectors at V3 (``detector_offset`` at tt, ``signoff sim``, 32 mV a
side at the ports and no wiring on the detector nodes, so an upper bound):
k_d 7.09 mV per dB against 6.1, 30.2 mV detected against 26, and the bias
within 2 mV 12.6 ns after enable against 38 ns, so the loop is now released
after the detector bias has settled. The offset budget at this drive is
1/k_d, 0.14 dB per millivolt between det_i and det_q, and about 0.07 dB per
millivolt of threshold offset in one detector device. The least detector
drive over the 18 runs of ``quadrature`` at each corner (``signoff sim``)
is 26.2, 19.5 and 27.3 mV at tt, ss_cold and ff_hot (39.9, 30.4 and 41.1 mV
at 3 GHz), about as before: the feeds load the coupling a little more and
the budget of 75 mV stays open (section 9.3). ``quadrature`` in the same
runs still reads quad_mismatch up to 1.95, 2.43 and 1.92 dB. The worst is
at 4 GHz in the third mismatch sample at every corner, where the drive is
least, with the lock at 0.31, 0.22 and 0.43 V and its drift between the
two late windows 2.4, 7.5 and 1.7 mV: a settled lock that the detector
offsets move. At ss_cold two other samples at 4 GHz still drift by 97 and
109 mV at 150 ns. quad_mismatch stays open on the detector drive.

The amplifier at J2c (``error_amplifier``, hand run at tt): Gm 4.44 mS
against 2.22, transconductance phase -36 degrees at 30 MHz against -55,
mid-window gain 52.2 dB against 53.9, 0.89 mA against 0.55 mA. Each
diode now has 16 um2 of gate against 60, so its threshold mismatch is about
twice as large; the amplifier's offset over mismatch samples was not run on
its own bench, and only the six-sample ``quadrature`` runs (section 9.8
above, and quad_mismatch in the CI run) include it. ``power``
reads 23.93 mW at tt (``signoff sim``), against 24.


10 Q core drawn by hand
=======================

10.1 Floorplan
--------------

``layout/calibration_loop.py`` now places every device on q_p or q_n, the
bank's switches and the detectors' eight couplings by hand, in one cell,
``q_core``, that stands in the lower row and hangs 57 um below it. The
script names each device's place in ``CORE_MOS`` and ``CORE_CAPS``, for the
left half; the right half is its mirror with the n member in the p
member's place. Rows from the top: R1, the loads, trim loads and PMOS hold
switches in one n-well over an n-tap strip; R2 and R3, the pair and the
three varactor pairs as cross-quads, the second row holding the members
swapped, with a dummy at each end of each group; R4, the cross-coupled
pair, the NMOS hold switches and the bank's switches; below, the bank
capacitors and the sense resistors. The detectors' couplings sit beside
the rows, just under the channel, Q couplings inner and I couplings outer
on each side, so that their columns are short and straight; the detector
devices stay in their own region.

Two TopMetal1 spines, 3 um wide at x = -5 (q_p) and +5 (q_n), run from the
ports, labelled at their tops, down over the devices to the bank. Every Q
terminal rises to Metal5 on a via tower whose vias fill it at every level,
and reaches its spine by TopVia1, straight up where the spine passes over
it or along a Metal5 bar. The swapped rows' bars cross the axis on Metal5,
q_n above the drain line and q_p below it. TopMetal1 bridges join the
plates of one net, and a TopMetal1 branch reaches the Q couplings. No Q net
enters the channel. The core's other terminals rise on Metal4 columns
that the script places along each terminal's bar, clear of the towers,
deepest first; the matched groups' centroids coincide
(``layout/centroid_check.py``: 0.000 nm for every group on this drawing).
The cell is 842 um long (954 before) and its box 130,460 um2 (94,605
before), because the core hangs below the row. ``doc/q_core.png`` shows the
core (``make layout-png``).

10.2 Q wiring against the budget
--------------------------------

Each figure is the sum of every capacitor on the net in Magic's
capacitance extraction of the trial layout (``make extract``, or Magic run
on the trial GDS with the extraction script that signoff writes), summed
by hand.

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - Layout
     - q_p (fF)
     - q_n (fF)
   * - first drawing, Q lanes in the channel (8.3, attempt 7)
     - 221
     - 231
   * - hand-placed core, first cut
     - 103.2
     - 103.1
   * - drain Metal2 under the pair's towers 1.2 um high a side, 0.5 um on
       the other drains, varactor towers at the inner end, loads re-ordered
       so that the trim load sits under the spine, the small switches'
       drains joined to a neighbour's on Metal2, narrower bars
     - 89.0
     - 89.0
   * - detector couplings beside the rows, with a TopMetal1 branch
     - 90.4
     - 90.4
   * - supply risers and varactor straps of 10.3 (kept)
     - 92.3
     - 92.3

The same extraction with the core's Q wiring left out (towers, bars,
spines and bridges removed, each Q piece labelled on its own) gives the
devices' own metal and the capacitor plates: 64.8 fF a node. The wiring
that the drawing adds is therefore about 27.5 fF a node, and the two nodes
agree within 0.1%. The budget of 80 fF counts everything that the
extraction puts on the node, which the schematic's estimate stands for, so
it is missed by 12 fF; the devices' own share alone leaves 15 fF for
wiring, less than the two spines take (about 7 fF each for 80 um of 3 um
TopMetal1). Spines 1.8 or 2 um wide gave 2.5 to 3 fF less, but leave room
for one TopVia1 across, which the pair's path needs (10.3), so 3 um was
kept. The pair's gates read 111 and 104 fF and the detector nodes 34 to 84
fF in this extraction (10.5).

10.3 Wire resistance
--------------------

A DC solve of the Q net's resistors in Magic's extraction with wire
resistance (``make extract-rc``, 71 s; the solve is a hand analysis), with
the pair's drain nodes as the source and equal currents into the varactors'
gate nodes, gives 1.39 ohm on each node, and 1.39 to 1.41 ohm to any one
varactor, against the budget of 2 ohm; the first drawing gave 7.2 and 7.8
ohm (8.2). Those figures take Magic's network of each varactor's gate poly
as ideal; with it they read 6.8 ohm, but that network is the finger itself,
which the kit's RF model of each finger also carries.

The extraction with wire resistance had given another operating point than
the capacitance extraction (the review of the drawn loop, on the first
drawing). On this drawing, at tt with vctrl forced (hand runs of a deck
with both netlists, the loop open): Q common mode 0.902 against 0.731 V,
the trim loads' gate 1.13 against 0.50 V, the loop's current 7.28 against
11.40 mA. With every resistor of that netlist shorted, the two agree within
0.5 mV and 3 uA, so the cause is the resistance. Keeping one net's
resistors at a time: vss alone takes the current to 7.93 mA, the tail to
10.28 mA, vdd to 10.71 mA. The tail mirror's sources sat 59 to 73 mV above
ground and the loads' sources 55 mV under vdd: the row's NMOS sources
reached vss up thin Metal4 columns, through one or two vias a level, to
the vss lane at the far side of the channel, and the loads through the
n-tap strip and two such columns a side. The drawing was mended: a vss
floor under the lower row (Metal1 apron on the tie strip, Metal2 to
TopMetal1 with vias filling it), every NMOS source on vss drawn down onto
the strip, TopMetal1 risers from the floor to the vss strap at the row's
ties, 21 columns on the tail mirror and a 4.5 um tail lane, and in the
core a Metal2 bus on the n-tap strip with TopMetal1 risers that pass under
the vss strap on Metal5 into the vdd strap. The drops are now 9.9 and 24.6
mV, the loop's current 10.46 against 11.40 mA, and the Q common mode 0.734
against 0.731 V.

The AC comparison (``benches/wire_lead.sp``, held vctrl, both extractions
in one deck, hand runs at tt) still shows a large lag on the resistance
extraction: quadrature phase 72.4 against 94.9 degrees at 2 GHz (vctrl at
0 V, where |Q| = |I| on the capacitance extraction) and 56.8 against 90.5
degrees at 3 GHz (0.374 V), with Q 3.7 and 5.2 dB lower. Keeping one net's
resistors at a time at 3 GHz: Q alone leads by 1.9 degrees; i_p and i_n
lag by 13.5 degrees and 0.68 dB, the pair's gates by 12.3 degrees and 0.73
dB, the tail by 3.2 degrees and 2.2 dB, and vss, vdd, vctrl, the varactor
taps and the cross-coupled pair's tail by under 0.6 degrees each. Shorting
the RF fingers' gate networks moved the lead at 2 GHz from -22.5 to -23.2
degrees, and Metal2 straps that join each pair of varactors' source bars
directly (kept, so that their differential current does not pass the
columns' via stacks) moved it at 3 GHz from -33.7 to -34.0. The lag is the
input path: in Magic's network the input coupling's top plate is 36 ohm
from the i_p port and the pair's gates 71 ohm from the coupling, through
single and double vias (about 9 ohm each) and thin Metal4 columns in the
rows and the channel, in series with the 1.9 pF coupling and the pair's
gates. The fix, not made here, is the input coupling and the gate feed
inside the core beside the pair, with a short wide gate strap and I
reaching the coupling on the upper metals.

The bench itself (``signoff sim`` of ``wire_lead`` at tt on this drawing,
the run that ``make wire-lead`` makes at each corner; 38 minutes beside a
CI run) reads, with vctrl where |Q| = |I| on the capacitance extraction:

.. list-table::
   :header-rows: 1
   :widths: 12 14 22 22 16 14

   * - GHz
     - vctrl (V)
     - phase, capacitance (deg)
     - phase, resistance (deg)
     - lead (deg)
     - Q/I, resistance (dB)
   * - 2
     - 0.000
     - 94.93
     - 72.14
     - -22.79
     - -3.71
   * - 3
     - 0.375
     - 90.47
     - 56.42
     - -34.05
     - -5.17
   * - 4
     - 0.762
     - 86.36
     - 44.59
     - -41.77
     - -6.26

and the loop current 10.47 to 10.48 mA against 11.40 to 11.41 mA. The
same bench at the other corners (``signoff sim`` after the CI run at
e564995, the two corners side by side), lead at 2, 3 and 4 GHz: ff_hot
-24.6, -35.7 and -43.4 degrees (loop current 15.2 against 16.9 mA, Q
common mode 0.790 against 0.780 V); ss_cold -22.4 and -34.0 degrees at 2
and 3 GHz (7.00 against 7.49 mA), while at 4 GHz the operating point of the
resistance copy failed dynamic and true gmin stepping and source stepping,
and was still in ngspice's transient operating point 20 minutes later,
when this was written.

10.4 The loop alone on this drawing
-----------------------------------

``loop_quadrature`` on the capacitance extraction (``signoff sim`` of
``signoff/calibration_loop.toml``, one run a corner, on this drawing; the
``.ci/run`` run on a clean clone at e564995 read the same figures):

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 14 14 24

   * - Corner
     - GHz
     - Q/I (dB)
     - vctrl (V)
     - Drift (mV)
     - I (mV)
     - Q (mV)
   * - tt
     - 2
     - +0.37
     - 0.312
     - -0.2
     - 45.3
     - 47.3
   * - tt
     - 3
     - +0.34
     - 0.484
     - +2.0
     - 32.8
     - 34.1
   * - tt
     - 4
     - +0.02
     - 0.778
     - -6.7
     - 24.6
     - 24.7
   * - ss_cold
     - 2
     - +0.16
     - 0.636
     - +28.8
     - 35.1
     - 35.7
   * - ss_cold
     - 3
     - +0.04
     - 0.647
     - +6.8
     - 24.8
     - 24.9
   * - ss_cold
     - 4
     - -0.14
     - 0.774
     - -7.5
     - 18.4
     - 18.1
   * - ff_hot
     - 2
     - +0.63
     - 0.387
     - +2.6
     - 47.2
     - 50.8
   * - ff_hot
     - 3
     - +0.50
     - 0.615
     - +5.9
     - 34.8
     - 36.9
   * - ff_hot
     - 4
     - -0.02
     - 0.845
     - -0.2
     - 26.7
     - 26.6

The first drawing locked 0.56 to 0.77 dB low at 4 GHz with vctrl near the
top of its window; the Q core now leaves 4 GHz within 0.15 dB at every
corner, with vctrl at 0.77 to 0.85 V. The row misses only at ff_hot and 2
GHz, by 0.03 dB, and the ss_cold point at 2 GHz still moves by 29 mV
between the two late windows. Q sits above I where it misses, with the
detectors balanced within 3 mV: the Q detector's four nodes carry 261 fF
of wiring against 235 fF on the I detector's (``make extract``), because
the couplings' nets take different lanes of the channel on their way to
the detectors, so the Q couplings pass less of their swing. With the
couplings first at the bottom of the core (their columns passing the rows
and the bank capacitors; ``signoff sim`` of the trial layout at tt) the row read
0.78, 0.62 and 0.25 dB at 2, 3 and 4 GHz.

10.5 The whole circuit on the extraction
----------------------------------------

With calibration_loop given its layout key in the whole circuit's
configuration, its estimated wire loads taken out of ``demandsteer_loop``
and the quadrature bench's probes renamed to the extraction's nets, a
``settle`` run at tt (``signoff sim`` on the core with the couplings
beside the rows, before the supply risers) took 9.2 CPU minutes against
about 3 on the schematic, and read 1.05% against the 1% limit, with the
lock at 0.452 V and 14.7% overshoot. A hand run of the same deck with the
coupling capacitors under 1 fF moved to ground took as long (9.9 CPU
minutes), so the cost is not the coupling capacitors; it was not traced
further. At three times the CPU time CI would run far past its time and
``function_all`` past its 60-minute limit, so those changes were taken
back and the whole-circuit rows still simulate the schematic with the
first drawing's estimates (pending, extracted_rows).

10.6 Failures met while drawing the core
----------------------------------------

- A via tower stood on a drain's Metal2 that was shorter than the tower
  (V2.c1): the tower now draws its own bottom metal.
- Two Metal5 bars meeting a spine at one place put two TopVia1 arrays over
  each other (TV1.a, TV1.b): the first array at a place now stands alone.
- The kit's MIM draws its TopMetal1 plate inside the MIM by a margin that
  depends on its size (0.33 um at 12 um, 0.55 um at 20 um), so a bridge
  drawn to the MIM's edge missed the plate, left a notch (TM1.b) and broke
  LVS; bridges now reach 1 um into the plates that the PCell draws. A
  TopMetal1 lead that left the MIM's height came within 0.6 um of it
  (MIM.e).
- The column allocator let a column stand on a tower of its own net, and
  the arrays overlapped (V2.b); a column now keeps clear of every tower.
- A Metal2 strap between two varactors ran over a vss column's pad on the
  tie strip, and LVS found xint/vtap on vss; the tie strips' vss columns
  now stand over the dummies.

11 Amplitude loop on the extraction
===================================

11.1 Ringing at ss_cold
-----------------------

The loop_settle row had been judged on the schematic with the first
drawing's wire estimates, at one instant 100 ns after enable, and
``loop_stability`` ran with the detector bus switched on. On the drawn
loop's extraction at ss_cold, vctrl rang through the 1% band long after
100 ns. A hand run of the ``settle_drawn`` deck at ss_cold with vctrl
written out (circuits of de936f5) shows vctrl peaking at 0.707 V at 85 ns
and falling to 0.622 V at 105 ns around a final 0.663 V, a ring near
22 MHz that loses about half its amplitude each cycle.

The benches now read the fault.

- ``settle`` takes the mean of vctrl over each RF period and reads the
  largest error against the final value (the mean over 380 to 420 ns) from
  100 ns after enable to the end of the run at 420 ns. The instant alone
  carried RF ripple: at ss, -40 C, 1.32 V it read 0.30% where the period
  mean reads 0.06%.
- ``settle_drawn.sp`` and ``loop_stability_drawn.sp`` run the same bodies
  on the reduced top with the extracted cell and without the loop's wire
  estimates (``benches/device_drawn.inc``), in the drawn loop's
  configuration, under the rows ``loop_settle_drawn`` and
  ``loop_stability_drawn`` at tt, ss_cold and ff_hot.
- ``loop_stability`` runs in normal operation, with the bus off.

On the circuits of de936f5 (``signoff sim`` of the drawn loop's
configuration) ``settle`` read 0.42, 6.21 and 0.73% at tt, ss_cold and
ff_hot, with the band entered 191.5 ns after enable at ss_cold, and
``loop_stability`` read 29.1 degrees at 19.3 MHz at ss_cold.

The cause is the phase of the loop's two inner poles at the crossover that
the drawn loop reaches at ss_cold. ``error_amplifier`` at ss_cold
(``signoff sim``) read -40.6 degrees of transconductance phase at 30 MHz,
from the 1 um mirrors, whose gates put about 1.4 pF on each diode node by
estimate,
and a detector pole of 68 MHz without wiring, near 40 MHz by estimate
with the 100 fF of drawn det_i wiring.

11.2 Attempts
-------------

Each attempt was drawn and extracted (``make layout extract``) and run
with ``signoff sim`` of the drawn loop's configuration. The margin column
is ``loop_stability_drawn`` at ss_cold, read with tones from 5 to 45 MHz
injected from 250 ns, before the lowest tone was lowered (11.3).

.. list-table::
   :header-rows: 1
   :widths: 6 40 26 28

   * - Attempt
     - Change
     - settle tt / ss_cold / ff_hot (%)
     - Margin at ss_cold
   * - 0
     - circuits of de936f5
     - 0.42 / 6.21 / 0.73
     - 29.1 deg at 19.3 MHz
   * - 1
     - diodes and every mirror of the amplifier 0.5 um long at the same
       W/L
     - 0.28 / 1.28 / 0.31
     - 47.7 deg at 18.6 MHz
   * - 2
     - the same at 0.7 um
     - 2.84 at ss_cold, the other corners not run
     - not measured after the bench fix of 11.3
   * - 3
     - attempt 1 with the detector load at 15 instead of 18 kohm (adopted)
     - 0.30 / 0.46 / 0.33
     - 66.2 deg at 15.2 MHz

In attempt 1 the ring is damped, but vctrl still lies 1.4% under its final
value at 100 ns, on the undershoot that follows a 1.6% overshoot. The lower
load of attempt 3 moves the detector pole up by about a fifth and lowers
the detector gain by as much, so the crossover at ss_cold falls from 18.6
to 15.2 MHz while the inner poles stand further above it. At ss, -40 C,
1.32 V attempt 3 reads 0.06% and 54.5 degrees at 24.1 MHz, and at tt and
ff_hot 109.5 degrees at 6.2 MHz and 115.5 degrees at 7.1 MHz, with the
same tones. With the final tones from 2.5 to 40 MHz it reads 110.4 degrees
at 6.0 MHz at tt, 56.9 degrees at 16.7 MHz at ss_cold and 53.9 degrees at
24.5 MHz at ss, -40 C, 1.32 V. At ss_cold the phase
is -116 degrees at 15 MHz and -149 degrees at 25 MHz, so the figure moves
with the tones that the crossover falls between. On the schematic with the
wire estimates attempt 3 reads 0.49, 0.35 and 0.44% in ``settle``, and
126.0 degrees at 4.3 MHz at tt (final tones) and 75.9 and 130.7 degrees
at ss_cold and ff_hot (tones from 5 MHz) in ``loop_stability``.

``error_amplifier`` at tt on attempt 3 reads 4.13 mS against 4.44, -13.3
degrees at 30 MHz against -36, 50.3 dB of gain at mid-window against 52.2
and 844 uA, and a detector pole of 83 MHz without wiring. Each diode now
has 4 um2 of gate against 16, so the amplifier's offset from its diodes
about doubles; the six-sample ``quadrature`` runs of CI include it.
``loop_quadrature`` on the extraction reads 0.41, 0.25 and 0.70 dB worst
at tt, ss_cold and ff_hot (0.37, 0.16 and 0.63 before), with the ff_hot
miss at 2 GHz as before. The ``.ci/run`` run on a clean clone at 1e7a0e1
read the same figures for ``loop_settle_drawn``, ``loop_stability_drawn``
(with the final tones) and ``loop_quadrature``, and 23.88 mW for
``power``.

11.3 Failures met
-----------------

- The first ``loop_stability`` reading in normal operation injected from
  150 ns, while the ss_cold lock still rang by 27 mV, and the fits at 5 and
  10 MHz read -0.3 dB and +10.3 dB with a phase of +77 degrees. The
  injection now starts at 250 ns.
- On the schematic at tt the loop gain fell under 1 before the lowest tone
  of 5 MHz, and the post script failed. The tones now start at 2.5 MHz,
  with 400 ns windows that hold whole periods of each.
- The settle body's first version used values of the transient's plot
  after ``linearize`` had made a new plot, and ngspice refused them. They
  are now carried across as strings.

12 Quadrature balance of the repaired loop
==========================================

12.1 The fault
--------------

After the repair of section 11, ``loop_quadrature`` read 0.58 dB at ff_hot
and 3 GHz in the ``.ci/run`` run at 1e7a0e1, just inside the 0.6 dB limit.
The bench integrated with Gear at a 40th of the RF period, which damps the
RF numerically, and read the balance low. The bench now integrates with
the default (trapezoidal) rule at a whole number of steps to the RF period
and at most 5 ps (67 steps at 3 GHz), takes the fundamentals over the last
20 periods, and prints the drift of vctrl between 125 to 130 ns and 145 to
150 ns beside the earlier drift. Halving the step at ff_hot and 3 GHz
moved the figure by 0.0010 dB with attempt 3 of 12.3 and by 0.0008 dB with
attempt 1 (hand runs of the ``signoff sim`` run folders with the step
halved). The project row
``loop_quad_mismatch_3ghz`` holds the 3 GHz points at tt, ss_cold and
ff_hot on their own, because the locked row's pending entry for ff_hot and
2 GHz would hide a miss at 3 GHz.

On the circuits of 1e7a0e1 the new bench (``signoff sim`` of the drawn
loop's configuration) reads 0.605 dB at ff_hot and 3 GHz, with vctrl at
0.631 V and 0.26 mV of late drift, and 0.734 dB at 2 GHz.

12.2 Cause
----------

At the lock the Q detector sat above the I detector: by 1.13 mV at ff_hot
and 3 GHz and by 2.88 mV at 2 GHz. That difference is the error amplifier's
systematic offset, the difference of its two output branches' currents over
its Gm. It is zero where the output sits at the PMOS mirror's input node pq
and grows as the lock takes vctrl below it. A DC sweep of the amplifier
alone at ff_hot (inputs at 0.27 V, output forced, hand run) put pq at
0.80 V; at 0.63 V the NMOS branch carried 513.7 uA and the PMOS branch
519.6 uA, an offset of 1.14 mV. The mirror's input cascode ran in triode
(0.23 V across it against a saturation voltage of 0.34 V at 515 uA), so
the mirror copied 0.8% high, and the NMOS cascodes' finite gain took 1.9
uA from the other side.

Two hand runs of the ff_hot, 3 GHz run folder split the 0.605 dB:

- 1.13 mV in series with the amplifier's Q input, against its offset:
  0.345 dB, with 0.34 mV left between the detectors and vctrl at 0.548 V,
  so about 0.33 dB for each mV between the detectors;
- the extracted capacitances of the eight detector coupling nodes replaced
  by 50 fF to vss on each: 0.471 dB, with 1.36 mV between the detectors.

By that slope about 0.37 dB came from the amplifier's offset. The second
run, read with the same slope, leaves 0.02 dB with equal detector wiring,
so the Q detector's extra wiring (10.4) gave about 0.2 dB. These splits are
estimates from the slope of one run, not measured one by one.

12.3 Attempts
-------------

Each attempt was drawn and extracted (``make layout extract``) and run
with ``signoff sim``: ``loop_quadrature``, ``settle`` and
``loop_stability`` of the drawn loop's configuration, and ``settle`` of the
whole circuit's (the locked loop_settle row, on the schematic with the wire
estimates). The input pair, the diodes and the 0.5 um mirrors of section 11
are unchanged in each, and so is the Q core's drawing: the detector nodes
carry the same 235 and 261 fF in the extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - Attempt
     - Change
     - Q/I at ff_hot, 3 and 2 GHz (dB)
     - Whole circuit's settle at ss_cold
   * - 0
     - circuits of 1e7a0e1
     - 0.605, 0.734
     - 0.35%
   * - 1
     - PMOS cascodes XMCPQ and XMCPO 180 um (60 fingers) with their diode
       XMPC 21 um and the drop device XMPR 5 um; NMOS cascodes XMCA and
       XMCQ 120 um (40 fingers) with XMCD 16 um and XMCR 5 um
     - 0.462, 0.651
     - 1.37%, the band entered 101.5 ns after enable; left out
   * - 2
     - the PMOS side of attempt 1 alone
     - 0.471, 0.699
     - 0.27% with amp_out at the first drawing's 26 fF, 1.28% at this
       drawing's 71 fF; left out
   * - 3
     - PMOS cascodes 120 um (40 fingers), XMPC 14 um, XMPR 4 um (adopted)
     - 0.502, 0.705
     - 0.34% with amp_out at this drawing's 66 fF

Attempt 1 kept every drawn-loop row (``settle`` 0.23, 0.47 and 0.33%,
``loop_stability`` 105.9, 67.6 and 87.0 degrees at tt, ss_cold and ff_hot)
and the whole circuit's ``loop_stability`` (119.1, 75.1 and 104.9
degrees), but the whole circuit's ``settle`` read 0.72, 1.37 and 0.76% at
tt, ss_cold and ff_hot, against 0.49, 0.35 and 0.44% before: at ss_cold
vctrl came up slowly and entered the 1% band after the reading began.
Attempt 1 adds the wider NMOS cascodes' drains to amp_out and their gates
to the cascode bias leg of 46 uA; which of the two slowed the start was not
traced in a waveform.

Attempt 2 read 0.27% there with the wire estimate of amp_out at the first
drawing's 26 fF, as the schematic carried it. Its drawing puts 71 fF of
wiring on amp_out (40 fF before), because the wider cascodes spread their
drain columns along the channel, and with that estimate the whole circuit's
``settle`` read 0.79, 1.28 and 0.76%. The schematic now carries the present
drawing's amp_out wiring. Attempt 2 also left the PMOS mirror 46 mV above
its saturation voltage at ss_cold, under the 50 mV of the plan's headroom
rule (architecture, section 4.4). On the drawn loop it read ``settle`` 0.28,
0.21 and 0.30% and ``loop_stability`` 106.2 degrees at 5.9 MHz, 63.4
degrees at 14.1 MHz and 88.8 degrees at 10.9 MHz.

Attempt 3 halves the width step. Its PMOS mirror keeps 54 mV above its
saturation voltage at ss_cold (56 mV before); with XMPR at 5 um instead of
4 um it had 32 mV, and read 0.494 dB at ff_hot and 3 GHz and 0.31% in the
whole circuit's ``settle`` at ss_cold.

The hand DC sweep of the amplifier alone gives its offset with the output
at 0.4, 0.6 and 0.8 V:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Before (mV)
     - Attempt 2 (mV)
     - Attempt 3 (mV)
   * - tt
     - 0.84 / 0.21 / -0.79
     - 0.76 / 0.18 / -0.40
     - 0.78 / 0.18 / -0.48
   * - ss_cold
     - 0.33 / -0.15 / -0.96
     - 0.32 / -0.14 / -0.64
     - 0.32 / -0.15 / -0.72
   * - ff_hot
     - 3.11 / 1.26 / 0.01
     - 2.44 / 0.66 / 0.00
     - 2.57 / 0.78 / 0.01

With attempt 3, at 0.63 V and ff_hot, the mirror's input cascode has
0.21 V across it against a saturation voltage of 0.26 V, and the mirror
copies 0.3% high. At 0.4 V the NMOS output cascode is near triode at
ff_hot, which attempt 1 eased; that is the case of the 2 GHz lock.

``error_amplifier`` (``signoff sim``, schematic) reads, before and with
attempt 3: gain at mid-window 50.3 and 51.2 dB at tt, 52.3 and 52.7 dB at
ss_cold, 46.9 and 49.6 dB at ff_hot; offset at mid-window 1.02 and 0.59 mV
at ff_hot; transconductance 4.13 mS at tt in both, with -13.3 degrees at
30 MHz (-15.5 at ss_cold in both); the amplifier's own output capacitance
111 and 143 fF at tt; slew into 0.3 pF 513 and 430 V/us at tt, 363 and 316
V/us at ss_cold; 844 and 845 uA at tt.

``loop_quadrature`` on the extraction with attempt 3 (one ``signoff sim``
run a point):

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 14 16 16

   * - Corner
     - GHz
     - Q/I (dB)
     - vctrl (V)
     - Detector Q - I (mV)
     - Late drift (mV)
   * - tt
     - 2
     - +0.435
     - 0.312
     - +1.45
     - -0.03
   * - tt
     - 3
     - +0.383
     - 0.473
     - +0.55
     - -0.17
   * - tt
     - 4
     - +0.034
     - 0.771
     - -0.35
     - -0.10
   * - ss_cold
     - 2
     - +0.166
     - 0.608
     - -0.17
     - -0.35
   * - ss_cold
     - 3
     - +0.114
     - 0.648
     - -0.27
     - -0.15
   * - ss_cold
     - 4
     - -0.177
     - 0.758
     - -0.57
     - +0.15
   * - ff_hot
     - 2
     - +0.705
     - 0.394
     - +2.72
     - +0.16
   * - ff_hot
     - 3
     - +0.502
     - 0.590
     - +0.81
     - +0.20
   * - ff_hot
     - 4
     - +0.024
     - 0.843
     - -0.34
     - +0.05

The row reads the magnitude of Q/I. Q lies above I at every point but
ss_cold and 4 GHz, also where the detectors lock with Q below I, so the
amplifier's offset is not the only term. ff_hot and 3 GHz is back inside
the limit by 0.10 dB. ff_hot and 2 GHz still misses, by 0.11 dB (0.734 dB
with this bench before), and stays on the pending list.

On the drawn loop's extraction ``settle`` reads 0.28, 0.30 and 0.33% at
tt, ss_cold and ff_hot (0.30, 0.46 and 0.33% before), and
``loop_stability`` 106.8 degrees at 6.1 MHz, 61.1 degrees at 15.2 MHz and
92.4 degrees at 10.3 MHz (110.4 at 6.0, 56.9 at 16.7 and 115.6 at 7.1
before). The whole circuit's ``settle`` on the
schematic reads 0.68, 0.34 and 0.73%, with the band entered 92.7, 96.6 and
95.0 ns after enable (0.49, 0.35 and 0.44% and about 88 ns before): the
added device and wiring capacitance on amp_out slows the loop's approach,
and its margin to the 100 ns reading is now a few ns at every corner.

12.4 The clean-clone run
------------------------

The ``.ci/run`` run on a clean clone at 8ae66b5 (attempt 3) exited 0 in 26
minutes, with both configurations SIGNOFF OPEN and every miss on the
pending list. It read the same figures as the ``signoff sim`` runs above
for ``loop_quadrature``, ``loop_quad_mismatch_3ghz`` (0.383, 0.114 and
0.502 dB), ``settle`` and ``loop_stability`` on the drawn loop and the
whole circuit's ``settle``; the whole circuit's ``loop_stability`` read
121.5, 75.0 and 111.1 degrees at 4.3, 11.9 and 7.0 MHz (126.0, 73.2 and
130.0 degrees at 1e7a0e1). Beside it:

- ``quad_mismatch``, already open, reads 2.05, 2.61 and 2.01 dB worst at
  tt, ss_cold and ff_hot, with 61 of 108 values over 0.6 dB (2.04, 2.60
  and 1.95 dB and 59 values at 1e7a0e1);
- ``tuning_amplifier_gain``, already open and read at a rail where an
  edge finds no lock, reads 2.4 to 14.9 dB (2.7 to 12.1 dB);
- ``quadrature_phase`` reads 12.12 degrees worst at ff_hot (12.20);
- RMS phase error at 3 GHz reads 0.78, 0.43 and 2.45 degrees (0.79, 0.43
  and 2.57), and power 23.89 mW (23.88);
- on the drawn loop at ff_hot, vctrl's period mean rises 63.6% above its
  final value after release before it settles, and enters the 1% band
  81.1 ns after enable; on the circuits of 1e7a0e1 a ``signoff sim`` run
  read 51.9% and 81.3 ns.

The whole-circuit benches (``quadrature``, ``phase_3g``, ``settle`` and
the others) still integrate with Gear at a 40th of the RF period, so their
balance readings may carry the same numerical damping that
``loop_quadrature`` had; they were not run with the other rule.

