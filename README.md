# 57 to 64 GHz LNA for IHP SG13G2

This IP is a two-stage npn13G2 low-noise amplifier for the 60 GHz band on IHP SG13G2. It takes a single-ended input from a 50 ohm pad and drives 100 ohm differential through a 1:2 balun. Stage one is a degenerated cascode and stage two a capacitively coupled, degenerated common-emitter whose balun primary resonates near the upper band edge. A loopback test mode injects a tone from the transmit path and reads it on a DC detector, so a production tester can check the gain without mm-wave instruments.

```
  tx ── Msw ── Ccpl ──┐    Mterm to vss (te)
                      │    │
  rfin ───────────────┴────┴── Cin ── Lg ── Q1 ── Lint ── Q2 ── Cc ── Q3 ── balun 1:2 ──┬── outp ── Cd ── Qdp ──┐
   │                                        │             │  │         │    ct = vss    │                       ├── det
  pad 30 fF                                Le1          Lb2  Ld1      Le3               └── outn ── Cd ── Qdn ──┘
                                           vss          vcas vdd      vss
```

The coils and the balun are lumped models with a Q of 12 at 60.5 GHz and sit outside the drawn core `lna_core`. Bias comes from HBT mirrors fed through rppd from `vdd`. In test mode, `te` at `vdd` turns on the switch `Msw` and the 50 ohm termination `Mterm`, and powers the detector.

## Ports

| Pin | Kind | Notes |
|---|---|---|
| `rfin` | RF input | 50 ohm, 30 fF pad; open at the production tester |
| `outp`, `outn` | RF output | 100 ohm differential, 20 fF a side, 0 V DC in both modes |
| `tx` | RF input, test | loopback tone, 50 ohm, -10 dBm |
| `te` | digital input | test enable, 0 V or `vdd`; powers the detector |
| `det` | DC output | detector reading, for a high-impedance voltmeter |
| `vdd`, `vss` | supply | 1.425 to 1.575 V |

## Results

Every figure below is from the schematic (`netlist/`, with estimated wire loads), made by `signoff run signoff/lna.toml` on this tree. No layout is drawn yet, so no figure is from an extracted netlist. Corners are those of the lock file: tt (1.5 V, 27 C), slow_hot (ss, wcs, 1.425 V, 85 C), slow_cold (ss, wcs, 1.425 V, -20 C) and fast_cold (ff, bcs, 1.575 V, -20 C).

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Gain, lowest 57 to 64 GHz (dB) | at least 10 | 17.52 | 12.28 | 15.60 | 19.30 |
| Gain ripple (dB) | at most 3 | 0.51 | 2.07 | 1.41 | 1.35 |
| Noise figure, highest (dB) | at most 6.5 | 4.55 | 6.29 | 4.55 | 3.40 |
| S11, highest (dB) | at most -7 | -13.86 | -8.36 | -10.51 | -9.14 |
| K, lowest 1 to 100 GHz | above 1 | 6.31 | 10.46 | 6.30 | 4.06 |
| Delta, highest 1 to 100 GHz | below 1 | 0.912 | 0.910 | 0.912 | 0.913 |
| Supply power (mW) | at most 20, tt | 17.89 | | | |
| Test-mode gain error (dB) | at most 2 | 0.07 | 0.55 | 0.08 | 0.44 |
| Loading by disabled test blocks (dB) | at most 0.3 | 0.20 | 0.18 | 0.18 | 0.25 |
| Q1 VCE (V) | at least 0.4 | 0.677 | 0.650 | 0.562 | 0.713 |
| Tone gain in transient, 60.5 GHz (dB) | at least 10 | 18.11 | 13.84 | 16.90 | 20.30 |
| Ringing in the quiet interval (mV) | at most 1 (project row) | 0.036 | 0.125 | 0.105 | 0.016 |

The same run holds the mismatch rows at tt: the lowest gain over 20 samples is 16.56 dB, and the largest test-mode error over 8 samples is 0.59 dB. The lowest Q1 VCE over 20 samples at slow_cold is 0.554 V. The model rows (agreement with the transistors, input compression, noise-figure spread) are not measured, because the model is not built yet.

The plots are from `make typical` at tt, on the schematic.

| Gain | Noise figure | S11 |
|---|---|---|
| ![gain](doc/plots/gain.png) | ![noise figure](doc/plots/nf.png) | ![S11](doc/plots/s11.png) |

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, and it is run in CI on each configuration in `signoff/`. Only a last line of SIGNOFF PASS means signed off. The run currently ends SIGNOFF OPEN, because the items in `signoff/pending` are not built yet: the model bench and its rows, the layout of `lna_core`, the layout fault and a circuit fault that moves a figure of the model. Two circuit faults are planted and caught (`tests/faults/`). The stagger tuning is also listed there, because stage one's load resonates above the band rather than near 57 GHz (see `doc/notes.rst`).

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, `signoff`, Python 3 with `venv`, `make`, `patch` and `rsync`. `.ci/run` installs the Debian packages and the Python packages.

```
make typical    # sets up .venv, runs every locked bench at tt, prints the table, writes doc/plots
make test       # sets up .venv, runs pytest, then signoff run on each configuration in signoff/
```

Other targets are run outside CI, and their results are recorded in `doc/notes.rst`.

| Target | Does |
|---|---|
| `make sizing` | sweeps npn13G2 in ngspice and prints the first-cut sizes against the netlist |
| `make detector` | detector block bench with known tones, at the four corners |
| `make stages` | stage-alone AC benches, gain and load resonance, at the four corners |
| `make crossings` | every bench at slow and cold, fast and hot at 1.425 V, and passives against transistors |
| `make coupler-table` | writes `data/coupler_table.csv` from the loopback bench at tt, `rfin` open |
| `make detector-k` | writes `data/detector_k.csv` from the detector bench at tt |
| `make cputime` | CPU seconds of each bench at tt |

The two tables in `data/` are generated files, committed with the benches that write them. The test-mode estimate uses them unchanged at every corner and sample.

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | one block a file: `stage1`, `stage2`, `bias`, `loopback`, `detector`, `lna_core`, `coil`, `balun`, `wires`, `lna` |
| `benches/` | ngspice decks and the scripts that read them |
| `measure/` | S-parameters, noise figure, Fourier gain and the test-mode estimate |
| `sizing/` | device sweep and first-cut sizing |
| `signoff/` | `lna.toml`, the copy of the locked limits, and the pending list |
| `crossings/` | corners for the crossing runs, outside CI |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and the plots |
