===========================
gadtest-lna design review
===========================

1. Review
=========

The architecture of the front end was reviewed against the specification
before any circuit was designed. The review worked concrete cases through the
plan (headroom, range, stability and start-up at the worst corner, the
sequencer's steps, the CPU time of the longest run) and kept only faults with
a failing case. Each fault below is given with its severity, the fix as built
in the first transistor-level front end, and the bench or run that covers it.

Rows R1 to R7 give schematic figures of the first front end. Unless a row
says otherwise they come from ``signoff run signoff/gadtest_lna.toml`` on the
sources of that front end, at the corners of the locked limits (tt at
1.20 V and 27 C, ss_hot at 1.08 V and 85 C, ss_cold at 1.08 V and -40 C,
ff_cold at 1.32 V and -40 C). The review benches that no row judges (``supply``,
``trip``, ``testlate``) were run with ``signoff sim`` at the corners named,
which ``make review`` repeats.

Rows R8 to R18 were found in a second review of that front end, after
its corner runs, and were repaired before and while the amplifier core
``lna``, its ``bias`` and the output ``buffer`` were drawn. Their figures come
from the drawn front end: ``lna``, ``bias`` and ``buffer`` simulated from their
extraction (capacitance only), ``detector`` and ``comparator`` from their
schematics. A figure marked *schematic* was run with ``--schematic``, which
simulates the drawn blocks from their schematics. The whole ``signoff run``
named in a row is the one of the sources that closed the drawing. R17
belongs to the real-number model, and its figures come from the sources that
added the model, the sequencer bench and the flow.

Rows R19 to R36 were found in a review of the signed-off front end, and R37
to R41 in the review of the plan for the auto-zeroed screen and the
power-down. Their figures come from the sources that added both, with
``lna``, ``bias`` and ``buffer`` extracted. Unless a row names another run,
a figure comes from the whole ``signoff run signoff/gadtest_lna.toml`` of
those sources. R27 is not closed.

Rows R43 to R53 were found in the review of the auto-zeroed screen and the
power-down as built, and in the review of the plan for the sign-off cost and
the trim repairs. Their figures come from the runs that each row names, on
the sources that added the seven-bit trim, the restart guard and the later
tone; the whole ``signoff run`` of those sources is in section 7.

2. Findings
===========

The table below holds one row for each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 20 22

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
     - Figure
   * - R1
     - 2 pF of decoupling behind the benches' 1 nH and 0.5 ohm supply lead
       leaves vdd at 1.8 + j29 ohm at 2.44 GHz with a resonance at 3.56 GHz
       (Q near 45). The output node then swings into compression and IIP3
       falls to about -15 dBm at the worst corner.
     - major
     - About 77 pF of cap_cmim on vdd inside the amplifier core: four
       9.6 pF capacitors directly and four behind a 2.9 ohm rppd that damps
       the lead resonance. M2's gate is fed from vdd through an rppd and
       cap_cmim filter.
     - ``supply`` (vdd impedance from 0.1 to 20 GHz with the lead) at every
       corner, and ``stability``, ``ac`` and ``iip3`` at every corner
     - Largest vdd impedance from 1 to 4 GHz: 3.49 ohm (tt), 3.18 ohm
       (ss_hot), 3.21 ohm (ss_cold), 3.93 ohm (ff_cold). No resonance above
       1.5 GHz at any corner. Smallest mu 1.205 (ss_cold). Worst IIP3
       -6.75 dBm (ss_cold).
   * - R2
     - With ``ref`` forced through 100 ohm, ``ref`` recovers from each
       strobe's kickback in 0.1 ns while ``det`` needs 20 ns, so ``det`` is
       read 10 to 20 mV low and the tone margin at ss_hot can turn negative.
     - major
     - The tester forces the replica follower's source (``ref``). Both
       comparator inputs sit behind equal 2 kohm rhigh and 2.0 pF cap_cmim
       filters. Each comparator input device has a twin that returns its
       gate charge at the strobe, because the detector follower was found to
       rectify the common-mode kick.
     - ``testmode`` and ``testquiet`` at every corner and over the 20
       samples (change of ``det`` minus ``rep`` from 0.5 ns before to 0.3 ns
       after each strobe); ``trip`` (``ref`` stepped 1 mV at a time behind
       the detector's filters) at every corner
     - Largest change across a strobe: 0.74 mV (tt), 0.02 mV (ss_hot),
       0.06 mV (ss_cold), 3.35 mV (ff_cold, tone strobes); 0.93 mV over the
       samples. Trip point: +0.06 mV (tt), +0.02 mV (ss_hot), -0.05 mV
       (ss_cold), +0.13 mV (ff_cold), each within half of a step below
       0.9 mV.
   * - R3
     - A DC-pin tester cannot read and force ``ref`` within 400 ns, nor start
       its tone 100 ns after ``tone_req``. With ``ref`` unforced about half
       of good parts fail, and a late tone fails every part.
     - blocking
     - ``ref`` is read and forced while ``test_en`` is high and ``rst_n`` low.
       After ``tone_req`` the tester stops ``clk``, starts the tone, waits
       and restarts ``clk``. The sequence is cycle exact.
     - ``testmode`` with 50 pF on ``ref`` and the tone started in a 200 ns
       clock pause; ``testlate``, where the tone starts only after the tone
       strobes; ``testquiet``
     - ``testmode`` passes at every corner and in all 20 samples.
       ``testlate`` leaves ``pass`` clear at tt, ss_hot, ss_cold and
       ff_cold, although ``det`` stands 39.7 mV above ``rep`` at the end of
       the record (tt).
       ``testquiet`` leaves ``pass`` clear at every corner and in every
       sample.
   * - R4
     - A good part rose 50 to 70 mV, so the flag tripped only 8 to 9 dB
       below its gain and passed a part with 7 dB at ``rfout``. Coil loss
       and detuning cost little gain because the output node Q is near 1.
     - major
     - Coupling capacitors of 0.26 pF (ratio near 0.78) hold the rise at tt
       below 50 mV. The flag claims no detection of tuning.
     - ``testmode`` at every corner, and a tone-level sweep of ``testmode``
       at tt (``--at tone_dbm=...``)
     - Rise at -25 dBm: 49.5 mV (tt), 42.1 mV (ss_hot), 47.1 mV (ss_cold),
       54.8 mV (ff_cold, over the 50 mV target). At tt the flag sets with a
       -33 dBm tone and stays clear at -34 dBm (a single run on the first
       front end, ``signoff sim signoff/gadtest_lna.toml testmode --corner tt
       --at tone_dbm=-33,-34``, which no make target repeats). Taking the detector's input
       to follow the gain, a part trips with the -25 dBm tone once its gain
       at ``rfout`` is below 7.4 to 8.4 dB, and a tone of -28.4 to
       -27.4 dBm puts the trip at the 11 dB limit. These are typical-corner
       figures. R8 and section 3 give the trip gain at every corner and
       the planted slips (every coil's Rs tripled, output node capacitance
       +20%, M1 bias halved).
   * - R5
     - rhigh is 1.25 times higher in its worst-case section and 16% higher
       at -40 C, and a constant-gm current falls at cold, so the filter
       settled in 78 to 97 ns at ss_cold.
     - major
     - The followers run at 8 uA (tt) from a Vgs/R reference whose current
       rises at cold, mirrored into an L = 4 um diode that the detector's
       sinks copy. The filter is 2 kohm of rhigh into 2.0 pF.
     - ``testmode.settle_ns`` at every corner
     - 41.5 ns (tt), 55.2 ns (ss_hot), 42.8 ns (ss_cold), 29.5 ns (ff_cold).
       Section 4 gives the crossing of slow process, -40 C and 1.08 V
       with best-case passives.
   * - R6
     - With a 10 ps step over the whole 1.1 us sequence one ``testmode`` run
       takes over 220 s, and 20 mismatch samples approach the CI limit on
       2 cores.
     - major
     - The tone is a sine that starts at the clock pause, so the record
       before it carries no RF. The deck sets no maximum step and holds one
       transient.
     - One timed ``testmode`` run at tt; the whole ``signoff run`` timed
     - First front end, all schematics: one ``testmode`` run at tt took
       43.5 CPU seconds (``signoff sim signoff/gadtest_lna.toml testmode
       --corner tt --samples 0``, user plus system time), the whole
       ``signoff run`` 23.7 CPU minutes, 3 minutes 4 seconds on 8 cores.
       Drawn front end: section 7 gives the times; one ``testmode`` run at
       tt on the extraction takes about 200 CPU seconds, over the 120 s
       budgeted for one run, and the whole ``signoff run`` 102.1 CPU
       minutes, within the 140 budgeted.
   * - R7
     - The kit's Vth mismatch is 3.9 mV um per device. 10 um2 followers and
       an 8 um2 comparator pair left the quiet margin below 4 sigma.
     - minor
     - Followers of 20.3 um2 and sinks of 16 um2 in the detector, a
       comparator input pair of 20 um2 each at L = 0.5 um, with a
       current-limited tail that weakens the latch's share of the offset.
     - ``testmode`` and ``testquiet`` over the 20 samples at tt, printing
       ``det`` minus ``rep`` before the first strobe
     - ``det`` minus ``rep`` before the first strobe over the 20 samples:
       mean -9.64 mV, sigma 0.90 mV, against the forced -10 mV. The flag is
       right in every sample. These are typical-corner figures; R12 gives
       ss_hot and ff_cold.
   * - R8
     - The detector's conversion barely moved with corner (rise 49.5 mV at
       16.4 dB of gain at tt, 42.1 mV at 15.3 dB at ss_hot, 54.8 mV at
       17.1 dB at ff_cold), so with the -25 dBm tone the flag tripped near 8
       to 8.5 dB of gain at ``rfout`` at every corner. With the de-Q resistor
       R3 of ``lna`` drawn 2.6 times too low a part with 10.9 dB, under the
       11 dB row, rose 17.3 mV and passed.
     - major
     - A cap_cmim of 8.5 um square from the detector follower's gate to
       ``vss`` (C7) makes a divider with the 0.26 pF coupling capacitor and
       lowers the coupling ratio from 0.78 to near 0.58; the replica carries
       the same divider (C8), so the pair stays matched. The followers run in
       weak inversion, where their current does not set the conversion.
     - ``make tripgain VIEW=--schematic``: ``ac`` and a ``testmode`` tone
       sweep (-28, -30, -32 and -34 dBm) at every corner, the tone at which
       the flag sets converted to the gain at which it sets with the -25 dBm
       tone (``gadtest.tripgain``); ``make tripgain TRIPAT=ss_cold`` on the
       extraction; ``make tripspread``; ``make slips``. Section 3 gives the
       figures.
     - Trip gain, schematic: 10.66 dB (tt), 10.61 dB (ss_hot), 9.33 dB
       (ss_cold), 10.54 dB (ff_cold); extracted at ss_cold: 9.21 dB. Every
       corner lies in the 9 to 11 dB window. The healthy part's rise at
       -25 dBm on the extraction: 36.2 mV (tt), 29.8 mV (ss_hot), 34.8 mV
       (ss_cold), 41.4 mV (ff_cold). A part of 10.9 dB, the review's failing
       case, still lies above the trip gain at tt and sets the flag: the
       window lets parts between the trip gain and 11 dB pass.
   * - R9
     - ``startup.start_us`` read the whole supply current, which the
       amplifier's mirror dominates. The detector's Vgs/R loop has its own
       start-up device, and a loop that stayed off would move the supply
       current by under 1%.
     - major
     - ``startup`` watches each self-biased loop at its own resistor, whose
       voltage follows the loop's branch current, and prints the start time
       of each (``start_gm_us``, ``start_vgs_us``); ``start_us`` is the later
       one. A loop whose resistor ends under 20 mV fails the bench as never
       started.
     - ``startup`` at every corner; ``make startup-faults``, which runs it on
       two patched copies of the bias schematic at tt and ss_cold
       (``--schematic``): the Vgs/R loop's start-up device M18 removed, and
       the drain wire of M15 cut so that the loop stays off
     - Start times on the extraction (constant-gm loop / Vgs/R loop):
       0.038 / 0 us (tt), 0.158 / 0 us (ss_hot), 0.287 / 0 us (ss_cold),
       0 / 0 us (ff_cold); the Vgs/R loop's resistor is above 90% of its final
       voltage once the supply reaches 90%. With M18 removed the loop still
       starts in simulation (``start_us`` 0.039 us at tt, 0.287 us at
       ss_cold), so the planned failing case does not fail; the cause is not
       traced, and this stays a miss of the planned check. With the loop cut
       the bench fails at both corners: the Vgs/R loop's resistor ends at
       0.061 mV (tt) and 0.027 mV (ss_cold), "the loop never started".
   * - R10
     - Only the whole supply power was measured; the datasheet needs each
       block's current.
     - minor
     - ``chain`` prints the supply current of the amplifier core, the buffer,
       the bias, the detector and the comparator from the drain currents of
       their devices (ngspice's ``show``) at the end of the record, with no
       source added inside the IP (``gadtest.supplysplit``).
     - ``chain`` at every corner
     - lna / buffer / bias / detector / comparator in mA: 4.17 / 1.52 /
       0.20 / 0.001 / 0.000 (tt), 3.01 / 1.10 / 0.16 / 0.002 / 0.000
       (ss_hot), 2.09 / 0.79 / 0.13 / 0.001 / 0.000 (ss_cold), 5.32 / 1.96 /
       0.25 / 0.001 / 0.000 (ff_cold). The supply power is 7.10 mW at tt and
       9.96 mW at ff_cold.
   * - R11
     - The intercept was read at -30 dBm per tone only; whether the IM3 tone
       grows at 3:1 there was not shown.
     - minor
     - The intercept is read at two tone levels as a review run.
     - ``make iip3levels``: ``iip3`` at tt and ss_cold at -30 and -40 dBm per
       tone, on the extraction
     - IIP3 (the lower of the two IM3 tones) at -30 / -40 dBm per tone:
       -3.71 / -3.62 dBm at tt, -8.95 / -8.63 dBm at ss_cold. The two
       levels agree within 0.09 dB at tt and 0.31 dB at ss_cold, inside the
       1 dB asked, so the intercept is read in the 3:1 region.
   * - R12
     - Mismatch was run at tt only, while the rise is smallest at ss_hot and
       the quiet margin is smallest where the detector's offset grows.
     - minor
     - 20 samples of ``testmode`` and ``testquiet`` at ss_hot and ff_cold,
       outside CI.
     - ``make mismatch VIEW=--schematic``: the drawn blocks ran from their
       schematics, which keeps the 80 runs to 29 CPU minutes where the
       extraction takes about four times as long; the 20 samples at tt in
       the whole ``signoff run`` are on the extraction
     - Schematic, 20 samples at each corner. Rise at -25 dBm: 31.36 to
       39.76 mV, mean 34.98 mV (ss_hot); 42.67 to 49.51 mV, mean 45.78 mV
       (ff_cold). The flag sets with the tone and stays clear without it in
       every sample at both corners. ``det`` minus ``rep`` before the first
       strobe, against the forced -10 mV: mean -9.56 mV, sigma 1.00 mV,
       -11.50 to -7.00 mV (ss_hot); mean -9.38 mV, sigma 1.03 mV, -11.32 to
       -6.74 mV (ff_cold). Largest change across a strobe over the samples:
       3.24 mV (ff_cold, tone strobes).
   * - R13
     - ``schblocks.py`` held helpers and no driver, while ``comparator.sch``
       said part of it was typed by that script.
     - minor
     - ``python3 xschem/schblocks.py`` prints the MOS instances of the clear
       pulse, the kickback twin driver, the latch-node buffers and the SR
       latch with their pin labels, and a unit test finds every printed
       instance in ``comparator.sch`` as it stands.
     - ``tests/test_schblocks.py`` in CI
     - The test passes on ``comparator.sch`` as committed.
   * - R14
     - The rise doubles over about 3 to 4 dB of gain near the threshold, so a
       healthy part 2.5 dB above the trip rises only 16 to 18 mV and fails
       ``detector_rise`` while the gain row holds.
     - major
     - The worst-corner gain is held at 14 dB or more on the extraction: the
       drawn core was retuned (gate coil 5.4 nH, trim capacitor 10 um square)
       and R3 lengthened from 1.7 to 2.0 um, which adds 0.9 to 1.0 dB at every
       corner with mu unchanged.
     - ``ac`` and ``testmode`` at every corner in the whole ``signoff run``;
       the trip sweep repeated at ss_cold on the extraction
     - Worst gain 15.58 dB (ss_cold, extracted), 6.4 dB above the extracted
       trip gain of 9.21 dB there; smallest rise 29.8 mV (ss_hot).
   * - R15
     - The detector's and the comparator's offsets spread the trip gain, so
       20 samples spread over several dB whatever the nominal design.
     - major
     - The 9 to 11 dB window applies to the nominal part at each corner. The
       spread over the samples is measured and recorded as the screen's
       resolution.
     - ``make tripspread VIEW=--schematic``: ``testmode`` over the 20 samples
       at tt at -30 to -36 dBm in 1 dB steps, each sample's trip taken at the
       midpoint of the step in which its flag sets
     - Schematic, tt: the trip gain of the 20 samples spreads from 7.2 to
       12.2 dB (mean 10.35 dB, sigma 1.23 dB, median 10.7 dB, each within
       0.5 dB by the 1 dB steps), against 10.66 dB for the nominal part.
       17 of the 20 lie between 9.2 and 11.2 dB.
   * - R16
     - Once ``lna`` is drawn every bench simulates its extraction, so the
       earlier circuit fault, a slip in M1's width in ``lna.sch``, moved no
       figure.
     - major
     - The circuit fault is now the source coil typed as 6.5 nH in place of
       0.65 nH in the top level, which signoff simulates as written, aimed at
       the gain row. The layout fault, the buffer follower drawn with 23
       fingers where the schematic has 24, is planted in ``layout/buffer.tcl``
       and run by the buffer's own configuration.
     - The faults check of ``signoff run signoff/gadtest_lna.toml`` and of
       ``signoff run signoff/buffer.toml`` in CI
     - The source-coil slip is caught by the gain row; the finger slip is
       caught by LVS. Both configurations print faults PASS.
   * - R17
     - The model's agreement row cannot catch a slip inside a block: the
       model's block runs and the whole front end share the faulty netlist,
       so both move together and ``gain_error_db`` stays small.
     - major
     - The fault that moves a figure of the model is a slip in the detector,
       which signoff simulates from its schematic: the gate divider drawn
       with its two cap_cmim sizes swapped (8.5 um in series, 13 um to vss).
       It lowers the model's detector law and is aimed at the transistor row
       it crosses, ``detector_rise``. The model's own tests check how it
       composes the blocks: a known a1, a3 and noise figure in, the known
       cascade gain, intercept, noise figure and trip out.
     - The faults check of ``signoff run signoff/gadtest_lna.toml`` in CI,
       and ``tests/test_model.py``
     - With the slip, ``testmode`` on the extracted core rises 8.09 mV at tt
       and 6.36 mV at ss_hot against the 20 mV row, and the flag stays clear
       with the tone (a single run, ``tests/patched.sh
       tests/faults/detector_divider_swap.patch`` around ``signoff sim
       signoff/gadtest_lna.toml testmode --corner tt,ss_hot``, which no make
       target repeats). The model's tests pass.
   * - R18
     - With ``test_en`` low the followers' sinks are off and ``ref`` with the
       tester's channel drifts high; after ``test_en`` rises it needs
       microseconds to settle, so a tester that reads ``ref`` too early forces
       ``rep`` high and every good part fails.
     - major
     - A bench case, ``testentry``, starts in normal operation with the
       tester's 100 ohm and 50 pF channel on ``ref``, raises ``test_en`` at
       1 us and prints the time for ``ref`` to settle within 0.5 mV of its
       final level. The tester's pattern in the README waits 4 us.
     - ``make entry``: ``testentry`` at ss_cold and ff_cold
     - ``ref`` settled within 0.5 mV 1.75 us after ``test_en`` rose at
       ss_cold on the sources that added this case. On the sources with the
       seven-bit trim it settles in 2.38 us at ss_cold (from 0.901 V in
       normal operation to 0.686 V) and 1.29 us at ff_cold (1.131 V to
       0.982 V); the six-bit trim already gave 2.23 us at ss_cold. The
       pattern's 4 us wait is 1.68 times the longer.

   * - R19
     - ``det`` follows vdd through its rhigh gate feed while the tester pins
       ``ref``, so the default sequence's threshold moves with any supply
       drift between the reading and the strobes.
     - major
     - The datasheet's tester requirements state how still vdd must be and
       what a millivolt costs. The auto-zeroed sequence trims out every
       drift up to its last zeroing strobe.
     - ``make vddstep``: ``testmode`` and ``autotone`` at tt with vdd
       stepped 5 mV after the reading, tone at -33 dBm; the
       ``zeroing_residual_vdd_step`` row
     - Default sequence, -33 dBm: ``det`` minus ``rep`` before the strobes
       moves from -9.90 to -5.42 mV (0.90 mV per mV of vdd) and ``pass``
       sets, where it stays clear with vdd held. Auto-zeroed sequence: the
       level before the tone moves by 0.12 mV and ``pass`` stays clear in
       both cases. The residual row with the step: 0.285 mV.
   * - R20
     - The sequencer's outputs reached the comparator and the pins from
       ideal sources with 100 ps edges that drew nothing from vdd, and the
       tester's inputs came from ideal sources.
     - minor
     - The d_cosim outputs drive the kit's transistor-level cells from its
       standard-cell SPICE netlist, powered from vdd: ``sg13g2_buf_2`` into
       the comparator's clock, ``sg13g2_buf_4`` on ``tone_req``, ``pass``
       and ``done``, ``sg13g2_buf_1`` on each trim bit. ``rst_n``,
       ``test_en``, ``autozero`` and ``en`` come through 50 ohm with 1 ns
       edges.
     - ``testmode``, ``testquiet``, ``autotone`` and ``autoquiet`` at every
       corner in the whole ``signoff run``
     - Flags right at every corner and in the 20 samples. The strobe rises
       in 61 ps (tt), 89 ps (ss_hot) and 42 ps (ff_cold) into the
       comparator's clock pin, 10 to 90% (a single run of a check deck on the
       wrapper, not kept).
   * - R21
     - The trip spread record used 1 dB tone steps, the nominal gain for
       every sample and sources older than the kit's clock gate.
     - minor
     - A command bench, ``tripspread``, gives each mismatch sample its own
       gain from the ``ac`` deck and bisects its tone to 0.25 dB in both
       sequences.
     - ``make tripspread`` (record in ``doc/records/tripspread.txt``)
     - See section 3.
   * - R22
     - Every case of the sequencer bench decided the same on all four
       strobes of a phase, so a sequencer that read only the first strobe
       passed.
     - major
     - Cases in which one quiet strobe decides 1 (j1 to j4), only one tone
       strobe decides 0 (k1 to k4), and one tone strobe of the auto-zeroed
       sequence decides 0 (y1 to y4); each must clear ``pass``.
     - ``logic`` in the whole ``signoff run``
     - 0 failures. The planted slip that raises ``done`` one edge early
       gives 38.
   * - R23
     - The records behind ``detector_rise`` had four equal tone levels, so
       a ``min`` turned into ``max`` passed every test.
     - major
     - Test records whose tone levels droop, rise and alternate, and whose
       kicks differ from strobe to strobe, in both orders.
     - ``tests/test_measure.py``
     - With ``min`` turned into ``max`` three tests fail, with the kick's
       ``max`` turned into ``min`` two fail (mutations run once on a copy
       of the measurement).
   * - R24
     - The kit's clock gate holds an unknown enable while ``clk`` is high,
       so ``strobe`` was unknown in reset until ``clk`` had been low.
     - minor
     - The gate's output passes a kit ``sg13g2_and2_1`` whose other input
       is the sequencer's reset, so ``strobe`` is 0 from the moment reset
       is asserted. A strobe under way when reset comes is cut short. The
       reset test checks every output from the first instant, with ``clk``
       high or low.
     - ``logic`` (reset test, 24 trials)
     - 0 unknown outputs.
   * - R25
     - The sequencer bench carried the tt model coefficients typed in by
       hand.
     - minor
     - ``tb/model_tt.svh`` is generated by ``python3 -m gadtest.records``
       from the tt model record, and ``make model-records`` rewrites it. A
       test checks it against the record.
     - ``logic``, ``tests/test_records.py``
     - The file was written from ``doc/records/model-tt.txt``;
       ``make model-records`` was not rerun.
   * - R26
     - The model's noise figure stood beside the noise row as if it were an
       agreement.
     - minor
     - The datasheet labels it as the model's input.
     - Reading
     - Done.
   * - R27
     - The kit generator's full-length source and drain straps couple M1's
       drain to ``src`` and ``out``.
     - major
     - Not done. With the generator's one-end via option the core draws,
       but ext2spice then loops forever on an infinite capacitance of bare
       diffusion stripes under the straps (traced with a backtrace, design
       failure note on the stalled extraction). The extraction itself ends
       in under 2 s; the landed drawing extracts in about 2 s.
     - ``signoff extract signoff/lna.toml lna``
     - M1's drain keeps 254 fF of wiring, 119 fF of it to ``src`` and 96 fF
       to ``out``. Open, listed in ``signoff/pending``.
   * - R28
     - Most limits of the rule script were tested on one side only.
     - major
     - A case just inside and just outside both the width and the run
       threshold of every wide-metal rule, with the thresholds typed in the
       test apart from the script.
     - ``tests/test_rules.py``
     - 44 threshold cases pass. A Metal2 or Metal3 width halved, a
       TopMetal2 run halved and a Metal4 run doubled in the script each
       fail one or two of them (mutations run once on a copy).
   * - R29
     - The core's own row ran from an ideal bias into an ideal load, so its
       gain was flat over process.
     - minor
     - ``lna_gain`` feeds the core from the drawn ``bias`` and loads it with
       the drawn ``buffer`` into 200 fF; ``signoff/lna.toml`` lists all
       three cells.
     - ``signoff run signoff/lna.toml``
     - 18.43 dB (ss_hot) to 19.64 dB (ff_cold), against 16.5 dB.
   * - R30
     - The drawing scripts used ``tie`` and ``stack`` for different steps,
       and the pictures hid the active layer.
     - minor
     - ``painted_tie`` and ``cut_stack`` in the core's script,
       ``generated_tie`` in the buffer's, ``short_strips`` for the bias's
       strip joints; Activ is drawn in the pictures.
     - Reading; the GDS of every block compared equal before and after the
       renaming (KLayout's layout diff)
     - Done.
   * - R31
     - The documents' figures could not be traced to a committed record.
     - major
     - ``make test`` writes each configuration's sign-off table to
       ``build/records``, headed by the commit it ran on; the table of the
       final run is kept in ``doc/records``. The datasheet's run table
       names the crossings, the rules and the pictures.
     - Reading against the record
     - Done.
   * - R32
     - The test pattern left out what a tester must hold.
     - major
     - A table of tester requirements in the datasheet, with the effect of
       each on the trip.
     - Reading against the benches
     - Done.
   * - R33
     - The crossings were claimed for every row, but only five benches ran
       there, on older sources.
     - minor
     - ``make crossings`` names its benches (``ac``, ``noise``,
       ``startup``, ``testquiet``, ``testmode``, ``powerdown``,
       ``wakeup``); the documents claim the crossings for those only.
     - ``make crossings``
     - Rerun on these sources (section 4): every row of the specification
       is met at every crossing; the power-down row is missed at the two
       fast and hot crossings (1.48 and 1.47 uA).
   * - R34
     - The kickback and comparator-offset budgets missed were not written
       down.
     - minor
     - A comment in ``signoff/pending`` and a line in the datasheet for
       each.
     - Reading
     - Largest kick 2.55 mV (ff_cold, tone strobes of ``autotone``) against
       1 mV. The comparator's trip point behind the detector's
       filters lies between -2.02 and 3.41 mV over 20 samples at tt, sigma
       1.20 mV (``make offset``), within the 1.8 mV of R7.
   * - R35
     - Review rows cited runs that no target makes.
     - minor
     - R4 and R17 say they were single runs and give their commands.
     - Reading
     - Done.
   * - R36
     - Some figures disagreed with their records.
     - minor
     - R15 says 17 of the 20 samples, as the record holds; the core row's
       margin is stated from its new run.
     - Reading
     - Done.
   * - R37
     - With the followers' bodies at vss a trim step moves ``det`` by the
       log of the sink ratio, and the thermal voltage grows 1.54 times over
       the range, so one LSB cannot give both the range at -40 C and the
       LSB at 85 C around mid-code.
     - major
     - A 6-bit steered current DAC from the detector's own mirror, its
       units 0.3 um by 32.3 um fingers, with a fixed leg of 26 units on the
       replica so that the pair balances at code 26, the middle of the span
       in log terms. The default sequence holds that code.
     - ``zeroing_residual`` at every corner and
       ``zeroing_residual_mismatch`` over 20 samples; ``dactrim`` at every
       corner
     - Range +9.63 to -9.03 mV at ss_cold and +8.36 to -8.40 mV at
       ff_cold; mean LSB 0.387 mV at ss_hot. Residual 0.263 to 0.396 mV at
       the corners, 0.309 to 0.373 mV over the samples.
   * - R38
     - A pinned trim code still passed a part whose offset the trim could
       not cancel.
     - major
     - A code that ends at 0 or 63 clears the pass condition.
     - ``logic``: offsets of +12 and -12 mV, and a tone during the zeroing
     - Codes 63 and 0, ``pass`` clear in each case.
   * - R39
     - A one-cycle zeroing step strobes a code set half a cycle earlier,
       under two time constants of the filter at ss_hot.
     - major
     - Two cycles per zeroing step, 75 ns from the code to its strobe. The
       DAC legs are steered rather than switched, so a code step does not
       kick the mirror's gate (design failure note on the DAC's bias kick).
     - ``zeroing_residual`` at ss_hot
     - 0.396 mV at ss_hot. With the code held at 0, the low-current end,
       the detector settles in 77.7 ns at ss_hot and 57.6 ns at ss_cold
       (a single run on a copy with the code pins tied to vss).
   * - R40
     - A 1 us wake-up cannot be met, because M1's gate charges through the
       rppd feed into the DC block.
     - major
     - Row at 2 us. No fast-charge switch was added.
     - ``wakeup_time`` at every corner
     - 0.89 us (ff_cold) to 1.52 us (ss_cold). The planted removal of the
       Vgs/R loop's start-up device leaves that loop off and the row at the
       7 us record length, so the faults check catches it (R9 closed).
   * - R41
     - The auto-zeroed flag rows and their samples would overrun the CPU
       budget.
     - major
     - The auto-zeroed flag rows run at the four corners only; the 20
       samples are judged on the zeroing bench without RF.
     - The CPU time of the whole signoff run
     - The whole CI run took 229 CPU minutes and 37 minutes 34 seconds
       of wall time, over the 180 and 28 minutes budgeted (section 7). The
       auto-zeroed rows took 17 run-minutes (``autotone``), 2 (``autoquiet``)
       and 11 (``zeroing``, 20 samples among them).
   * - R43
     - The six-bit trim failed its own residual at its low-current end: at
       ss_hot with the force 10.5 mV above the reading the code ended at 3
       with 0.688 mV left, because the steps from code 0 to 23 were 0.41
       to 0.56 mV and a two-cycle step did not settle.
     - major
     - Seven bits of 127 units with a span of 2.21 to 2.57 in sink current
       over the corners, and three clock cycles per zeroing step, so a new
       code is strobed 125 ns after it is set. The residual is judged with
       the tester's force 8 mV below and above the reading as well as at it
       (``zeroing_residual_force_offset``).
     - ``zeroing_residual`` and ``zeroing_residual_force_offset`` at every
       corner, ``trim_step``
     - Largest residual 0.286 mV (ss_hot, force 8 mV above, code 20); at
       the reading 0.157 to 0.229 mV; over the 20 samples at tt 0.174 to
       0.228 mV (``signoff sim`` of ``zeroing`` at each corner, datasheet
       section 6.2). A force 8 mV below the reading together with a 5 mV
       vdd step pins the code at 127 at tt, ss_cold and ff_cold, and the
       part fails; no row judges that combination.
   * - R44
     - A drop of ``en`` or ``test_en`` with ``rst_n`` high restarted the
       zeroing on a bias still waking up and left a 19.6 mV threshold.
     - major
     - The kit's latch with reset ``sg13g2_dllrq_1`` arms the sequencer:
       transparent while ``rst_n`` is low, cleared while ``en`` or
       ``test_en`` is low, and the internal reset lasts until it holds 1
       at the release. The pattern changes ``en`` and ``test_en`` only
       while ``rst_n`` is low.
     - Sequencer bench cases with ``en`` and ``test_en`` raised while
       ``rst_n`` is high and ``clk`` runs; ``make release``
     - No strobe in 32 cycles in the bench (failures = 0). In ngspice at
       ss_cold and ff_cold, ``test_en`` raised 0.5 us after the release
       gives no strobe, ``tone_req`` or ``done`` in the next 2 us (``make
       release``, extracted core, single runs).
   * - R45
     - An unknown decision passed the default sequence, because the tone
       branch failed the part only on a decision of 0.
     - minor
     - Both phases fail the part in the branch that an unresolved decision
       takes, and in the zeroing it clears the trial bit, so the code pins
       and the part fails.
     - Sequencer bench cases with ``decision`` unknown or floating over a
       whole sequence, the quiet strobes or zeroing alone, or the tone
       strobes alone, both sequences
     - ``pass`` never 1 (failures = 0). The same cases give 28 failures on
       the earlier RTL.
   * - R46
     - The trim's own bench did not run: its bias instance lacked ``en``.
     - minor
     - Repaired, and judged in CI by rows of the project's own: ``det``
       minus ``rep`` at codes 1 and 126 at least 8 mV on either side
       (``trim_range_up``, ``trim_range_down``) and the largest step at
       most 0.4 mV (``trim_step``), at every corner.
     - ``dactrim`` at every corner
     - Least range +9.44 and -9.72 mV (ff_cold), largest step 0.344 mV
       (ss_hot) (``signoff sim`` of ``dactrim`` at the four corners,
       datasheet section 6.2).
   * - R47
     - Only the Vgs/R loop's start-up device had a planted fault.
     - minor
     - The same slip for the constant-gm loop's M7, in the schematic and
       the drawing, run once by ``make startup-faults``.
     - ``make startup-faults``
     - The loop does not start. At tt its resistor holds 2.4 uV 7 us after
       ``en`` rose and the amplifier carries 12.6 nA, so the wake-up reads
       7.0 us against the 2 us row; at ss_cold the amplifier current is
       still decaying at the end of the record and the measurement refuses
       it, so the row fails there too (extracted bias, single run).
   * - R48
     - The sign-off cost lies in the tone and in the device count: 96.7% of
       a ``testmode`` run's points fall in the 540 ns of tone, and a netlist
       with the core's fingers merged, which would cost 0.39 as much per
       point, raised the rise by an unexplained 11.5 mV.
     - major
     - See R52 for the tone and the time step. The merged-finger gap is
       explained and no netlist is simplified: the kit's device divides its
       outer fringe capacitance by the finger count, so one device of 90
       fingers carries a ninetieth of the fringe of 90 one-finger devices,
       while ``pre_layout=0`` takes 9 nm off the overlap on every extracted
       device (design failure note on merged fingers).
     - ``make views``: ``gatecap`` and ``ac`` at tt on the schematic, on
       signoff's extraction, on that extraction without its wiring
       capacitance, and on it with the core's fingers merged
     - M1's gate capacitance is 422 fF on the schematic, 430 fF on the
       extraction and 288 fF merged. The merged core gives 18.53 dB of gain
       and -8.57 dB of S11 against 17.01 and -16.51 dB on the extraction,
       which at the detector's 1.6 power accounts for the 11.5 mV. Without
       its wiring capacitance the extraction gives 17.41 dB against the
       schematic's 17.70 dB, 0.30 dB apart, so the 0.1 dB aim is not met:
       0.26 dB of it comes from the core's devices and 0.03 dB from the bias
       and buffer (single runs with only the core, or only the bias and
       buffer, taken from the extraction). Their extracted devices differ
       from the schematic's by the kit's view parameters, not by wiring.
   * - R49
     - Six bits could not give both the range at -40 C and a 0.4 mV step
       at 85 C.
     - major
     - Seven bits, as R43.
     - ``trim_range_up``, ``trim_range_down`` and ``trim_step`` at every
       corner
     - As R46: the step is 0.225 to 0.344 mV and the range at the
       accepted end codes 9.44 mV or more.
   * - R50
     - A restart rule armed by the falling edge of ``rst_n`` would leave
       every part idle, because the pattern raises ``test_en`` after
       ``rst_n`` has fallen.
     - major
     - The arming is a level, as R44: set while ``rst_n`` is low with
       ``en`` and ``test_en`` high.
     - Sequencer bench cases with ``test_en`` and, separately, ``en``
       raised 1 us after ``rst_n`` fell, both sequences; ``make release``
     - Each case runs to ``done`` with the flag of a healthy part (the
       same cases never reach ``done`` on an edge-armed variant). In
       ngspice, with ``rst_n`` released 4 us after ``test_en`` rose, the
       comparator gets its eight strobes and ``done`` rises 675 ns after
       the release at ss_cold and ff_cold.
   * - R51
     - Pulling M2's gate to vss would short its 5 kohm feed, and the
       logic's leakage was left out of the power-down figure.
     - major
     - The core's ``en`` pin and the switched feed are not built in this
       stage. The routed sequencer's cell leakage is taken from the kit's
       slow Liberty at 1.08 V and 125 C.
     - ``make leakage``; ``powerdown`` at every corner
     - 141.7 nW of cell leakage, 0.131 uA from vdd (OpenROAD's power
       report on the routed sequencer), beside the 0.148 uA simulated at
       ss_hot. The fast and hot crossing stays at 1.48 uA, listed in
       ``signoff/pending``.
   * - R52
     - The CI budget was not supported by the figures: only the later tone
       was a sure saving, and the one step setting tried moved the rise.
     - major
     - The tone starts 150 ns before the first tone strobe and stops at a
       whole RF cycle after the last tone decision, in ``testmode`` and
       ``autotone`` (the tester's pattern keeps its longer wait). The time
       step of every RF transient was set from a convergence study against
       references with a fixed 2 ps maximum step. No setting tried keeps
       the test sequences' rise within 1% of the reference, so they keep
       their setting; ``chain`` moves to trapezoidal integration. The
       auto-zeroed decks then move to gear integration, because
       trapezoidal integration stopped in a zeroing strobe at ss_hot in the
       whole sign-off run (design failure note); their rows judge flags
       alone.
     - ``make convergence`` (record in ``doc/records/convergence.md``); the
       CPU and wall time of CI (section 7)
     - At tt the later tone takes a ``testmode`` run from 200 to 124 CPU s
       and ``autotone`` from 247 to 145 s with every figure unchanged but
       the settling (new definition, R53) and the auto-zeroed rise
       (-0.3%, the tone now follows the step by 150 ns). Against the 2 ps
       references the test sequences' setting reads the rise 3.9% (tt),
       5.5% (ss_hot) and 4.0% (``autotone``) low; the closest setting
       tried, trtol 0.02, is still 2.1% low at 3.7 times the CPU. Every
       flag agrees with its reference. ``chain`` holds 0.47% at 0.89 of
       its former CPU. The ff_cold reference was not run. The auto-zeroed
       sequence at ff_cold on a part with its de-Q resistor cut to a
       quarter finishes (``make deq-slip``, flag 0, rise 5.18 mV, seven-bit
       trim with trapezoidal integration), so the stop once reported there
       was not reproduced.
   * - R53
     - A later tone hides a slow detector from the settling row, because
       the 5% band was referred to the level at the first tone strobe.
     - minor
     - The band is referred to the level before the last tone strobe, over
       the window from the tone's start; after the first tone strobe only
       the level just before each strobe is compared, because each strobe
       kicks ``det`` for about 40 ns.
     - Measurement tests with a known slow rise; ``detector_settling`` at
       every corner
     - A first-order rise of 36 ns (true 5% settling 108 ns) with the tone
       150 ns before the first strobe reads 107.7 ns and fails the 100 ns
       limit. At tt the new definition reads 40.06 ns where the old one
       read 42.24 ns on the same run.
   * - R54
     - The datasheet gave 1.48 uA (fast process, 85 C, 1.08 V) as the
       worst power-down current; it is higher at 1.32 V.
     - minor
     - The datasheet and the pending row name the larger miss.
     - Reading
     - Listed in ``signoff/pending``.

3. Gain screen
==============

With the -25 dBm tone the flag sets for a part whose detector rises more than
the 10 mV that the tester forces ``ref`` above its reading. The trip gain is
the gain at ``rfout`` below which the flag stays clear. It is found by
lowering the tone in place of the gain: with the amplifier linear, a part
X dB weaker puts the same amplitude on the detector as a tone X dB under the
test level. ``make tripgain`` runs ``ac`` for the part's gain and
``testmode`` at -28, -30, -32 and -34 dBm, and ``gadtest.tripgain``
interpolates the log of the rise to 10 mV between the highest tone that
leaves the flag clear and the lowest that sets it (2 dB apart); the trip gain
is the part's gain less the distance from -25 dBm down to that tone.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 32

   * - Corner
     - Gain at ``rfout`` (dB)
     - Trip gain (dB)
     - View
     - Healthy part's rise at -25 dBm, extracted (mV)
   * - tt
     - 17.70
     - 10.66
     - schematic
     - 36.2
   * - ss_hot
     - 16.65
     - 10.61
     - schematic
     - 29.8
   * - ss_cold
     - 16.36
     - 9.33
     - schematic
     - 34.8
   * - ff_cold
     - 18.31
     - 10.54
     - schematic
     - 41.4
   * - ss_cold
     - 15.58
     - 9.21
     - extracted
     - 34.8

The window of the design review, 9 to 11 dB for the nominal part, holds at
every corner. The rise of the healthy part comes from the whole
``signoff run``. The runs were ``make tripgain VIEW=--schematic`` (the drawn
blocks from their schematics) and ``make tripgain TRIPAT=ss_cold`` (the
extraction).

Spread over the mismatch samples
--------------------------------

``make tripspread`` runs the command bench ``tripspread`` over the 20
mismatch samples at tt with the drawn blocks from their schematics. For each
sample it takes the sample's own gain from the ``ac`` deck, then bisects the
tone between -40 and -25 dBm to 0.23 dB in each sequence, and the trip gain
is the gain less the distance from -25 dBm down to the middle of the last
bracket. It ran on the sources with the seven-bit trim and the restart
guard, before the later tone (commit 026395d); the later tone leaves the
flags unchanged (R52). The record is ``doc/records/tripspread.txt``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Sequence
     - Mean (dB)
     - Sigma (dB)
     - Lowest (dB)
     - Highest (dB)
     - Target sigma (dB)
   * - default
     - 10.46
     - 0.94
     - 8.91
     - 11.86
     -
   * - auto-zeroed
     - 10.65
     - 0.10
     - 10.45
     - 10.87
     - at most 0.4

The auto-zeroed sequence removes the offsets of the detector pair and the
comparator, and its spread is about a tenth of the default sequence's. Its
sigma is near the bisection's own step, so it is an upper estimate rather
than a resolved figure. Against the 2 ps references the test sequences read
the rise about 4% low (R52), so both records read the trip about 0.2 dB
high. The earlier record, in 1 dB steps with the nominal gain for every
sample and on sources before the kit's clock gate, gave a sigma of 1.23 dB
for the default sequence.

The auto-zeroed trip of the nominal part at every corner, and the step that
the tester must force in the pause to put it at 11.0 dB, come from ``make
tripcorners`` (schematic, record ``doc/records/tripcorners.txt``): 10.56 dB
and 10.92 mV at tt, 10.68 dB and 10.86 mV at ss_hot, 8.98 dB and 14.83 mV at
ss_cold, 10.46 dB and 11.08 mV at ff_cold. The step is found by bisection of
the flag to 0.1 mV; a first version took the rise of an 11 dB part as the
step, and at ss_cold and ff_cold the flag still set with 0.5 mV more, so the
tone strobes trip 0.2 to 0.6 mV off the zeroed level.

Planted slips
-------------

``make slips`` applies each slip of the review as a patch to a copy of the
sources and runs ``ac``, ``testmode`` and ``testquiet`` at tt and ss_hot. The
coil and output-node slips sit in the top level and ran on the extraction;
the M1 bias slip is drawn in the bias schematic, which the extraction does
not see, so it ran with ``--schematic``. The screen is judged against the
gain row: a part under 11 dB should leave the flag clear, and a part above
the trip gain sets it.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 14 14 10 12

   * - Slip
     - View
     - Corner
     - Gain (dB)
     - Rise (mV)
     - Flag
     - Flag, quiet
   * - Every coil's Rs tripled
     - extracted
     - tt
     - 14.09
     - 20.84
     - 1
     - 0
   * - Every coil's Rs tripled
     - extracted
     - ss_hot
     - 12.77
     - 16.28
     - 1
     - 0
   * - Output node capacitance +20%
     - extracted
     - tt
     - 16.77
     - 34.08
     - 1
     - 0
   * - Output node capacitance +20%
     - extracted
     - ss_hot
     - 15.46
     - 27.25
     - 1
     - 0
   * - M1 bias halved
     - schematic
     - tt
     - 15.45
     - 26.77
     - 1
     - 0
   * - M1 bias halved
     - schematic
     - ss_hot
     - 13.99
     - 20.37
     - 1
     - 0

No slip takes the gain under the 11 dB row at tt or ss_hot, and each leaves
the gain above the trip gain, so the flag is right to set with the tone and
stays clear without it. Against the healthy part the coil slip costs 2.92 dB
at tt and 3.05 dB at ss_hot on the extraction (17.01 and 15.82 dB in the
whole ``signoff run``), the output-node slip 0.24 and 0.36 dB, and the M1 bias
slip 2.25 and 2.66 dB on the schematic (17.70 and 16.65 dB in the schematic
trip sweep), with S11 rising to -9.06 dB at ss_hot. The coil slip's rise at
ss_hot, 16.28 mV, is under the 20 mV of the detector rise row, so signoff
would fail that part on the row although its flag is right.

4. Crossings
============

The locked corners pair slow transistors with worst-case passives and fast
transistors with best-case ones. The specification's ranges also allow the
crossings below, which were run once, outside CI, with the shortest bench of
each block: ``ac`` and ``noise`` for the amplifier and buffer, ``startup``,
``powerdown`` and ``wakeup`` for the bias, ``testmode`` and ``testquiet`` for
the detector and comparator. The corners are defined in
``signoff/crossings/gadtest_lna_crossings.toml``, which includes the front
end's configuration, and the run is ``make crossings``::

   signoff sim signoff/crossings/gadtest_lna_crossings.toml ac noise startup testquiet testmode \
     powerdown wakeup --corner ss_cold_rcbest,ss_hot_rcbest,ff_hot_lowv,ff_hot_lowv_rcworst,ff_cold_rcworst \
     --samples 0 --out build/review/crossings

It ran on the sources that added the auto-zeroed screen and the power-down,
with ``lna``, ``bias`` and ``buffer`` from their extraction and the detector
and the comparator from their schematics. The benches of the auto-zeroed
sequence, the model and the logic did not run there.

.. list-table::
   :header-rows: 1
   :widths: 18 14 8 8 7 8 8 8 6 6 8 8

   * - Crossing
     - Process, supply, temperature, R and C
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - Start-up (us)
     - Rise (mV)
     - Settling (ns)
     - Flag, tone
     - Flag, quiet
     - Supply, ``en`` low (uA)
     - Wake-up (us)
   * - ``ss_cold_rcbest``
     - ss, 1.08 V, -40 C, best-case
     - 15.32
     - -15.11
     - 2.20
     - 0.285
     - 29.41
     - 29.4
     - 1
     - 0
     - 0.073
     - 1.07
   * - ``ss_hot_rcbest``
     - ss, 1.08 V, 85 C, best-case
     - 15.39
     - -15.25
     - 2.93
     - 0.179
     - 23.97
     - 38.4
     - 1
     - 0
     - 0.146
     - 1.00
   * - ``ff_hot_lowv``
     - ff, 1.08 V, 85 C, best-case
     - 16.44
     - -16.82
     - 2.54
     - 0
     - 28.12
     - 45.8
     - 1
     - 0
     - 1.476
     - 0.88
   * - ``ff_hot_lowv_rcworst``
     - ff, 1.08 V, 85 C, worst-case
     - 17.06
     - -16.23
     - 2.58
     - 0
     - 35.57
     - 70.4
     - 1
     - 0
     - 1.472
     - 1.27
   * - ``ff_cold_rcworst``
     - ff, 1.32 V, -40 C, worst-case
     - 18.43
     - -17.57
     - 1.68
     - 0
     - 51.47
     - 44.4
     - 1
     - 0
     - 0.107
     - 1.29

Every row of the specification is met at every crossing. The least margins
are the detector's rise at ``ss_hot_rcbest``, 23.97 mV against 20 mV, and the
settling at ``ff_hot_lowv_rcworst``, 70.4 ns against 100 ns. The noise figure
is highest at ``ss_hot_rcbest``, 2.93 dB against the 3.5 dB stretch. The
largest change of ``det`` minus ``rep`` across a strobe is 2.87 mV, at
``ff_cold_rcworst`` with the tone on.

The project's own power-down row is missed at both fast and hot crossings:
with ``en`` low the macro draws 1.48 uA at ``ff_hot_lowv`` and 1.47 uA at
``ff_hot_lowv_rcworst``, against 1 uA. At ``ff_hot_lowv`` the amplifier core
leaks 0.73 uA, the buffer 0.26 uA, the bias 0.19 uA and the detector
0.16 uA. M1's gate is held at vss, but its cascode stays on with its gate fed
from vdd; pulling that gate low in power-down is not built, and the crossing
stays listed in ``signoff/pending``. The wake-up is met at every crossing.

5. Real-number model
====================

The model composes block runs made at each corner on the netlists that
signoff simulates (``lna``, ``bias`` and ``buffer`` extracted): the core's a1
from an AC analysis, its noise figure from ``.noise``, its a3 from the IM3
product's ratio to the fundamental in a two-tone transient at -30 dBm a tone,
the buffer's a1 and a3 referred to its own gate, and the detector's rise at
the node amplitude of the -25 dBm tone and at half of it, near the 10 mV
rise. Its gain with a -30 dBm tone is compared with a transient of the whole
front end at the same corner.

The table below gives the agreement from the whole ``signoff run`` of the
sources that added the model (extracted core), and from ``make sheet``
(every block from its schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model gain, extracted (dB)
     - Transistors, extracted (dB)
     - Error, extracted (dB)
     - Error, schematic (dB)
   * - tt
     - 17.02
     - 16.99
     - 0.028
     - 0.023
   * - ss_hot
     - 15.82
     - 15.79
     - 0.030
     - 0.020
   * - ss_cold
     - 15.53
     - 15.52
     - 0.013
     - 0.000
   * - ff_cold
     - 17.78
     - 17.75
     - 0.023
     - 0.020

The review found the small-signal composition exact to about 0.2 dB, and the
built model agrees within 0.03 dB. The rest is the 2 ps transient's own
error and the cubic terms at -30 dBm. The model's intercept lies 0.3 to
0.6 dB under the ``iip3`` bench's at every corner, and its trip gain with
the -25 dBm tone lies within 0.22 dB of the transistors' (``make
model-records`` against ``make tripgain VIEW=--schematic``: 10.73 against
10.66 dB at tt, 10.80 against 10.61 dB at ss_hot, 9.41 against 9.33 dB at
ss_cold, 10.32 against 10.54 dB at ff_cold).

6. Sequencer
============

The sequencer runs the default sequence, or with ``autozero`` high through
reset the auto-zeroed one, in which six zeroing steps of two clock cycles
set the trim code before the tone. The comparator's clock gate is the kit's
latch clock gate, whose output passes a kit AND gate with the sequencer's
reset, so that ``strobe`` is low from the moment ``rst_n``, ``test_en`` or
``en`` falls, even at power-up with ``clk`` high (R24). A strobe under way
when reset comes is cut short, and its decision is ignored.

The sequencer bench and the reset test print no failure and no unknown
output. The bench runs both sequences around the real-number model,
including strobes that decide against the rest of their phase (R22),
comparator offsets of both signs inside the trim's range and beyond it
(R38), and drops of ``rst_n``, ``test_en`` and ``en`` in a strobe and after
``done``. The planted logic slip (the done edge one falling edge early)
gives 38 failures. The routed sequencer has no route violation, a worst
setup slack of 13.77 ns at the slow corner and a worst hold slack of
0.131 ns at the fast corner, with the 5% derate. All figures are from the
whole ``signoff run``, whose faults check planted the logic slip.

7. Budgets as built
===================

The supply power of the whole front end in normal operation is 7.10 mW at tt
and 9.96 mW at ff_cold (``chain.power_mw`` in the whole ``signoff run``, on
the extraction), against 7 mW budgeted at tt and the 12 mW limit. R10 gives
each block's share. With ``test_en`` low the detector's current sinks are
off.

CPU time, with ``lna``, ``bias`` and ``buffer`` drawn and every row on their
extraction (user plus system time from ``/usr/bin/time`` on this machine's 8
cores):

- CI on commit c39c6da, with the seven-bit trim, the restart guard, the
  later tone and the auto-zeroed decks on gear integration: ``bash .ci/run``
  on a clean clone of main with ../shared beside it and an empty HOME took
  29 minutes 23 seconds of wall time and 197.7 CPU minutes, and ended with
  exit 0, 312 unit tests passed and SIGNOFF PASS for every configuration.
  The front end's spec check took 23.2 minutes of wall time and its faults
  check 5.3 minutes. The wall time is over the 25 minutes of this stage's
  budget; ``signoff/pending`` carries the miss as a comment.
- Per bench in that run, from ngspice's own elapsed time in each run's log
  while eight runs shared the cores: the 24 ``testmode`` runs (20 mismatch
  samples among them) took 88.9 run-minutes, ``autotone`` 18.8 (4 runs),
  the faults' reruns 10.3, ``testquiet`` 8.3 (24 runs), ``chain`` 7.4 and
  ``autoquiet`` 2.1. The benches whose logs print no elapsed time (``ac``,
  ``noise``, ``iip3``, ``stability``, ``startup``, ``zeroing``,
  ``dactrim``, ``powerdown``, ``wakeup``, the model, the logic and the flow)
  make up the rest and were not split.
- The same simulation sources on commit 05b284b, whose sign-off tables
  are the same line for line, took 26 minutes 45 seconds and 176.7 CPU
  minutes in an earlier CI run.
- The stage before took 229 CPU minutes and 37 minutes 34 seconds. A
  ``testmode`` run at tt now takes 124 CPU s at light load against 200 s
  before the later tone, and ``autotone`` 145 s against 247 s
  (``signoff sim ... -j 1``); ``chain`` on trapezoidal integration takes
  0.89 of its former CPU. The auto-zeroed decks on gear integration cost
  more than they did on trapezoidal integration; their runs at tt were not
  timed alone.
- An earlier CI run of this stage, on commit ae394da with trapezoidal
  integration in every test sequence, took 178.3 CPU minutes and
  36 minutes 20 seconds while other runs loaded the machine, and failed the
  two auto-zeroed flag rows at ss_hot (design failure note).
- The design-review runs outside CI: the convergence references took 74 to
  105 CPU minutes each, ``make tripspread`` some 15 runs of the schematic per
  sample, and ``make tripcorners`` 16 runs per corner.
