.. ==========================================================================
.. notes_error_amplifier.rst    error amplifier redesign, figures and failures
.. ==========================================================================

=========================
Error amplifier notes
=========================

1 Design
========

The error amplifier stays a symmetrical OTA with one gain stage. Its PMOS
pair (40 um by 0.5 um) runs from a 62 uA tail into NMOS diode loads, which
are mirrored with a gain of 2.5 into the output sink and into a PMOS mirror
that closes on the output. All four cascodes (both output cascodes and the
two on the mirror inputs) are gain-boosted.

Each booster is a follower and a common-source stage. For an NMOS cascode,
a PMOS follower in its own well lifts the sink drain by one gate voltage,
and an NMOS common-source stage in strong inversion drives the cascode
gate. The sink drain settles where the two gate voltages are equal, which
is 0.10 V (ss_cold) to 0.14 V (tt) above ground. The PMOS cascodes use the
mirror image, an NMOS follower and a PMOS common-source stage, and hold the
PMOS sink drains 0.12 to 0.13 V below the supply. The mirror-input cascodes
carry the same boosters as the output cascodes, so the sink drains on both
sides of each mirror sit at the same voltage. The cascode bias generators
of the earlier design are removed.

The NMOS mirrors use L = 1 um (was 2 um) and the PMOS mirror L = 0.8 um
(was 1 um), to raise the mirror poles.

2 Figures
=========

The tables give the figures of ``error_amplifier`` before (circuit of
35f5ed9) and after (circuit and bench of 3de458b). The runs were ``signoff
sim`` of ``signoff/demandsteer.toml`` at tt, ss_cold and ff_hot and of
``crossings/crossings.toml`` at ss_hot_low and ff_cold_low. The "before"
runs used the bench of 35f5ed9 with the window figures added. It swept the
input over 0.2 V against 0.1 V now, and its bias error covered the tail,
vbp and the two cascode bias lines, where the new bench covers the tail,
vbp and the four booster outputs. The 46 dB span is the output range
around mid-window over which the slope of the DC sweep stays at 200 or
more. The least gain is taken over the sweep points inside the window, so
it can read slightly above the interpolated gain at a window end.

The first table holds the figures before the change.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_low
     - ff_cold_low
   * - gain at 0.15 V (dB)
     - 13.5
     - 26.8
     - 6.4
     - 10.8
     - 21.7
   * - gain at 0.25 V (dB)
     - 31.2
     - 50.3
     - 19.0
     - 26.2
     - 42.9
   * - gain at vdd/2 (dB)
     - 53.9
     - 55.6
     - 50.6
     - 50.2
     - 54.6
   * - gain at vdd - 0.25 V (dB)
     - 23.1
     - 37.9
     - 13.0
     - 20.2
     - 31.2
   * - gain at vdd - 0.15 V (dB)
     - 8.8
     - 19.6
     - 4.6
     - 7.8
     - 13.4
   * - least gain, 0.15 V to vdd - 0.15 V (dB)
     - 8.8
     - 19.6
     - 4.6
     - 7.8
     - 13.4
   * - 46 dB span (V)
     - 0.35 to 0.76
     - 0.23 to 0.78
     - 0.49 to 0.74
     - 0.40 to 0.62
     - 0.26 to 0.72
   * - transconductance (mS)
     - 1.11
     - 0.85
     - 1.38
     - 0.90
     - 1.18
   * - transconductance phase at 30 MHz (deg)
     - -40.0
     - -44.1
     - -38.0
     - -48.3
     - -36.9
   * - output node capacitance in mid-window (fF)
     - 31.9
     - 30.7
     - 32.6
     - 38.6
     - 31.6
   * - slew into 0.3 pF (V/us)
     - 218
     - 155
     - 245
     - 167
     - 217
   * - supply current (uA)
     - 387
     - 215
     - 613
     - 337
     - 338
   * - bias error 10 ns after the reference step (%)
     - 5.9
     - 5.1
     - 1.8
     - 4.3
     - 10.2
   * - systematic offset (mV)
     - 0.16
     - 0.01
     - 0.76
     - 0.00
     - 0.12

The second table holds the figures after the change.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_low
     - ff_cold_low
   * - gain at 0.15 V (dB)
     - 26.7
     - 53.4
     - 12.9
     - 18.3
     - 45.0
   * - gain at 0.25 V (dB)
     - 57.6
     - 64.9
     - 27.8
     - 45.1
     - 65.3
   * - gain at vdd/2 (dB)
     - 69.7
     - 67.1
     - 66.7
     - 67.2
     - 67.3
   * - gain at vdd - 0.25 V (dB)
     - 43.2
     - 62.5
     - 28.9
     - 36.4
     - 54.0
   * - gain at vdd - 0.15 V (dB)
     - 14.4
     - 37.2
     - 6.1
     - 10.6
     - 27.5
   * - least gain, 0.15 V to vdd - 0.15 V (dB)
     - 14.4
     - 37.4
     - 6.1
     - 10.6
     - 27.6
   * - 46 dB span (V)
     - 0.21 to 0.94
     - 0.13 to 0.90
     - 0.33 to 0.97
     - 0.25 to 0.79
     - 0.15 to 0.86
   * - 46 dB span from the rails (V)
     - 0.21, 0.26
     - 0.13, 0.18
     - 0.33, 0.35
     - 0.25, 0.29
     - 0.15, 0.22
   * - transconductance (mS)
     - 1.12
     - 0.76
     - 1.43
     - 0.93
     - 1.11
   * - transconductance phase at 30 MHz (deg)
     - -18.3
     - -21.2
     - -18.0
     - -21.0
     - -17.9
   * - output node capacitance in mid-window (fF)
     - 44.6
     - 40.3
     - 54.0
     - 45.1
     - 47.2
   * - slew into 0.3 pF (V/us)
     - 261
     - 158
     - 352
     - 224
     - 229
   * - supply current (uA)
     - 423
     - 231
     - 676
     - 377
     - 368
   * - bias error 10 ns after the reference step (%)
     - 66
     - 220
     - 4.2
     - 157
     - 60
   * - systematic offset (mV)
     - 0.02
     - 0.00
     - 0.06
     - -0.01
     - 0.02

Six mismatch samples at tt (``--samples 6``, 3de458b) gave an offset sigma
of 2.23 mV (offsets from -2.99 to 3.01 mV), a supply current of 417 to
450 uA and a mid-window gain of 69.2 to 70.4 dB. The offset sigma of the
earlier circuit was not simulated again.

3 Design failures
=================

3.1 Cascodes in triode at the window ends
-----------------------------------------

Before the change the gain fell below 46 dB outside 0.35 to 0.76 V at tt
and outside 0.40 to 0.62 V at ss_hot_low. The sink drains sat at 0.19 V
(NMOS) and 0.25 V (PMOS), so the plain cascodes entered triode long before
the window ends. The boosters now hold the sink drains near 0.13 V from the
rail and keep the cascodes useful into light triode.

3.2 Soft saturation of the lv sinks
-----------------------------------

A characterisation deck run through the bench at tt, ss_cold and ff_hot
showed that an NMOS sink mirrored at 80 uA gives 67 uA at 0.13 V, 74 uA at
0.2 V and 80 uA at 0.4 V, with L = 1 um and L = 2 um alike. The output
resistance of a sink at 0.13 V is only about 6 kohm, so it is the booster
gain that carries the window ends, and the longer mirror bought nothing
there. The NMOS mirror was shortened to L = 1 um for its pole.

3.3 Booster bandwidth seen as output capacitance
------------------------------------------------

Above the booster's own pole the boosted output conductance rises with
frequency and reads as a capacitance of about 1/(2 pi GBW R), where R is
the unboosted output resistance. With 8 uA common-source stages the output
node read 60 fF at tt, and 93 fF once the PMOS cascodes were widened to
24 um. The PMOS boosters now run their common-source stages at 24 uA and
their followers at 15 uA, and the PMOS cascodes are 21 um wide. The output
node reads 40 to 47 fF, except 54 fF at ff_hot.

3.4 Booster start-up
--------------------

With 5 uA followers the PMOS boosters slewed the gate of their wide
common-source stage. At tt their outputs were 27% low 10 ns after the
reference step and still 9% off 20 ns after it. At 15 uA they overshoot
instead, from 0.80 V (tt) and 1.06 V (ss_cold) 10 ns after the step
against 0.48 V and 0.33 V final. Twenty nanoseconds after the step every
bias node is within 0.6% of final at tt, but the mirror-side PMOS booster
output is still 4.2% off at ss_cold (transient-only copy of the bench, not
committed). The figure at 10 ns is 60 to 220% at four of the five corners
and is not met. The PMOS boosters need a faster or pre-set start.

3.5 Sink drain level over corners
---------------------------------

The sink drain level is the difference of a strong-inversion NMOS gate
voltage and a weak-inversion PMOS gate voltage. It falls to 0.10 V at
ss_cold, where the sinks lose part of their mirror gain, and the
transconductance drops to 0.76 mS. It rises at high temperature, which
moves the lower end of the 46 dB span to 0.33 V at ff_hot. A level that
stays near 0.13 V needs both booster devices at similar inversion levels.

3.6 Offset
----------

The offset sigma rose to 2.23 mV at tt. The shorter mirrors account for
part of it. The booster input devices are small (1.2 um2 and 2 um2 on the
NMOS side), and a booster offset moves its sink drain, which the 6 kohm
sink resistance turns into a current error. At about 5 mV of booster
offset that error is near 1 mV at the input. This estimate was not
checked by a run that separates the contributions.

3.7 Slow DC sweep at ss_cold
----------------------------

A bench run with the DC sweep over 0.2 V at 10 uV steps did not finish in
15 minutes at ss_cold with the boosted amplifier. The sweep now spans
0.1 V, which holds the offset of every mismatch sample run so far.
