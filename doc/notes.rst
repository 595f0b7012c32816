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

* Q1 runs at 0.60 mA per Nx, above the 85 C noise optimum of 0.29 mA per Nx.
  The cost is about 0.1 dB of NFmin at 60.5 GHz, and the higher current keeps
  stage-one gain at slow_hot, which sets the gain and noise margins there.
* The stage currents at tt are 4.83 mA and 5.71 mA (``bias``, emitter
  currents in Le1 and Le3, datasheet run on the extracted core). Power at tt
  is 17.94 mW against 20 mW.
* Ld1 is 33 pH against the 92 pH that resonates c2 alone at 57 GHz,
  because ``Rd1``, Q3's Miller capacitance and the core wiring all pull the
  tank down.
* The cascode base inductance is 11.2 pH in all: a 2 pH strap between the
  ``vcas`` and ``b2`` terminals and 11.5 pH of core route, less 2.3 pH of
  mutual between the two terminal columns.

Stagger tuning
--------------

Stage one's load is Ld1 (33 pH) with ``Rd1`` (rppd, 2 um by 5.9 um) across
it, and peaks at 58.75 GHz in the assembled amplifier at tt. The balun primary
(the drawn 48.5 pH, with 3.8 pH of feed at each end and the ``c3`` and
``vdd3`` routes) is resonated by ``Ct`` (cap_cmim, 6.0 um square) at the
``c3`` and ``vdd3`` terminals and peaks at 65 GHz. Both figures are from the
datasheet run and ``signoff run signoff/lna.toml`` on the extracted core (rows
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

**Retune on the redrawn core.** With the routes and feeds taken from the
drawing, the signed-off coils put stage one at 70.5 GHz and the balun at
59.75 GHz. A Nelder-Mead search over the six windings (Lg, Le1, Lint, Ld1, Le3
and the primary), with ``Ct`` and ``Rd1`` as drawn, ran ``sparams`` and
``noise`` at the four corners and both stage benches at tt for each of 125
points, from copies of the signoff run folders. Each point was scored on the
worst ripple plus half the worst noise figure and a small weight on the worst
S11, with penalties below 13 dB of gain, above 5.6 dB of noise figure, above
-10 dB of S11 and outside the resonance windows. The best point was rounded
to Lg 164 pH, Le1 22 pH, Lint 29 pH, Ld1 38.5 pH, Le3 15.5 pH and a 29 pH
primary, which held until the re-centre below. The outlines and so the feeds
follow the windings, so the route file was written again from them. The room
went to the noise figure at slow_hot (5.47 dB against 5.55 dB before the
redraw) and to S11 at fast_cold (-9.72 dB against -9.70 dB). The gain at
slow_hot fell from 12.93 dB to 12.74 dB (datasheet run of that tree).

**Re-centre on the corrected routes.** With the pair mutuals and the route
couplings in, the coils as signed off gave a gain of 12.92 dB at slow_hot, a
ripple of 2.11 dB and an S11 of -10.03 dB at fast_cold (``sparams`` at the
four corners, extracted core). At the ends of the route error the ripple
reached 2.71 dB (slow_hot, every route at 1.4 times) and 2.69 dB (fast_cold,
0.7 times), and S11 -8.83 dB (slow_hot, 1.4 times). Lower routes move both
tanks up and higher ones move them down, and the fast and slow corners carry
each further, so the coils were re-centred on both ends at once.

``make retune`` (``tools/retune.py``) replays the run folders of ``sparams`` at
the four corners and ``noise`` at slow_hot, each at routes of 0.7, 1.0 and
1.4, and the two stage benches at tt, with other windings, and runs a
Nelder-Mead search over Lg, Le1, Lint, Ld1, Le3 and the primary (110 points,
5 s a point on 6 threads). Each point scores the worst ripple, plus four
times every amount by which a gain falls below 12.5 dB, an S11 rises above
-9.5 dB, a noise figure rises above 5.6 dB or a resonance at tt leaves 55.5
to 58.5 GHz (stage one) or 63.5 to 67.5 GHz (balun). The best point (Lg
165.3, Le1 24.0, Lint 22.8, Ld1 37.1, Le3 16.5 and a 32.3 pH primary) scored
2.30 dB. It was rounded to Lg 165, Le1 24, Lint 24, Ld1 37.5, Le3 16.5 and a
32 pH primary, which held until the balun was drawn (section Output balun).
Lint went to 24 pH because
the floor plan found no room for Lg with Le1 at 24 pH and Lint at 23 pH, and
Ld1 to 37.5 pH to keep stage one at 58.5 GHz rather than 58.75 GHz, against
its 59 GHz limit, for 0.07 dB more ripple. The feeds follow the windings, so
the route file was written again from them.

The rows at both ends of the route error on the present tree, with the drawn
balun and its retune, from the datasheet run on the extracted core (the
project rows ``gain_routes``, ``ripple_routes``, ``s11_routes`` and
``nf_routes`` hold the binding corners):

=================== ====== ========= ========= =========
Row, routes at      Corner 0.7       1.0       1.4
=================== ====== ========= ========= =========
Gain, lowest (dB)   sh     12.30     12.45     12.61
Ripple (dB)         sh     1.19      1.60      2.07
Ripple (dB)         fc     2.40      1.95      1.34
S11, highest (dB)   sh     -12.14    -11.20    -9.75
S11, highest (dB)   fc     -9.82     -9.70     -9.50
NF, highest (dB)    sh     5.73      5.61      5.56
=================== ====== ========= ========= =========

Here sh is slow_hot and fc fast_cold. The re-centre also brought the loading
by the disabled test blocks at fast_cold from 0.24 to 0.10 dB, because the
input match sits where ``Mterm``'s off capacitance moves it less (``testoff``
at fast_cold on a copy with the old windings and the route couplings).

Coil and balun models
---------------------

Each coil and each balun winding has a Q of 12 at 60.5 GHz over the winding
and both feeds, read as Im(Z)/Re(Z) at one end with the other end grounded and
the other windings open. The feed and winding capacitance pull the Q down by
about w0 C X, so the inductor itself is made that much better.
``tests/test_coil_models.py`` runs ngspice on both models and holds the Q to
12 within 1.5 percent, for coils from 10 pH to 182 pH and for the balun at
its solved windings.

Magic extracts no inductance, so every picohenry of RF wiring comes from the
drawing. ``make layout`` writes ``build/layout/routes.sp`` and
``build/layout/route_coupling.sp``, which ``netlist/coils.sp`` reads, and
nothing in them is typed in. The bookkeeping is in ``layout/routes.py``:

* Each route is the core wiring from a coil terminal to its devices, summed
  over the bars that ``layout/lna_core.py`` draws and records for that net.
  A bar counts as its partial self-inductance less its mutual inductance
  with its image under the Metal1 ground (``layout/inductance.py``, after
  Grover, "Inductance Calculations: Working Formulas and Tables"). Metal1 is
  taken as the return because no plane lies under the RF wiring, so the
  figures are on the high side. The bus from each half of a pair to the
  pair's centre counts at half, the two halves being in parallel.
* Every bar is recorded with the sense of the current that flows from its
  devices out to its terminal. Two parallel bars couple by the mutual of two
  filaments of any length and offset (Grover), less the mutual with the
  other's image. Within one route these mutuals add to its inductance.
  Between two routes they become a coupling factor k between the two route
  inductors of ``netlist/coils.sp``, each dotted at its terminal, so the two
  ends of a coil, whose currents run in opposite senses, lose twice their
  mutual from the loop. Every pair of routes with k of at least 0.01 is
  carried (31 pairs), not only the two ends of each coil. The largest left
  out is k 0.0094 (``c3`` and ``vss_ct``). Halves in parallel and bars at right
  angles are given no mutual.
* The writer checks that the routes' inductance matrix is positive
  definite, because a set of k that is not would make energy.
* Each feed is a go-and-return pair outside the core, from the floor plan
  that the same script draws (``make floorplan``, ``doc/plots/floorplan.png``).
  Each coil is a square TopMetal2 outline sized by the modified Wheeler
  formula (Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for
  Planar Spiral Inductances"), placed over its two terminals with 10 um
  between outlines. Half of each pair's loop inductance sits at each end of
  the coil.
* Each route is a series L with the Q of 12, so the whole of every coil
  path keeps the Q of the specification. ``routes`` on the ``coils``
  subcircuit scales every route and leaves the couplings as they are.

The values of the present tree (``make layout``). The last column is what
the mutual of the coil's other end takes off the loop, which the route file
states for each coil:

========= =========================================== ======== ===========
Net       Drawn route                                 L (pH)   Pair mutual
                                                               off the
                                                               loop (pH)
========= =========================================== ======== ===========
g1        3.9 um Metal5, 10.5 um TopMetal2            4.79     3.59 with
                                                               ``b1``
b1        12.2 um TopMetal2, 8.9 um Metal2 strap      7.58
e1        10.5 um TopMetal2                           3.60     4.51 with
                                                               ``vss``
vss, Le1  23.8 um TopMetal2 down to the plane         10.97
c1        15.2 um TopMetal1 bus, 6.3 um TopMetal2     7.85     1.36 with
                                                               ``e2``
e2        22.2 um Metal4 and Metal5 bus, 10.5 um TM2  14.35
vcas      15.2 um TopMetal2                           5.93     2.31 with
                                                               ``b2``
b2        12.7 um TopMetal2, Q2 base join             5.59
vdd       17.0 um TopMetal2, 4 um wide                6.16     0.77 with
                                                               ``c2``,
                                                               0.80 with
                                                               ``cc``
c2        Q2 bus, stub and 25.1 um TopMetal1 feed     13.73
cc        5.8 um TopMetal2, 23.9 um Metal5 strap, Q3  10.53
          base join
e3        10.5 um TopMetal2, 3.4 um wide              3.35     4.21 with
                                                               ``vss``
vss, Le3  23.8 um TopMetal2 down to the plane         10.97
c3        6.6 um TopMetal2 on Ct's top plate          1.97     0.23 with
                                                               ``vdd3``
vdd3      3.5 um Metal5 riser, 7.8 um TopMetal1       3.55
vss, ct   14.0 um TopMetal2 down to the plane         5.34
========= =========================================== ======== ===========

The pair mutual takes 29 percent off the Lg loop (12.37 to 8.77 pH), 31
percent off Le1's, 20 percent off the cascode base's and 29 percent off
Le3's. The routes of different coils couple too where their columns stand
side by side: ``b1`` with the ``vss`` column of Le1 at k 0.28, ``g1`` with
it at 0.16, and ``b1`` with ``e1`` at 0.15. These are carried as well.

The feeds are 8.0 pH for Lg, 4.1 pH each for Le1, Ld1 and Le3, 6.7 pH for
Lint, 7.5 pH for the primary, 18.6 pH for the secondary and 13.7 pH for the
centre tap. Lb2 is a 2 pH strap across its two terminals with no feed.

Three stretches of drawn RF metal are recorded but not carried, and the
route file says so with the reason:

* The Q3 collector bus from the centre of the pair to ``Ct``, with the
  TopMetal1 drop onto ``Ct``'s top plate (9.1 pH), is in series with the
  collector current and outside the tank loop, which closes at ``Ct`` on
  the terminals.
* The ``outp`` and ``outn`` columns above the detector couplers (1.4 pH
  each) carry the coupler current only.

The wiring on both sides of ``Cc`` (Q3's base feed among it) is carried by
giving ``Cc``'s top plate its own terminal ``cc`` beside ``c2``, joined to
``c2`` at the end of Ld1 outside the core. The route ``cc`` is then the
whole series branch from the terminal to Q3's bases. Via stacks are not
counted.

**Routes against the drawing.** A route enters the sum only through the
record beside the code that draws it, so ``tests/test_route_trace.py``
checks the records against the drawn GDS (``layout/route_trace.py``). It
traces ``lna_core`` with KLayout's netlist extraction, Metal1 to TopMetal2
through their vias, names each net by its TopMetal2 label, and checks both
ways:

* every recorded bar lies wholly on metal of its own layer and of its own
  net, except the ``cc`` route's Metal5 and Metal2 bars, which lie across
  ``Cc`` on the Q3 base net, where that route means them to be;
* every RF net's metal on Metal4 to TopMetal2, and on Metal2 and Metal3 where
  one of its routes runs, outside the device cells, is covered by its
  recorded bars. The exceptions are rules with a reason each, in
  ``route_trace.RULES``: the vss plane (only the three ground columns are
  routes), the metal around a cut array, 2 um next to a cmim plate, the
  corner square of a bend, the mirror half of a bar counted for two halves,
  the supply wiring below the decoupling on which ``vdd``, ``vcas`` and
  ``vdd3`` land, and the ``vdd3`` DC drop.

A check that can't run (an unreadable GDS, a missing label, an empty
extraction) raises. The test also plants ``tests/faults/unrecorded_jog.patch``
on a copy of ``layout/`` (an unrecorded TopMetal2 detour on ``e3``), moves a
recorded bar 10 um off its metal in memory, and removes a terminal label, and
each must be found. The first trace of the present core found five stretches
of RF metal with no bar:

* the TopMetal1 drop from the Q3 collector feed onto ``Ct`` and its join
  into the plate, now recorded and not carried, with the collector bus;
* the Metal2 join of the Q3 bases on both halves, now part of the ``cc``
  route (``route_cc`` rose from 9.86 to 10.53 pH);
* the ``outp`` and ``outn`` columns above the couplers, now recorded and not
  carried.

The Metal2 join of the Q2 bases serves ``b2`` in the same way. It was not
checked, because ``b2`` had no Metal2 bar, and it is now recorded as well
(``route_b2`` rose from 4.92 to 5.59 pH).

**EM check of one terminal pair.** ``make em-route`` (``layout/em_route.py``)
solves the Lg loop with EMerge, a finite-element solver: the ``g1`` and ``b1``
TopMetal2 columns from where their recorded bars start, the feed pair of the
floor plan out to the coil's ends, and a 2 um TopMetal2 short across the
ends in place of the coil. The geometry is taken from the layout script and
the floor plan at run time. TopMetal2 is a surface impedance of 3e7 S/m, in
SiO2 (relative permittivity 4.1) over 30 um of 20 ohm cm silicon, inside PEC
walls 20 um from the metal, with a 5 ohm lumped port across the bottoms of
the two columns. The closed form of the same structure is the two columns'
loop with their mutual (4.83 pH), the feed (8.04 pH) and the short
(1.00 pH), 13.87 pH in all, or 13.90 pH with no return plane.

=========================== ======== ======== ======== ======== ========
Case, L in pH               20 GHz   40 GHz   60.5 GHz 80 GHz   100 GHz
=========================== ======== ======== ======== ======== ========
as drawn, 0.5 um mesh       15.75    14.75    14.31    14.07    13.91
as drawn, 0.7 um mesh       15.73    14.73    14.29    14.04    13.89
PEC plate at Metal1         15.71    14.72    14.28    14.04    13.88
as drawn, PEC metal         12.11    12.12    12.14    12.16    12.18
=========================== ======== ======== ======== ======== ========

At 60.5 GHz the solve as drawn reads 1.03 times the closed form, and 0.875
times with lossless metal, which leaves out the metal's internal inductance.
The Q of the loop is 7.2 there. The mesh moved the inductance by 0.15
percent from 0.7 to 0.5 um elements, a 0.4 um run by a further 0.12
percent, and walls 35 um out by 0.2 percent. The plate under the core
changed it by 0.2 percent, so for a pair this tight the return plane that
the closed form assumes hardly matters. The ratio near 1 is partly a
cancellation: the split into columns, feed and short leaves out about
2.35 pH of mutual between the parts, and the port closes the loop over a
2.6 um piece that no closed form holds (about 0.7 pH by Grover). The solve
was first run on the tree of the re-centred coils (12 minutes, 8.6 GB on 4
threads) and again on the tree of the drawn balun, after its EMerge set-up
moved into ``layout/em_setup.py``, which it shares with the balun's solve.
The second run gave the same figures to 0.01 pH and took 11.5 minutes and
8.6 GB. The Lg columns and feed are 4.79 and 7.58 pH of route and 8.04 pH of
feed on both trees.

We take the closed form's error on a route as within 13 percent (the
lossless case) and hold the rows at 0.7 and 1.4 times the computed routes,
which covers it with room for the routes that no solve has checked. Only this one pair was solved, and below 40 GHz the
surface impedance limits the figures.

**Balun feed raised by 5 pH** (on the core as signed off before it was
redrawn for its coils). The route on the primary was raised from
1.4 pH to 6.4 pH (``signoff sim`` of ``sparams`` and ``stage2`` at tt and
slow_hot, extracted core). The balun resonance fell from 64.5 GHz to 62.5 GHz
at tt, below the 63 GHz window of its row, and the ripple at slow_hot rose
from 2.24 dB to 2.58 dB. The loop therefore has to be known to a few
picohenries, which is why ``Ct`` sits at the terminals and the primary has a
feed at both ends.

Output balun
------------

The balun is drawn by ``layout/balun.py`` and sits outside the core like the
coils. Its primary is one TopMetal1 turn, 12 um wide on a 46 um outline, and
the secondary's two turns lie exactly over it on TopMetal2 and under it on
Metal5, so the primary couples across 2.8 um above and 0.85 um below. Each
secondary half is half of the upper turn and half of the lower one, changing
over through two via stacks on the north side, so both halves see the
primary alike. The primary's ends leave the south-west corner towards ``c3``
and ``vdd3``, and the outputs and the centre tap leave the middle of the south
side towards ``outp``, ``vss_ct`` and ``outn``. Every lead ends on a 2 um
TopMetal2 landing at the pitch of the feed that meets it. The picture is
``doc/plots/balun.png`` (``make floorplan``).

.. image:: plots/balun.png
   :alt: the three metals of the drawn balun

**First drawing.** The first balun had the primary on TopMetal2, 16 um wide
on a 50 um outline, over two 7 um secondary turns on TopMetal1 with a Metal5
underpass at the crossing. Its solve gave a 34.3 pH primary, 51.4 pH halves,
k 0.48 and 0.41 to the two halves and 0.31 between them at 60.5 GHz. A
Nelder-Mead search over ``Ct``, Ld1, Le3 and Lint (40 points, replaying
copies of the ``sparams`` and stage runs at the four corners, the method of
``tools/retune.py`` run from a scratch script) found no better than 11.8 dB
of gain at slow_hot with 3.15 dB of ripple, so that geometry was dropped. A
stacked winding of this size couples near 0.5 at most across the 2.8 um
between the top metals, which is what the review found by Neumann's formula.

**EM solve.** ``make em-balun`` (``layout/em_balun.py``) solves the drawing
with EMerge from 20 to 100 GHz, with three 10 ohm lumped ports at the lead
ends: the primary (``p1`` to ``p2``), and each secondary half (``outp`` to
``ct`` and ``ct`` to ``outn``). The metals are surface impedances of 3.0e7
(TopMetal2), 2.4e7 (TopMetal1) and 2.0e7 S/m (Metal5), each via array is one
block, and the box is SiO2 (relative permittivity 4.1) over 30 um of
20 ohm cm silicon, with PEC walls 40 um from the metal and a lid at 70 um.
Inductances are Im(Z)/w of the port impedance matrix and the couplings its
normalised off-diagonal terms.

========== ======= ======= ======= ======= ======= ======= =====
f (GHz)    Lp (pH) La (pH) Lb (pH) k p-a   k p-b   k a-b   Q p
========== ======= ======= ======= ======= ======= ======= =====
20         45.91   48.60   45.52   0.548   0.533   0.305   5.0
40         45.75   48.66   45.59   0.573   0.559   0.339   6.8
60.5       48.47   51.15   47.86   0.607   0.594   0.385   7.9
80         54.37   56.41   52.62   0.650   0.638   0.447   8.4
100        67.15   67.68   62.85   0.713   0.702   0.539   8.0
========== ======= ======= ======= ======= ======= ======= =====

The finest mesh had 1.8 um elements on the metal (1.35 um on Metal5) and
66,424 tetrahedra. From 3.0 to 2.4 to 1.8 um the inductances moved by
0.07 and then 0.03 percent and every coupling by less than 0.001, so the
figures are converged. The run took 262 s on 4 threads and 9.6 GB at its
peak (tree of this retune). The generated file ``netlist/balun_em.sp``
takes the 60.5 GHz values: a 48.5 pH primary, 49.5 pH for each half (the
mean of the two), k 0.600 to each half (the mean of 0.607 and 0.594) and
0.385 between the halves. p1 drives ``outp`` in phase. The file names the
geometry that was solved, and ``tests/test_em_balun.py`` fails when
``layout/balun.py`` draws anything else.

What the solve leaves out or the model does not carry:

* The inductances and couplings rise with frequency, by 6 percent from 20
  to 60.5 GHz on the primary and by 12 percent more to 80 GHz. The primary
  lies 0.85 um over the Metal5 turn, about 70 fF by a parallel-plate
  estimate, and that winding capacitance inflates both. The model takes the
  60.5 GHz values as fixed elements with its own 4 fF winding capacitors, so
  it is exact at the band centre and approximate towards 100 GHz, where K is
  still judged.
* The solved Q is 7.9 for the primary and 7.9 and 8.0 for the halves, below
  the specification's 12, because of the TopMetal1 primary, the thin Metal5
  and the silicon. The model holds the specification's Q of 12. Replaying
  the four-corner ``sparams`` runs with the balun's Q at 8 gave 11.72 dB of
  gain at slow_hot and 1.65 dB of ripple, so the rows would still hold with
  the drawn loss.
* The halves differ by 6.6 percent (51.15 and 47.86 pH), because the
  change-over steps one half down and the other up, and the model uses their
  mean.
* No neighbouring metal, no ground plane under the balun and no nitride
  layers are in the box, and the feeds of the floor plan are outside it.
  Walls at 20 um read 2.5 percent low and at 60 um 0.5 percent high.

**Floor plan.** The floor plan takes the drawn outline (46 by 52.5 um) and
the lead positions from ``layout/balun.py`` and routes the feeds to them, so
``build/layout/routes.sp`` carries feeds of the balun as drawn: 7.53 pH for
the primary's pair, 18.64 pH for the secondary's and 13.73 pH for the centre
tap. The primary's feed takes a 5.4 um jog and the secondary's a 17.5 um one,
because the drawing puts its two pairs closer together than the core's
terminals are.

**Checks on the drawing.** ``signoff run signoff/balun.toml`` runs the kit's
DRC deck on the balun (no errors). Its LVS and extraction can't judge a
metal-only cell: LVS refuses the model's coupled inductors as ideal
elements, and Magic extracts each winding as a wire, so extraction refuses
the shorted ports and no row can be measured. Those three items stand in
``signoff/pending`` with the reason. ``layout/balun_trace.py`` stands in for
them with KLayout's netlist extraction of the GDS: each winding is one net
with no closed loop on any of its metals, the two windings are apart, and
no metal lies off them. ``tests/test_balun_layout.py`` runs it on the
drawing and on planted cases: a TopVia2 array joining the windings
(``tests/faults/balun_short.patch``, which the kit's DRC passes), a cut
primary, a bridged slot, a stray Metal5 island, a shape on another layer
and a missing label.

**Retune.** With the drawn balun the signed-off tuning put the balun's tank
near 60 GHz at tt, against its 63 to 68 GHz window. A Nelder-Mead search
over ``Ct``, Ld1, Le3 and Lint (40 points, replaying copies of the
``sparams`` runs at the four corners and at every coupling 0.1 lower, and
the stage runs at tt) scored the worst ripple with penalties below 12.3 dB
of gain, above -9.5 dB of S11, outside 55.5 to 58.5 GHz (stage one) or 63.5
to 67.5 GHz (balun), below 11 dB of gain or above 2.8 dB of ripple at the
lower coupling. The search ran from a scratch script on the method of
``tools/retune.py``, and that script is not kept. ``make retune`` now sets
``Ct`` as well as the windings, but it was not run on this tree and does not
replay the runs at the lower coupling. Its best point was rounded to ``Ct`` 6.0 um square (from
7.4 um), Ld1 33 pH (from 37.5 pH) and Le3 17.25 pH (from 16.5 pH), with Lg,
Le1 and Lint unchanged. ``Ct`` is drawn, so the core went through layout,
LVS and extraction again, and the test-mode tables were taken again. The
balun's own windings move only with a redraw and a new solve.

The rows of ``signoff run signoff/lna.toml`` on this tree, extracted core:

======================== ========== ============ ==========================
Row                      Limit      Worst        Where
======================== ========== ============ ==========================
Gain, lowest (dB)        >= 10      12.45        slow_hot
Ripple (dB)              <= 3       1.95         fast_cold
Noise figure (dB)        <= 6.5     5.61         slow_hot
S11, highest (dB)        <= -7      -9.70        fast_cold
K, lowest                > 1        6.46         fast_cold
Stage-one load (GHz)     55 to 59   58.75        tt
Balun load (GHz)         63 to 68   65.0         tt
Gain, coupling - 0.1     >= 10      11.99        slow_hot
Ripple, coupling - 0.1   <= 3       2.42         fast_cold
Gain, routes x0.7, x1.4  >= 10      12.30        slow_hot, 0.7
Ripple, routes           <= 3       2.40         fast_cold, 0.7
S11, routes              <= -7      -9.50        fast_cold, 1.4
Noise figure, routes     <= 6.5     5.73         slow_hot, 0.7
K, routes x1.5           > 1        3.19         fast_cold
======================== ========== ============ ==========================

The rows at the lower coupling (``gain_coupling`` and ``ripple_coupling``)
move all three couplings down by 0.1 through ``balun_dk``, which every
amplifier bench passes to the top level.

**Faults.** ``balun_coupling_swap`` carries the solved couplings into the
model the wrong way round, the halves' 0.385 to the primary and the
primary's 0.600 between the halves, and the ripple row catches it (3.56 dB
at fast_cold in the sign-off run). ``balun_feed_swap`` passes the secondary's
feed to the primary and the balun row catches it (60.5 GHz at tt). The same patch
judged on the model (``balun_feed_swap_model``) was first missed: the model
bench's balun fit, an ideal 1:2 transformer with a series loss and leakage on
the secondary, missed its block run by 1.51 dB against its 1.5 dB bar, so the
stagger row gave no value rather than a failing one. It missed by 1.19 to
1.37 dB on the drawn balun itself, against at most 0.74 dB for the other
blocks, because the drawn windings couple at k 0.6 with an inductance ratio
of 2.8, not as an ideal 1:2. The fit now takes the turns ratio as a
parameter (the Verilog-A model already had one), which brought the balun fit
to 0.20 dB at tt and 0.21 dB at fast_cold and the stage-two gain fit from
0.54 to 0.05 dB at tt (``signoff sim`` of ``model`` at tt and fast_cold), and
the fault's stagger to 1.75 GHz against its 2 GHz bar, so it is caught.
``stage_one_coil_typo`` (Ld1 entered as 23 pH) fails the same row with a
stagger of -6 GHz.

Q3 below BVCEO
--------------

Q3's collector is fed from ``vdd3``, which an rppd of 10 um by 1.75 um drops
from ``vdd`` and a 30 um cmim decouples, with a 20 um cmim at the ``vdd3``
terminal for the balun's AC ground. In ``signoff run`` (extracted core)
Q3's VCE is 1.140 V at slow_hot and 1.216 V at fast_cold, and at most 1.302 V
over 20 mismatch samples at fast_cold (rows ``q3_breakdown`` and
``q3_breakdown_mismatch``), against BVCEO of 1.4 V.

Under a -25 dBm input tone at fast_cold (``make breakdown``, extracted core)
Q3's VCE peaks at 1.474 V, from 1.220 V at rest. The base current of the Q3
pair, held at its quiescent emitter current, reverses at 1.735 V, so the
margin is 0.26 V. The peak was 1.425 V on the core before it was redrawn, and
1.442 V with the re-centred coils and the 32 pH model primary, before the
balun was drawn.

Test mode
---------

The tester reads ``te``, ``det`` and ``detref`` at one instant with the tone
off and again with it on. The ratio is r = m_on / m_off with
m = (Vte - Vdet) / (Vte - Vdetref), so a drift of ``te`` or of the die
temperature between the two readings moves the pair and the replica together.
The ``det`` node settles with about 0.9 ns (measured on the core before it
was redrawn for its coils), and the detector pair's own
heating under the tone adds a tail of a few ns, so the bench reads the mean
over whole periods at the end of 10 ns and fails if that reading differs from
the one 2 ns earlier by more than 0.05 dB.

The detector constant k is 0.357, 0.359 and 0.359 at 57, 60.5 and 64 GHz
(``make detector-k``, extracted core at tt, 40 mV a side forced onto the
outputs). It was 0.594 on the schematic and 0.433 on the core before it was
redrawn for its coils. The extracted wiring on the detector bases lowers the
``Cd`` divider, and the redrawn core's base lines run from the couplers under
the output terminals back to the quad. The coupler table reads -24.18,
-23.87 and -23.60 dB (``make coupler-table``).

**Drift between readings** (``make drift`` at slow_hot and fast_cold, extracted
core, worst of 57, 60.5 and 64 GHz, budget 2 dB):

=================================================== ========= =========
Case                                                slow_hot  fast_cold
=================================================== ========= =========
nominal                                             0.19      0.87
die 10 K hotter at the tone-on reading              0.18      0.85
``te`` 10 mV higher at the tone-on reading          0.19      0.88
detector pair 0.1 K warmer than the replica         0.19      0.87
``te`` read 10 mV away from ``det`` and ``detref``  0.34      0.74
output load 20 percent high                         1.11      0.50
output load 20 percent low                          1.03      2.17
=================================================== ========= =========

The output load is therefore a test condition of the tester procedure. At
fast_cold the estimate already reads 0.67 to 0.87 dB low, and a load 20 percent
low takes it a further 0.94 to 1.51 dB down, to 2.17 dB at 57 GHz, beyond the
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
balun primary tank, and an ideal balun with a fitted turns ratio, series loss
and leakage. Each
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
peak gain, model less transistors  0.143   0.055     0.109     0.039
input 1 dB compression (dBm)       -15.5   -14.2     -16.1     -16.7
noise-figure spread, model (dB)    0.29    0.55      0.39      0.15
noise-figure spread, transistors   0.13    0.23      0.12      0.09
highest NF, model less transistors 0.11    0.20      0.16      0.04
stage-one load peak (GHz)          61      58.25     59        63.75
balun load peak (GHz)              64.25   61.5      61.75     67.5
================================== ======= ========= ========= =========

The model's balun load peak sits 0.5 to 0.75 GHz below the stage bench's
resonance at each corner, and its stage-one load peak 1.75 to 2.5 GHz above
(58.75 and 65 GHz at tt, datasheet run). They are read on a 0.25 GHz grid,
and the balun's is the peak of the impedance across the primary rather than
from ``c3`` to ground.

``make compression`` drives the transistors at tt from -35 to -11 dBm at
60.5 GHz and gives an input 1 dB compression point of -13.9 dBm (gain 17.62 dB
at -35 dBm, 16.92 dB at -15 dBm). The model gives -15.5 dBm at tt, so it is
conservative by 1.6 dB. Each tanh limit is fitted at one drive, where at tt
stage one compresses by 1.5 dB and stage two by 0.8 dB (the model bench's
block runs in the sign-off run), and a tanh compresses more gradually than
the transistors do below that drive.

Before the balun was drawn, a planted balun primary fault (42 pH for the
32 pH model primary) moved the model's balun load peak to 57.5 GHz and its
stage-one load peak to 65 GHz at tt, so the project row ``model_stagger``
read -7.5 GHz against at least 2 GHz. The transistors' balun resonance fell
to 58.5 GHz, and the model still agreed with them on the peak gain to
0.11 dB, which is why the resonance rows are there (fault runs of
``signoff run signoff/lna.toml`` on that tree). The faults of the drawn
balun, which replaced it, are in section Output balun.

Layout
------

``make layout`` draws ``lna_core`` and ``reference_core`` (the same core
without the loopback, the detector and their routing) in a few seconds. Both
are 266.2 um by 110.5 um. The top edge is the coil edge, and every coil
terminal reaches it on TopMetal2, each coil's two ends side by side, in this
order from the left:

======================= =============================================
Terminals               Coil
======================= =============================================
``g1``, ``b1``          Lg
``vss``, ``e1``         Le1
``c1``, ``e2``          Lint
``vcas``, ``b2``        Lb2, a strap
``vdd``, ``c2``, ``cc`` Ld1, with the Ld1 end across ``c2`` and ``cc``
``e3``, ``vss``         Le3
``c3``, ``vdd3``        balun primary
``outp``, ``vss``,      balun secondary and centre tap
``outn``
======================= =============================================

Q1, the Q2 pair and the Q3 pair sit in one row under the coil edge:

* Q1's collector bus runs on TopMetal1 to ``c1`` over the stage-one mirror
  reference, beside ``e2``.
* The Q2 pair is joined at its centre: ``b2`` rises in the gap, the emitter
  bus (Metal4 and Metal5) runs from the gap to ``e2``, and the collector bus
  is fed from the centre on TopMetal1 to ``c2``.
* ``Cc`` sits between the pairs, its top plate on the ``cc`` terminal and its
  bottom plate on a 5 um Metal5 strap to the centre of the Q3 pair.
* The Q3 collector bus is fed from the centre to ``Ct``, which sits on the
  ``c3`` and ``vdd3`` terminals. A 20 um cmim right at ``vdd3`` is the
  primary's AC ground on the local plane.
* The detector couplers sit right under ``outp`` and ``outn``, so the
  outputs carry the couplers alone, and the base lines run back to the quad
  on Metal2 and Metal3.

Every npn13G2 substrate ring is contacted on its sides and railed on Metal1 to
a tie below the device, except Q1's left side and Q2B's right side, which face
a signal strap. Ties also stand beside each mirror reference, the detector
reference and the detector quad. The vss plane has 3 um slots on an 11 um
grid, 7.4 percent of its area, against Slt.a (2.8 um) and Slt.i
(6 percent), which the kit deck does not check;
``test_slots_meet_the_slit_rules`` checks them. No stacked ground was drawn
between the row and the coil edge, so the three ``vss`` terminals reach the
plane on TopMetal2 columns, whose inductance is in the routes.

The collector buses are 2 um of TopMetal1, good for 30 mA at 105 C (process
specification, section 2.15), and carry at most 6.9 mA at fast_cold (the
current in Le3, datasheet run). The
Metal1 and Metal2 straps under them carry each finger's current to the via
stack above it.

``signoff run signoff/lna_core.toml`` passes DRC, LVS and extraction, and
the core's DC current is 11.9 mA at tt (row ``supply_current``).

Design failures
---------------

Each entry gives what was seen, its cause and the fix.

* **Balun primary shorted across its slot.** The first drawn balun cut its
  primary inside the south-west corner, where the west side's metal still
  joined the two ends, so the turn was closed. The winding trace found the
  closed loop and the EM solve read 10.6 pH against a 44.8 pH filament
  estimate, which its plausibility check refuses. The slot now turns along
  the bottom of the west side.
* **Model's balun fit refused a detuned balun.** With the drawn balun the
  model bench's fit of the balun missed by up to 1.37 dB, near its 1.5 dB
  bar, and a planted feed swap pushed it over, so the model's stagger row
  gave no value. The ideal 1:2 turns ratio did not describe windings at k
  0.6, and the fit now takes the ratio as a parameter.
* **Balun coupling too loose to hold the gain.** A TopMetal1 secondary under
  a TopMetal2 primary solved to k 0.48 and 0.41, and no retune reached more
  than 11.8 dB at slow_hot with under 3.15 dB of ripple. The secondary was
  split over TopMetal2 and Metal5 around a TopMetal1 primary (k 0.60).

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

* **Stagger inverted by the drawn routes.** With every route and feed taken
  from the redrawn core and the coils as signed off, stage one peaked at
  70.5 GHz and the balun at 59.75 GHz at tt (``sparams``, ``stage1`` and
  ``stage2`` at four corners, extracted core). The computed tank of Ld1 was
  about 8 pH smaller than the hand-entered one, and the Cc branch now has a
  route of its own. The coils were retuned (section Retune on the redrawn
  core).
* **Balun feeds as large as its windings.** The first floor plan put the
  balun at the core's top-right corner, with its secondary fed from the right
  edge, and its feeds came out at 44 pH on a 35 pH primary and 53 pH on the
  secondary. With the balun on the top edge but ``outp`` and ``outn`` still at
  the right end, the secondary feed was 71 pH. The output terminals now sit
  beside the ``vdd3`` decoupling, 10 to 20 um from ``c3`` and ``vdd3``, and
  the feeds came to 7.6 pH and 18.9 pH for the model balun (7.5 pH and
  18.6 pH for the drawn one).
* **Loading by the test blocks at 0.60 dB.** Taking ``outp`` and ``outn``
  from the detector couplers, 58 um away, to their new terminals on
  TopMetal1 put 8.6 fF and 12.2 fF of wiring on the outputs, and ``testoff``
  read 0.60 dB at fast_cold against 0.3 dB. On TopMetal2 it still read
  0.52 dB. The couplers now sit right under the output terminals (1.4 fF of
  wiring a side) and the base lines run back to the quad, where they load
  the output through the 10 fF coupler only. ``testoff`` then read 0.21 dB at
  fast_cold. The detector constant k fell from 0.433 to 0.358 with the
  longer base lines, and both tables were regenerated.
* **Two layouts drawn at once.** Under ``signoff run`` the two layout faults
  build their copies at the same time, and one build failed because the
  kit's PCell library writes and deletes fixed file names in the temporary
  folder as it loads. The layout script now gives the library a temporary
  folder of its own.

* **Route terminal pairs counted as independent bars.** Each coil's two
  terminal columns were summed as two routes with no mutual, while the feeds
  outside the core were go-and-return pairs, so the Lg loop was counted at
  12.4 pH for 8.8 pH, and Le1, Le3 and the cascode base 20 to 31 percent
  high. Every bar now carries the sense of its current, and the mutual of
  every two parallel bars is in the routes and their couplings.
* **Routes recorded by declaration.** The first trace of the drawn GDS
  against the records found five stretches of RF metal with no bar: the Q3
  collector drop onto ``Ct``, the Q3 base join on both halves and the
  ``outp`` and ``outn`` columns. They are recorded now, and
  ``tests/test_route_trace.py`` fails on any such stretch.
* **Floor plan refused the re-centred coils.** With Le1 at 24 pH and Lint at
  23 pH, the floor plan found no clear spot for Lg, although each value alone
  placed. Lint went to 24 pH, which places.
* **make sizing stopped.** ``sizing/size.py`` read the coil values from
  ``netlist/coils.sp`` as literals and stopped on ``feed={feed_lg}`` once the
  feeds became parameters. It now resolves the parameters from the files
  that the coils netlist includes, and takes the drawn feeds. Its bias run
  then stopped on a note that ngspice writes for an incomplete set of
  coupled inductors, which the route couplings are by design, so that run
  sets ``indverbosity=1``, which keeps the check for a matrix that is not
  positive definite.
* **Noise bench test without the route scale.** Once the noise bench passed
  ``routes`` to the top level, the resistive stand-in of
  ``tests/test_measure_noise.py`` had no such parameter and ngspice stopped.
  The stand-in now takes it.

* **ngspice crashed on the coupled routes.** With the route couplings in,
  the ``breakdown`` bench stopped with a segmentation fault in ngspice 45 at
  three crossings, on the DC sweep that follows an ``alter``. The same deck
  ran with the couplings commented out, and with ``indverbosity=0``, which
  turns off ngspice's check of each coupled-inductor system and gave
  identical ``sparams`` output at fast_cold. ``signoff/lna.toml`` sets it for
  every run, and ``layout/routes.py`` checks that the routes' inductance
  matrix is positive definite when it writes the couplings.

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
  ``loopback`` at the four corners, without a termination, the coupler drive follows \|1 + Zin/50\|, which moved by up to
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

Routes raised by half
---------------------

The routes are closed-form estimates with the return taken in Metal1, and the
stability margin is what an error in them would break first. At fast_cold,
where the gain is highest and K lowest, K is 6.46 with the routes as drawn
(datasheet run) and 3.19 with every route raised by half. The second is the
project row ``stability_routes`` of the sign-off run (K at fast_cold, through
``at = {routes = 1.5}`` on the ``sparams`` bench, which scales every route of
``netlist/coils.sp`` and keeps their couplings).

The cascode base and the ringing were checked on the tree of the re-centred
coils, before the balun was drawn, and were not run again:

=================================================== ======= =============
Case, tree of the re-centred coils                  K       Ringing (mV)
=================================================== ======= =============
routes as drawn                                     7.64    0.010
every route raised by half                          3.99    0.009
cascode base raised by half, 11.2 to 16.8 pH        3.80    0.010
both together                                       2.03    0.009
=================================================== ======= =============

The ringing with every route raised by half is ``tone`` with the same setting
(``signoff sim signoff/lna.toml tone --corner fast_cold --at routes=1.5``).
The cascode base was raised by setting the Lb2 strap to 7.6 pH in a copy of
the project and running ``sparams`` and ``tone`` at fast_cold with routes at
1.0 and 1.5. With routes at 1.0 the ripple then read 2.04 dB and S11
-8.74 dB.

Crossings
---------

``make crossings`` ran every bench once on the redrawn, extracted core at
slow_cold, at fast_cold moved to 85 C and 1.425 V, and at the two corners of
``crossings/lna.toml`` with the passives against the transistors (ff HBT with
wcs res and cap at 1.575 V and -20 C, ss HBT with bcs res and cap at 1.425 V
and 85 C). Every binding row was met. The closest were:

* noise figure 5.59 dB (ss HBT with bcs passives),
* test-mode error 1.43 dB (ss HBT with bcs passives),
* loading by the test blocks 0.155 dB (ff HBT with wcs passives), against
  its limit of 0.3 dB,
* power 18.96 mW at 1.575 V (ff HBT with wcs passives, outside the tt-only row),
* K with every route raised by half 3.29 (ff HBT with wcs passives),
* Q3's peak VCE under a -25 dBm tone 1.459 V, 0.24 V below its base-current
  reversal at 1.703 V (ff HBT with wcs passives).

The ``breakdown`` bench once crashed in ngspice at three of the four
crossings (see Design failures). With the simulator's check of the coupled
inductors turned off in ``signoff/lna.toml`` it ran at all four in ``make
crossings``, and at fast and hot at 1.425 V it gives a peak of 1.310 V
against a reversal at 1.714 V. An earlier version of the bench failed at that
crossing because its VBE sweep started at 0.8 V and Q3's bias there needs
0.800 V at 85 C, so the sweep starts at 0.6 V.

The two resonance rows hold at tt only, and the crossings run them too.
Stage one reads outside its window at fast and hot (60.75 GHz) and the balun
at slow_cold (62.5 GHz), as the corners move both tanks together. At ff HBT
with wcs passives the impedance at ``c2`` passes a local peak at 59 GHz and
then rises to the 80 GHz end of the sweep, so the stage-one bench gives no
value there.
None of these is a row of the specification, and the gain and ripple rows at
the same corners were met.

The crossings of the first circuit, on the schematic, also met every row (the
closest were the noise figure at 6.18 dB and the test-mode error at 0.92 dB).

CPU time
--------

``make cputime``, one run of each bench at tt through ``signoff sim``,
including its script, on the extracted core:

=========== ============
Bench       CPU seconds
=========== ============
bias        4.3
sparams     7.7
noise       5.4
tone        22.4
loopback    32.7
testoff     2.6
stage1      2.9
stage2      2.6
breakdown   15.3
detector    143.0
model       28.0
compression 24.3
=========== ============

The run shared the machine with other jobs (a load near 4), so these figures
run high against the earlier table (bias 2.4 s and sparams 3.0 s there).

On the tree of the drawn balun, ``bash .ci/run`` on a clean clone with an
empty HOME took 5 min 28 s of wall time on 8 cores (and 6 min 6 s on the
commit before these figures went into the documents). It set up the venv, drew the layout and the balun, compiled
the model, ran 442 tests, then ``signoff run`` on ``balun.toml`` (SIGNOFF
OPEN, its three 'tool:' items), ``lna.toml`` (SIGNOFF PASS, 32 rows and eight
fault entries) and ``lna_core.toml`` (SIGNOFF PASS). On the tree of the
re-centred coils, before the balun was drawn, it took 4 min 29 s with 403
tests and six fault entries.

Departures from the plan
------------------------

* ``Ct`` is 6.0 um square, not 8.8 um, with the drawn balun's 48.5 pH
  primary. The smaller share of cmim in the tank holds the ripple at the
  slow and fast corners of the extracted core.
* The balun centre tap returns through its feed to a ``vss`` terminal of the
  core between ``outp`` and ``outn``, so ``ct`` is not a port of
  ``lna_core``.
* ``Cc``'s top plate has a core terminal of its own, ``cc``, joined to ``c2``
  at the end of Ld1 outside the core, so that the wiring on both sides of
  ``Cc`` is carried as one route.
* No stacked ground was drawn between the amplifier row and the coil edge.
  The ``vss`` terminals reach the Metal5 plane below the row on TopMetal2,
  and their inductance is in the routes.
* There is no pad bleed. The termination switch gives the pad its DC path in
  test mode.
* ``Cd`` is 10 fF, not 200 fF, and k is measured rather than taken as the
  divider alone.
* signoff marks every row of ``lna.toml`` "met on the schematic", although
  each run simulates ``lna_core`` and ``reference_core`` as extracted (the
  ``cells.spice`` of each run folder opens with "lna_core, extracted by
  Magic"). The coils and the balun are the only schematic cells.
