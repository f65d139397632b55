.. ==========================================================================
.. notes_detector_pair.rst    detector gain stages, figures and failures
.. ==========================================================================

===========================
Detector pair gain stages
===========================

1 Design
========

Each axis has its own NMOS differential pair ahead of its detector. I and Q
reach the pair gates through 65 fF cap_cmim couplings. The gates are biased
through 30 kohm from the pair's own output common mode, so each pair device
runs with vds equal to vgs and the tail keeps the output level less one vgs.
The pair is 12 um by 0.26 um on a 700 uA tail with 1.14 kohm loads, a 0.4 V
drop at tt. Both tails mirror one 100 uA branch (bn), which ib sets, so every
current stops with ib. The stage outputs drive the class-B detectors through
60 fF couplings, gate on one side and source on the other as before. The
detector devices are 4 um by 0.26 um with 12.5 kohm source feeds, and the
gate bias replica is scaled 40 times. The I and Q stages are identical and
are meant to be drawn as one matched group.

2 Figures
=========

The figures below come from ``detector_offset`` (schematic, 3 GHz, 28 mV
peak a side at the ports unless stated). "Before" is the detector of commit
35f5ed9 run with the new bench, "after" is commit d14e909 (device values as
committed, comments changed later).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - drive at the devices, before (mV)
     - 42.8
     - 44.2
     - 41.2
   * - drive at the devices, after, 2 GHz (mV)
     - not run
     - 57.3
     - not run
   * - drive at the devices, after, 3 GHz (mV)
     - 54.1
     - 53.4
     - 49.6
   * - drive at the devices, after, 4 GHz (mV)
     - 50.1
     - 49.0
     - 46.7
   * - drive at 40 mV a side, after, 3 GHz (mV)
     - 77.9
     - 76.7
     - 71.4
   * - port load at 4 GHz, before (fF, uS)
     - 39.7, 147
     - 38.8, 131
     - 40.2, 163
   * - port load at 4 GHz, after (fF, uS)
     - 24.8, 86
     - 24.5, 89
     - 24.7, 78
   * - detector pair current, after (mA)
     - 1.72
     - 1.03
     - 2.53
   * - of which stage tails (mA)
     - 1.34
     - 0.80
     - 1.97
   * - k_d, after (mV/dB)
     - 5.25
     - 6.41
     - 3.74
   * - detected signal, after (mV)
     - 22.1
     - 28.0
     - 15.5
   * - detector level at lock, after (V)
     - 0.212
     - 0.150
     - 0.276
   * - detector pole, after (MHz)
     - 42.0
     - 40.2
     - 44.5
   * - lock shift for 1 mV on one device, before (dB)
     - 0.204
     - 0.156
     - not read
   * - lock shift for 1 mV on one device, after (dB)
     - 0.176
     - 0.139
     - 0.235
   * - bias and detector level settled, after (ns from enable)
     - 23.8
     - 26.6
     - 21.9
   * - det_q excess on the 0.3 V Q common-mode fall, after (mV)
     - 1.2
     - 10.4
     - 15.1

The chain compression at 40 mV a side is an expansion of 0.09 dB (tt),
0.12 dB (ss_cold) and 0.05 dB (ff_hot), with I and Q within 0.002 dB of
each other. Six mismatch samples at tt (3 GHz) give a gain mismatch between
the I and Q chains of 0.045, 0.047 and 0.049 dB sigma at 2, 3 and 4 GHz, and
a compression difference of 0.013 dB sigma.

3 Failures met
==============

3.1 Tail gates on the 25 uA input
---------------------------------

Tails of 64 um by 1 um hung about 1.3 pF of gate on ib, and the 25 uA input
took 37 to 44 ns to settle vgb and the stage bias after enable. The tails and
the replica now hang on bn, which a 100 uA branch drives, and vgb settles in
9 to 14 ns.

3.2 Tail in triode at tt
------------------------

With L = 1 um the 700 uA tail needed 0.25 V of saturation voltage against
0.23 V left under the pair at tt. The tail and its mirror now use L = 0.5 um,
which leaves 0.20 V at tt and 0.15 V at ss_cold against 0.23 V.

3.3 Neutralising capacitors
---------------------------

4.9 fF cross-coupled from each gate to the opposite output cut the port
conductance from 125 to 55 uS but raised the port capacitance from 27.6 to
32.6 fF, because the PSP gate-drain charge (0.17 fF) is far below the
overlap estimate. They were removed.

3.4 Detector couplings
----------------------

50 fF couplings into the 8 um detector devices passed only 0.68 of the
stage output, because gate and source move in antiphase and double the
gate-source capacitance. 4 um devices behind 60 fF pass 0.81 and load each
stage output less.

3.5 Port capacitance in the bench
---------------------------------

The port capacitance first printed as zero, because ngspice keeps the
frequency vector complex in an AC plot and the comparison of complex values
failed. The bench divides by its real part.

4 Open items
============

- The drive target (75 mV at ss_cold with 28 mV a side) is not met: 49.0 to
  57.3 mV over 2 to 4 GHz. Within 25 fF a port the stage reaches about
  1.6 mS of effective input transconductance, and its output carries about
  35 fF, most of it the detector couplings, so one stage gives a chain gain
  near 1 at 3 GHz. A second stage or smaller detector nodes are the next
  step.
- The detected signal is 14 to 28 mV at 28 mV a side, far from 150 mV.
- The bias and the detector levels settle 22 to 27 ns after enable against
  the 15 ns asked. The pair gates follow the output common mode through
  30 kohm and take longer still (cm_i, 24 to 31 ns).
- Six mismatch samples at tt put the lock at +0.23 to +1.18 dB (mean
  0.68 dB, 0.41 dB sigma) with the detector part at +0.17 to +1.55 dB, while
  the same bench without mismatch reads 0.03 dB. The old detector in the
  same bench and samples read -0.44 to +1.02 dB (0.53 dB sigma). The
  one-sided spread of the new one is not explained.
- The drawn calibration loop still holds the old detector, so its LVS and
  extraction no longer match this schematic until it is redrawn.
- 2 GHz at tt and ff_hot was not run. The lock shift of the old detector at
  ff_hot was not read, because its second transient printed no figure.
