Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, the lock file and the plan. Findings R1 to R7 came from that
review. S1 to S3 came from a second reading of the plan and the specification,
without simulation. Each row gives the failing case, its severity, what was
done and the run that covers it. The figures in rows R1 to S2 are those of the
first circuit, on the schematic. ``doc/notes.rst`` gives the present ones.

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
     - ``layout/lna_core.py`` also draws ``reference_core``, the same core
       without the loopback, the detector and their routing, from the same
       placement code. Its extraction is the ``testoff`` reference.
     - ``testoff`` at four corners (row ``testmode_loading``), LVS of
       ``reference_core`` in ``signoff/lna_core.toml``,
       ``tests/test_bench_netlists.py`` for the schematic, and the layout
       fault ``tests/faults/output_stub.patch``.

Review of the first circuit
---------------------------

The first circuit, with every block as transistors on the schematic, was read
as a design review in the same way. Findings D1 to D11 came from it. The
circuit and its benches were then repaired, and no limit was eased. The runs
named below are on the extracted core unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Stage one's load resonated above the band, and the stage-one bench
       held Q3's collector at ``vdd``, which left out Q3's Miller
       capacitance and read the resonance 8 to 9 GHz high.
     - serious
     - Stage one's load (Ld1 with ``Rd1``, an rppd across it) resonates near
       57 GHz in the assembled amplifier (58.5 GHz at tt), and the balun
       primary (35 pH with ``Ct``) near 64 GHz (64.5 GHz at tt). Both stage
       benches now load the tank with the whole amplifier.
     - Project rows ``stage1_resonance`` and ``balun_resonance`` at tt, and
       the locked rows at four corners.
   * - D2
     - The Q of 12 sat on the winding only, so the coils with their feeds
       were better than the specification allows.
     - serious
     - The loss of each coil and balun winding is taken over the winding and
       both feeds, corrected for the feed and winding capacitance.
     - ``tests/test_coil_models.py`` (Q of 12 within 1.5 percent at
       60.5 GHz from an AC run), project row ``nf_mismatch`` (20 samples at
       slow_hot).
   * - D3
     - Q3's VCE was the whole supply, above BVCEO (1.4 V), with avalanche at
       fast_cold.
     - serious
     - Q3's collector supply ``vdd3`` is taken through an rppd of about
       50 ohm and decoupled by a 30 um cmim.
     - Project rows ``q3_breakdown`` (every corner) and
       ``q3_breakdown_mismatch`` (20 samples at fast_cold), and the
       ``breakdown`` bench at fast_cold: 1.204 V at rest and 1.268 V at
       most over mismatch, and a peak of 1.425 V under a -25 dBm tone
       against a base-current reversal at 1.744 V.
   * - D4
     - The test-mode estimate came from device currents inside the core.
     - serious
     - The loopback bench forms the ratio from ``te``, ``det`` and
       ``detref`` as the tester reads them, after ``det`` has settled.
     - ``loopback`` at four corners and 8 samples.
   * - D5
     - Every bench fed ``vdd`` from an ideal source.
     - serious
     - ``vdd`` and ``te`` reach the IP through a bond wire and pad model
       (1 nH, 0.5 ohm, 50 fF) in every bench of the amplifier.
     - ``sparams``, ``tone`` and ``loopback`` at four corners.
   * - D6
     - The noise source sat at 317 K.
     - minor
     - The source is noiseless and its 290 K noise is added in the script.
     - ``test_noise_bench_source_is_at_290_k`` runs the noise bench with a
       resistive pad at 85 C and 16.85 C.
   * - D7
     - The tone moves the detector current by about 3 percent at slow_hot, so
       drift of ``te`` or of the die between readings takes most of the
       budget.
     - serious
     - A replica pair on its own load gives ``detref``, and the ratio is
       taken against it in each state.
     - ``make drift`` at slow_hot: 0.10 dB with 10 K or 10 mV between
       readings, against 0.10 dB nominal.
   * - D8
     - The estimate assumes the 100 ohm load in test mode.
     - minor
     - The load is a test condition of the tester procedure.
     - ``make drift``: 1.03 dB and 1.13 dB at slow_hot with the load
       20 percent high and low, 0.64 dB and 2.16 dB at fast_cold. The
       datasheet therefore holds the tester's load within 10 percent.
   * - D9
     - A 1.14 um cmim breaks MIM.f, and probes into the core fail on the
       extracted netlist.
     - minor
     - The coupler is 1.15 um square. Bench currents are taken in the coils
       and the supply, and voltages at the coil terminals.
     - ``lna_core`` drc in ``signoff/lna_core.toml``, every bench on the
       extracted core.
   * - D10
     - The balun tank's loop inductance is seen by no netlist.
     - serious
     - ``Ct`` sits at the ``c3`` and ``vdd3`` terminals of the core, and the
       balun model has a feed at both primary ends.
     - Recorded in ``doc/notes.rst`` with the feed raised by 5 pH: the balun
       falls from 64.5 to 62.5 GHz at tt and the slow_hot ripple rises from
       2.24 to 2.58 dB.
   * - D11
     - The replica cancels uniform drift but not a temperature difference
       between the pairs, or ``te`` read apart from ``det``.
     - serious
     - The four detector devices are drawn as a cross-coupled quad, and the
       tester reads ``te``, ``det`` and ``detref`` at one instant.
     - ``make drift`` at slow_hot: 0.10 dB with the pair 0.1 K warmer and
       0.25 dB with ``te`` read 10 mV apart.
