Design notes
============

The first circuit is all transistors at the schematic level, with the coil and
balun models and the estimated wire loads of ``netlist/wires.sp``. Every figure
here names the run that made it. All runs are on the schematic.

Sizes and currents
------------------

``make sizing`` sweeps npn13G2 (Nx 2 to 10, hbt_typ at 27 C and 85 C, hbt_wcs
at 85 C) and prints the first-cut sizes against the netlist. The netlist moved
from the first cut in these places:

* Q1 runs at 0.53 mA per Nx, above the 85 C noise optimum of 0.29 mA per Nx.
  The cost is 0.08 dB of NFmin at 60.5 GHz, and the higher current keeps
  stage-one gain at slow_hot, which sets the gain and noise margins there.
* The stage currents at tt are 4.25 mA and 6.4 mA rather than 4.5 mA and
  6.0 mA. The DC drop of the Le1 coil model takes about 3 mV off Q1's VBE.
  Power at tt is 17.9 mW against 20 mW.
* Ld1 is 50 pH against the 84 pH that resonates c2 at 57 GHz (see the stagger
  tuning below).
* Lb2 is 10 pH. The hand limit for a positive real part at Q2's emitter up to
  100 GHz is 9 to 25 pH, depending on how much of the coil feed is counted.

Design failures
---------------

Each entry gives what was seen, its cause and the fix. The figures are from
``signoff sim`` of the bench named, on the schematic, with the circuit as it
stood at the time.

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

Stagger tuning
--------------

The specification puts stage one's load resonance near 57 GHz and the balun's
near 64 GHz. The balun primary does resonate near the high edge (66 GHz at tt,
64.5 to 67.8 GHz over the corners, ``make stages``). Stage one's load resonates
at 71.8 GHz at tt (66.3 to 77.8 GHz over the corners), above the band. The
item stands in ``signoff/pending`` as ``stagger_tuning``.

The cause is the low loaded Q of the balun. The 100 ohm load reflects 25 ohm
onto the primary, so its Q is below 1 and it can lift the upper edge by only a
fraction of a dB, while the two degenerated stages each roll off as 1/f, about
1 dB each across the band. A stage-one load at 57 GHz with a Q near 3 adds a
further 1.7 dB of droop at 64 GHz. The three attempts, all sparams at tt:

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

The tuned circuit therefore uses the input network near the low edge and
stage one's load above the band, with the balun near the high edge.

Recorded runs
-------------

**Detector block, known tones (R5).** ``make detector``, 40 mV a side. The
reading error is that of the amplitude read with the typical k from
``data/detector_k.csv``.

========== ============= =========================== ==========================
Corner     Off current   k at 57 / 60.5 / 64 GHz     Reading error, worst
========== ============= =========================== ==========================
tt         24.5 uA       0.568 / 0.567 / 0.567       0 dB (defines k)
slow_hot   21.4 uA       0.594 / 0.598 / 0.602       +0.52 dB
slow_cold  18.6 uA       0.564 / 0.563 / 0.562       -0.08 dB
fast_cold  28.4 uA       0.570 / 0.571 / 0.571       +0.05 dB
========== ============= =========================== ==========================

The detector also depends on level. At tt a 20 mV tone reads 0.48 to 0.58 dB
high and a 60 mV tone 0.15 dB low against k taken at 40 mV.

**Stage-alone benches (R2).** ``make stages``. Stage one is c2 over the source
EMF, with stage two's input as load. Stage two is the differential output over
c2. The resonance is the peak of the load impedance at c2 or c3.

=========== ========================= ============ ========================= ============
Corner      Stage one, 57 / 64 GHz    c2 peak      Stage two, 57 / 64 GHz    c3 peak
=========== ========================= ============ ========================= ============
tt          4.41 / 6.61 dB            71.8 GHz     7.75 / 7.85 dB            66.0 GHz
slow_hot    3.35 / 4.57 dB            66.3 GHz     6.26 / 6.46 dB            65.8 GHz
slow_cold   4.49 / 6.67 dB            68.5 GHz     7.03 / 7.20 dB            64.5 GHz
fast_cold   4.77 / 7.03 dB            77.8 GHz     8.98 / 8.97 dB            67.8 GHz
=========== ========================= ============ ========================= ============

At slow_hot stage one loses 1.1 dB at 57 GHz and 2.0 dB at 64 GHz, and stage
two 1.5 dB and 1.4 dB, close to the review's estimate.

**Crossings.** ``make crossings`` ran every bench at slow_cold, at fast_cold
moved to 85 C and 1.425 V, and at two corners of ``crossings/lna.toml`` with
the passives against the transistors (ff HBT with wcs res and cap at 1.575 V
and -20 C, ss HBT with bcs res and cap at 1.425 V and 85 C). Every row was
met. The closest were the noise figure (6.18 dB, ss HBT with bcs passives),
the loading (0.25 dB, ff HBT with wcs passives), the power (19.9 mW at
1.575 V, outside the tt-only row) and the test-mode error (0.92 dB, ff HBT
with wcs passives). The detector read 0.63 dB high at ff HBT with wcs passives.

**Headroom under mismatch (R6).** The project row ``headroom_mismatch`` runs
the bias bench with 20 fixed-seed samples at slow_cold in every
``signoff run``. The lowest Q1 VCE is 0.554 V.

**CPU time (R7).** ``make cputime``, one run of each bench at tt through
``signoff sim``, including its script.

=========== ============
Bench       CPU seconds
=========== ============
bias        2.1
sparams     2.0
noise       2.0
tone        11.2
loopback    4.6
testoff     1.4
detector    6.1
stage1      1.8
stage2      1.9
=========== ============

A whole ``signoff run signoff/lna.toml`` with its two faults took 32 s on
8 cores and 110 s of wall time (175 CPU seconds) on two cores
(``taskset -c 0,1``, ``-j 2``).

Departures from the plan
------------------------

* The balun centre tap is tied to ``vss`` inside the balun model, so ``ct``
  is not a port of ``lna_core``.
* There is no pad bleed. The termination switch gives the pad its DC path in
  test mode (see above).
* ``Cd`` is 10 fF, not 200 fF, and k is measured rather than taken as the
  divider alone.
* Lb2 is 10 pH and stage one's load resonates above the band (see above).
