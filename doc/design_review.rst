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
       ``tests/faults/dsc_swap_generator.patch``, which must fail
       ``sense_sign``.
   * - R2
     - The DSC, comparator and multiplexer offset is shared by all seven
       decisions. Calibration then bends the spacings into a ramp of about
       3.5 times that offset and the spacing budget is exceeded.
     - blocker (spacing)
     - The closure triple (7, 0, 1) steps the signed ``dsc_offset`` instead of
       a trim, so the shared offset is nulled to one offset step.
     - The offset DAC is in ``qsp_dsc``. The model case with the servo off,
       the ``spacing`` run with injected offset and the logic bench case come
       with the model and the logic (pending).
   * - R3
     - ``preset`` held only vctrl while the proportional pump still drove vbp.
       The loop stayed type I during the band search and every band within
       about 20% of the target read 32 counts.
     - blocker
     - ``preset`` also holds the PFD in reset, so neither pump runs while a
       band is counted. The model's search uses the same open loop.
     - ``tests/test_search_step.py``: one search step on transistors at
       typical (the loop without its sensing path, preset held, band 2, one
       below the lock band) must count under 32 cal_clk edges in 64
       reference cycles.
   * - R4
     - A loop pinned 4 to 5% off slipped a cycle every 20 to 25 reference
       cycles while the windowed frequency count still read in range, so
       ``locked`` stayed high.
     - major
     - Lock is judged by the alternation of cal_clk sampled on the falling
       reference edge; 128 unbroken alternations assert ``locked`` and a break
       is loss of lock.
     - Logic bench cases at 4% low, 2% high and one injected slip (pending,
       with the logic).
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
     - Logic bench cases with the triangle, cosine and alternating maps
       (pending, with the logic).
   * - R7
     - A search starting at band 4 never measured band 0.
     - major
     - Reset band 3, then test 1 or 5, then 0, 2, 4 or 6, keeping 7 when 6
       falls short.
     - Logic bench cases whose answers are 0 and 7; model rows at
       ff_1v89_m40c and 75 MHz (pending).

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
     - The DAC range is in ``qsp_dsc``. The self-test case with neighbouring
       errors of +12 and -12 ps comes with the self-test controller
       (pending).
   * - S2
     - A trim step from 8 to 7 changes all four binary bits. With skew between
       the bits the buffer briefly sees code 0 or 15, and an edge sent to the
       PHY moves by about 20 ps during normal background calibration.
     - major
     - Two poles of about 4 ns on each buffer's starve bias spread a code
       change over about 30 ns, so skew between the bits moves an edge by a
       fraction of an LSB. Latching the bits would need a clock between the
       buffer's edges and four flops in every buffer.
     - ``trim_glitch`` row of the ``trimstep`` bench: 8 to 7 and 7 to 8 with
       bit 3 leading and lagging by 300 ps, at every corner.
   * - S3
     - With a loop gain of about 2.8 MHz, ring noise of -88 dBc/Hz at 1 MHz
       integrates to about 8.2 ps, and at a 75 MHz reference the total reaches
       about 12.5 ps.
     - major
     - The ring is sized for about -91 dBc/Hz at 1 MHz, and the jitter bench
       reports the worse of 75 and 100 MHz.
     - ``jitter`` row (pending, with the jitter bench).
