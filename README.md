# 57 to 64 GHz LNA for IHP SG13G2

This IP is a two-stage npn13G2 low-noise amplifier for the 60 GHz band on IHP SG13G2. It takes a single-ended input from a 50 ohm pad and drives 100 ohm differential through a 1:2 balun. Stage one is a degenerated cascode whose load (Ld1, damped by the rppd `Rd1`) resonates near 59 GHz in the assembled amplifier. Stage two is a capacitively coupled, degenerated common-emitter whose balun primary, resonated by the cap_cmim `Ct`, peaks near 65 GHz. The two tanks are stagger tuned, so the product of the two responses is flat across 57 to 64 GHz. A loopback test mode injects a tone from the transmit path and reads it on a DC detector, so a production tester can check the gain without mm-wave instruments.

```
  tx ── Msw ── Ccpl ──┐    Mterm to vss (te)
                      │    │
  rfin ───────────────┴────┴── Cin ── Lg ── Q1 ── Lint ── Q2 ── Cc ── Q3 ── balun 1:2 ──┬── outp ── Cd ── Qdp ──┐
   │                                        │             │  │         │    ct = vss    │                       ├── det
  pad 30 fF                                Le1          Lb2  Ld1||Rd1  Le3  primary||Ct  └── outn ── Cd ── Qdn ──┘
                                           vss          vcas vdd      vss  to vdd3          replica pair ── detref
```

The coils and the balun are lumped models with a Q of 12 at 60.5 GHz over the winding and its feeds, and sit outside the drawn core `lna_core`, each coil's two ends side by side on the core's top edge. The balun is drawn as well (`layout/balun.py`, a TopMetal1 primary between two secondary turns on TopMetal2 and Metal5), and its model takes its windings and couplings from an EM solve of that drawing (`make em-balun`, `netlist/balun_em.sp`). The wiring inductance inside the core, the coupling between those routes and each coil's feed are computed by the layout script from what it draws, because extraction gives capacitance only, and a test traces the drawn GDS to check that every route is recorded. Bias comes from HBT mirrors fed through rppd from `vdd`. Stage two's collector supply `vdd3` is taken from `vdd` through a small rppd, so Q3's DC collector-emitter voltage stays below BVCEO (1.4 V). In test mode, `te` at `vdd` turns on the switch `Msw` and the 50 ohm termination `Mterm`, and powers the detector pair and its replica.

## Ports

| Pin | Kind | Notes |
|---|---|---|
| `rfin` | RF input | 50 ohm, 30 fF pad; open at the production tester |
| `outp`, `outn` | RF output | 100 ohm differential, 20 fF a side, 0 V DC in both modes; the load must be present in test mode |
| `tx` | RF input, test | loopback tone, 50 ohm, -10 dBm |
| `te` | digital input | test enable, 0 V or `vdd`; powers the detector |
| `det`, `detref` | DC output | detector and replica readings, for a high-impedance voltmeter |
| `vdd`, `vss` | supply | 1.425 to 1.575 V |

## Results

Every figure below is from `signoff run signoff/lna.toml` on this tree, with `lna_core` and its reference `reference_core` drawn by `layout/lna_core.py` and simulated as Magic extracted them (capacitance only). The coils and the balun are schematic models by design, which is why signoff marks each row "met on the schematic" (see `doc/notes.rst`). The wiring inductance inside the core, which extraction leaves out, the couplings between those routes, and each coil's feed are computed from the drawing and the floor plan by `make layout` (`build/layout/routes.sp` and `build/layout/route_coupling.sp`). Corners are those of the lock file: tt (1.5 V, 27 C), slow_hot (ss, wcs, 1.425 V, 85 C), slow_cold (ss, wcs, 1.425 V, -20 C) and fast_cold (ff, bcs, 1.575 V, -20 C). Every bench, and every block run that the model is fitted to, feeds `vdd` and `te` through a bond wire of 1 nH and 0.5 ohm with a 50 fF pad (`benches/bondwire.sp`), and every figure in these tables is taken with that feed; a stiffer supply raises the gain and changes the ripple, so another feed needs its own run.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Gain, lowest 57 to 64 GHz (dB) | at least 10 | 16.88 | 12.45 | 14.82 | 18.36 |
| Gain ripple (dB) | at most 3 | 0.77 | 1.60 | 1.48 | 1.95 |
| Noise figure, highest (dB) | at most 6.5 | 4.02 | 5.61 | 4.02 | 2.95 |
| S11, highest (dB) | at most -7 | -15.13 | -11.20 | -12.81 | -9.70 |
| K, lowest 1 to 100 GHz | above 1 | 10.07 | 16.52 | 11.74 | 6.46 |
| Delta, highest 1 to 100 GHz | below 1 | 0.900 | 0.897 | 0.900 | 0.901 |
| Supply power (mW) | at most 20, tt | 17.94 |  |  |  |
| Test-mode gain error (dB) | at most 2 | 0.38 | 0.19 | 0.16 | 0.87 |
| Loading by disabled test blocks (dB) | at most 0.3 | 0.057 | 0.026 | 0.068 | 0.084 |
| Q1 VCE (V) | at least 0.4 | 0.661 | 0.635 | 0.549 | 0.697 |
| Tone gain in transient, 60.5 GHz (dB) | at least 10 | 17.66 | 13.62 | 15.97 | 20.13 |
| Ringing in the quiet interval (mV, project row) | at most 1 | 0.032 | 0.153 | 0.177 | 0.011 |
| Q3 VCE (V, project row) | at most 1.4 | 1.179 | 1.140 | 1.164 | 1.216 |
| Stage-one load resonance (GHz, project row) | 55 to 59, tt | 58.75 |  |  |  |
| Balun resonance (GHz, project row) | 63 to 68, tt | 65.0 |  |  |  |
| K with every core route raised by half (project row) | above 1, fast_cold | | | | 3.19 |
| Gain, lowest, every core route at 0.7 and 1.4 times (dB, project row) | at least 10, slow_hot | | 12.30 (0.7) | | |
| Gain ripple, every core route at 0.7 and 1.4 times (dB, project row) | at most 3, slow_hot and fast_cold | | 2.07 (1.4) | | 2.40 (0.7) |
| S11, highest, every core route at 0.7 and 1.4 times (dB, project row) | at most -7, slow_hot and fast_cold | | -9.75 (1.4) | | -9.50 (1.4) |
| Noise figure, highest, every core route at 0.7 and 1.4 times (dB, project row) | at most 6.5, slow_hot | | 5.73 (0.7) | | |
| Gain, lowest, every balun coupling 0.1 lower (dB, project row) | at least 10, slow_hot | | 11.99 | | |
| Gain ripple, every balun coupling 0.1 lower (dB, project row) | at most 3, slow_hot and fast_cold | | 2.13 | | 2.42 |

The four rows across the route error hold every core route at 0.7 and at 1.4 times its computed value, the two ends of the closed form's error. Each gives the worse of the two at its corner, with that scale in brackets. The last two rows hold the balun's three couplings each 0.1 below the EM figure of the drawn balun.

The mismatch rows, with fixed seeds, in the same run:

| Row | Corner | Samples | Range | Limit |
|---|---|---|---|---|
| Gain, lowest (dB) | tt | 20 | 15.65 to 17.32 | at least 10 |
| Gain, lowest (dB, project row) | slow_hot | 20 | 11.73 to 13.82 | at least 10 |
| Test-mode gain error (dB) | tt | 8 | 0.23 to 0.46 | at most 2 |
| Test-mode gain error (dB, project row) | fast_cold | 8 | 0.70 to 0.97 | at most 2 |
| Q1 VCE (V) | slow_cold | 20 | 0.544 to 0.559 | at least 0.4 |
| Q3 VCE (V) | fast_cold | 20 | 1.150 to 1.302 | at most 1.4 |
| Noise figure, highest (dB) | slow_hot | 20 | 5.53 to 5.82 | at most 6.5 |

The Verilog-A model (`model/lna.va`) is fitted by its bench to block runs on the extracted core at each corner, in the same run. Its rows:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Peak gain, model less transistors (dB) | at most 1 | 0.143 | 0.055 | 0.109 | 0.039 |
| Input 1 dB compression, 60.5 GHz (dBm, stretch, model) | at least -25 | -15.5 | -14.2 | -16.1 | -16.7 |
| Noise-figure spread 57 to 64 GHz (dB, stretch, model) | at most 1 | 0.29 | 0.55 | 0.39 | 0.15 |
| Balun load peak less stage-one load peak (GHz, project row, model) | at least 2, tt | 3.25 |  |  |  |

On the transistors at tt, `make compression` gives an input 1 dB compression point of -13.9 dBm, so the model's figure is conservative.

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics as min, typical and max, the tester procedure, and how to compile and use the model. The plots are from `make plots` at the four corners, on the extracted core.

| Gain | Noise figure | S11 |
|---|---|---|
| ![gain](doc/plots/gain.png) | ![noise figure](doc/plots/nf.png) | ![S11](doc/plots/s11.png) |

| K | Test-mode error |
|---|---|
| ![K](doc/plots/k.png) | ![test-mode error](doc/plots/testmode_error.png) |

![layout of lna_core](doc/plots/layout.png)

The floor plan of the whole amplifier, to scale, from `make floorplan`: the core with the six coils as outlines sized by the modified Wheeler formula, the balun as the outline of its drawing, and each feed as drawn. The coil outlines are a picture and are not part of the GDS.

![floor plan](doc/plots/floorplan.png)

The drawn balun, one panel a metal (`make floorplan`):

![drawn balun](doc/plots/balun.png)

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine, and it is run in CI on each configuration in `signoff/`. Only a last line of SIGNOFF PASS means signed off.

- `signoff/lna_core.toml` (kind analog) checks the drawn core and its reference: DRC in the kit's KLayout decks, LVS by Magic and netgen, extraction, and the core's DC supply current at tt, slow_hot and fast_cold. It ends SIGNOFF PASS.
- `signoff/lna.toml` (kind models) holds every locked row, the model's rows and the project's own rows, on the extracted core. It ends SIGNOFF PASS.
- `signoff/balun.toml` (kind analog) checks the drawn balun. Its DRC passes. LVS, extraction and a measured row can't be had for a metal-only cell whose model is coupled inductors, so those three items stand in `signoff/pending` with reasons that start with 'tool:', and `tests/test_balun_layout.py` traces the windings instead. It ends SIGNOFF OPEN.

Faults are planted in `tests/faults/` and applied by signoff to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| `long_cascode_coil` | a long cascode base coil | ringing |
| `cascode_supply` | the cascode base coil returned to `vdd3` | Q1 headroom |
| `output_stub` | a stale output route in the layout | loading by the test blocks |
| `vdd3_decap` | the `vdd3` decoupling left out beside `Ct` in the layout, whose longer route the route file then carries | balun resonance |
| `cascode_divider` | a resistive cascode divider in the schematic of the drawn core | LVS (`signoff/lna_core.toml`) |
| `balun_feed_swap` | the balun's primary and secondary feeds passed the wrong way round | balun resonance |
| `balun_feed_swap_model` | the same patch, judged on the model | the model's stagger |
| `stage_one_coil_typo` | Ld1 entered as 23 pH for 33 pH | the model's stagger |
| `balun_coupling_swap` | the solved couplings carried into the balun model the wrong way round | ripple |

Two more planted patches are applied by tests to a copy of a layout script: `tests/faults/unrecorded_jog.patch` draws a detour on the `e3` route without recording it, which the trace of the core's GDS must find (`tests/test_route_trace.py`), and `tests/faults/balun_short.patch` joins the balun's windings with a TopVia2 array, which the trace of the balun must find (`tests/test_balun_layout.py`).

## Use

The project needs ngspice 45, OpenVAF, the IHP SG13G2 kit under `PDK_ROOT`, `signoff`, Python 3 with `venv`, `make`, `patch` and `rsync`. `.ci/run` installs the Debian packages and the Python packages (gdstk and KLayout's Python module among them).

```
make layout     # draws lna_core and reference_core into build/gds, and the core routes into build/layout
make model      # compiles model/lna.va into build/model/lna.osdi
make typical    # runs every locked bench at tt, prints the table, then make plots
make test       # runs pytest, then signoff run on each configuration in signoff/
```

Other targets are run outside CI, and their results are recorded in `doc/notes.rst`.

| Target | Does |
|---|---|
| `make sizing` | sweeps npn13G2 in ngspice and prints the first-cut sizes against the netlist |
| `make detector` | detector bench with known tones forced onto the outputs, at the four corners |
| `make stages` | stage gains and the two load resonances in the assembled amplifier, at the four corners |
| `make drift` | test-mode readings with drift between them and the output load off nominal, at slow_hot and fast_cold |
| `make breakdown` | Q3's peak VCE under a -25 dBm tone against its base-current reversal voltage, at fast_cold |
| `make crossings` | every bench at slow and cold, fast and hot at 1.425 V, and passives against transistors |
| `make coupler-table` | writes `data/coupler_table.csv` from the loopback bench at tt, `rfin` open |
| `make detector-k` | writes `data/detector_k.csv` from the detector bench at tt |
| `make plots` | sparams, noise and loopback at the four corners, and the plots in `doc/plots` |
| `make touchstone` | writes `build/touchstone/lna_tt.s3p`, the extracted amplifier at tt |
| `make compression` | gain against input level at 60.5 GHz on the transistors, at tt |
| `make cputime` | CPU seconds of each bench at tt |
| `make retune` | Nelder-Mead search over the windings at both ends of the route error, from replayed signoff runs |
| `make em-route` | EM solve of the Lg terminal pair and its feed, against the closed form of the routes |
| `make em-balun` | EM solve of the drawn balun, which writes `netlist/balun_em.sp` |
| `make floorplan` | draws `doc/plots/floorplan.png`, `doc/plots/layout.png` and `doc/plots/balun.png` |

The two tables in `data/` are generated files, committed with the benches that write them, and were taken on the extracted core. The test-mode estimate uses them unchanged at every corner and sample.

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | one block a file: `stage1`, `stage2`, `bias`, `loopback`, `detector`, `lna_core`, `reference_core`, `coil`, `balun`, `coils`, `lna`; `balun_em.sp`, the generated windings and couplings of the drawn balun |
| `layout/` | `lna_core.py`, the gdstk script that draws `lna_core` and `reference_core` from the kit's cells; `routes.py`, the core routes, their mutuals and the generated route files; `inductance.py`, the closed forms for bars and spirals; `floorplan.py`, the floor plan of the whole amplifier; `route_trace.py`, the trace of the drawn GDS against the recorded routes; `em_route.py`, the EM solve of one terminal pair; `balun.py`, the script that draws the output balun; `balun_trace.py`, the trace of its windings; `em_balun.py`, its EM solve |
| `model/` | `lna.va`, the Verilog-A model |
| `benches/` | ngspice decks and the scripts that read them; `benches/model/` holds the model bench's block runs |
| `measure/` | S-parameters, noise figure, Fourier gain, the test-mode estimate, the device measures and the model's parameter extraction |
| `sizing/` | device sweep and first-cut sizing |
| `signoff/` | `lna.toml`, `lna_core.toml`, `balun.toml`, the copy of the locked limits, and the pending list |
| `crossings/` | corners for the crossing runs, outside CI |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `tools/` | plots, the Touchstone writer, the layout picture, the CPU-time script and the winding search |
| `doc/` | the datasheet, design notes, the design review table and the plots |
