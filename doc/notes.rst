Design notes
============

The amplifier is all transistors. The active core ``lna_core`` is drawn by
``layout/lna_core.py`` and simulated as Magic extracted it (capacitance only),
with the coil and balun models of ``netlist/`` outside it. Every figure here
names the run that made it, and says whether it came from the extracted core
or from the schematic. The first circuit, described under "First circuit"
below, was schematic only.

Sizes and currents
------------------

``make sizing`` sweeps npn13G2 (Nx 2 to 10, hbt_typ at 27 C and 85 C, hbt_wcs
at 85 C) and prints the first-cut sizes against the netlist. The netlist moved
from the first cut in these places:

* Q1 runs at 0.62 mA per Nx, above the 85 C noise optimum of 0.29 mA per Nx.
  The cost is about 0.1 dB of NFmin at 60.5 GHz, and the higher current keeps
  stage-one gain at slow_hot, which sets the gain and noise margins there.
* The stage currents at tt are 4.95 mA and 5.86 mA (``bias``, emitter
  currents in Le1 and Le3, extracted core). Power at tt is 18.4 mW against
  20 mW.
* Ld1 is 37 pH against the 84 pH that resonates c2 alone at 57 GHz, because
  ``Rd1``, Q3's Miller capacitance and the core wiring all pull the tank down.
* The cascode base inductance is 22 pH in all: a 2 pH winding, 12 pH of coil
  feeds and 8 pH of core route.

Stagger tuning
--------------

Stage one's load is Ld1 with ``Rd1`` (rppd, 2 um by 5.9 um) across it, and
peaks at 58.5 GHz in the assembled amplifier at tt. The balun primary (35 pH
with 6 pH feeds at both ends) is resonated by ``Ct`` (cap_cmim, 7.4 um square)
at the ``c3`` and ``vdd3`` terminals and peaks at 64.5 GHz. Both figures are
from ``signoff run signoff/lna.toml`` on the extracted core (rows
``stage1_resonance`` and ``balun_resonance``). The stage benches inject a
current at ``c2`` or ``c3`` of the whole amplifier, so stage two with its
balun and load sits on ``c2``, and the balun is read with ``c2`` held by a
100 pF capacitor to ground.

The first circuit could not reach this. Its balun primary of 72 pH saw 25 ohm
reflected from the load, so it had no resonance to speak of, and its stage-one
bench held Q3's collector at ``vdd``, which left out Q3's Miller capacitance
and read stage one 8 to 9 GHz high. Those three attempts are kept below.

The tuning then went through three steps, each run with ``signoff sim`` of
``sparams``, ``stage1`` and ``stage2`` at the four corners:

1. Schematic, with the estimated wire loads removed and the plan's trial
   values (primary 24 pH fed from ``vdd3``, Ld1 49 pH, ``Ct`` 8.8 um). Stage
   one 58.25 GHz and balun 67.5 GHz at tt, ripple 1.09, 2.28, 2.19 and
   2.42 dB, lowest gain 12.46 dB at slow_hot.
2. The same values on the extracted core, with the core's wiring inductance
   added to the coil feeds. The ripple rose to 3.73 dB at slow_hot and
   3.68 dB at slow_cold. The whole response moves by about 5 GHz between
   slow_hot and fast_cold, mostly because the cmim corners move ``Ct`` by
   10 percent.
3. A Nelder-Mead search over Lg, Le1, Lint, Ld1, Le3, the primary, ``Ct`` and
   ``Rd1`` on the extracted core (220 runs in three passes, the last 97 on the
   final layout). Each run was scored on the worst ripple at four corners,
   with penalties below 13 dB of gain, above -9.5 dB of S11 and outside the
   resonance windows. A smaller ``Ct`` with a
   larger primary lowers the balun's Q and the share of its capacitance that
   the cmim corner moves. The worst ripple is 2.24 dB at slow_hot.

The cause was the low loaded Q of the balun. The 100 ohm load reflects 25 ohm
onto the primary, so its Q is below 1 and it can lift the upper edge by only a
fraction of a dB, while the two degenerated stages each roll off as 1/f, about
1 dB each across the band. A stage-one load at 57 GHz with a Q near 3 adds a
further 1.7 dB of droop at 64 GHz. The three attempts of the first circuit, all
``sparams`` at tt on the schematic:

1. Ld1 of 70 pH and 86 pH (``make sizing`` puts c2 at 57 GHz with 84 pH),
   with the balun primary swept from 50 pH to 72 pH. Ripple was 3.7 to 4.2 dB, and the balun
   moved it by less than 0.1 dB.
2. Ld1 of 80 pH with Lg, Le1, the balun primary, Le3 and Lint searched by
   Nelder-Mead (90 runs, S11 at most -10 dB and gain at least 16 dB). The best
   ripple was 3.40 dB (Lg 172 pH, Le1 37 pH, primary 88 pH). Lint from 15 pH to
   60 pH and Le3 of 6 pH made it worse.
3. Ld1 of 80 pH and 86 pH with a shunt resistor of 80 to 200 ohm across Ld1
   (an ideal resistor in the trial). Ripple fell to 2.2 to 3.2 dB, but the
   gain at tt fell to 11 to 14 dB. The slow_hot corner takes about 5 dB more,
   which leaves nothing for the 10 dB gain row.

Coil and balun models
---------------------

Each coil and each balun winding has a Q of 12 at 60.5 GHz over the winding
and both feeds, read as Im(Z)/Re(Z) at one end with the other end grounded and
the other windings open. The feed and winding capacitance pull the Q down by
about w0 C X, so the inductor itself is made that much better.
``tests/test_coil_models.py`` runs ngspice on both models and holds the Q to
12 within 1.5 percent for windings from 10 pH to 182 pH.

Magic extracts no inductance, so the wiring inside the core between a device
and its coil terminal is added to that coil's feed (the ``route`` parameter in
``netlist/coils.sp``). Each route is the partial self-inductance of a 2 to 4 um
wide TopMetal2 bar of the length that the layout script draws, about 0.35 to
0.5 pH per um. The Q of 12 is taken over the route too.

========= =============================== ===========
Coil      Core route (um)                 Added (pH)
========= =============================== ===========
Lg        g1 8.5, b1 9.7                  7.0
Le1       e1 8.5                          3.0
Lint      c1 5.0, e2 8.5                  4.3
Lb2       b2 10.2, vcas 10.2              8.0
Ld1       c2 5.0, vdd 12.0                5.8
Le3       e3 8.5                          2.8
primary   c3 3.6, vdd3 3.0                1.4
========= =============================== ===========

**Balun feed raised by 5 pH.** The route on the primary was raised from
1.4 pH to 6.4 pH (``signoff sim`` of ``sparams`` and ``stage2`` at tt and
slow_hot, extracted core). The balun resonance fell from 64.5 GHz to 62.5 GHz
at tt, below the 63 GHz window of its row, and the ripple at slow_hot rose
from 2.24 dB to 2.58 dB. The loop therefore has to be known to a few
picohenries, which is why ``Ct`` sits at the terminals and the primary has a
feed at both ends.

Q3 below BVCEO
--------------

Q3's collector is fed from ``vdd3``, which an rppd of 10 um by 1.75 um drops
from ``vdd`` and a 30 um cmim decouples. In ``signoff run`` (extracted core)
Q3's VCE is 1.138 V at slow_hot and 1.204 V at fast_cold, and at most 1.268 V
over 20 mismatch samples at fast_cold (rows ``q3_breakdown`` and
``q3_breakdown_mismatch``), against BVCEO of 1.4 V.

Under a -25 dBm input tone at fast_cold (``make breakdown``, extracted core)
Q3's VCE peaks at 1.425 V, from 1.208 V at rest. The base current of the Q3
pair, held at its quiescent emitter current, reverses at 1.744 V, so the
margin is 0.32 V.

Test mode
---------

The tester reads ``te``, ``det`` and ``detref`` at one instant with the tone
off and again with it on. The ratio is r = m_on / m_off with
m = (Vte - Vdet) / (Vte - Vdetref), so a drift of ``te`` or of the die
temperature between the two readings moves the pair and the replica together.
The ``det`` node settles with about 0.9 ns, and the detector pair's own
heating under the tone adds a tail of a few ns, so the bench reads the mean
over whole periods at the end of 10 ns and fails if that reading differs from
the one 2 ns earlier by more than 0.05 dB.

The detector constant k is 0.428, 0.433 and 0.437 at 57, 60.5 and 64 GHz
(``make detector-k``, extracted core at tt, 40 mV a side forced onto the
outputs). It was 0.594 on the schematic. The extracted wiring on the detector
bases lowers the ``Cd`` divider, and the coupler table moved from -24.6 to
-24.2 dB at 57 GHz (``make coupler-table``).

**Drift between readings** (``make drift`` at slow_hot and fast_cold, extracted
core, worst of 57, 60.5 and 64 GHz, budget 2 dB):

=================================================== ========= =========
Case                                                slow_hot  fast_cold
=================================================== ========= =========
nominal                                             0.10      0.88
die 10 K hotter at the tone-on reading              0.10      0.86
``te`` 10 mV higher at the tone-on reading          0.10      0.89
detector pair 0.1 K warmer than the replica         0.10      0.88
``te`` read 10 mV away from ``det`` and ``detref``  0.25      0.75
output load 20 percent high                         1.03      0.64
output load 20 percent low                          1.13      2.16
=================================================== ========= =========

The output load is therefore a test condition of the tester procedure. At
fast_cold the estimate already reads 0.59 to 0.88 dB low, and a load 20 percent
low takes it a further 0.94 to 1.57 dB down, to 2.16 dB at 57 GHz, beyond the
2 dB budget. The datasheet therefore holds the tester's load within 10 percent
of 100 ohm. That tolerance assumes the shift scales with the load error, about
0.8 dB for 10 percent low at fast_cold. Only the two 20 percent cases were run,
so this scaling is not simulated. A steady
temperature offset between the pair and the replica cancels in the ratio. The
cross-coupled quad is there for a gradient that changes between the two
readings, which no bench here imposes.

Behavioural model
-----------------

``model/lna.va`` follows the amplifier's block structure: a series RLC input
behind the pad, stage one as a tanh transconductance into a parallel tank
loaded by stage two's series RC input, stage two as a second tanh into the
balun primary tank, and an ideal 1:2 balun with series loss and leakage. Each
stage carries its equivalent input noise as white sources, and the detector is
the exponential pair law that the tester procedure inverts. The model bench
(``benches/model.py``, fits in ``measure/model.py``) runs the blocks in
``benches/model/`` on the extracted core at its corner, fits, compiles and
runs the model. The datasheet, section Behavioural model, lists the blocks and
the parameters that each gives.

``signoff run signoff/lna.toml`` gives (model bench at each corner):

================================== ======= ========= ========= =========
Figure                             tt      slow_hot  slow_cold fast_cold
================================== ======= ========= ========= =========
peak gain, model less transistors  0.062   0.042     0.004     0.000
input 1 dB compression (dBm)       -17.5   -15.6     -17.7     -18.6
noise-figure spread, model (dB)    0.34    0.69      0.41      0.14
noise-figure spread, transistors   0.27    0.45      0.25      0.19
highest NF, model less transistors 0.05    0.13      0.09      0.00
stage-one load peak (GHz)          59.5    57.0      58.0      62.75
balun load peak (GHz)              63.5    60.75     61.0      66.75
================================== ======= ========= ========= =========

The peaks of the model's fitted loads sit within 1.25 GHz of the stage
benches' resonances at each corner (58.5 and 64.5 GHz at tt, datasheet run). They are read on a 0.25 GHz grid, and
the balun's is the peak of the impedance across the primary rather than from
``c3`` to ground.

``make compression`` drives the transistors at tt from -35 to -11 dBm at
60.5 GHz and gives an input 1 dB compression point of -14.9 dBm (gain 18.63 dB
at -35 dBm, 17.66 dB at -15 dBm). The model gives -17.5 dBm at tt, so it is
conservative by 2.6 dB. Each tanh limit is fitted at a drive where its stage
compresses by about 1.5 dB, and a tanh compresses more gradually than the
transistors do below that drive.

The balun primary fault (``tests/faults/balun_primary_typo.patch``, 53 pH for
35 pH) moves the model's balun load peak to 54 GHz and its stage-one load peak
to 69 GHz at tt, so the project row ``model_stagger`` reads -15 GHz against at
least 2 GHz. The transistors' balun resonance falls to 55.5 GHz, the model still
agrees with them on the peak gain to 0.012 dB, and the gain at tt still reads
16.5 to 17.3 dB across the band, which is why the resonance rows are there.

Layout
------

``make layout`` draws ``lna_core`` and ``reference_core`` (the same core
without the loopback, the detector and their routing) in under a second.
Both are 235 um by 107 um. Q1, the Q2 pair and the Q3 pair sit in one row
under the coil terminals, with the mirror references beside the devices they
set. The cascode decoupling sits under the Q2 pair, 10 um of route from the
``vcas`` terminal. The detector pair and its replica form an ABBA column on
the axis between ``outp`` and ``outn``. ``signoff run signoff/lna_core.toml``
passes DRC, LVS and extraction, and the core's DC current is 12.2 mA at tt
(row ``supply_current``).

The collector and emitter straps were sized against the DC current-density
limits of the SG13G2 process specification (section 2.15, 1 mA/um on Metal1
and 2 mA/um on Metal2 to Metal5, at 105 C) for the fast_cold stage currents
of 5.8 mA and 7.2 mA. The worst strap runs at 86 percent of its limit (Q2's
collector). The specification gives no figure at 125 C.

Design failures
---------------

Each entry gives what was seen, its cause and the fix.

* **Balun Q of 8 with the secondary open.** The first balun model put half
  of each winding's loss in a shunt resistor. With the secondary open that
  shunt still loaded the primary through the coupling, so the primary's Q
  read 8.2 in an AC run. The balun's loss is now all in series.
* **Ripple up by 1.1 dB on extraction.** The schematic values gave 1.09 dB at
  tt, and the extracted core 2.22 dB (``sparams`` at tt). The collector straps
  and the Q2 pair put 17 fF on ``c2`` against the 4 fF of the old wire
  estimate. The tuning was redone on the extracted core.
* **Core routes seen by no netlist.** ``vcas`` first rose 66.5 um from its
  decoupling cap to its terminal, tens of pH in series with a cascode that
  oscillates near 80 pH. The cap was moved under the Q2 pair, and every route
  is now in the coil feeds. With the routes added, the ripple was 3.73 dB at
  slow_hot until the retune.
* **Collector straps over their current limit.** The first layout had 0.7 um
  straps, good for 3.1 mA, on collectors carrying 5.8 mA and 7.2 mA at
  fast_cold. They were widened and the via stacks doubled.
* **Rd1 drawn into the Q2 row.** A longer ``Rd1`` first overlapped the Q2
  pair (DRC) and then, moved down, shorted ``vdd`` to the vss plane through
  its via stack (LVS). It now grows downwards and has a hole in the plane.
* **Cascode coil fault no longer caught.** With ``Rd1`` damping stage one, a
  60 pH cascode coil was stable, so the ringing row passed. At 70 pH the
  amplifier oscillates at every corner, which the fault now plants.
* **Divider fault invisible on the extracted core.** The planted cascode
  divider changes the schematic of a drawn block, and the amplifier runs
  simulate the layout, which does not change. The fault now runs in
  ``signoff/lna_core.toml``, where LVS catches it, and a new circuit fault
  (the cascode coil returned to ``vdd3``) fails the headroom row.
* **Test-mode window too short.** A 4 ns tone-on window read 0.07 dB short,
  because ``det`` settles with 0.9 ns rather than 0.5 ns and the detector pair
  heats under the tone. The window is now 10 ns.
* **Noise source at 317 K.** A resistor with ``temp=16.85`` makes noise at
  317 K in ngspice 45. The source is now noiseless and its 290 K noise is
  added in the script. ``tests/test_measure_noise.py`` runs the noise bench
  with a resistive pad at 85 C and 16.85 C and checks the ratio of the excess
  noise, 358.15 K to 290 K.
* **Model blocks at 1.5 V at every corner.** The block decks of the model
  bench first set ``.param vdd=1.5`` after the corner's header, so they ran at
  1.5 V everywhere, and at slow_hot the operating point failed (timestep too
  small in the bias reference). The decks now take ``vdd`` from the header.
* **Input fit 1.85 dB off.** With the pad held at the bench's 30 fF, the
  series RLC missed the impedance at ``rfin`` by 1.85 dB. The core adds its
  own capacitance at ``rfin``, so the shunt capacitance is now fitted (42 fF
  at tt).
* **Stage-one tank at 65 GHz.** A plain parallel RLC fitted to the impedance at
  ``c2`` resonated at 65 GHz, while the impedance peaks at 58.5 GHz and stays
  high above it. Stage two's input is a series RC (Cc with Q3), which the tank
  now carries.
* **Compression 11.5 dB pessimistic.** With each tanh limited at its stage's
  bias current, the model's input 1 dB compression point was -26.4 dBm at tt,
  against -14.9 dBm on the transistors (``make compression``). The limits are now
  fitted to a hard drive of each stage. Stage one is driven at -10 dBm,
  because at -15 dBm its gain rose by 0.16 dB rather than fell.
* **Noise counted twice.** Stage one's noise read at ``c2``, with stage two's
  noise from its own block, summed to up to 1.2 dB more output noise than the
  whole amplifier has (slow_hot, 57 to 70 GHz), and the model's noise figure
  at slow_hot was 6.44 dB against 5.55 dB (spread 1.15 dB). The two block runs
  are not independent, which points to noise of stage two that reaches the
  output both directly and through ``c2``. This was not separated further.
  Stage one's sources are now fitted to the whole amplifier's output noise,
  with stage two as fitted.

First circuit
-------------

The first circuit was schematic only, with estimated wire loads. Its design
failures, with the figures of the time:

* **Detector load too large for the tone.** With a 25 kohm load the
  ``detector`` bench at tt read k of 0.88, 0.84 and 0.76 at 20, 39 and 78 mV a side. At
  78 mV the ratio of 2.8 drops 1.7 V across the load, more than ``det`` has
  above the detector's VCE range. The load is now 12 kohm, which keeps ``det``
  above 0.5 V up to a ratio of 3 at 1.425 V.
* **Detector loading over the 0.3 dB row.** A 200 fF ``Cd`` puts the whole
  detector base (5.9 fF with its rppd feed, 0.23 mS, from an AC run of the
  detector alone) on each output. In ``testoff`` at tt the disabled test
  blocks shifted the gain by 0.31 dB, 0.27 dB of it from the detector. ``Cd`` is now 10 fF (2.5 um square) and the base feeds are
  10 kohm, which gives 0.20 dB at tt and 0.25 dB at fast_cold. The divider
  is then about 0.6 rather than 0.98, so it is measured together with the
  detector law as the constant k (0.567 at tt) by the detector bench.
* **Test-mode error of 3.2 to 4.8 dB with the pad open (R1).** In
  ``loopback`` at the four corners, without a termination, the coupler drive follows |1 + Zin/50|, which moved by up to
  4.6 dB between tt and fast_cold at 64 GHz. A te-switched termination (an
  sg13_lv NMOS of 10 um, about 50 ohm on) now holds ``rfin`` at 50 ohm in test
  mode, and the worst error over the four corners is 0.55 dB. The switch is
  also the pad's DC path at the tester, so the 10 kohm rppd bleed was removed.
  It cost 0.04 dB of loading through its own capacitance, and a longer bleed
  cost more.
* **K of 0.74 near 64 GHz at fast_cold** (``sparams``). With Lb2 at 30 pH the cascode base
  is not an AC ground, S12 rose to -31 dB and the two-port was only
  conditionally stable. Lb2 of 15 pH gave K of 2.9 and 10 pH gives 4.1. The
  same change brought the ripple at slow_hot from 4.3 dB to 2.9 dB and S11 at
  fast_cold from -6.8 dB to -9.1 dB, at a cost of 2.5 dB of gain at tt.
* **Ripple of 2.99 dB at slow_hot** (``sparams``). The slow corners move the whole response
  down by about 3 GHz. Ld1 went from 54 pH to 50 pH, and the ripple at
  slow_hot is now 2.07 dB.
* **Stage currents in comments.** The bias and stage comments gave the planned
  4.5 mA and 6 mA. They now give the simulated currents (``bias`` at tt).
* **Oscillation that passes the gain rows.** A trial of the tone bench at
  fast_cold with Lb2 raised to 60 pH oscillated near 61 GHz in test mode
  (2.5 V peak-to-peak at the output before the tone), and the tone gain still
  read 30.8 dB. With 150 pH it oscillated near 44 GHz in both modes and read
  12.0 dB. The project row ``ringing`` now fails such a circuit, and the
  planted fault ``tests/faults/long_cascode_coil.patch`` checks that it does.

Crossings
---------

``make crossings`` ran every bench once on the extracted core at slow_cold,
at fast_cold moved to 85 C and 1.425 V, and at the two corners of
``crossings/lna.toml`` with the passives against the transistors (ff HBT with
wcs res and cap at 1.575 V and -20 C, ss HBT with bcs res and cap at 1.425 V
and 85 C). Every binding row was met. The closest were:

* noise figure 5.53 dB (ss HBT with bcs passives),
* test-mode error 1.47 dB (ss HBT with bcs passives),
* loading by the test blocks 0.23 dB (ff HBT with wcs passives),
* power 19.65 mW at 1.575 V (ff HBT with wcs passives, outside the tt-only row),
* Q3's peak VCE under a -25 dBm tone 1.408 V, 0.30 V below its base-current
  reversal (ff HBT with wcs passives).

The two resonance rows hold at tt only, and the crossings run them too. They
read outside their windows there (stage one 60.75 GHz at fast and hot, balun
61.75 GHz at slow_cold), as the corners move both tanks together. At ff HBT
with wcs passives the largest impedance at ``c2`` moved to a second peak near
78 GHz. None of these is a row of the specification, and the gain and ripple
rows at the same corners were met.

The crossings of the first circuit, on the schematic, also met every row (the
closest were the noise figure at 6.18 dB and the test-mode error at 0.92 dB).

CPU time
--------

``make cputime``, one run of each bench at tt through ``signoff sim``,
including its script, on the extracted core:

=========== ============
Bench       CPU seconds
=========== ============
bias        2.2
sparams     1.9
noise       1.8
tone        16.9
loopback    26.1
testoff     2.0
stage1      2.0
stage2      2.3
breakdown   14.0
detector    128.1
model       26.5
compression 26.8
=========== ============

``bash .ci/run`` on a clean clone with an empty HOME took 3 min 28 s of wall
time on 8 cores (11 min 54 s of user CPU). It sets up the venv, draws the
layout, compiles the model, runs 287 tests, then ``signoff run`` on
``lna.toml`` (SIGNOFF PASS, with the five fault entries) and on
``lna_core.toml`` (SIGNOFF PASS).

Departures from the plan
------------------------

* The balun primary is 35 pH with ``Ct`` 7.4 um square, not 20 to 30 pH with
  8.8 um. The lower Q and the smaller share of cmim in the tank hold the
  ripple at the slow and fast corners of the extracted core.
* The balun centre tap is tied to ``vss`` inside the balun model, so ``ct``
  is not a port of ``lna_core``.
* There is no pad bleed. The termination switch gives the pad its DC path in
  test mode.
* ``Cd`` is 10 fF, not 200 fF, and k is measured rather than taken as the
  divider alone.
* signoff marks every row of ``lna.toml`` "met on the schematic", although
  each run simulates ``lna_core`` and ``reference_core`` as extracted (the
  ``cells.spice`` of each run folder opens with "lna_core, extracted by
  Magic"). The coils and the balun are the only schematic cells.
