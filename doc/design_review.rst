Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
specification and the plan. Each finding below came with a failing case worked
by hand or in a small sampled model, and the plan was changed to carry its fix.
A second reading of the plan later raised three more cases, which are at the
end. The table says which test or run covers each one. Where that test comes
with a later part, the part stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The chopping swap exchanged only the capacitors. Each capacitor then
       received 16 cycles from each pump, so A-B was zero for any T1-T2, the
       comparator decided on its own offset and the trims random-walked.
     - blocker
     - At the swap the pumps exchange capacitors and the up/down generator's
       outputs follow them. A-B is 16 times the sum of the four pump currents
       times (T1-T2) over C, about 6.4 mV/ps, and pump mismatch cancels.
     - ``sense`` bench (A-B at +5 and -5 ps, chopped offset, ``sense_sign``
       at every corner with mismatch) and the planted fault
       ``tests/faults/dsc_swap_generator.patch``, which must fail the
       ``dsc_sign`` bench's nominal sign row ``dsc_sign``.
   * - R2
     - The DSC, comparator and multiplexer offset is shared by all seven
       decisions. Calibration then bends the spacings into a ramp of about
       3.5 times that offset and the spacing budget is exceeded.
     - blocker (spacing)
     - The closure triple (7, 0, 1) steps the signed ``dsc_offset`` instead of
       a trim, so the shared offset is nulled to one offset step.
     - The offset DAC is in ``qsp_dsc``. ``tests/test_model_calibration.py``
       shows the ramp with the servo off and the closure with it on; the
       logic bench runs the calibration with the closure triple. The
       ``spacing`` bench runs each sample with +3 and -3 ps injected; with the
       first-cut buffer its trims reach their end stops (``signoff/pending``).
   * - R3
     - ``preset`` held only vctrl while the proportional pump still drove vbp.
       The loop stayed type I during the band search and every band within
       about 20% of the target read 32 counts.
     - blocker
     - ``preset`` also holds the PFD in reset, so neither pump runs while a
       band is counted. The model's search uses the same open loop.
     - ``tests/test_search_step.py``: search steps on transistors at
       typical with preset held. Band 1, below the target, must count under
       32 cal_clk edges in 64 reference cycles and band 4, above it, 32 or
       more; each count matches the band's measured frequency within one
       count, and up and dn stay low.
   * - R4
     - A loop pinned 4 to 5% off slipped a cycle every 20 to 25 reference
       cycles while the windowed frequency count still read in range, so
       ``locked`` stayed high.
     - major
     - Lock is judged by the alternation of cal_clk sampled on the falling
       reference edge; 128 unbroken alternations assert ``locked`` and a break
       is loss of lock.
     - The logic bench's ``loss_of_lock`` case and the model's detector tests
       (``tests/test_model_loop.py``) at a frequency error and one slip.
   * - R5
     - ``loop_sense`` had no known answer, because the transistor loop has no
       mismatch and T1-T2 is under 1 ps there.
     - major
     - After lock the ``loop`` bench moves the middle trim of triple
       (0, 1, 2) by +2 and then -2 codes, decides each time, and measures
       T1-T2 from the phase waveforms of the same run.
     - ``loop_sense``; ``tests/test_measure.py`` for the edge and spacing
       measurements.
   * - R6
     - The self-test compared T1-T2 of each triple with a threshold, which
       cannot tell a bad triangular spacing map from a good dithering part.
     - major
     - The self-test searches ``dsc_offset`` for each triple, removes the
       mean and sums the differences around the ring into spacing errors.
     - The logic bench's ``self_test_maps`` case and
       ``tests/test_model_calibration.py`` with the triangle, cosine and
       alternating maps.
   * - R7
     - A search starting at band 4 never measured band 0.
     - major
     - Reset band 3, then test 1 or 5, then 0, 2, 4 or 6, keeping 7 when 6
       falls short.
     - The logic bench's ``band_answers`` case with answers 0 and 7, and the
       model's search tests; the model rows at ff_1v89_m40c and 75 MHz.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The self-test reads T1-T2 by searching ``dsc_offset``, whose range was
       about 6 ps. Two neighbouring spacing errors of +5 and -5 ps, well inside
       the 12 ps limit, give 10 ps and saturate the search, so a good part
       fails. Errors of +12 and -12 ps need 24 ps plus the DSC's own offset.
     - major
     - ``dsc_offset`` is 8 bits, sign and magnitude, at 0.4 ps a step, about
       51 ps each way.
     - The DAC range is in ``qsp_dsc``, its step measured by the ``dsc``
       bench. ``tests/test_model_calibration.py`` passes neighbours at +12
       and -12 ps; the same case on each spacing sample is pending with the
       ``spacing`` bench.
   * - S2
     - A trim step from 8 to 7 changes all four binary bits. With skew between
       the bits the buffer briefly sees code 0 or 15, and an edge sent to the
       PHY moves by about 20 ps during normal background calibration.
     - major
     - Two poles of about 4 ns on each buffer's starve bias spread a code
       change over about 30 ns, so skew between the bits moves an edge by a
       fraction of an LSB. Latching the bits would need a clock between the
       buffer's edges and four flops in every buffer.
     - ``trim_glitch`` row of the ``trimstep`` bench: from the reset code to
       the one below and back, the rising bits leading and lagging by 300 ps,
       with the buffers driven by the ring at each corner's lock point.
   * - S3
     - With a loop gain of about 2.8 MHz, ring noise of -88 dBc/Hz at 1 MHz
       integrates to about 8.2 ps, and at a 75 MHz reference the total reaches
       about 12.5 ps.
     - major
     - The ring is sized for about -91 dBc/Hz at 1 MHz, and the jitter bench
       reports the worse of 75 and 100 MHz.
     - ``jitter`` row (pending, with the jitter bench).

Findings on the first transistor cut
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - CI took 7,090 s of its 7,200 s: the loop deck ran 52 minutes, ``vco.py``
       ran two simulators on one core's share, the DSC fault reran 30 sense
       samples and the search-step test ran beside signoff.
     - blocker
     - The two-run lock check (L5), the ``vco`` bench at the window ends with
       one simulator a run, the DSC fault on the short ``dsc_sign`` bench and
       the proportional-mirror fault on one model run, a CPU budget per bench.
     - ``doc/ci-time.md`` records each bench's CPU minutes and the wall time of
       ``.ci/run``. The search-step test still takes more than its 5 CPU
       minutes (``signoff/pending``).
   * - L2
     - 3 integral and 11 proportional units gave a damping of 0.95 and about
       1.65 dB of peaking with the half-period delay and the ripple pole.
     - major
     - Counts and C2 from the fitted model, damping near 1.25, bandwidth within
       the reference over 18 to 30, peaking at most 1.1 dB.
     - ``loop_peaking`` and ``loop_bandwidth`` from the ``model`` bench at
       three corners and both references, which also prints every closed-loop
       pole; the planted fault ``tests/faults/cp_proportional_mirror.patch``.
   * - L3
     - The first loop settled slower than its stated gains predict, and no
       bench measured the pump currents at the lock point.
     - major
     - ``frontend`` measures the integral and proportional currents, up and
       down, at the lock vctrl and vbp, and the model is fitted on the pumps'
       charge per cycle.
     - ``model_agreement`` at every corner.
   * - L4
     - The loop deck had no operating point at ff_1v89_m40c, since the ring's
       DC solution is its metastable point and the clocked nodes are held only
       by off devices.
     - major
     - Initial conditions on the ring and dividers, nodesets on the held nodes
       and a 1 Tohm shunt on every node of the whole-loop decks. The error rule
       stays.
     - ``lock_count`` and ``lock_correction`` at ff_1v89_m40c.
   * - L5
     - The whole transistor loop took 52 minutes for 1.1 us at typical and
       could not settle within a corner's budget.
     - major
     - A settling run with a fitted behavioural oscillator and dividers
       (``benches/behav/``), and an in-lock run of the whole transistor deck,
       at every corner. The whole settling run at typical is ``make loop-
       full``, outside CI.
     - ``lock_phase``, ``lock_freq``, ``lock_count``, ``lock_correction``; the
       ``make loop-full`` result in the README.
   * - L6
     - Phase buffer delay spread by 22 ps (one sigma) against a trim of -25 to
       +15 ps.
     - blocker (spacing)
     - A buffer whose delay is set by well-matched devices, delay sigma at most
       2 ps.
     - Open: the buffer is not rebuilt yet (``signoff/pending``).
   * - L7
     - Three idle multiplexer taps loaded each phase by 55 to 60 fF and a
       selected tap moved its phase by up to 5.5 ps.
     - major
     - One always-switching tap inverter per phase feeds its three
       transmission-gate taps, with one-hot select lines.
     - ``tap_move`` row of the ``taps`` bench at every corner, with the
       phases from the ring at the corner's lock point.
   * - L8
     - DSC gain of 3.4 mV/ps, a smaller offset range than stated and a step of
       about 1.1 ps between offset codes 0x00 and 0x80.
     - major
     - A lighter comparator input, balanced up and down charge, a dummy bus on
       the other cap and the range stated as measured.
     - ``dsc_gain``, ``dsc_dac_monotonic``, ``dsc_dac_zero_step`` and the two
       step rows of the ``dsc`` bench.
   * - L9
     - sense_sign had little margin at ss_1v71_105c, offsets reaching +4.2 ps
       against the 5 ps test.
     - major
     - The gain of L8, the offset traced block by block and sized so that the
       mean plus 3 sigma stays under 2.5 ps.
     - ``sense_sign`` with its printed offsets. The offsets are still larger
       than the plan's 2.5 ps (``signoff/pending``).
   * - L10
     - A trim write moved the next decision by up to one LSB, because the
       buffer's bias settles for about 30 ns.
     - minor
     - Trim k is written at the start of decision k+2.
     - The logic bench's check of every write against the decision schedule
       (``tests/logic``).
   * - L11
     - A bench saw only its own cell, and the netlist helper silently filled in
       the other leaves from ``cells/``.
     - major
     - Every bench lists each leaf it simulates, and a leaf missing from the
       netlist fails the run.
     - ``quasp.spice.checked_netlist``; the drawn comparator's extracted
       netlist reaches the ``sense``, ``dsc``, ``loop`` and ``spacing``
       benches through their ``cell`` lists. The drawn DSC's waits on its
       gain row at every corner (``signoff/pending``).
   * - L12
     - Figures could not be traced to a run, and the search-step test asserted
       only a count under 32.
     - major
     - Every figure names its run; the test checks the count against the band's
       measured frequency within one count, a band above the target, a band
       code that differs reversed and up and dn low in preset.
     - ``tests/test_search_step.py``; the README's tables.
   * - L13
     - The bands at ss and ff were scaled from typical ratios.
     - major
     - The model's search picks the band from tuning measured at that corner,
       and the ramp runs on tuning measured at both temperature ends.
     - ``ramp_slips`` and ``ramp_headroom`` at three corners and both
       references.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Decisions on triples (0, 1, 2) and (4, 5, 6) are 480 ns apart, too long
       for the in-lock run.
     - major
     - Buffers 1 and 2 at codes 10 and 6 give about -6 and +6 LSB on the
       consecutive triples (0, 1, 2) and (1, 2, 3), decided at the sequencer's
       timing on the transistor cal_clk.
     - ``loop_sense``, ``lock_count`` and ``lock_correction`` from the one in-
       lock run.
   * - M2
     - The DSC gain budget blamed unequal up and down charge, and a self-test
       that turns codes into picoseconds at a nominal step misreads a large
       error.
     - major
     - The ``dsc`` bench measures the gain and the offset step at every corner
       and at 600 and 800 MHz; the self-test's limit register counts steps; the
       DSC fault sits on the nominal sign row.
     - The ``dsc`` bench rows and the fault
       ``tests/faults/dsc_swap_generator.patch`` on ``dsc_sign``; the logic
       bench's self-test cases with the largest step.
   * - M3
     - The one configuration is of kind models, which runs no DRC, LVS or
       extraction.
     - major
     - ``quasp_dsc`` and ``quasp_comparator`` configurations of kind analog
       with their locked limits.
     - ``signoff/quasp_comparator.toml`` and ``signoff/quasp_dsc.toml`` in
       CI, with DRC, LVS and extraction; the fault
       ``tests/faults/comparator_via.patch`` fails LVS. The drawn DSC's gain
       row is not yet met at every corner (``signoff/pending``).
   * - M4
     - The CI budget of 320 CPU minutes was optimistic.
     - major
     - The model measures only the bands its search visits and the lock band at
       both temperature ends, and each bench's time is recorded.
     - ``doc/ci-time.md``.
   * - M5
     - At a 1.5 ps LSB the trim runs short on the fast side of code 8.
     - minor
     - An LSB of 2 to 3 ps at every corner.
     - ``trim_lsb`` row of the ``trimstep`` bench at each corner's lock point,
       which also prints the reach on each side of the reset code; the
       ``spacing`` bench prints each trim's least distance from its end stops.

Findings on the sensing, model and drawn landings
-------------------------------------------------

The landings that brought the model, the logic, the spacing bench and the drawn
comparator and DSC were reviewed in four parts: the phase buffer and spacing
path, the DSC and comparator with their layouts, the verification and CI time,
and the loop's circuits, model and logic. The reviewers ran short single-thread
decks beside reading the files, and one deck traced the failure found at a
crossing (N17).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Inside the ring the first-cut buffers spread by 27 to 44 ps sigma over
       three seeds, because their converter decides on a race between two
       slowly changing mirror currents.
     - blocker (spacing)
     - A DC-coupled differential receiver that makes a full-swing edge from the
       ring's differential crossing in one stage.
     - ``buffer`` bench (ring at the corner's lock point, eight loaded
       buffers, ten seeds) and its ``buffer_sigma`` row; then the
       ``spacing`` rows.
   * - N2
     - The stages after the converter spread by 7.5 ps on their own, from
       minimum devices on slow nodes.
     - major
     - A large inverter reads the starved ramp, and every other reader is
       sized with its own load on the node counted.
     - ``buffer_sigma``; the note on the buffer's spread by device group.
   * - N3
     - ``trimstep`` and ``taps`` biased the buffer at band 3 and 0.75 V, away
       from every corner's lock point, and the trim step followed the starve
       bias, not the ring's current.
     - major
     - Both benches take band and vctrl from the corner's lock search and
       drive the buffer from the ring; the trim DAC takes its reference from a
       band-switched copy of the ring tail in ``qsp_bias``.
     - ``trim_lsb``, ``trim_dnl``, ``trim_glitch`` and ``tap_move`` at each
       corner's lock point.
   * - N4
     - A 1/(32 + code) law gave the fast side of code 8 about 0.6 of the slow
       side's reach, and the DNL row allowed 1 LSB.
     - minor
     - The reset code at the delay midpoint, or a law close to linear; the DNL
       row at 0.5 LSB.
     - ``trim_dnl`` at 0.5 LSB; ``trimstep`` prints the reach on each side of
       the reset code and the ``spacing`` bench each trim's reach and least
       distance from its end stops.
   * - N5
     - The drawn DSC's retimed swap lands inside the next pulse pair at
       ff_1v89_m40c and never flips at ss_1v71_105c.
     - major
     - The swap changes only while run is low, and one compact flop on the
       generator's pc retimes the run.
     - ``dsc_gain`` and ``dsc_sign`` of ``signoff/quasp_dsc.toml``, behind the
       multiplexer; ``drawn_dsc_in_loop`` stands in ``signoff/pending``.
   * - N6
     - The benches read the DSC earlier than the product does, and only one
       control phase was ever simulated.
     - medium
     - Benches take their control timing from the sequencer's cycle counts.
     - ``dsc_sign`` reads ``cmp`` where the sequencer takes it. The sweep of
       control edges across one period is not built yet (``signoff/pending``).
   * - N7
     - ``dsc_reset`` does not clear the retiming flops, so the reset level of
       A-B depends on the operating point.
     - medium
     - Reset clears the run flop.
     - Not covered yet: ``dsc_reset_level`` in ``signoff/pending``.
   * - N8
     - The DSC layout script is a placer and channel router.
     - medium
     - The fast groups drawn by hand in the script, the DAC as a
       common-centroid array.
     - Not covered yet: the script still draws every device in its stub style.
   * - N9
     - The ramp headroom is taken against the pump's window, where the ring was
       never measured above 0.55 vdd.
     - major
     - One control window for every row, measured for pumps, replica and ring
       at both temperature ends.
     - Not covered yet: ``control_window`` in ``signoff/pending``.
   * - N10
     - An aborted self-test reads as a pass, and ``test_busy`` appears late.
     - major
     - A sticky ``test_aborted`` bit, no copy of the errors on an abort, and
       busy from the start write.
     - Not covered yet: ``self_test_abort`` in ``signoff/pending``.
   * - N11
     - The lock-time row leaves out the cold start, and the model holds the
       pumps at their lock-point current.
     - moderate
     - The row takes the worst of the power-ups at the corner's temperature,
       -40 °C and 105 °C, and the pump current follows the ring current.
     - Not covered yet: ``lock_time_cold`` in ``signoff/pending``.
   * - N12
     - The pump bias hangs on vbp, which the proportional pump kicks.
     - moderate
     - The pump leg takes a quiet copy of vbp.
     - Not covered yet: ``pump_bias`` in ``signoff/pending``.
   * - N13
     - The faults reran long benches after everything else, and the longest
       loop run started late.
     - major (CI)
     - Each fault aims at a short project row at the one point where it shows,
       the lock rows start first, and the side configurations and unit tests
       run at a lower priority.
     - ``dsc_sign_typical`` (swap fault) and ``loop_peaking_fast``
       (proportional-mirror fault), each confirmed on a copy
       (``doc/ci-time.md``); the CI time recorded there.
   * - N14
     - The ring's flicker noise likely puts its jitter share near 11 ps at a
       75 MHz reference.
     - major (by arithmetic)
     - The jitter bench first, then tail and bias lengths and vbn filtering
       set from its noise by source.
     - Not covered yet: ``quasp:spec:jitter`` and ``jitter_bench`` in
       ``signoff/pending``.
   * - N15
     - The logic has no constraints for the flow.
     - moderate
     - Clocks, the generated ``cmp_clk``, and bounds or false paths on every
       crossing.
     - Not covered yet: the flow rows and ``logic_flow`` in
       ``signoff/pending``.
   * - N16
     - The comparator's offset row held by 0.27 mV at ss and ran at typical
       alone; the open list quoted wall minutes and cited a deck that is not
       in the project.
     - minor
     - The comparator's ten samples at every corner; the open list gives CPU
       minutes from the benches' own counts and names each figure's run.
     - ``quasp_comparator`` in CI; ``signoff/pending``.
   * - N17
     - At slow process, 1.71 V and -40 °C the generator races the
       multiplexer's slow rising edge and ``sense_sign`` fails in both
       mismatch samples.
     - major
     - The generator arms on edges, or the taps' rising edge gets the margin;
       the swap gates are sized for the cold case.
     - The taps' rising edge got the margin. The drawn DSC's ``dsc`` bench reads
       right at the twelve crossings, outside CI (``doc/notes/layout-dsc.md``).
   * - N18
     - At -40 °C, slow or typical, band 7 locks where the ring's gain on vbp
       collapsed or turned positive.
     - major
     - Diode segments switched at their sources.
     - The cold ``model`` rows at ss and tt.
   * - N19
     - Behind qsp_mux the drawn DSC's run flop never took the run at tt and ss:
       its master opened only while pc was low.
     - major
     - Slave window from pc's rise, stronger drivers, equal tap edges.
     - ``dsc_sign``, ``dsc_gain`` of ``quasp_dsc``.
   * - N20
     - Near lock the pumps deliver about twice the charge slope the model took,
       so the bandwidth was 1/10.7 to 1/13.2 of the reference.
     - major
     - Model takes the charge at lock; 8 proportional units, C1 40 pF.
     - ``loop_bandwidth_at_lock``, ``loop_peaking_at_lock``.
   * - N21
     - Fed by the ring's buffers, the drawn DSC read -4 ps as T1 > T2 at
       ss_1v71_105c: triangular switch pulses, slow swap master.
     - major
     - Select drivers 4 by 8 um, flop input gates 4 um.
     - ``dsc_ring_sign``; the ring bench at the crossings.
   * - N22
     - Controls arriving anywhere in the period reached the drawn DSC's enables
       1.05 to 1.25 ns after pc, inside the next pair; the offset moved 2.4 ps.
     - major
     - Early latch opening after the master closes; enables one gate after the slave.
     - ``dsc_ring_sign`` at five arrivals; ``dsc_ring_mismatch`` in ``signoff/pending``.
   * - N23
     - With mismatch at ss_1v71_105c the sensing path reads 5 ps wrong: the mux's
       4 um output chains switch on slow edges; the drawn pulses couple at pb.
     - major
     - Open: 16 um chains keep the sign but not the idle outputs' hold.
     - ``sense_sign_slow``; ``make dsc-ring-mismatch``.
