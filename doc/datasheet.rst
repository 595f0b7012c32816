57 to 64 GHz LNA datasheet
==========================

Design
------

The IP is a two-stage npn13G2 low-noise amplifier for 57 to 64 GHz on IHP
SG13G2. It takes a single-ended input from a 50 ohm source at ``rfin`` and
drives a 100 ohm differential load at ``outp`` and ``outn`` through a 1:2
centre-tapped balun.

* Stage one is a cascode (Q1, Nx = 8, under two Nx = 9 devices) with inductive
  emitter degeneration, an interstage coil and a coil on the cascode base. Its
  load, Ld1 damped by the rppd ``Rd1``, resonates near the low band edge.
* Stage two is a capacitively coupled, degenerated common-emitter (two Nx = 4
  devices). The balun primary, resonated by the cap_cmim ``Ct``, peaks near the
  high band edge.
* The two tanks are stagger tuned, so the product of the two responses stays
  flat across the band.
* Bias comes from HBT mirrors fed from ``vdd`` through rppd. Q3's collector
  supply ``vdd3`` is dropped from ``vdd`` by an rppd, which keeps Q3 below
  BVCEO.

The coils and the balun are lumped models with a Q of 12 at 60.5 GHz over the
winding and its feeds. They sit outside the drawn core ``lna_core``, which holds
every kit device.

The balun is drawn (``layout/balun.py``, 46 by 52.5 um with its leads): a
TopMetal1 primary turn between a TopMetal2 and a Metal5 secondary turn, each
secondary half made of half of each turn. Its model takes the windings and
couplings of an EM solve of that drawing at 60.5 GHz (``make em-balun``,
``netlist/balun_em.sp``).

============================= =========
Balun, EM solve at 60.5 GHz
============================= =========
Primary                       48.5 pH
Each secondary half           49.5 pH
k, primary to each half       0.600
k, half to half               0.385
============================= =========

The solve's own Q is about 8 in every winding, below the 12 that the model
holds, and its inductances rise with frequency through the winding
capacitance, so the model is exact at the band centre (see the design notes).
The amplifier's gain and ripple rows also hold with every coupling 0.1 lower.

A loopback test mode lets a production tester check the gain at DC. With
``te`` at ``vdd`` an sg13_lv NMOS switch (``Msw``) and a cap_cmim coupler
(``Ccpl``) inject a tone from the transmit path into ``rfin``, a second NMOS
(``Mterm``) terminates ``rfin`` in about 50 ohm, and ``te`` powers a square-law
HBT detector on the outputs and its replica. The tester reads ``te``, ``det``
and ``detref`` with the tone off and on, and works out the gain from them.

Block diagram
~~~~~~~~~~~~~

::

            te (0 V or vdd) gates Msw and Mterm and supplies the detector

   tx ── Msw ── Ccpl ──┐
                       │
   rfin (30 fF pad) ───┼── Mterm ── vss
                       │
                       └── Cin ── Lg ── Q1 ── Lint ── Q2 ── Cc ── Q3 ── balun 1:2 ──┬── outp
                                        │              │  │         │   ct at vss    └── outn
                                       Le1           Lb2  Ld1||Rd1  Le3  primary||Ct
                                       vss           vcas vdd       vss  to vdd3

   outp, outn ── Cd ── detector pair Qdp, Qdn, load from te ──── det
                       replica pair Qrp, Qrn, load from te ───── detref

   vdd ── rppd ── vdd3            vdd ── rppd ── HBT mirrors ── Q1, Q3 bases and vcas

Pins
~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Kind
     - Function
   * - ``rfin``
     - RF input
     - 50 ohm source, with a 30 fF pad. AC coupled into the match by ``Cin``
       (about 210 fF). There is no DC path on chip in normal mode. In test
       mode ``Mterm`` terminates it in about 50 ohm and gives it a DC path.
       Left open at the production tester.
   * - ``outp``, ``outn``
     - RF output
     - 100 ohm differential, 20 fF a side. The balun centre tap is tied to
       ``vss``, so both pins sit at 0 V DC in both modes and a DC path to
       ground on them does no harm. The load must be present in test mode.
   * - ``tx``
     - RF input, test
     - Loopback tone from a 50 ohm source at -10 dBm. Isolated by ``Msw``
       while ``te`` is low.
   * - ``te``
     - Digital input
     - Test enable, 0 V or ``vdd``. Turns on ``Msw`` and ``Mterm`` and
       supplies the detector, its replica and their 12 kohm loads.
   * - ``det``
     - DC output
     - Detector pair collectors, loaded from ``te``. For a high-impedance
       voltmeter.
   * - ``detref``
     - DC output
     - Replica pair collectors, loaded from ``te``. For a high-impedance
       voltmeter.
   * - ``vdd``
     - Supply
     - 1.425 to 1.575 V.
   * - ``vss``
     - Ground
     -

Absolute maximum ratings
------------------------

The IP has only been simulated inside the operating conditions below and at
the one large input level given here. We give no rating beyond what was run.

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Quantity
     - Rating
     - Basis
   * - Supply ``vdd``
     - 1.575 V
     - Highest supply simulated (fast_cold). The IP is not characterised
       above it.
   * - ``te``
     - 0 V to ``vdd``, never above 1.65 V
     - ``te`` drives the gates of the sg13_lv NMOS devices ``Msw`` and
       ``Mterm``. The SG13G2 Process Specification (section 2.1, NMOS)
       qualifies the thin-oxide NMOS at VGS up to 1.65 V at 125 C. Every
       bench drives ``te`` to ``vdd``.
   * - Q3 collector-emitter voltage, DC
     - 1.4 V
     - BVCEO of npn13G2, 1.4 V minimum and 1.6 V target, from the SG13G2
       Process Specification (section 3.1, npn13g2). Project row
       ``q3_breakdown`` holds it at every corner.
   * - npn13G2 bias, DC
     - VCE 0.4 to 2.0 V, VBE 0.65 to 0.96 V
     - Valid forward range of the kit's npn13G2 model. Q1's VCE is held to at
       least 0.4 V by the locked row ``cascode_headroom``.
   * - Input power at ``rfin``
     - -25 dBm
     - The only large level simulated (``make breakdown`` at fast_cold,
       extracted core, as recorded in the design notes, section Q3 below
       BVCEO).
   * - Tone at ``tx``
     - -10 dBm from 50 ohm
     - The level of the loopback bench. No higher level was simulated.

Under a -25 dBm tone at fast_cold, Q3's VCE peaks at 1.474 V, from 1.220 V at
rest (``make breakdown``, extracted core). This is 74 mV above the BVCEO
minimum, for part of each cycle. BVCEO is
specified with the base open. Q3's base is driven from a low impedance, so
the design takes as its limit under a tone the voltage at which the base
current of the Q3 pair reverses. That voltage is 1.735 V at the
quiescent emitter current, which leaves 0.26 V. Input power above -25 dBm has
not been simulated.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply ``vdd``
     - 1.425 to 1.575 V
   * - Die temperature
     - -20 to 85 C
   * - Source at ``rfin``
     - 50 ohm, with the 30 fF pad
   * - Load at ``outp`` and ``outn``
     - 50 ohm a side to ground, which is 100 ohm differential with the common
       mode in 25 ohm, and 20 fF a side
   * - ``te``
     - 0 V in normal mode, ``vdd`` in test mode
   * - Feed of ``vdd`` and ``te``
     - each through a bond wire of 1 nH and 0.5 ohm with a 50 fF pad
       (``benches/bondwire.sp``). Every bench figure of this datasheet and
       the model's fit are taken with this feed. A stiffer supply raises the gain
       and changes the ripple, so another feed needs its own run.

The IP is signed off at the four corners of the lock file. Process is given as
MOS, resistor, capacitor and HBT model corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - MOS
     - Res, cap, HBT
     - ``vdd`` (V)
     - Temperature (C)
   * - tt
     - tt
     - typ
     - 1.5
     - 27
   * - slow_hot
     - ss
     - wcs
     - 1.425
     - 85
   * - slow_cold
     - ss
     - wcs
     - 1.425
     - -20
   * - fast_cold
     - ff
     - bcs
     - 1.575
     - -20

Electrical characteristics
--------------------------

Every figure in this section comes from one run of the locked benches at the
four corners, without mismatch, which we call the datasheet run::

   signoff sim signoff/lna.toml bias sparams noise tone loopback testoff stage1 stage2 \
       --corner tt,slow_hot,slow_cold,fast_cold --samples 0 --out build/signoff/datasheet

In that run, as in ``signoff run signoff/lna.toml``, the cores ``lna_core`` and
``reference_core`` are simulated as Magic extracted them (capacitance only),
and the wiring inductance inside the core, which extraction leaves out, is
computed from the drawing by ``make layout``, with the mutual coupling between
those routes, and carried by the coil and balun models as series routes. The coils and the balun are schematic models by
design. This is why signoff labels every row "met on the schematic" and gives
"schematic" as the netlist in its values table, although the cells of each run
folder open with "lna_core, extracted by Magic". Every figure below is
therefore from the extracted core with schematic coils and balun. None is from
the model.

Min and max are taken over the four corners, with the corner in brackets, and
typical is tt. The limits are the specification's unless marked as a project
row.

The fixed-seed mismatch rows are not part of the datasheet run. They are given
from ``signoff run signoff/lna.toml`` in the README, section Results.

Normal mode
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 10 16 10

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
   * - Transducer gain, lowest from 57 to 64 GHz
     - at least 10
     - 12.45 (slow_hot)
     - 16.88
     - 18.36 (fast_cold)
     - dB
   * - Gain ripple, highest less lowest from 57 to 64 GHz
     - at most 3
     - 0.77 (tt)
     - 0.77
     - 1.95 (fast_cold)
     - dB
   * - Noise figure, highest from 57 to 64 GHz
     - at most 6.5
     - 2.95 (fast_cold)
     - 4.02
     - 5.61 (slow_hot)
     - dB
   * - Noise figure, lowest from 57 to 64 GHz
     -
     - 2.86 (fast_cold)
     - 3.89
     - 5.38 (slow_hot)
     - dB
   * - S11, highest from 57 to 64 GHz
     - at most -7
     - -15.13 (tt)
     - -15.13
     - -9.70 (fast_cold)
     - dB
   * - Rollett K, lowest from 1 to 100 GHz
     - above 1
     - 6.46 (fast_cold)
     - 10.07
     - 16.52 (slow_hot)
     -
   * - \|Delta\|, highest from 1 to 100 GHz
     - below 1
     - 0.897 (slow_hot)
     - 0.900
     - 0.901 (fast_cold)
     -
   * - Gain of a -35 dBm, 60.5 GHz tone in transient, from a supply ramp
     - at least 10
     - 13.62 (slow_hot)
     - 17.66
     - 20.13 (fast_cold)
     - dB
   * - Ringing left in the quiet interval after the ramp (project row)
     - at most 1
     - 0.011 (fast_cold)
     - 0.032
     - 0.177 (slow_cold)
     - mV

Notes on the table:

* The highest noise figure falls at 64 GHz at every corner.
* K and \|Delta\| are those of the mixed-mode two-port with the common mode
  terminated in 25 ohm.
* The ringing row reads the peak-to-peak swing at ``c1``, ``e2`` and the
  output, in normal and test mode, so that a sustained oscillation fails it
  even when the gain rows pass.

Bias and supply
~~~~~~~~~~~~~~~

From the ``bias`` bench of the datasheet run, with ``te`` low, after start-up
from a supply ramp.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 10 16 10

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
   * - Supply power
     - at most 20, at tt
     - 12.85 (slow_cold)
     - 17.94
     - 22.49 (fast_cold)
     - mW
   * - Stage one current (in Le1)
     -
     - 3.65 (slow_cold)
     - 4.83
     - 5.63 (fast_cold)
     - mA
   * - Stage two current (in Le3)
     -
     - 4.30 (slow_cold)
     - 5.71
     - 6.94 (fast_cold)
     - mA
   * - Q1 collector-emitter voltage
     - at least 0.4
     - 0.549 (slow_cold)
     - 0.661
     - 0.697 (fast_cold)
     - V
   * - Q3 collector-emitter voltage (project row)
     - at most 1.4
     - 1.140 (slow_hot)
     - 1.179
     - 1.216 (fast_cold)
     - V

The power row of the specification holds at typical only. At fast_cold, with
1.575 V, the IP takes 22.49 mW.

Stagger tuning
~~~~~~~~~~~~~~

The stage benches inject a current at ``c2`` or ``c3`` of the whole amplifier
and read the peak of the impedance there. For ``c3`` the stage-two bench holds
``c2`` with a low-impedance drive, 100 pF from a source at 0 V DC, so that the
peak is the balun primary's own. With ``c2`` left free, the impedance at
``c3`` peaks near stage one's resonance instead, because stage one's tank
shows through Q3. The two project rows hold at tt only, and the other corners
are given to show how far the corners move both tanks together. From the
``stage1`` and ``stage2`` benches of the datasheet run.

.. list-table::
   :header-rows: 1
   :widths: 32 16 13 13 13 13

   * - Resonance (GHz)
     - Limit, at tt
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Stage one load, at ``c2`` (project row)
     - 55 to 59
     - 58.75
     - 56.5
     - 57
     - 61.25
   * - Balun primary, at ``c3`` (project row)
     - 63 to 68
     - 65
     - 62.25
     - 62.5
     - 68

At tt the stage gains tilt in opposite directions across the band.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Stage gain at tt (dB)
     - 57 GHz
     - 60.5 GHz
     - 64 GHz
   * - Stage one, ``c2`` over the source EMF
     - 6.46
     - 6.12
     - 4.96
   * - Stage two, differential output over ``c2``
     - 7.58
     - 8.50
     - 8.91

Test mode
~~~~~~~~~

From the ``loopback``, ``testoff`` and ``sparams`` benches of the datasheet
run. The test-mode gain error is the estimate of the tester procedure below
less the normal-mode AC gain, worst magnitude of 57, 60.5 and 64 GHz,
untrimmed, with the tables of ``data/`` used unchanged at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 10 16 10

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
   * - Test-mode gain error
     - at most 2
     - 0.16 (slow_cold)
     - 0.38
     - 0.87 (fast_cold)
     - dB
   * - Gain shift by the disabled test blocks, largest from 57 to 64 GHz
     - at most 0.3
     - 0.026 (slow_hot)
     - 0.057
     - 0.084 (fast_cold)
     - dB
   * - ``te`` less ``det``, tone off
     -
     - 239.9 (slow_cold)
     - 289.9
     - 301.7 (fast_cold)
     - mV
   * - Gain with ``te`` high and 50 ohm at every port, lowest from 57 to 64 GHz
     -
     - 8.74 (slow_hot)
     - 12.93
     - 15.52 (fast_cold)
     - dB
   * - S11 with ``te`` high, highest from 57 to 64 GHz
     -
     - -10.29 (slow_hot)
     - -7.59
     - -6.07 (fast_cold)
     - dB
   * - Rollett K with ``te`` high, lowest from 1 to 100 GHz
     -
     - 22.80 (fast_cold)
     - 29.17
     - 38.54 (slow_hot)
     -
   * - \|Delta\| with ``te`` high, highest from 1 to 100 GHz
     -
     - 0.462 (fast_cold)
     - 0.463
     - 0.474 (slow_cold)
     -

The gain shift compares the amplifier, with ``te`` low, against the extracted
``reference_core``, which is the same core drawn without the loopback, the
detector and their routing. With ``te`` high ``Mterm`` shunts ``rfin``, so the
last four rows are not figures of the amplifier in use. They show that it
stays unconditionally stable in test mode.

Plots
-----

The plots are drawn by ``make plots`` from the ``sparams``, ``noise`` and
``loopback`` benches at the four corners, on the extracted core. Where an axis
reaches beyond the band, 57 to 64 GHz is shaded. Dashed lines are the
specification's limits, and K is that of the normal mode.

.. image:: plots/gain.png
   :alt: transducer gain against frequency at the four corners

.. image:: plots/nf.png
   :alt: noise figure from 57 to 64 GHz at the four corners

.. image:: plots/s11.png
   :alt: S11 against frequency at the four corners

.. image:: plots/k.png
   :alt: Rollett K from 1 to 100 GHz at the four corners

.. image:: plots/testmode_error.png
   :alt: test-mode estimate less AC gain at 57, 60.5 and 64 GHz at the four corners

The drawn core ``lna_core`` is 266.2 um by 110.5 um. Q1, the Q2 pair and the
Q3 pair sit in one row under the top edge, which is the coil edge: every coil
terminal reaches it on TopMetal2, each coil's two ends side by side. The
detector pair and its replica form an ABBA column, and the detector couplers
sit right under the ``outp`` and ``outn`` terminals. The floor plan shows the
coils and the balun around the core to scale (``make floorplan``).

.. image:: plots/floorplan.png
   :alt: floor plan of the amplifier with the coils and the balun

.. image:: plots/layout.png
   :alt: layout of lna_core

The balun beside it, one panel a metal: the upper secondary turn on
TopMetal2, the primary on TopMetal1 and the lower secondary turn on Metal5,
with the via arrays that land on each.

.. image:: plots/balun.png
   :alt: the three metals of the drawn balun

Tester procedure
----------------

The tester estimates the gain at 57, 60.5 and 64 GHz from DC readings. At
each frequency it reads ``te``, ``det`` and ``detref`` with the tone off and
with it on. The detector current against its replica rises with the output
tone, and the ratio of the two states gives the tone amplitude on each output.

Test conditions
~~~~~~~~~~~~~~~

* ``vdd`` within 1.425 to 1.575 V, and ``te`` driven to ``vdd``.
* The output load present, 50 ohm a side to ground (100 ohm differential)
  within 10 percent, with as little fixture capacitance as possible. The
  estimate assumes this load, and 20 percent low moves it by up to 1.51 dB
  (see Drift between readings).
* ``rfin`` left open. The coupler table was taken by the loopback bench with
  ``rfin`` open (a 1 Tohm source), where ``Mterm`` alone terminates the input.
  A tester termination at ``rfin`` would sit in parallel with ``Mterm`` and
  change the coupler ratio, and that case has not been simulated.
* The tone on ``tx`` from a 50 ohm source at -10 dBm available, at 57, 60.5
  and 64 GHz. The source stays connected with its output off for the tone-off
  reading.
* The die temperature known, because VT is taken at it.
* ``te``, ``det`` and ``detref`` read together, with a high-impedance DC
  voltmeter, against the same ground.

Sequence
~~~~~~~~

For each of 57, 60.5 and 64 GHz:

1. Power the IP, set ``te`` to ``vdd`` and leave the tone off until the
   operating point has settled.
2. Read ``te``, ``det`` and ``detref`` (tone-off state).
3. Turn the tone on at the test frequency and wait at least 10 ns.
4. Read ``te``, ``det`` and ``detref`` (tone-on state), then read them again
   at least 2 ns later.
5. Compute the amplitude estimate from each tone-on reading. If the two
   differ by more than 0.05 dB, the detector has not settled, so wait and
   repeat from step 4.
6. Turn the tone off.

The wait comes from the detector. ``det`` settles with a time constant of
about 0.9 ns, and the detector pair's own heating under the tone adds a tail
of a few ns. The loopback bench holds the tone for 10 ns, reads each pin as
its mean over whole tone periods in the last 1 ns, and fails if that reading
differs from one taken 2 ns earlier by more than 0.05 dB. In the datasheet run
the change was 0.004 to 0.008 dB. A DC voltmeter integrates for much longer
than 10 ns, so the wait is not a burden. The second tone-on reading guards
against thermal tails longer than the bench covers.

Computing the estimate
~~~~~~~~~~~~~~~~~~~~~~

In each state the detector current against its replica is taken from the
drops across their equal loads:

.. math::

   m = \frac{V_{te} - V_{det}}{V_{te} - V_{detref}}, \qquad
   r = \frac{m_{on}}{m_{off}}

The tone amplitude on each output, the output power and the gain follow, with
the powers in dBm for the last step:

.. math::

   a = \frac{V_T \, I_0^{-1}(r)}{k}, \qquad
   P_{out} = \frac{(2a)^2}{200\,\Omega}, \qquad
   P_{in} = -10\ \mathrm{dBm} + C, \qquad
   G = P_{out} - P_{in}

where

* I0 is the modified Bessel function of the first kind and order zero, and
  its inverse is the root x of I0(x) = r with x of at least 0,
* VT = kB T / q, with kB the Boltzmann constant and T the die temperature in
  kelvin (25.865 mV at 27 C),
* k is the detector constant and C the coupler ratio at the test frequency,
  from the table below.

The coupler ratio compares the output tone with the tone on ``tx`` (``rfin``
open, ``te`` high) against the output with a 50 ohm source of the same EMF at
``rfin`` in normal mode. The input power is therefore that of a 50 ohm source
at ``rfin`` that would give the same output in normal mode, and the estimate
is of the normal-mode gain.

Both tables are generated files, taken on the extracted core at tt, and used
unchanged at every corner and every die. The detector constant k is in
``data/detector_k.csv``, generated by ``make detector-k`` from the detector
bench with a 40 mV tone forced onto each output. The coupler ratio is in
``data/coupler_table.csv``, generated by ``make coupler-table`` from the
loopback bench with ``rfin`` open.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Frequency (GHz)
     - k
     - Coupler ratio C (dB)
     - Input power (dBm)
   * - 57
     - 0.35678
     - -24.180
     - -34.18
   * - 60.5
     - 0.35859
     - -23.873
     - -33.87
   * - 64
     - 0.35933
     - -23.605
     - -33.60

A worked case from the datasheet run, tt at 60.5 GHz:

* tone off, ``te`` at 1.49997 V, both drops 289.884 mV, so m is 1,
* tone on, ``te`` less ``det`` 305.397 mV and ``te`` less ``detref``
  289.838 mV, so r is 1.05368,
* the inverse of I0 is 0.4603, and with VT of 25.865 mV and k of 0.35859 the
  amplitude is 33.20 mV a side,
* the output power is -16.57 dBm and the input power -33.87 dBm, so the
  estimate is 17.31 dB, against an AC gain of 17.63 dB.

Two sensitivities follow from the formula and were not simulated. VT enters
the amplitude directly, so an error of dT in the die temperature moves the
estimate by 20 log10(1 + dT/T), about 0.28 dB for 10 K near 300 K. For a small
tone the output power follows the tone's step in ``te`` less ``det``. The
smallest step in the datasheet run is 3.8 mV (slow_hot, 64 GHz), where a
reading error of 0.1 mV in it moves the estimate by about 0.11 dB.

Expected readings
~~~~~~~~~~~~~~~~~

The readings of the datasheet run, which a good die should resemble. The
tone-off drops of the pair and the replica are equal to 1 uV, and with the
tone on the replica drop falls by only 0.03 to 0.05 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 28 28

   * - Corner
     - ``te`` (V)
     - ``te`` less ``det``, tone off (mV)
     - ``te`` less ``det``, tone on at 57, 60.5, 64 GHz (mV)
     - ``te`` less ``detref``, tone on at 57, 60.5, 64 GHz (mV)
   * - tt
     - 1.49997
     - 289.884
     - 302.670, 305.397, 303.611
     - 289.846, 289.838, 289.843
   * - slow_hot
     - 1.42497
     - 280.823
     - 285.525, 285.446, 284.585
     - 280.791, 280.791, 280.797
   * - slow_cold
     - 1.42498
     - 239.913
     - 253.348, 253.196, 250.606
     - 239.862, 239.862, 239.872
   * - fast_cold
     - 1.57496
     - 301.720
     - 324.763, 338.218, 341.177
     - 301.691, 301.674, 301.670

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Ratio r at 57, 60.5, 64 GHz
     - Estimate at 57, 60.5, 64 GHz (dB)
     - Estimate less AC gain (dB)
   * - tt
     - 1.0442, 1.0537, 1.0475
     - 16.83, 17.31, 16.50
     - -0.22, -0.32, -0.38
   * - slow_hot
     - 1.0169, 1.0166, 1.0135
     - 14.20, 13.78, 12.60
     - +0.19, +0.15, +0.15
   * - slow_cold
     - 1.0562, 1.0556, 1.0448
     - 16.38, 15.98, 14.76
     - +0.16, +0.02, -0.06
   * - fast_cold
     - 1.0765, 1.1211, 1.1310
     - 17.69, 19.29, 19.33
     - -0.67, -0.77, -0.87

The coupler itself moves with the corner by -0.27 to +0.46 dB against its tt
table, and this is part of the error above.

Pass window
~~~~~~~~~~~

A die passes when the estimate reads at least 8.0 dB at each of 57, 60.5 and
64 GHz.

The window is derived from two rows of the specification:

* the gain is at least 10 dB from 57 to 64 GHz,
* the test-mode estimate is within 2 dB of the AC gain, untrimmed.

We take the full 2 dB of the second row as the error allowance, because it is
the bound that sign-off holds at every corner and over mismatch. A die whose
gain meets 10 dB then reads at least 10 - 2 = 8 dB, so the window rejects no
such die. The errors of the runs below sit inside the allowance:

* 0.16 to 0.87 dB over the four corners (datasheet run, table above),
* 0.23 to 0.46 dB over 8 mismatch samples at tt and 0.70 to 0.97 dB over 8 at
  fast_cold (``signoff run
  signoff/lna.toml``, from the README, section Results),
* 1.43 dB at worst at the crossings, with ss HBT and bcs passives at
  1.425 V and 85 C, the one supply and temperature at which that pairing was
  run (``make crossings``, from the design notes, section Crossings). The
  same pairing at 1.575 V and -20 C comes close to the 2 dB allowance, and
  with mismatch it can pass it, because the k and coupler tables are taken
  at tt. The allowance is a row that sign-off holds at the four corners, not
  at this pairing,
* 0.34 dB at worst with ``te`` read 10 mV apart at slow_hot, and 0.88 dB at
  worst for any drift case at fast_cold (``make drift``, below), with the load
  at its nominal value.

The window is a screen and not a measurement of the gain row. With the full
allowance, a die reading 8 dB could have a gain as low as 6 dB. A window based
on the simulated worst corner error instead would be 10 - 0.87 = 9.13 dB, but
it would rest on figures that sign-off does not hold. The lowest estimate in
the datasheet run is 12.60 dB (slow_hot, 64 GHz), so a die reading between
8 dB and about 12.6 dB passes but lies outside every simulated corner, and is
worth noting.

Drift between readings
~~~~~~~~~~~~~~~~~~~~~~

The ratio is taken against the replica in each state, so a drift of ``te`` or
of the die temperature between the tone-off and tone-on readings moves the
pair and the replica together. ``make drift`` runs the loopback readings at
slow_hot and fast_cold on the extracted core with one condition moved between
them (design notes, section Test mode). Each figure is the error of the
estimate, worst of 57, 60.5 and 64 GHz.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Case
     - slow_hot (dB)
     - fast_cold (dB)
   * - Nominal
     - 0.19
     - 0.87
   * - Die 10 K hotter at the tone-on reading, VT at that temperature
     - 0.18
     - 0.85
   * - ``te`` 10 mV higher at the tone-on reading
     - 0.19
     - 0.88
   * - Detector pair 0.1 K warmer than the replica
     - 0.19
     - 0.87
   * - ``te`` read 10 mV away from ``det`` and ``detref``
     - 0.34
     - 0.74
   * - Output load 20 percent high
     - 1.11
     - 0.50
   * - Output load 20 percent low
     - 1.03
     - 2.17

The procedure therefore tolerates:

* a change of 10 K in die temperature between the two readings, provided VT
  is taken at the temperature of the tone-on reading,
* a change of 10 mV in ``te`` between the two readings,
* a steady 0.1 K between the detector pair and its replica,
* ``te`` read 10 mV away from ``det`` and ``detref``.

The output load is the condition that matters. At fast_cold a load 20 percent
low takes the error to 2.17 dB, beyond the 2 dB of the specification's row,
so the tester's load must be within 10 percent of 100 ohm differential. If the
shift scales with the load error, a load 10 percent low costs about 0.8 dB on
top of the nominal error, which keeps the estimate within 2 dB. Only the two
20 percent cases were run, so that scaling is not simulated. A temperature gradient that
changes between the two readings, against which the detector devices are drawn
as a cross-coupled quad, is not imposed by any bench.

Behavioural model
-----------------

``model/lna.va`` is a Verilog-A model of the amplifier and its detector for
system simulation, compiled by OpenVAF. It is continuous-time and small: its run in the
model bench (a small-signal sweep, a noise run and 46 tone levels in one
transient) took 0.95 s in ngspice at tt, timed on the core before it was
redrawn for its coils. It reads as the equations below, with every parameter
extracted at one corner from block runs on the extracted core.

* The input is the pad capacitance ``cpad`` at ``rfin`` with a series
  ``rin``, ``lin``, ``cin``. The voltage across ``cin`` stands for Q1's base
  drive. ``rin`` is noiseless, because it is mostly the gm Le/Cpi term.
* Stage one is a current ``imax1 tanh(gm1 v/imax1)`` into a parallel tank
  ``g1``, ``l1``, ``c1``, loaded by stage two's input, a series ``rx2`` and
  ``cx2`` (Cc in series with Q3).
* Stage two is ``imax2 tanh(gm2 v/imax2)``, driven by the stage-one tank
  voltage, into the balun primary tank ``g2``, ``l2``, ``c2``.
* The balun is an ideal transformer of turns ratio ``turns`` with its centre
  tap at ground. The ratio is fitted, because the drawn windings couple at k
  0.6 and do not act as an ideal 1:2, and it comes out near 0.96 at every
  corner. Each half of the secondary carries half of the series loss ``rs``
  (thermal noise at the die temperature) and of the leakage ``ls``.
* The noise of each stage is referred to its input. Stage one has a series
  voltage ``en1`` ahead of the input network, a current ``ib1`` across
  ``cin`` and a current ``ic1`` into its tank. Stage two has a series voltage
  ``en2`` at its input. These are white power densities (V^2/Hz, A^2/Hz).
* The detector draws ``idet0 (exp(kdet v(outp)/VT) + exp(kdet v(outn)/VT))/2``
  from ``det`` through ``rdet`` from ``te`` with ``cdet``, and the replica a
  steady ``idet0`` from ``detref``. Both scale with ``v(te)/te0``. The
  average of the pair current under a tone of amplitude a a side is
  ``idet0 I0(kdet a/VT)``, the law that the tester procedure inverts.

The stagger tuning shows in the parameters: the stage-one load peaks near
61 GHz and the balun load near 64.25 GHz at tt.

Extraction
~~~~~~~~~~

The model bench (``model`` in ``signoff/lna.toml``) runs five blocks of the
extracted amplifier at the corner it is given, fits the model to them, compiles
``model/lna.va`` with OpenVAF in its own run folder and runs the model. Nothing
is kept between runs. Every block run feeds ``vdd`` and ``te`` through the
bond wire and pad of the Operating conditions, so the model is fitted to the
amplifier with that feed; a stiffer supply raises the gain and changes the
ripple, and another feed needs its own fit.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Block run
     - Parameters
   * - Whole amplifier, AC from a 50 ohm source
     - ``cpad``, ``rin``, ``lin``, ``cin`` from the impedance at ``rfin``,
       ``gm1`` from the gain to ``c2``, the stage currents for reference
   * - Same, current injected at ``c2``
     - ``g1``, ``l1``, ``c1``, ``rx2``, ``cx2``
   * - Stage two with ``c2`` driven from a low impedance, AC and current
       injected at ``c3``
     - ``g2``, ``l2``, ``c2``, ``rs``, ``ls``, ``turns`` from the impedance
       at ``c3`` and the output over ``c3``, then ``gm2``
   * - Same, noise at the output
     - ``en2``
   * - Whole amplifier, noise at the output
     - ``en1``, ``ib1``, ``ic1``, with stage two as fitted
   * - Whole amplifier with -10 dBm at 60.5 GHz, and stage two with 250 mV at
       ``c2``
     - ``imax1`` and ``imax2``, set so that the tanh gives the compression
       seen in each run
   * - Detector with 40 mV a side forced onto the outputs for 10 ns
     - ``kdet``, ``idet0``, ``te0``

The fits are least squares on the logarithm of the complex response from 52 to
69 GHz, and the noise fit is non-negative least squares on the relative power.
A fit that misses its run by more than 1.5 dB stops the bench. In the run
below the worst misses over the four corners are 0.39 dB (input), 0.48 dB
(stage-one load), 0.74 dB (gm1), 0.21 dB (balun), 0.22 dB (gm2) and 0.70 dB
(noise). The stage-one tank conductance ``g1`` fits to its lower bound of
0.1 uS, so that tank's loss sits in ``rx2``, and the balun's series loss
``rs`` fits to its lower bound of 0.01 ohm, so the balun's loss sits in
``g2``. At every corner the stage-one tank capacitance ``c1`` fits to its
lower bound of 0.01 fF, so that tank's capacitance sits in ``cx2``. The noise
fit leaves ``ib1`` and ``ic1`` at zero at every corner, so stage one's noise
sits in ``en1``.

Figures
~~~~~~~

From ``signoff run signoff/lna.toml`` (the model bench at each corner). The
first row is the specification's model agreement row; the next two are its
stretch rows, which are figures of the model.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Peak gain, model less transistors (dB, magnitude)
     - at most 1
     - 0.143
     - 0.055
     - 0.109
     - 0.039
   * - Input 1 dB compression at 60.5 GHz (dBm, model)
     - at least -25
     - -15.5
     - -14.2
     - -16.1
     - -16.7
   * - Noise figure, highest less lowest from 57 to 64 GHz (dB, model)
     - at most 1
     - 0.29
     - 0.55
     - 0.39
     - 0.15
   * - Peak gain, extracted transistors (dB)
     -
     - 17.65
     - 14.05
     - 16.30
     - 20.31
   * - Peak gain, model (dB)
     -
     - 17.51
     - 13.99
     - 16.19
     - 20.35
   * - Highest noise figure from 57 to 64 GHz, model (dB)
     -
     - 4.12
     - 5.81
     - 4.18
     - 2.99
   * - Highest noise figure from 57 to 64 GHz, transistors (dB)
     -
     - 4.02
     - 5.61
     - 4.02
     - 2.95
   * - Noise figure spread, transistors (dB)
     -
     - 0.13
     - 0.23
     - 0.12
     - 0.09
   * - Stage-one load peak, model (GHz)
     -
     - 61.00
     - 58.25
     - 59.00
     - 63.75
   * - Balun load peak, model (GHz)
     -
     - 64.25
     - 61.50
     - 61.75
     - 67.50

The model's compression point is conservative. ``make compression`` drives the
extracted transistors at tt with -35 to -11 dBm at 60.5 GHz and gives an input
1 dB compression point of -13.9 dBm, against -15.5 dBm from the model at tt.
Each tanh is fitted at one drive, where at tt stage one already compresses by
1.5 dB and stage two by 0.8 dB, and its knee is softer than the transistors'.
``make compression`` runs at tt only, so the model's compression point at the
other corners has no transistor counterpart.

Compiling and instantiating
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model`` compiles the model into ``build/model/lna.osdi`` (OpenVAF,
well under a second). In ngspice the compiled file is loaded before the
circuit, and the parameters of a corner go on the ``.model`` line. The values
of every corner are printed by the model bench as ``param_NAME`` in its
command log (``build/signoff/lna/spec/model/CORNER/command.log``). At tt they
are:

::

   * title
   .control
   pre_osdi build/model/lna.osdi
   .endc
   .model lna_tt lna cpad=45.22f rin=27.32 lin=231.5p cin=41.17f
   + gm1=45.88m imax1=8.762m g1=0.1u l1=57.65p c1=0.01f rx2=10.54 cx2=120.9f
   + gm2=47.24m imax2=18.81m g2=6.875m l2=61.67p c2=98.40f turns=0.9615
   + rs=0.01 ls=92.36p
   + en1=5.915e-19 ib1=0 ic1=0 en2=6.261e-19
   + kdet=0.3586 idet0=24.16u te0=1.5 rdet=12k cdet=40f
   n1 rfin outp outn te det detref lna_tt

The ports are ``rfin``, ``outp``, ``outn``, ``te``, ``det`` and ``detref``,
each against ground. The model holds the pad, so the source connects to
``rfin`` directly. It has no supply pin and no ``tx`` input, and it does not
model the loopback path, the supply current or the bias start-up.

Touchstone file
---------------

``make touchstone`` runs the ``sparams`` bench at tt on the extracted core and
writes ``build/touchstone/lna_tt.s3p``: three single-ended 50 ohm ports
(``rfin``, ``outp``, ``outn``) in normal mode from 1 to 100 GHz. As in the
bench, the 30 fF pad and the 20 fF a side sit at the ports and are part of the
network. Its header says which script and run wrote it.
