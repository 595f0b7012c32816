Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the lock file and the plan. Findings R1 to R7 came from that
review. S1 to S3 came from a second reading of the plan and the specification,
without simulation. Each row gives the failing case, its severity, what was
done and the run that covers it. All runs are on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The tester leaves ``rfin`` open, so the coupler drive follows
       \|1 + Zin/50\| and the estimate reads several dB off.
     - serious
     - The loopback bench models the tester with the pad open. Without a
       termination the error reached 4.8 dB at fast_cold, so a te-switched
       NMOS of about 50 ohm terminates ``rfin`` in test mode. Ccpl is the
       smallest cmim, which puts the input at -34.0 to -34.7 dBm.
     - ``loopback`` at four corners and 8 mismatch samples (rows
       ``testmode_gain``, ``testmode_mismatch``), ``testoff`` for the
       switch's off capacitance.
   * - R2
     - Bias and gain budget lose the gain row at slow_hot.
     - serious
     - Reference base resistors of N times the choke, 1.5 kohm chokes, Lb2
       and Ld1 retuned. Gain at slow_hot is 12.3 dB.
     - ``bias`` prints both stage currents at every corner, ``sparams`` gain
       at slow_hot and K at fast_cold, ``make stages`` per stage.
   * - R3
     - Noise figure at 64 GHz and slow_hot has no margin.
     - serious
     - Q1 runs above the noise-optimum density to keep stage-one gain. The
       worst is 6.29 dB at 64 GHz, slow_hot, against 6.5 dB.
     - ``noise`` at four corners, printing the frequency of the maximum.
   * - R4
     - A DC-coupled detector bias through the centre tap collapses under any
       DC path on the outputs.
     - serious
     - ``ct`` is tied to ``vss``, and the detector bases are AC coupled and
       fed from a te-powered reference through 10 kohm rppd.
     - ``sparams`` test mode (50 ohm ports to ground) and ``loopback`` print
       each detector current.
   * - R5
     - The detector reads 0.45 to 0.8 dB low and the error budget does not
       close.
     - serious
     - The detector's typical response at tt, with the ``Cd`` divider, is the
       constant k of ``data/detector_k.csv``, so only its spread counts. The
       spread is 0.52 dB at the corners and 0.63 dB at the crossings.
     - ``make detector`` at four corners, ``loopback`` at every corner.
   * - R6
     - Q1 headroom at slow_cold is about 25 mV.
     - minor
     - ``vcas`` within 10 mV of ``vdd``, Q2 as two Nx = 9 devices, coil DC
       resistance in the coil model. Q1 VCE is 0.56 V at slow_cold.
     - ``bias`` at slow_cold (``cascode_headroom``) and 20 mismatch samples
       there (``headroom_mismatch``). Planted fault
       ``tests/faults/cascode_divider.patch``.
   * - R7
     - CI time worked for 8 cores only, and the loopback bench unsized.
     - minor
     - The loopback bench reads the tone-off current at the test-mode
       operating point and the tone-on current over whole periods in three
       2 ns windows. Faults aim at the bias bench.
     - ``make cputime``, and one whole run on two cores, in
       ``doc/notes.rst``.
   * - S1
     - An oscillation above 100 GHz through Lb2 and Lint passes every
       stability and gain row.
     - serious
     - The tone bench has a tone-free interval after the supply ramp (0.4 ps
       step), repeated with ``te`` high. With Lb2 at 30 pH, K was 0.74 at
       fast_cold, so Lb2 is now 10 pH. A trial with 60 pH oscillated near
       61 GHz in test mode while the tone gain read 30.8 dB.
     - Project row ``ringing`` (``tone.ringing_mv``, at most 1 mV at c1, e2
       and the output) at every corner, and the planted fault
       ``tests/faults/long_cascode_coil.patch``.
   * - S2
     - With fast capacitors and the worst detector the test-mode error
       exceeds 2 dB.
     - serious
     - The detector's typical response is folded into k (see R5). The
       crossings were run: the worst test-mode error is 0.92 dB.
     - ``make crossings``, ``testmode_mismatch``.
   * - S3
     - After extraction there is no reference circuit without the test
       blocks, so the loading row cannot be measured.
     - serious
     - Not built yet. The layout script must also draw ``lna_core`` without
       the loopback, the detector and their routing, and the extraction of
       that variant is the ``testoff`` reference. On the schematic the
       reference is checked line by line against ``lna`` and ``lna_core``.
     - ``lna_core_layout`` in ``signoff/pending``,
       ``tests/test_bench_netlists.py``.
