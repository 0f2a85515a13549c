Design review
=============

The first plan of Codina was reviewed by hand calculation before any circuit
was simulated. Each finding below was worked as a concrete failing case. The
last column names the bench or test that now covers it. Rows marked CI run on
every landing through ``signoff run signoff/codina.toml`` or ``make unit``.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - S11 misses -8 dB at 862 MHz: an uncascoded 65 mS CS device puts 3 to
       4.5 pF of Miller capacitance on the input.
     - serious
     - M2 is cascoded. The simulated input capacitance was still too high
       with a 1.9 mm device, so N and the CS width were lowered as well
       (doc/failures.md).
     - ``s11`` row, ``ac`` bench, every corner (CI)
   * - 2
     - The noise reserve is gone at ss_hot and 862 MHz before extraction.
     - serious
     - Cascode of finding 1, and the budget is checked at ss_hot.
     - ``nf`` row, ``noise`` bench, every corner (CI)
   * - 3
     - NF falls steadily towards code 0, so a pick at code 11 or above
       misses the trim row.
     - serious
     - M5 is degenerated (100 ohm). On the extracted core at tt the slope
       is the other way (trim bench in the CI run, ``bash .ci/run``): NF at
       500 MHz falls from 4.43 dB at code 0 to 4.15 dB at code 15, because
       the CS noise falls with N.
     - ``trim`` and ``trim_mismatch`` rows; the ``trim`` bench prints
       ``best_code`` and the NF at codes 0, 8 and 15 (CI)
   * - 4
     - A test switch of ordinary size leaves the CS path live and moves the
       pick by up to 8 codes.
     - serious
     - In the first release 600 um switches against 20 pF met
       0.05/(w Cc) at tt. The 400 um switches against the 40 pF of the
       second release leave ``cs_leak`` at 0.14 at tt and 0.22 at the slow
       process, and the trim rows still hold (doc/failures.md).
     - ``trim`` bench prints ``cs_leak`` and ``cancel_code`` beside
       ``trim_code`` at every corner and sample (CI)
   * - 5
     - A window of whole periods of the 40 MHz tone spacing leaks the tones
       into the 240 MHz IIP2 bin.
     - serious
     - Windows are whole periods of the greatest common divisor of every
       tone and product (50 ns for IIP2, 25 ns for IIP3).
     - ``measure::tone`` known-answer tests on 100/140/240 MHz and
       400/440/360/480 MHz in ``tests/measure.test`` (CI); ``iip2`` row
   * - 6
     - Power-up through 100 nF board coupling takes tens of microseconds and
       the supply power overshoots.
     - serious
     - 1 nF coupling in the fixture, and figures are taken once vcmfb has
       settled.
     - ``function`` and ``power`` rows (CI)
   * - 7
     - The excess current at code 0 vanishes at ff_cold and the CM loop
       opens.
     - serious
     - Cascoded M2, bias replicas that copy each device's drain condition.
     - ``cm_stability`` row at codes 0 and 15; the ``cmloop`` bench prints
       the excess current at code 0 at every corner (CI)
   * - 8
     - The trim procedure accepts impossible data (Rin against the wrong
       Rs, a dead test switch, zero |Gc|, reversed trim bits).
     - serious
     - ``trim::pick`` refuses a dead test switch, zero |Gc| and reversed
       trim bits. Rin against the wrong Rs gives a target beyond the span,
       which takes an end code (row 33).
     - One tcltest case for each in ``tests/trim.test`` (CI)
   * - 9
     - CI misses 30 minutes on a 2-core machine with the mirror written
       unit by unit.
     - serious on 2 cores
     - Each mirror group is one instance with m and mult equal to its unit
       count.
     - ``.ci/run`` prints its own run time (CI)
   * - 10
     - Gains referred to the source move the pick by about 6 codes.
     - minor
     - The tester refers Gt and Gc to the pin voltage.
     - ``bench/tester.sp``; the trim known-answer tests in
       ``tests/trim.test`` (CI)
   * - 11
     - The DDA tail has about 0.12 V of headroom, so RF on the pairs
       reaches vcmfb.
     - minor
     - Each pair sits in its own well tied to its tail, in weak inversion.
     - ``iip2`` and ``iip3`` benches print ``vcmfb_shift_mv`` (CI)
   * - 12
     - The diode-node pole can't reach 3 GHz with all unit gates on it.
     - minor
     - Budget above 2 GHz, lowered to 1.5 GHz in the second round. The
       ``ac`` bench now prints the pole, which row 14 gives.
     - ``nf`` row at 862 MHz (CI)

Second round
------------

The plan for corners, headroom and layout was reviewed the same way after
the first release. Rows 13 to 18 keep its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Growing M2 for flicker takes the pin to about 4.2 pF per side and
       S11 to -6.1 dB at 862 MHz.
     - serious
     - M2 is sized from the pin budget (950 um, 1030 um since N and gm2
       were raised together), and k rises through a 40 pF Cc with its
       bottom plate on the gate side. The test switch shrank to 400 um for
       the same budget (doc/failures.md).
     - ``s11`` row at every corner on the extracted core, ``nf`` row at
       100 MHz (CI); ``make noise-breakdown`` gives the flicker share
   * - 14
     - The diode-node pole is about 1.1 GHz and falls with more
       degeneration, so the uncancelled CG share grows at 862 MHz.
     - serious
     - The gate line is bypassed to dp by Cb, and the mirror keeps
       10 um units with 550 ohm. The mirror's tracks were rearranged to
       cut the gate-line and diode-node wiring by a third, and on the
       macro extraction the pole is 1.11 GHz at ss_hot and 1.32 GHz at
       tt, still below its 1.5 GHz budget except at ff_cold
       (``bash .ci/run``, doc/failures.md).
     - ``ac`` bench prints ``diode_pole_ghz`` at every corner; ``nf`` row
       at 862 MHz (CI)
   * - 15
     - At ss_cold the level shift is spent three times over.
     - serious
     - The stack is written as a table at ss_cold and ss_hot
       (doc/headroom.md), and the shift goes first to the CG device's Vds.
     - ``s11`` row at ss_cold and ss_hot; the ``ac`` bench prints every
       stack element and the CG device's Vds and Vdsat (CI)
   * - 16
     - A shift sink on vbsink leaves saturation at ss_cold.
     - serious
     - The shift sinks have their own bias line vbshift from a replica
       with 0.1 V of degeneration.
     - ``ac`` bench prints ``vshift_v`` at every corner; ``s11`` row (CI)
   * - 17
     - The noise budget is short at ff_hot, 4.55 to 4.7 dB on the
       schematic.
     - serious
     - The sink degeneration was sized with the shift's headroom, and six
       levers were tried (doc/failures.md). The ``nf`` row stays open at
       ff_hot (5.18 dB) and ss_hot (4.93 dB), each at 862 MHz, and is met
       at tt (4.32 dB) on the macro extraction (``bash .ci/run``).
     - ``nf`` row at ff_hot (CI), listed in ``signoff/pending``
   * - 18
     - The shift corner, the S11 of the first release and the gap between
       picked and cancelling code need figures.
     - minor
     - Rsh and Cb put the shift corner near 1.2 MHz. The ``ac`` bench
       prints Re and Im of Zin at 48, 100, 500 and 862 MHz.
     - ``ac`` and ``trim`` benches (``cancel_code`` beside
       ``trim_code``) (CI)

Third round
-----------

The plan for the drawn macro and the gain modes was reviewed after the
third release, from the netlists, benches and layout script and from the
noise records. Rows 19 to 24 keep its findings. The gain modes come in the
fifth release and bypass in the sixth, so rows 19, 21, 22 and 23 are
covered there.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The CM loop loses its margin in modes 1 and 2, where fewer output
       units raise the outputs' common-mode resistance.
     - serious
     - The compensation switches with the mode.
     - ``cm_stability`` rows in modes 1 and 2 at codes 0 and 15, fifth
       release
   * - 20
     - A flat extraction of the macro breaks the benches that reach inside
       the blocks, the loop break of cmloop, the model bench's wire loads
       and the planted faults.
     - serious
     - The macro is extracted as a hierarchy with the schematic's instance
       names, which gives the instances' nets, and the route capacitance is
       the macro's flattened extraction less the leaves' capacitors
       (``tcl/netlist.tcl``; the fifth release replaced the subtraction of
       a bare placement, which lost part of the routes). vcmfb and vcmgate
       are two pins of the cmfb joined by one strap in the top cell. The
       model bench reads the extracted routes, and every circuit fault
       patches the drawing.
     - every row of ``signoff/codina.toml`` on
       ``build/merged/codina_lna.spice``, and the faults check (CI);
       ``tests/netlist.test`` (CI)
   * - 21
     - In bypass the outputs have no DC source.
     - serious
     - vcmfb is held at vss and high-value resistors tie each output to its
       diode node.
     - bypass rows and the mode-change row, sixth release
   * - 22
     - Gain steps after the transconductors cannot raise IIP3, and a CG
       device left on in bypass limits it.
     - serious
     - Modes 1 and 2 are held to the specification's IIP3 limit, and bypass
       turns the CG pair off.
     - ``iip3_mode1`` and ``iip3_mode2`` rows, ``iip3`` bench, every corner
       (CI); bypass, sixth release
   * - 23
     - The drawn mirror cannot scale by exactly a half and a quarter, and
       steering into nodes of different Vds splits unevenly.
     - serious
     - The fixed units split in rounded groups, the trim groups stay on,
       and the steered current goes to a dump near the outputs' level.
       Row 25 replaces the first part of this fix: the trim groups do not
       stay on.
     - ``step1`` and ``step2`` rows, ``nf_mode1`` and ``nf_mode2`` rows, and
       the excess current in every mode printed by the ``cmloop`` bench
       (CI)
   * - 24
     - The noise figure row is out of reach at the hot corners (F - 1 of
       2.44 at ff_hot and 862 MHz against 1.82).
     - analysis
     - The locked row carries ``out_of_reach`` with four records. The three
       cheapest levers (wiring of the diode node and gate line, N and gm2
       raised together, 150 ohm under M5) are attempts 5 to 7 in
       doc/failures.md.
     - ``nf`` row on the macro's extraction, listed in ``signoff/pending``
       with its best figure (CI)
   * - 25
     - The trim groups break the steps: with them kept on in every mode, code
       15 gives about -4.7 dB in mode 1 and code 8 about -9.5 dB in mode 2.
     - serious
     - The trim code shifts right one bit a step on the trim groups, and
       the fixed units split 15 + 8 + 7, so both paths scale by a half and
       a quarter within half a unit.
     - ``step1`` and ``step2`` rows, ``ac`` bench, every corner at its
       picked code; the mirror's ``ratio_mode1`` and ``ratio_mode2`` rows;
       the planted fault ``tests/faults/gain_pin_swap.patch`` (CI)
   * - 26
     - Switched-off units take their output conductance with them, and the
       steps land near -5.0 and -10.5 dB at the slow corners.
     - serious
     - Two switched res_high_po branches across the outputs, about 1.5 kohm
       in modes 1 to 3 and 3 kohm more in modes 2 and 3. The outputs sit at
       0.66 V at ss_cold, so each switch is a transmission gate.
     - ``step1`` and ``step2`` rows (CI); the load's ``rl_mode1`` and
       ``rl_mode2`` rows, ``signoff/load.toml`` (CI)
   * - 27
     - Bypass switches on the pins cost the mode-0 S11 row at ss_cold.
     - serious
     - At most 0.03 pF a pin, routes included, and the attenuator's input
       arms are the CG sinks.
     - sixth release: the locked ``s11`` row once the bypass is drawn, and
       the S11 row of mode 3
   * - 28
     - The return from bypass misses its settling row through Rg (Cc +
       Cgate).
     - serious
     - Rg at most about 8 kohm, or another recovery.
     - sixth release: the mode-change row at every corner
   * - 29
     - The additions do not fit the area row, a switched compensation bank
       for the CM loop alone needing 11 and 28 pF.
     - serious
     - The DDA's tail scales with the mode (3/8 and 1/8 of its units) in
       place of a capacitor bank; the bias decoupling is cut only once its
       rows confirm it.
     - ``area`` row of ``signoff/codina_lna.toml``; ``cm_stability_mode1``
       and ``cm_stability_mode2`` rows, ``cmloop`` bench, codes 0 and 15 at
       every corner (CI)
   * - 30
     - In bypass the outputs rise by about 0.5 V with the diode node.
     - serious
     - The outputs are tied to a replica diode node per side.
     - sixth release: the output DC level printed in mode 3 at every corner
       and the bypass power row
   * - 31
     - The LEF hands the supplies over as signals: OpenROAD reads every pin
       as SIGNAL INPUT.
     - serious
     - Every macro port gets its class and use in Magic before the LEF is
       written.
     - ``tests/lef.test``, which reads ``build/layout/codina_lna.lef`` with
       OpenROAD and checks each pin's use and direction (CI)
   * - 32
     - With iref 10% high (110 uA), S11 at ss_cold is -7.24 dB.
     - minor
     - The datasheet and README state that S11 at ss_cold needs iref at
       100 uA.
     - ``ac`` bench at ss_cold with the fixture's iref at 110 and 90 uA,
       outside CI
   * - 33
     - Mismatch puts fast-process targets below code 15's ratio, and the
       pick refused 2 of 20 samples at ff_hot.
     - serious
     - A target beyond the span takes the nearest end code.
     - ``trim_mismatch_fast`` row, 20 samples at ff_hot; ``pick-1.8`` to
       ``pick-1.14`` in ``tests/trim.test`` (CI)
