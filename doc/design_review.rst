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
named below are on the extracted core unless they say otherwise, as it was
signed off before it was redrawn for its coils (E1 to E7 below).
``doc/notes.rst`` gives the figures of the present core.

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
       57 GHz in the assembled amplifier, and the balun primary with
       ``Ct`` near 64 GHz (58.75 and 65.0 GHz at tt in the sign-off run of
       the drawn balun). Both stage benches now load the tank with the
       whole amplifier.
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

Review of the signed-off IP
---------------------------

The signed-off IP was read again as a design review, with the drawn core, the
tester procedure, the model and a trial of the second band. Findings E1 to
E18 came from it. E1 to E7 and E17 concern the drawn core and its wiring
inductance, and are covered below. E8 to E16 (the production test program,
the model and the user's view) and E18 (the input power rating) are not
addressed yet and have no row here. The runs named below are on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The balun's AC ground at ``vdd3`` reached its decoupling through
       about 85 um of narrow metal, which no netlist saw.
     - serious
     - A 20 um cmim (``xcdect``) sits at the ``vdd3`` terminal beside
       ``Ct``, with its bottom plate on the local ground. The DC drop and
       the 30 um cmim stay at the bottom edge. The ``vdd3`` route is now
       4.2 pH.
     - ``route_vdd3`` in the generated route file, the locked rows at four
       corners, and the layout fault ``tests/faults/vdd3_decap.patch``,
       which leaves the local cmim out. The route then reads 36.6 pH and
       the balun falls to 51.75 GHz at tt (row ``balun_resonance``).
   * - E2
     - The Q3 base feed from ``Cc`` was 26.5 um of 1 um Metal3 that no
       netlist saw.
     - serious
     - ``Cc`` sits between the two pairs, with only the stage-two mirror
       reference between it and Q3A, and its bottom plate reaches the centre
       of the Q3 pair on a 5 um wide Metal5 strap. ``Cc``'s top plate
       has its own terminal ``cc`` beside ``c2``, joined to ``c2`` at the
       end of Ld1 outside the core, so the whole Cc branch (terminal, Cc,
       strap) is one series route of 9.9 pH at a terminal.
     - ``route_cc`` in the generated route file, ``stage1_resonance`` and
       the gain rows at four corners.
   * - E3
     - The core had no ground where the coils attach, so the returns of
       Le1, Le3 and the balun's centre tap were undefined.
     - serious
     - A ``vss`` terminal stands beside ``e1``, beside ``e3`` and between
       ``outp`` and ``outn``, each on TopMetal2 down to the vss plane. Their
       returns are routes in the coil and balun models (11.0, 11.0 and
       5.3 pH). The ground is the Metal5 plane with ties and railed ring
       contacts under the row; no stacked ground was drawn between the row
       and the coil edge, which is why these returns are long.
     - ``route_vss_e1``, ``route_vss_e3``, ``route_vss_ct``, and LVS of
       both cores in ``signoff/lna_core.toml``.
   * - E4
     - The HBT substrate rings had no contacts, and the nearest ties were
       9 to 12 um below the row.
     - serious
     - Every npn13G2 ring is contacted on its sides with Metal1, railed to
       a tie below the device, except the two sides that face a signal
       strap (Q1's left side, by the base choke feed, and Q2B's right side,
       by the ``Rd1`` link). Ties stand beside each mirror reference, the
       detector reference and the detector quad.
     - DRC and LVS of both cores in ``signoff/lna_core.toml``.
   * - E5
     - The coil terminals could not be reached by the lumped coils as
       modelled: the ends of Lint sat 47 um apart with three terminals
       between them.
     - serious
     - Every coil's two ends are side by side on the top edge, in the order
       of the floor plan, and the floor plan (``make floorplan``) places the
       six coils and the balun around the core to scale. Each feed is
       computed from its drawn length.
     - ``tests/test_layout_routes.py`` (every coil terminal has a route and
       every feed that the coils read is written),
       ``tests/test_floorplan.py``, and ``doc/plots/floorplan.png``.
   * - E6
     - Collector straps were fed from one end, with unequal wiring for the
       halves of Q2 and Q3 and 87 percent of the current rating on the worst
       strap.
     - minor
     - A TopMetal1 bus over each pair's collector straps is fed from the
       centre of the pair, where the current is at most 7.2 mA against
       30 mA for its 2 um width.
     - DRC and LVS in ``signoff/lna_core.toml``; ``route_c2`` and the
       recorded Q3 collector bus in the route file.
   * - E7
     - The ground-plane slots were 2 um squares at 2 percent, below Slt.a
       and Slt.i, which the kit deck does not check.
     - minor
     - Slots are 3 um squares on an 11 um grid, 7.4 percent of the plane.
     - ``test_slots_meet_the_slit_rules`` checks every slot against 2.8 um
       and every 35 um window of bare plane against 6 percent.
   * - E17
     - Stability was judged with route inductances entered by hand, and
       some paths had none.
     - serious
     - The layout script computes every route from the bars that it draws
       (partial self-inductance over the Metal1 ground) and writes
       ``build/layout/routes.sp``, which ``netlist/coils.sp`` reads.
     - Project row ``stability_routes`` (K at fast_cold with every route
       raised by half, 3.19 in the sign-off run of the drawn balun),
       ``tests/test_inductance.py`` (known answers),
       and the cascode base raised by half in ``doc/notes.rst``.

Review of the core redrawn for its coils
----------------------------------------

The core redrawn for its coils was read again, with its route table and
generated route file, the coils netlist, the new rows and faults, and a clean
CI run. Findings F1 to F7 came from it, and F8 from a later check of the
datasheet's statements. F1 to F3 and F6 concern the core
routes and F7 the balun's coupling, and they are covered below. F4 (the test
window at stated test conditions) and F5 (overdrive) are not addressed yet
and have no row here. The runs named below are on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - Each coil's two terminal columns, 4 to 9 um apart with opposite
       currents, were summed as independent bars, so the Lg loop was about
       a third high and Le1, Le3 and the cascode base a quarter.
     - serious
     - Every recorded bar carries the sense of its current. The mutual of
       every two parallel bars, less the mutual with the image under the
       return plane, adds within a route and couples two routes by a k
       between their inductors in ``netlist/coils.sp``. Every pair with k
       of at least 0.01 is carried, and the route file states what each
       coil's pair mutual takes off its loop (3.6 pH of 12.4 pH for Lg).
       The coils were re-centred on the corrected routes.
     - ``tests/test_inductance.py`` (the mutual of unequal, offset parallel
       filaments against a numerical Neumann integral),
       ``tests/test_layout_routes.py`` (signs, images, the loop of each
       terminal pair, every coupling on a route inductor, a matrix that is
       not positive definite), and the locked rows.
   * - F2
     - The rows held only at the computed routes, and four benches did not
       pass ``routes`` to the top level.
     - serious
     - Every amplifier bench passes ``routes``. Project rows hold gain
       (slow_hot), ripple and S11 (slow_hot and fast_cold) and noise figure
       (slow_hot) with every route at 0.7 and 1.4 times its computed value.
       An EM solve of the Lg terminal pair with its feed reads 1.03 times
       the closed form at 60.5 GHz, and 0.875 times with lossless metal,
       so the window holds the error with room.
     - Rows ``gain_routes``, ``ripple_routes``, ``s11_routes`` and
       ``nf_routes``; ``tests/test_bench_netlists.py`` (every bench that
       builds the top level passes ``routes``); ``make em-route``, recorded
       in ``doc/notes.rst``.
   * - F3
     - Routes were recorded by declaration, so a path drawn without its
       record was invisible.
     - serious
     - ``layout/route_trace.py`` traces the drawn GDS with KLayout's netlist
       extraction and checks that every recorded bar lies on metal of its
       own layer and net, and that every RF net's routing metal outside the
       devices is covered by its bars, with the exceptions named by rule.
       Its first trace found five unrecorded stretches (the Q3 collector
       drop onto ``Ct``, the Q3 base join, the ``outp`` and ``outn``
       columns), which are recorded now, and the Q2 base join was recorded
       with them.
     - ``tests/test_route_trace.py``, with the planted
       ``tests/faults/unrecorded_jog.patch`` applied to a copy, a bar moved
       off its metal and a missing label, each of which must be found.
   * - F6
     - ``make sizing`` stopped on the coil feeds once they became
       parameters.
     - minor
     - The sizing script resolves the parameters of ``netlist/coils.sp``
       from the files that it includes, and takes the drawn feeds.
     - ``tests/test_sizing.py`` runs the reader on the coils netlist and
       the generated route file, on a known case, and on missing and
       garbled parameters; ``make sizing`` ran to its end.
   * - F7
     - The balun model coupled its primary to each secondary half at k 0.75
       (0.84 to the whole secondary), which no drawn balun had been shown
       to reach, and the rows depend on it.
     - serious
     - ``layout/balun.py`` draws the balun, a TopMetal1 primary between a
       TopMetal2 and a Metal5 secondary turn, each half of the secondary
       half of each turn. ``make em-balun`` solves it with EMerge and writes
       ``netlist/balun_em.sp``, which ``netlist/balun.sp`` reads: 48.5 pH
       primary, 49.5 pH halves, k 0.60 to each half and 0.385 between the
       halves at 60.5 GHz, with the Q held at 12. A first drawing with the
       secondary on TopMetal1 under a TopMetal2 primary gave k 0.48 and
       0.41 and could not hold the gain. ``Ct``, Ld1 and Le3 were retuned,
       and the floor plan takes the balun's outline and feeds from the
       drawing.
     - Rows ``gain_coupling`` and ``ripple_coupling`` (every coupling 0.1
       below the EM figure) and the locked rows; ``signoff/balun.toml``
       (DRC); ``tests/test_balun_layout.py`` (the winding trace with a
       planted short); ``tests/test_em_balun.py`` (the generated file must
       name the geometry drawn now); fault ``balun_coupling_swap``; the
       solve recorded in ``doc/notes.rst``.
   * - F8
     - The datasheet gave the crossing error without its supply and
       temperature, the balun resonance without the held ``c2``, and no
       supply feed.
     - minor
     - Each statement now names its condition.
     - Documents only, with no new run.
