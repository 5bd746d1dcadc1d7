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

Rows R8 to R16 and R18 were found in a second review of that front end, after
its corner runs, and were repaired before and while the amplifier core
``lna``, its ``bias`` and the output ``buffer`` were drawn. Their figures come
from the drawn front end: ``lna``, ``bias`` and ``buffer`` simulated from their
extraction (capacitance only), ``detector`` and ``comparator`` from their
schematics. A figure marked *schematic* was run with ``--schematic``, which
simulates the drawn blocks from their schematics. The whole ``signoff run``
named in a row is the one of the sources that closed the drawing. R17 belongs
to the real-number model, which is not built yet.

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
       -33 dBm tone and stays clear at -34 dBm. Taking the detector's input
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
     - One ``testmode`` run at tt: 43.5 CPU seconds
       (``signoff sim signoff/gadtest_lna.toml testmode --corner tt
       --samples 0``, user plus system time). The whole ``signoff run``:
       23.7 CPU minutes, 3 minutes 4 seconds on 8 cores.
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

3. Budgets as built
===================

The supply power of the whole front end in normal operation is 7.10 mW at tt
(``chain.power_mw``), against 7 mW budgeted and the 12 mW limit. The split
between the amplifier core, the buffer and the bias was read from operating
points while the cells were sized, and no committed bench prints it yet.
With ``test_en`` low the detector's current sinks are off.
