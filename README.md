# amethyst-sizer

amethyst-sizer sizes, draws and signs off the baseband anti-aliasing filter of a wideband compressive-sensing receiver on IHP SG13G2. The filter is a fully differential active-RC stage around a two-stage Miller OTA with a PMOS input pair, built from sg13_hv devices for a 3.0 to 3.6 V supply and -40 to 125 °C. Its virtual-ground inputs take the summed currents of the passive mixers. A second block, a matched rppd resistor pair, proves the mismatch flow. The design follows the active-RC filter of A Practical Implementation of the Modulated Wideband Converter Compressive Sensing Receiver Architecture (Section 4.4).

The specification is locked in `signoff/aaf.limits.toml` and `signoff/rpair.limits.toml`. Everything that is not built or not met yet is listed in `signoff/pending`.

## Quick start

On a fresh machine, from the repository's root:

```
make
make test
```

`make` builds the gm/ID tables, measures the kit's passives and junctions, sizes the filter and the resistor pair, builds every layout and schematic from source, runs the guard-ring rule check, checks the operating point of the filter schematic over the corners, compares the sizer's predictions with ngspice and signs off both blocks. `make test` runs the tests. Both create `.venv` on first use with the Python packages of `pyproject.toml`.

## What you need

| Tool | Use |
|---|---|
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | PCells, DRC and LVS decks, ngspice models |
| KLayout 0.30 | draws the layouts with the kit's SG13_dev PCells (`klayout -zz`) |
| Magic, Netgen, ngspice | called by the sign-off command |
| Python 3.11, GNU make, patch | the flow and the tests |
| `signoff` | the project's sign-off command |

`signoff run signoff/aaf.toml` judges the filter and `signoff run signoff/rpair.toml` the resistor pair. The last line of a run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, so the block is not signed off. While you work, `signoff run signoff/aaf.toml --only drc,lvs,pex -v` gives the layout checks alone in about ten seconds.

## gm/ID tables

The sizer works from gm/ID tables of sg13_hv_nmos and sg13_hv_pmos, which `make tables` sweeps in ngspice with the kit's `.spiceinit` and `cornerMOShv.lib`. Each device is a single 5 µm finger. The tables go to `build/tables/` (about 560 MB) and are never committed.

| Axis | Points |
|---|---|
| corner | tt, ss, ff, sf, fs |
| temperature | -40, 27 and 125 °C |
| VSB | 0 to 1.0 V in steps of 0.25 V |
| L | 0.45, 0.5, 0.6, 0.8, 1, 1.5, 2, 3 and 5 µm |
| VDS | 0.1 to 3.6 V in steps of 0.1 V |
| VGS | 0 to 3.6 V in steps of 25 mV |

Each point stores ID, gm, gds, cgg, cgs, cgd, the drain-gate transcapacitance cdg, the white drain-noise PSD sid, the flicker PSD at 1 Hz sfl, the threshold voltage and VDSAT, all read from the operating point of the kit's PSP model. PSP reports the intrinsic gate capacitances apart from the overlaps, so cgg is stored as cgg + cgsol + cgdol + cgbov, which is the capacitance that sets fT. cgd and cdg both carry the drain overlap, so cdg - cgd is the intrinsic transcapacitance that delays a saturated device's gm at high frequency. For the PMOS every voltage is a magnitude (VSG, VSD, VBS). One ngspice run covers one device, corner, temperature, VSB and L in its own folder under `build/tables/runs/`, with one thread, and `make tables` runs as many at once as the machine has cores. A run that fails stops the build with the path of its log.

Design review R7 asked for VSB of 0.5 and 1.0 V beside 0. In a trial run with only those three nodes, the lookup missed a direct simulation by 12 % in ID at VSB 0.23 V near threshold, and by up to 2.6 % with the threshold alignment described below, so the VSB axis has five points.

In the tables step of `.ci/run` on a clean clone on this machine (8 cores), `make tables` made the 1350 runs in 78 s wall and 601 s CPU, which is about 10 of the 12 CPU-minutes that the CI budget allows. A run takes about 0.4 s of CPU, so a 2-core machine needs about 5 minutes.

### Lookup

`amethyst_sizer.lookup` answers the sizer's questions. You give a device, a corner, a temperature of the grid, L in µm, VDS and VSB in V, and either a gm/ID or a VGS:

```python
from amethyst_sizer.lookup import Tables

tables = Tables("build/tables")
point = tables.lookup("sg13_hv_nmos", "ss", 125, l=1.0, vds=1.0, vsb=0.0, gm_id=10)
print(point.vgs, point.id_w, point.gm_gds, point.ft, point.gamma, point.kf)
```

| Field | Unit | Meaning |
|---|---|---|
| vgs | V | gate-source voltage that gives the asked gm/ID |
| id_w, gm_w, gds_w | A/µm, S/µm | drain current, gm and gds per µm of width |
| cgg_w, cgs_w, cgd_w, cdg_w | F/µm | gate capacitances and the drain-gate transcapacitance with overlaps, per µm of width |
| gm_id, gm_gds | 1/V, 1 | |
| ft | Hz | gm/(2π·cgg) |
| sid_w, gamma | A²/Hz/µm, 1 | white drain-current noise per µm, and sid/(4kT·gm) |
| sfl_w, kf | A²/Hz/µm, V²·µm²/Hz | flicker PSD at 1 Hz per µm, and the gate-referred flicker PSD at 1 Hz times W·L |
| vth, vdsat | V | threshold voltage and saturation voltage |

`tables.gm_id_range(...)` gives the least and greatest gm/ID that a lookup can reach at one L, VDS and VSB. A gm/ID lookup takes the branch from the gm/ID peak towards strong inversion. The tables hold 5 µm fingers only, so they do not see the model's width dependence, and per-µm figures of much narrower fingers carry that error.

Between the nodes the lookup interpolates cubically in 1/L, VDS, VSB and VGS, on the log of each quantity wherever the neighbouring values are all positive (gm turns negative where GIDL dominates near VGS of 0). The curves of neighbouring nodes are aligned on their threshold voltage before they are blended, because a fixed VGS moves the device through weak and moderate inversion as the body effect and the short-channel threshold shift change. Temperature and corner are not interpolated. A request off the grid, outside the reachable gm/ID, or at a temperature or corner that the tables do not hold, fails with a `TableError` that names the limit, and so does a missing or garbled table.

`make accuracy` compares the lookup with a direct ngspice operating point at 60 fixed-seed points spread over the grid and writes `build/accuracy/accuracy.md`. Run on the tables above, it gave these errors:

| Quantity | Median | Worst |
|---|---|---|
| ID | 0.11 % | -1.24 % |
| gm | 0.10 % | -0.77 % |
| gds | 0.15 % | -1.19 % |
| cgg | 0.06 % | +0.65 % |
| sid | 0.11 % | -0.77 % |
| sfl | 0.28 % | -1.84 % |

The worst ID, gm and sid errors of this run lie at L of 0.64 µm, between the L nodes 0.6 and 0.8 µm, where the threshold changes fastest with L. The points keep VDS at 0.6 V or more. Nearer the edge of saturation gds changes quickly with VDS, and a trial run at VDS of 0.27 to 0.55 V missed gds by up to 3.3 %.

### Charts

`make plots` draws gm/ID against ID/W, gm/gds and fT in `build/plots/`: for each device at tt and 27 °C with one curve for each L, and at L of 1 µm across the corners and temperatures, all at VDS of 1 V and VSB of 0. Three of them are kept in `doc/`, as made by `make plots`:

![sg13_hv_nmos at tt and 27 °C](doc/gmid_sg13_hv_nmos_tt_27C.png)

![sg13_hv_pmos at tt and 27 °C](doc/gmid_sg13_hv_pmos_tt_27C.png)

![sg13_hv_nmos over corners and temperatures](doc/gmid_sg13_hv_nmos_corners.png)

## Design equations

`amethyst_sizer.equations` holds the hand equations that the sizer works from. Every input is in SI units, temperatures are in °C, and amplifier gains are in dB. A negative, zero, missing or non-numeric input, or a target that no value can reach, raises an `EquationError` that names the input.

| Equation | Function | Inverse | Check value |
|---|---|---|---|
| Rf = (2/\|cd\|)·Rm,eff (Eq. 4.6) | `feedback_resistor` | `conversion_gain` | 2.5 kΩ for \|cd\| = 0.20 and Rm,eff = 250 Ω |
| f3dB = 1/(2π·Rf·Cf) | `corner_frequency` | `feedback_capacitor` | 7.40 MHz for 2.5 kΩ and 8.6 pF |
| f3dB ≈ 1/(2π·(Rf·Cf + (1 + Rf/Rs)/(2π·GBW))) | `closed_loop_corner_estimate` | | 4.41 MHz for 120 MHz |
| exact closed-loop corner | `closed_loop_corner` | `capacitor_for_corner`, `gbw_for_corner` | 4.51 and 5.78 MHz for 120 and 270 MHz |
| Cf centred in the f3db window | `centred_capacitor`, `window_of` | `least_gbw_scale` | equal margins at both edges |
| Rin = Rf/(1 + A0) (Eq. 4.7) | `input_resistance` | `gain_for_input_resistance` | 9.91 Ω for A0 = 48 dB |
| \|Zin\| = \|Zf\|/\|1 + A(jω)\| | `input_impedance` | `gbw_for_input_impedance` | 92.95 Ω at 5.6 MHz for 5.6 pF and 135 MHz |
| mixer noise 4kT·Rs (Eq. 4.9) | `mixer_noise` | | 2.04 nV/√Hz for 250 Ω at 300 K |
| i² = 4kT·(Rnoise·((Rs + R)/(Rs·R))² + 1/R) (Eq. 4.11) | `filter_noise` | `rnoise_budget` | 2.57 pA/√Hz at 300 K for Rnoise = 0 |
| per-node and differential PSD | `per_node_psd` | `differential_psd` | the per-node PSD is twice the differential one |
| A0 = A1·A2 | `dc_gain`, `stage_gain` | `second_stage_gain`, `gm_for_stage_gain` | 25.4 dB + 24.5 dB = 49.9 dB |
| Iref + Itail·(1 + k·(1 + λ·ΔV)) | `supply_current` | `tail_budget` | 0.336 mA of tail for 3.5 mA, 10 % held back, Iref 0.05 mA, k = 8 and λ·ΔV = 0.03 |

Eq. 4.6 of the dissertation reads 2/(\|cd\|·Rm,eff) when it is flattened into one line, which gives 0.04 S. The dissertation's form and its 2.5 kΩ result are the ones coded.

The closed-loop corner is coded twice. `closed_loop_corner_estimate` is the first-order formula of design review R5. `closed_loop_corner` solves the second-order response of an OTA of A0·ωp/(s + ωp), or of an integrator when A0 is not given, and gives the -3 dB point below the closed-loop DC gain. The 4.51 and 5.78 MHz that design review R5 expects from the closed bench for single-pole OTAs of 120 and 270 MHz are the exact corners, while the first-order formula gives 4.41 and 5.69 MHz, about 2 % lower. The window functions therefore use the exact corner. A `LoopEnd` describes one grid point by its Rf, Rs, GBW, Cf scale factor (for example 1.1 at wcs) and, optionally, A0. `centred_capacitor` returns the nominal Cf for which the least and greatest corner over the given ends have the same margin to both edges of the window. `least_gbw_scale` returns the least common factor on the ends' GBW for which that centred Cf still keeps a given margin.

`filter_noise` is the current noise referred to each virtual-ground node, which is what the noise row limits. A noise run that drives one floating current source between the two inputs gives the differential figure, whose PSD is half the per-node PSD, because the two nodes' noise currents are independent and the floating source drives both halves.

The tests recompute each check value, with its arithmetic in the comment above it. They also take each inverse round trip and step 0.1 % past each budget. The exact corner, \|Zin\| and the per-node noise relation are compared with ngspice runs of ideal elements, and those runs agree within 0.01 %.

## Sizer

`make sizing` sizes the OTA and the filter for the worst case over the corner grid and writes `build/sizing/aaf.json` and the report `build/sizing/aaf.md`. It reads the design file `design/aaf.toml` and the limits of `signoff/aaf.limits.toml`, and it works from the gm/ID tables and from two measurements of the kit that `make` runs first:

| Step | Output | What it measures |
|---|---|---|
| `make passives` | `build/passives/passives.json` | rppd and cap_cmim at the typ, wcs and bcs corners and -40, 27 and 125 °C, fitted as R = rsh·l/(w + dw) + rend/w and C = carea·w·l + cperim·2·(w + l) |
| `make junctions` | `build/junctions/junctions.json` | drain junction capacitance of sg13_hv_nmos and sg13_hv_pmos at each corner and temperature over 0 to 3.6 V of reverse bias, fitted on the kit's own drain area and perimeter formulas |

The design file gives gm/ID and L for the devices that set their own bias (M1, M3, M7 and the reference MR), L for M5, which mirrors M3 and so takes its VGS, the trim steps, the CM resistors and the margins that the sizer keeps. Every L must be one of the tables' lengths. MT and MCM are built from fingers of the reference, so the tail and ICM currents are whole multiples of 5 µA, and each trim adds binary-weighted legs of one unit finger count. A limit is never typed into the design file. The sizer reads it from the limits file.

### Grid and model

The grid holds 180 points: tt, ss, ff, sf and fs (res and cap at wcs for ss and at bcs for ff, typ otherwise), 3.0, 3.3 and 3.6 V, -40, 27 and 125 °C, and codes 0 and 3 of each trim. Each row is judged at every corner on its own supplies, temperatures and codes from the limits file.

At each point the operating point is solved from the reference down. MR carries 20 µA, MT and MCM mirror it at their own VSD, M3 takes half the tail current as a diode through RCM1, M5 sits at VGS3 with VDS at the output common mode, and M7 carries I5 - ICM/2. The output common mode vdd - VSG7 - ICM·RCM2/2 is solved by bracketing, and the input common mode equals it. Every device, the input pair included, has VSB of 0.

The input pair's well is its common source, so the drain junction of M1 sits between O1 and that source. It loads O1 in the differential half circuit, where the source is at AC ground, and couples O1 to the moving source in the common-mode half circuit.

The small-signal model is the differential half circuit and the common-mode half circuit of the whole filter, with every table capacitance, the transcapacitance of each amplifying device, the drain junctions, Cc and Rz, both CM networks, Rf and Cf to the opposite input, the 250 Ω mixer branch, the 1 pF load and the wiring of the layout. It predicts:

| Figure | How |
|---|---|
| A1, A2, gain_dc | gain from the input-pair gates to the outputs at 1 kHz, with the filter network as the load |
| GBW | 5.6 MHz times that gain at 5.6 MHz |
| pm_dm, pm_cm | return ratios of gm1 (differential loop), gm3 (first-stage CM loop) and gm7 (second-stage CM loop), at the first 0 dB crossing; a loop that starts below 0 dB or never crosses is a failure |
| f3db | where the closed-loop transimpedance falls 3 dB below its value at 100 kHz |
| \|Zin\| | impedance into the pin at 5.6 MHz, without the mixer branch |
| noise | per-node input-referred current noise, averaged over 100 kHz to 5.6 MHz, from the white and flicker noise of every device, the gate resistance of every device and the thermal noise of every resistor |
| idd | Iref + Itail + 2·I5 at 3.6 V and both trims at code 3 |

### Wiring budget

The layout's wiring loads the filter's nodes before any cell is placed, so the sizer judges every row with a budget of wiring capacitance to ground, given net by net in the `[wiring]` table of `design/aaf.toml`:

| Net | Wiring |
|---|---|
| vinp, vinn | 0.30 pF each |
| o1p, o1n | 0.20 pF each |
| voutp, voutn | 0.50 pF each |
| cm1 | 0.10 pF |
| cm2 | 0.30 pF |
| tail | 0.30 pF |

cm2 was budgeted at 0.20 pF until the first extraction of the top cell read 0.254 pF on it, 0.120 pF of it between the M7/M8 gate straps and their vdd source strap inside `pmos_load_pair`. That coupling belongs to the pair's finger pattern, so the budget was raised to 0.30 pF and the filter sized again, which left every device as it was. Each capacitance is placed on its node of both half circuits. A net that both halves share (cm1, cm2 and tail) gives each common-mode half circuit half of its capacitance, and it carries no signal in the differential half circuit. The two nets of a pair must have the same budget, because the half circuits take one value for both sides. The predictions for the agreement points and over the grid (`aaf_points.json` and `aaf_grid.json`) and the figures of the nominal point leave the wiring out, because the schematic has none.

`tests/test_wiring.py` checks the budget against ngspice. At the point of the pm_cm row's grid where the sizer's first-stage CM margin is least (ff/bcs, 3.6 V, -40 °C, codes 0/0), 0.3 pF on cm1 alone lowers the sizer's pm_cm1 from 73.83° to 62.99°, and the loop bench's Tian probe on the schematic with a 0.3 pF capacitor from cm1 to vss reads 79.46° and 68.37°. The fall of 10.84° agrees with the simulated 11.09° within the test's 1.5°. The sizer's pm_cm1 itself reads about 5.5° under the simulation with and without the capacitor, more than the 3° that the test allows, so that test is a listed miss in `signoff/pending`. The error lies on the safe side, and the same loop at the nominal point reads 82.9° against 87.6°.

### Search

The sizer follows design review R4 to R7:

1. The tail takes the fewest fingers that keep the noise row 10 % under its limit at every point, and the supply current may not pass its 10 % reserve on the way.
2. M5 takes the fewest fingers for which the loops and the -3 dB window keep their margins. For each M5, CCM1 and CCM2 are the smallest values of a ladder that keep their CM loop at 60° or more, Cc is the smallest value that keeps pm_dm at 60° or more everywhere, and Cf centres the least and greatest corner in the window with equal margins.
3. The whole grid is then judged: every row with its margin, GBW of at least 200 MHz at ss, wcs, 125 °C and tail code 0, VDS at least 50 mV above VDSAT for every device, and gate-resistance noise under 5 % of the channel noise. Fingers are at most 5 µm wide, on the 10 nm grid and never under 0.3 µm, and the finger counts of M1, M3, M5 and M7 are multiples of 4 for the ABBA layout of their pairs, so M5 is searched in steps of 4 fingers.

When no choice meets every row, the sizer prints each failing row with the point where it fails and the best figure reached, exits with 1 and writes nothing. A tail search that the supply current stops before the noise row is met names both rows, noise with its best figure and idd with the current it reached. A sizing from an earlier run is deleted first, so a stale one never stays behind.

Each margin is taken against the limit itself. A row with a floor keeps its excess in the row's unit (worst - min). A row with a ceiling keeps the share of the limit that is left (1 - worst/max). The f3db window keeps least/low - 1 at its low edge and 1 - greatest/high at its high edge, and the centred Cf makes the two equal, where least/low + greatest/high = 2. `equations.Window` uses the same definition.

The code is split by job:

| File | Job |
|---|---|
| `amethyst_sizer/design_input.py` | reads and checks the design and limits files, and builds the grid |
| `amethyst_sizer/search.py` | sizes the devices and chooses the tail, the second stage and the capacitors |
| `amethyst_sizer/evaluation.py` | predicts every figure at every grid point and judges each row and design rule |
| `amethyst_sizer/report.py` | writes `aaf.json` and `aaf.md` |
| `amethyst_sizer/predictions.py` | predicts a sizing over the grid and at the agreement points, for `make sizing` and `make predictions` |
| `amethyst_sizer/sizer.py` | the command that `make sizing` runs |

### Predicted figures

`make sizing` on this machine (8 cores) took 28.9 s wall and 55.3 s CPU, and predicted these worst figures over the grid, with the wiring budget and, for the schematic, without it:

| Row | Limit | Predicted worst | Where | Schematic, without wiring | Where | Margin kept |
|---|---|---|---|---|---|---|
| gain_dc | ≥ 48 dB | 49.48 dB | ff/bcs, 3.0 V, 125 °C, tail 0, ICM 0 | 49.48 dB | the same | 1.0 dB |
| zin | ≤ 100 Ω | 43.8 Ω | ss/wcs, 3.0 V, 125 °C, tail 0, ICM 0 | 41.8 Ω | the same | 10 % |
| noise | ≤ 23.2 pA/√Hz | 20.79 pA/√Hz | fs/typ, 3.0 V, 125 °C, tail 0, ICM 0 | 20.79 pA/√Hz | the same | 10 % |
| pm_dm | ≥ 50° | 60.08° | ff/bcs, 3.6 V, -40 °C, tail 3, ICM 3 | 63.73° | the same | 60° |
| pm_cm | ≥ 50° | 65.71° | ff/bcs, 3.0 V, -40 °C, tail 0, ICM 3 | 65.63° | ff/bcs, 3.6 V, -40 °C, tail 0, ICM 3 | 60° |
| f3db | 5.6 to 11 MHz | 6.14 to 9.92 MHz | ss/wcs, 3.0 V, 125 °C and ff/bcs, 3.6 V, -40 °C | 6.14 to 9.91 MHz | the same | 4 % at each edge |
| idd | ≤ 3.5 mA | 2.58 mA | ff/bcs, 3.6 V, -40 °C, tail 3, ICM 3 | 2.58 mA | the same | 10 % |
| trim_range (stretch) | ≥ 100 mV | 105 mV | ff/bcs, 3.0 V, -40 °C | 105 mV | the same | not required |

The sizing it wrote has an input pair of 84 fingers of 4.82 µm / 0.5 µm per device at 144 µA each, a tail of 56 fingers (280 µA at code 0), M5 of 8 fingers of 5 µm / 0.5 µm at 820 µA, M7 of 100 fingers of 4.87 µm / 0.5 µm, Cc of 0.512 pF with Rz of 294 Ω, Cf of 7.12 pF in four units of 34.4 µm square a side, CCM1 of 0.2 pF and CCM2 of 0.1 pF. With the wiring, the cm1 node needs the larger CCM1, and the output wiring lets CCM2 fall to the ladder's 0.1 pF. ICM is 15 µA at code 0 and rises by 10 µA a code, which with RCM2 of 23 kΩ moves the output common mode by about 105 mV a code. GBW at the slow end of the window is 290 MHz with the wiring, and the tail keeps 95 mV above VDSAT at its worst point (ff, 3.0 V, 125 °C, ICM code 0). The input-pair noise is 74 % of the total at the slow point, and the M3 loads give 23 %. The report also gives the figures of the schematic at tt, 3.3 V and 27 °C, the noise split by device, the headroom of every device at its worst point and the output common mode and tail VSD at every pair of trim codes.

### Check against ngspice

`tests/test_nominal_point.py` simulates the sized filter in ngspice at tt, 3.3 V, 27 °C and codes 1 and 1, with the kit's transistors and ideal R and C of the sized values, and compares it with the sizer's figures of the schematic, without wiring, at that point. In the run of the sizing above it gave:

| Figure | Sizer | ngspice |
|---|---|---|
| output common mode | 2.1862 V | 2.1863 V |
| tail current | 287.73 µA | 287.72 µA |
| -3 dB corner | 7.804 MHz | 7.810 MHz |
| \|Zin\| at 5.6 MHz | 26.83 Ω | 26.70 Ω |
| noise per node | 16.24 pA/√Hz | 16.33 pA/√Hz |
| gain_dc | 53.83 dB | 53.81 dB |
| GBW | 451.6 MHz | 454.0 MHz |
| pm_dm, Tian probes at the input-pair gates | 73.8° | 74.4° at 181 MHz |
| pm_cm1, Tian probe at the M3/M4 gates | 82.9° | 87.6° at 35.4 MHz |
| pm_cm2, Tian probe at the M7/M8 gates | 68.5° | 67.4° at 21.3 MHz |
| margin read through series gate probes | 82.8° | 85.1° |
| VDS - VDSAT of M7 | 922 mV | 922 mV |

The three margins are read with Tian's double-injection probe at the cuts of the loop bench: each input-pair gate is cut on its own and the two probes are driven in antiphase, and each CM loop is cut at the shared gate net of its loads. The probe gives the return ratio T = (Tv·Ti - 1)/(Tv + Ti + 2) from a voltage run and a current run, with every other AC source at zero. The test first proves the probe on an ideal two-stage loop whose margin of 49.76° at 12 MHz is known by hand, where it reads 49.79°. Each of the three margins must agree with the sizer within 3° either way. pm_cm1 misses by 4.7°, on the safe side, since the sizing took a CCM1 of 0.2 pF, and the case stands in `signoff/pending` as a listed miss. The sizing before the wiring budget, with a CCM1 of 0.1 pF, gave 70.9° against 73.4°. A voltage-only series probe at the gates reads a larger margin, because the input-pair gate capacitance loads it, and it is kept as a second comparison within 4°.

The start-up, psrr, offset and area rows are not predicted, because the model has no large-signal or mismatch figures. The trim_range stretch row is predicted from the output common mode at all 16 pairs of codes on that row's supplies and temperatures, and it does not gate the sizing. The wiring budget stands in for the layout until the extracted capacitance of each net replaces it.

## Filter schematic

`make netlist` writes `build/netlist/aaf.spice`, the schematic of the whole filter, which LVS and the schematic-level benches use. `generator/aaf.py` builds it with Hdl21 and ihp-hdl21 in their own venv, `.venv-hdl21`, which `make` creates from PyPI. Where Hdl21 cannot be installed, `generator/aaf_plain.py` writes the same netlist, and the first line of the netlist names the writer that ran. On this machine hdl21 7.0.0 and ihp-hdl21 7.0.0 install, so `generator/aaf.py` wrote the netlist of every figure below. `tests/test_aaf_netlist.py` reads both netlists back and requires the same ports and the same devices with the same nets, sizes and fingers. Every element is a kit device (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim), and every size is written with its prefix (for example `w=25.8u`), because ihp-hdl21 writes a bare number unscaled and ngspice would read it in metres.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| vinp, vinn | analog in | virtual-ground inputs for the summed mixer currents |
| voutp, voutn | analog out | filter outputs |
| ibias | analog | 20 µA reference current drawn out of the block by an external sink, into the drain and gate of the PMOS reference MR |
| trim_tail1, trim_tail0 | digital in | static tail-current trim at vdd or vss, code 3 the largest |
| trim_icm1, trim_icm0 | digital in | static ICM trim at vdd or vss, code 3 the largest |

The inner nets that the benches probe keep their names: tail, o1p, o1n, cm1, cm2 and startup.

### Trims

The tail source MT and the ICM source MCM are mirrors of the reference with a base part that is always on and two binary-weighted legs. With the present sizing the tail has 56 fingers of the reference's 5 µA unit and legs of 2 and 4 fingers (280 µA at code 0 and 10 µA more a code), and the ICM source has 3 fingers and legs of 2 and 4 (15 µA and 10 µA a code). Each leg is switched at its gate. A PMOS passes ibias to the leg's gate when its bit is 1, and another PMOS pulls the gate to vdd when the bit is 0, both driven by an inverter of the bit. No switch sits in a leg's drain, so the tail keeps its headroom and a leg that is on mirrors the reference exactly.

### Start-up path

Without a start-up path the filter has an all-off state: the outputs sit at the rail, the inputs follow them through Rf, the input pair is off, and M3/M4 carry no current. The start-up path removes that state at static vdd, so it also works when the reference arrives after the supply has settled (second review S1).

| Device | Role |
|---|---|
| MS_BIAS | one unit finger of the reference mirror (5 µA), from vdd into the node startup |
| MS_SENSE | NMOS from startup to vss, gate at cm1 |
| MS_PULL_P, MS_PULL_N | NMOS from each output to vss, gate at startup |

While the first stage carries no current, cm1 sits near vss, MS_SENSE is off and MS_BIAS lifts startup towards vdd. The pull-downs then draw the outputs, and through Rf the inputs, down until the input pair conducts. The first-stage current lifts cm1 to the VGS of M3 (about 1 V), MS_SENSE holds startup under 0.2 V, and the pull-downs carry only leakage (under 1 nA at every corner). The path costs the 5 µA of MS_BIAS, which the sizer books in idd, and one small gate on cm1.

The start-up bench below judges the path. Before the bench existed, the same two cases were run on this netlist with the four start-up devices removed: the late-reference case failed at all 24 points of the matrix of second review S2 and the ramp case at 20, and the `.nodeset` reference itself landed in the all-off state at 6.

### Operating point

`make op` runs `benches/op.py`, which simulates `.op` of the schematic at tt, ss and ff with their passive corners, at 3.0 and 3.6 V, -40 and 125 °C and at trim codes 0 and 3 of both trims, and at the nominal point, each point twice, with `.nodeset` at the sized voltages and without. It prints ID, VGS, VDS, VDSAT and gm of every device, and the difference in ID and VGS to the sizing, and writes `build/op/op.md` and `build/op/op.csv`. It fails when a device that must be saturated has VDS less than 50 mV above VDSAT, when a run lands in the all-off state (tail current under half its sized value, or an output within 0.5 V of vdd), or when the two runs of a point differ by more than 20 mV at the outputs or the tail.

In `make op` on this machine (98 runs on the Hdl21 netlist, 11.5 s wall and 38.2 s CPU on 8 cores) every point landed on the sized state with and without `.nodeset`. The least headroom is 94.8 mV, of MT at ff/bcs, 3.0 V, 125 °C and codes 0/0. At the nominal point (tt, 3.3 V, 27 °C, codes 1/1) the devices of the OTA are:

| Device | W (µm) | L (µm) | Fingers | ID (µA) | gm/ID (1/V) | VDS - VDSAT (mV) |
|---|---|---|---|---|---|---|
| M1, M2 | 404.88 | 0.5 | 84 | 143.86 | 14.00 | 1733 |
| M3, M4 | 37.2 | 2 | 8 | 143.86 | 5.00 | 678 |
| M5, M6 | 40 | 0.5 | 8 | 820.68 | 4.97 | 1878 |
| M7, M8 | 487 | 0.5 | 100 | 808.32 | 7.97 | 922 |
| MR | 25.8 | 1 | 4 | 20.00 | 7.98 | 668 |
| MT | 361.2 | 1 | 56 | 277.80 | 7.97 | 250 |
| MT_LEG0 | 12.9 | 1 | 2 | 9.92 | 7.97 | 250 |
| MCM | 19.35 | 1 | 3 | 14.99 | 7.98 | 640 |
| MCM_LEG0 | 12.9 | 1 | 2 | 10.00 | 7.98 | 640 |

There the simulation differs from the sizing by at most 0.51 µA in ID (M7) and 0.7 mV in VGS (MR).

## Agreement of the sizer with ngspice

### Predictions

`make predictions` reads the sizing in `build/sizing/aaf.json` as it stands, builds the sizer's model of it and writes `build/sizing/aaf_points.json`, the predictions at the 36 agreement points (tt, ss and ff with their passive corners, 3.0 and 3.6 V, -40, 27 and 125 °C, and trim codes 0/0 and 3/3), and `build/sizing/aaf_grid.json`, every row's prediction at every point of the sizer's grid. It never sizes again, even where the sizer's sources are newer than the sizing. `make sizing` writes both files with the same code (`amethyst_sizer/predictions.py`) from the circuit it has just chosen, and `tests/test_predictions.py` requires the two to be equal.

To predict a sizing that you change by hand, edit `build/sizing/aaf.json` and run:

```
make predictions
```

The model holds M1 to M8, MR, the tail and ICM mirrors with their legs, the start-up leg MS_BIAS and every resistor and capacitor. A device's `w_um` must equal its `fingers` times its `finger_w_um`, M2, M4, M6 and M8 must keep the sizes of M1, M3, M5 and M7, each trim leg must stay one or two units of its mirror's finger, and a passive's value must match its geometry at typ and 27 °C. A sizing that breaks one of these rules, or that cannot be read, stops the command with an error that names the entry, and nothing is written. The trim switches, the start-up sense device and the pull-downs carry no current at the operating point and are not in the model.

### Agreement run

`make agreement` runs `amethyst_sizer/agreement.py`, which simulates the schematic at the agreement points (one ngspice run a point, shared over the cores) with the testbench of the specification's conditions and compares each prediction with the simulation:

| Figure | Compared | Band |
|---|---|---|
| geometry | W, L and fingers of every transistor, resistor and capacitor of the netlist against the sizing, before any run | exact fingers, W and L within 0.001 % |
| id, gm, gds | M1 to M8, MR, and MT and MCM with the legs that the code switches on | ±15 % of the simulation |
| vgs | the same devices | ±20 mV |
| gbw | f·\|A(j2πf)\| at 5.6 MHz, A from the input-pair gates to the outputs with the filter network as the load | ±20 % |
| noise | per-node input-referred noise averaged over 100 kHz to 5.6 MHz | ±20 % |

A resistor's fingers are its rppd segments in series and a capacitor's are its cap_cmim units. A device that stands in the netlist and not in the sizing, or the reverse, is a geometry miss. The GBW run moves the gates of M1 and M2 to two new ports of a copy of the netlist and drives them in antiphase through 0 V sources between each input and its gate. The run writes `build/agreement/agreement.csv` with every comparison and `build/agreement/agreement.md` with the worst of each figure and every geometry miss. A miss must stand in `signoff/pending` as a row such as `agreement:gm:M1:ss:125` or `agreement:geometry:M1`. The run fails on a miss that is not listed and on a listed row that no longer misses, so the list stays true. `make agreement` does not remake the netlist or the sizing, so run `make sizing netlist` first.

In `make agreement` on this machine (36 runs, 7.0 s wall and 21.1 s CPU on 8 cores), the 51 devices of the netlist matched the sizing and none of the 1656 comparisons missed. The largest differences were -3.1 % in ID, -2.2 % in gm and -2.6 % in gds, -2.6 mV in VGS and -2.5 % in GBW, all of M1 or the filter at tt, 3.6 V, 125 °C and codes 3/3, and -1.9 % in noise.

### Sizer faults

Three planted faults of the sizer are [[fault]] entries of `signoff/aaf.toml`, each caught by the agreement run. The two faults in the model predict the sizing that the clean sizer wrote, so they run `make predictions agreement` in the patched copy. The fault in the writer runs the patched sizer, the netlist it writes and the agreement, `make sizing build/netlist/aaf.spice agreement`.

| Fault | Patch | Agreement run in a patched scratch copy |
|---|---|---|
| sizer_tables_swapped | the model reads the PMOS table for NMOS devices and the reverse | 1292 of 1656 comparisons miss in 335 rows, every gm and gds among them, the worst +88.7 % in gm of M7, +462.6 mV in VGS of M3 and -31.4 % in noise |
| sizer_table_27c_at_125c | the model uses the 27 °C table at 125 °C | 329 misses in 90 rows, all at 125 °C, the worst +115.9 mV in VGS of M1, +34.5 % in gm of M5 and +30.4 % in GBW |
| sizer_w_l_swapped | the sizing file gets W and L interchanged | 1614 misses in 405 rows, with ID and gm of M1 at 0; the geometry check finds none, because the netlist follows the sizing file it was written from |

The schematic of the input pair cell also refuses the interchanged sizing (`generator/input_pair.py` finds a width of 0.5 µm for 84 fingers), which is why the writer fault builds only the filter's netlist before the agreement run.

### Extracted figures against the predictions

After each sign-off run `make wiring` measures the extracted wiring of every budgeted net, `make predictions-extracted` predicts the sizing as it stands with that wiring in place of the budget (`--wiring build/layout/wiring.json`, the mean of the P and N sides on each half-circuit node, written to `build/sizing/aaf_extracted.json`), and `make extracted-agreement` (`amethyst_sizer/extracted.py`) compares each row's predicted worst with its extracted worst. It fails where they differ by more than 10 %, 3° for a margin or 1 dB for the gain, unless the miss stands in `signoff/pending` as `agreement:extracted:ROW`, and it writes `build/layout/extracted_agreement.md`.

| Row | Schematic | Extracted | Predicted with the budget | Predicted with the extracted wiring |
|---|---|---|---|---|
| gain_dc | 49.46 dB | 49.72 dB | 49.48 dB | 49.48 dB |
| zin | 41.70 Ω | 44.37 Ω | 43.76 Ω | 43.35 Ω |
| noise | 21.09 pA/√Hz | 19.51 pA/√Hz | 20.79 pA/√Hz (fs) | 20.79 pA/√Hz (fs) |
| pm_dm | 64.91° | 61.06° | 60.08° | 61.10° |
| pm_cm | 64.10° | 68.84° | 64.59° | 65.17° |
| f3db, low end | 6.138 MHz | 5.728 MHz | 6.137 MHz | 6.135 MHz |
| f3db, high end | 9.918 MHz | 9.086 MHz | 9.922 MHz | 9.917 MHz |
| idd | 2.584 mA | 2.489 mA | 2.584 mA | 2.584 mA |

The schematic column comes from `signoff run signoff/aaf.toml -v` while the filter had no layout (the loop and closed tables above give the points). The extracted column comes from `signoff run signoff/aaf.toml -v` in the clean-clone CI run, the two predicted columns from `make sizing` and `make predictions-extracted` on that run's `wiring.json`. Every worst point lies at the same corner, supply, temperature and codes in all four columns, with two exceptions. The predicted worst of noise lies at fs, a corner that the sizer judges and the specification does not, and that of pm_cm at 3.0 V against the measured 3.6 V (the extracted top reads 68.88° at 3.0 V). pm_cm is the one miss: the extracted top reads 3.67° more than the prediction, on the safe side, and the row `agreement:extracted:pm_cm` lists it. The low end of f3db is predicted 7.1 % high and the high end 9.1 % high, inside the band but close to it.

## Loop bench

`benches/loop.py` is the `loop` bench of `signoff/aaf.toml`, a command bench that signoff runs once a grid point on the netlist it gives in `$SIGNOFF_NETLIST`, the schematic while the filter has no layout and the extracted filter once it has. It cuts the loops by device type and gate net, never by instance name, because an extraction renumbers the devices:

| Cut | Devices moved to the new gate net | Loop |
|---|---|---|
| vinp, vinn | sg13_hv_pmos with the gate on vinp or vinn (M1, M2) | differential, two probes in antiphase |
| cm1 | sg13_hv_nmos with the gate on cm1 (M3, M4 and MS_SENSE) | first-stage common mode |
| cm2 | sg13_hv_pmos with the gate on cm2 (M7, M8) | second-stage common mode |

A gate net also matches its extracted pieces (`NET__n`). On each cut net the bench sums the fingers (ng·m) and the width of the devices it moves and compares them with `build/netlist/aaf.spice`. It exits non-zero when a cut finds no device or either sum differs by more than 1 %. The moved gates go to new ports of a copy of the subcircuit, where a Tian probe (a 0 V source from the gate side to the network side and a 0 A source into the network side) sits at each cut. One ngspice run on one thread solves the operating point alone, and a second runs every AC run at 10 points a decade from 1 kHz to 10 GHz, with every other AC source at zero. ngspice solves the operating point again before each AC run, so the second run starts from a `.nodeset` of every node voltage of the first, which converges at once. On the extracted top at ff/bcs, 3.6 V, -40 °C, codes 3/3 this took a reduced run from 8.2 s to 1.4 s of ngspice time with the same margins. The testbench is the specification's: 250 Ω per side to a 1 F block, 1 pF loads, the 20 µA reference sink and the trim pins at vdd or vss.

The bench first checks the operating point. The supply current must be at least half the least supply current that the sizing predicts over its grid (`least_idd_ma` in `aaf.json`), and both outputs must sit at least 0.5 V below vdd. A dead run prints `alive = 0` and figures of 0, which fail their rows, with a line that says why. A loop that starts under 0 dB, starts as positive feedback or never crosses 0 dB inside the sweep prints its margin as 0° with the reason.

| Figure | Definition |
|---|---|
| `gain_dc_db` | \|v(voutp,voutn)/v(gate_p,gate_n)\| at 1 kHz from the differential probe run, with no feedback factor |
| `gbw_mhz` | 5.6 MHz times that gain at 5.6 MHz |
| `pm_dm_deg`, `pm_cm1_deg`, `pm_cm2_deg` | phase margin of each return ratio, T = (Tv·Ti - 1)/(Tv + Ti + 2), at its first 0 dB crossing |
| `pm_cm_deg` | the smaller of pm_cm1 and pm_cm2 |
| `loop_dm_db`, `loop_cm1_db`, `loop_cm2_db` | each loop gain at 1 kHz |
| `ugf_mhz` | crossover of the differential loop |
| `alive` | 1 when the operating point passes its check |

`tests/test_loop_bench.py` runs the bench's deck on ideal amplifiers in `tests/cases/loop/` whose answers are known by hand: a 48.0 dB amplifier reads 48.00 dB behind the mixer branch and its 1 F block, and a 47.9 dB one fails the row; 1000 V/V with β = 250/2750 reads 39.17 dB of loop gain; a two-pole loop with a zero reads its analytic margin within 1°; a loop of 0.5 and a loop that crosses above 10 GHz read 0° with their reasons; and outputs at the rail read `alive = 0`. It also cuts the extracted input pair (84 one-finger devices on the pieces of each gate net against 84 fingers in the schematic), and a schematic with no device on cm2 or with one finger of M1 missing, which both stop the bench.

On the extracted top cell, in the clean-clone CI run of `signoff run signoff/aaf.toml -v`, the loop bench gave the figures below. The schematic's figures come from the last run that judged the schematic, before the layout existed.

| Row | Limit | Extracted worst | Where | Schematic worst | Where |
|---|---|---|---|---|---|
| gain_dc | ≥ 48 dB | 49.72 dB | ff/bcs, 3.0 V, 125 °C, codes 0/0 | 49.46 dB | ff/bcs, 3.0 V, 125 °C, codes 0/0 |
| pm_dm | ≥ 50° | 61.06° | ff/bcs, 3.6 V, -40 °C, codes 3/3 | 64.91° | ff/bcs, 3.6 V, -40 °C, codes 3/3 |
| pm_cm | ≥ 50° | 68.84° | ff/bcs, 3.6 V, -40 °C, tail code 0, ICM code 3 | 64.10° | ff/bcs, 3.6 V, -40 °C, tail code 0, ICM code 3 |

The sizer judges codes 0 and 3 of each trim and the bench all 16 pairs. The extracted top reads pm_dm 3.9° lower and pm_cm 4.7° higher than the schematic. The cause of the rise in pm_cm was not traced.

### Loop faults

Each fault patches what the sizer, the generators or the layout scripts write, never the sizer's inputs, and is a [[fault]] entry of `signoff/aaf.toml` judged on its row alone. Each rebuilds the layout from the patched sizing or scripts and is judged on the extracted top. The predictions come from the sizer's model of the present sizing with the change applied, over its own grid, without the wiring budget.

| Fault | Patch | Sizer's prediction | Schematic, before the layout | Extracted top, clean-clone CI run |
|---|---|---|---|---|
| cc_halved | the sizing file gets a Cc of half the chosen capacitance | pm_dm 44.4° at ff/bcs, 3.6 V, -40 °C, codes 3/3 | pm_dm 47.65°; 28 of 192 points under 50° | caught: pm_dm 43.15° at ff/bcs, 3.6 V, -40 °C, tail code 3, ICM code 2; 64 of 192 points under 50° |
| ccm2_removed | both CCM2 left out of the schematic and the capacitor bank | pm_cm2 51.4° at ff/bcs, 3.6 V, -40 °C, codes 3/3 | pm_cm 49.49°; 9 of 192 points under 50° | not caught: pm_cm2 53.0° at ff/bcs, 3.6 V, -40 °C, codes 3/3, listed as `aaf:faults:ccm2_removed` |
| rcm_open_pm_cm | one RCM2 segment left open at its cm2 end in the resistor bank | | | not caught: pm_cm rises to 71.9° at ff/bcs, 3.6 V, -40 °C, codes 3/0, listed as `aaf:faults:rcm_open_pm_cm`; rcm_open_lvs catches the open |

ccm2_removed failed its row narrowly on the schematic, because the sizing takes CCM2 of the ladder's least 0.1 pF. On the extracted top the same fault leaves pm_cm2 at 53.0°, 15.4° under the clean top, so the row still holds and the fault stands listed. An opened resistor of a bypassed pair halves both the pole and the zero of its sense network and leaves the loop's DC and high-frequency gain as they were, so rcm_open_pm_cm raises the margin, as the plan predicted.

## Closed bench

`benches/closed.sp` is the deck of the `closed` bench of `signoff/aaf.toml`, a plain ngspice deck that also runs alone from `benches/` on `build/netlist/aaf.spice`. Under signoff, `benches/reduced.py closed` runs it on the reduced netlist with the corner's header in place of its own models and settings, and judges the run as `benches/closed_post.py` does. The start-up and trim decks run the same way. It drives the filter as the loop bench does (250 Ω per side behind a 1 F block, 1 pF loads, the 20 µA reference sink and static trims from the `trim_tail` and `trim_icm` parameters). The mixer resistors are noiseless, because the noise row limits the filter's own noise. A 0 V source in series with each input pin measures the current that enters the block, and a floating current source between the two inputs drives the AC and noise runs.

| Figure | Definition |
|---|---|
| `idd_ma` | current drawn from vdd at the operating point |
| `f3db_mhz` | where the differential transimpedance falls 3 dB below its value at 100 kHz |
| `zin_ohm` | the larger of the two per-node \|Zin\| at 5.6 MHz, the pin voltage over the current entering the pin |
| `in_pa` | per-node input-referred current noise, the rms average over 100 kHz to 5.6 MHz of twice the differential PSD |
| `alive` | 1 when the operating point passes its check |

ngspice allows no measure on a noise analysis, so the deck averages a linear sweep of 500 points itself, and the post script `benches/closed_post.py` averages the written spectrum again by the trapezoid rule and prints `in_pa` from it. A missing or garbled spectrum fails the run. The deck refuses an output within 0.5 V of vdd, and the post script a supply current under half the sizing's least predicted supply current. Either prints `alive = 0` with figures that fail every row (0 MHz, 1e9 Ω, 1e9 pA/√Hz and 1e9 mA) and a line that says why.

`tests/test_closed_bench.py` runs the deck on ideal amplifiers in `tests/cases/closed/`: |Zin| of a 100 V/V amplifier is |Zf|/101 = 20.91 Ω, the noise of Rf alone is sqrt(4kT/Rf) = 2.575 pA/√Hz at 27 °C, integrating OTAs of 120 and 270 MHz around 2.5 kΩ and 8.6 pF give 4.51 and 5.78 MHz (design review R5), unequal feedback capacitors report the larger |Zin| in either order, and outputs at the rail read `alive = 0`. It checks `idd_ma` of the sized filter at tt, 3.3 V and 27 °C against the sum of the sizing's branch currents within 1 %. It also runs the bench through `signoff sim` over the rows' grid and compares every figure with the sizer's prediction at the same point (from `build/sizing/aaf_grid.json`). A figure more than 10 % away must stand in `signoff/pending` as `agreement:closed:ROW:CORNER:TEMPERATURE`, and a listed row that no longer misses fails the test.

On the extracted top cell, in the clean-clone CI run of `signoff run signoff/aaf.toml -v`, the closed bench gave the figures below at every point of each row's grid. The schematic's figures come from the last run that judged the schematic.

| Row | Limit | Extracted worst | Where | Schematic worst | Where |
|---|---|---|---|---|---|
| zin | ≤ 100 Ω | 44.37 Ω | ss/wcs, 3.0 V, 125 °C, codes 0/0 | 41.70 Ω | ss/wcs, 3.0 V, 125 °C, codes 0/0 |
| noise | ≤ 23.2 pA/√Hz | 19.51 pA/√Hz | ss/wcs, 3.0 V, 125 °C, codes 0/0 | 21.09 pA/√Hz | ss/wcs, 3.0 V, 125 °C, codes 0/0 |
| f3db | 5.6 to 11 MHz | 5.728 to 9.086 MHz | ss/wcs, 3.0 V, 125 °C, codes 0/0 (low) | 6.138 to 9.918 MHz | ss/wcs, 3.0 V, 125 °C, codes 0/0 (low) |
| idd | ≤ 3.5 mA | 2.489 mA | ff/bcs, 3.6 V, -40 °C, codes 3/3 | 2.584 mA | ff/bcs, 3.6 V, -40 °C, codes 3/3 |

The extracted noise lies below the schematic's, because the kit's model gives 84 one-finger instances less drain-current noise than one instance of 84 fingers. The low end of f3db falls from 6.138 to 5.728 MHz and keeps 2.3 % to its limit. In the closed bench's comparison of `tests/test_closed_bench.py` (`signoff sim signoff/aaf.toml closed --schematic`) the largest difference of the 225 figures of the four rows from the prediction at the same point is -2.1 %, in noise at ff/bcs, 3.0 V, 125 °C, so no agreement row is listed.

### Tail faults

One patch, `tests/faults/tail_quartered.patch`, writes the tail MT with a quarter of its fingers into the sizing after the search (third review T3), and two [[fault]] entries judge it on noise and zin. The trim legs keep their fingers, so at tail code 0, where both rows are worst, the tail carries a quarter of its current. An earlier version quartered the finger width of MT and its legs, which the mirror bank cannot draw, because every finger of its row shares the reference's width. The rebuilt layout of the present patch passes LVS against its schematic (53 devices).

| Fault | Sizer's prediction (width quartered, schematic) | Schematic, width quartered | Extracted top, fingers quartered (reduced closed bench at ss/wcs, 3.0 V, 125 °C, codes 0/0) |
|---|---|---|---|
| tail_quartered_noise | 33.85 pA/√Hz at fs/typ, 3.0 V, 125 °C, codes 0/0 | 33.67 pA/√Hz at ss/wcs, 3.0 V, 125 °C, codes 0/0; 48 of 72 points over 23.2 | 32.92 pA/√Hz; in the clean-clone CI run 33.03 pA/√Hz at ff/bcs, 3.0 V, 125 °C, codes 0/0, 36 of 72 points over 23.2 |
| tail_quartered_zin | 169.0 Ω at ss/wcs, 3.0 V, 125 °C, tail code 0, ICM code 3 | 168.4 Ω at ss/wcs, 3.0 V, 125 °C, tail code 0, ICM code 3; 29 of 72 points over 100 Ω | 184.8 Ω; in the clean-clone CI run 189.1 Ω at ss/wcs, 3.0 V, 125 °C, tail code 0, ICM code 3, 28 of 72 points over 100 Ω |

Both fail their rows. zin fails by far more than the 105 to 120 Ω that the third review estimated, because M5 and M6 mirror M3 and lose three quarters of their current with the tail.

## Start-up and trim benches

`benches/startup.sp` is the `startup` bench, a transient deck of two cases in one ngspice run. It first finds the reference point with `.op` and `.nodeset` at the sized output voltage. Then it runs the two cases, each from vdd at 0, with the mixer branch coupled through 10 pF instead of the 1 F block so that the inputs can charge within the ramp:

| Case | Stimulus | Judged at |
|---|---|---|
| ramp | vdd rises from 0 in 10 µs with the 20 µA reference flowing | 30 µs, 20 µs after the ramp |
| late | vdd rises the same way with the reference at zero, the block sits unbiased at full vdd, and the reference rises from 30 to 40 µs (second review S1) | 60 µs, 20 µs after the reference reaches 20 µA |

A case settles when both outputs and the tail node end within 20 mV of the reference point. The bench prints `settled_ramp`, `settled_late` and `settled`, which is 1 only when both settle. The reference counts only when it passes the operating-point check (third review T1), judged from the vdd source and the output voltages alone so that it also works on the extracted filter: the deck refuses an output within 0.5 V of vdd, and the post script `benches/startup_post.py` a supply current under half the sizing's least predicted one. A refused reference gives `settled = 0` even where every case ends on it. The cases start from vdd at 0 because ngspice applies `.nodeset` to a transient's initial point as well, and a start from the sized voltages would hide the state that the start-up path has to leave.

`benches/trim.sp` is the `trim` bench. It steps both trims over their 16 pairs of codes with `alterparam` and `reset`, one operating point a pair, and prints the output common mode, the supply current, the tail VSD and the output drop under vdd at each pair. Its post script `benches/trim_post.py` prints `cm_range_mv`, the smaller of the upward and downward reach of the output common mode from its value at the nominal codes 1/1, and `tail_vsd_mv` at the pair with the highest common mode. A pair with an output within 0.5 V of vdd or less than half the least predicted supply current sets `cm_range_mv` to 0 with the reason. The tail VSD comes from node voltages, so it is read on every netlist. The tail's VDSAT needs device parameters, which only the schematic names, and `make op` judges VDS - VDSAT of MT on the schematic at the extreme codes of both trims, 94.9 mV at its worst.

`tests/test_startup_path.py` runs the start-up deck on ideal cases in `tests/cases/startup/`: an output that ends 19 mV from the reference settles, and one 21 mV above or below it does not; outputs at vdd on which every case ends, and a supply of 30 µA, give `settled = 0`. It then runs the bench through `signoff sim` at 3.0 and 3.6 V, -40 and 125 °C, in tt, ss and ff, at trim codes 0 and 3 of both trims (48 runs, second review S2), and requires every run to settle. It also requires the output pull-downs to carry under 10 nA at the reference point of each of those corners. `tests/test_trim_bench.py` checks the reach with unequal upward and downward reach in both orders, and the step a code against ICM step × RCM2/2.

In `signoff run signoff/aaf.toml -v` on this machine the schematic gave:

| Row | Limit | Measured | Where | Sizer's prediction |
|---|---|---|---|---|
| startup | = 1 | 1 at all 12 points | 3.0 V, -40 °C, tt, ss and ff, codes 0 and 3 of both trims | not predicted |
| trim_range (stretch) | ≥ 100 mV | 104.4 mV, least of 18 points | ff/bcs, 3.6 V, -40 °C | 105 mV at ff/bcs, 3.0 V, -40 °C |

The S2 matrix in the tests settles at all 48 runs. The startup row stays pending until the filter is laid out.

### Start-up fault

`startup_path_removed` (`tests/faults/startup_path_removed.patch`) leaves the four start-up devices out of the schematic, in either writer, and must fail spec:startup. In `signoff run signoff/aaf.toml -v` on the present sizing it read 0 at all 12 points of the row. Run by hand on the sizing before the wiring budget, on the startup row's 12 points with `signoff sim signoff/aaf.toml startup --schematic` in a patched copy, both cases failed at every point. At 7 points (ICM code 0 in every corner, and tt with both codes at 3) the reference point was alive and each case ended 1.0 to 1.4 V from it, in the all-off state. At the other 5 (ICM code 3 at ss and ff, and tt with tail code 0 and ICM code 3) the `.nodeset` reference itself landed in the all-off state, outputs at 3.0 V and 20 µA of supply, so it was refused.

## Monte Carlo bench

`benches/mc.sp` is the `mc` bench of `signoff/aaf.toml`. `signoff run` draws the kit's mismatch with fixed seeds for the 40 samples that the psrr and offset rows name, at the typical corner, and runs the deck once a sample. The filter is driven by a differential voltage source behind 250 Ω and a 1 F block on each side, with 1 pF loads, the 20 µA reference sink and trim codes 1/1.

| Figure | Definition |
|---|---|
| `offset_mv` | v(voutp) - v(voutn) at the operating point |
| `signal_gain` | \|v(voutp,voutn)\| per volt of the differential source at 1 MHz, a dimensionless voltage gain (second review S3) |
| `supply_gain` | \|v(voutp,voutn)\| per volt on vdd at 1 MHz |
| `psrr_db` | 20·log10 of the signal gain over the supply gain, the supply gain taken at no less than 1 µV/V |
| `alive` | 1 when the operating point passes its check |

The offset is referred to the OTA's input. At DC the 1 F blocks leave Rf as the only path from each output to the opposite input, so the filter follows its OTA's input offset with a gain of A/(1 + A), and the differential output is that offset to within 1/A. A sample without mismatch has no supply gain at all, so the floor of 1 µV/V turns it into a large finite PSRR, about 140 dB, instead of inf. The deck refuses an output within 0.5 V of vdd and the post script `benches/mc_post.py` a supply current under half the least predicted one. Either prints `alive = 0` with a PSRR of 0 dB and an offset of 1e9 mV.

`tests/test_mc_bench.py` checks the deck on an ideal amplifier whose p input sees vdd/3300 in series: it reads a signal gain of 10 V/V (Rf/Rs), a supply gain of 11/3300 (the noise gain 1 + Rf/Rs on the coupled 1/3300), a PSRR of 69.54 dB and an offset of 1 mV (3.3 V/3300 at DC, where the noise gain is 1). The same circuit driven by a floating current source, as the f3db row is, would read 5000 V/A and a PSRR 54 dB too good, which the test shows the hand value refuses. Outputs at the rail read `alive = 0`.

`make histograms` (also run by `make signoff` and by CI after the sign-off) draws `build/mc/psrr.png` from the psrr row of `build/signoff/aaf/spec/values.csv` and `build/mc/offset.png` from the samples' run logs, because values.csv holds the offset row as its σ alone. A sample that is missing or garbled in either stops it with an error.

In `signoff run signoff/aaf.toml -v` on this machine (40 samples) the schematic gave a worst PSRR of 56.3 dB (sample 11), against the stretch limit of 40 dB, and an offset σ of 1.27 mV, against 2 mV. The sizer predicts neither, because its model has no mismatch.

## Input pair

The input pair (cell `input_pair`) holds M1 and M2 of the OTA. Both take the size of M1 in `build/sizing/aaf.json`, which `design/input_pair.toml` names, so the cell follows the sizing. The present sizing gives each device 84 fingers of 4.82 µm / 0.5 µm.

| Port | Description |
|---|---|
| gate_p, gate_n | gates of M1 and M2, the virtual-ground inputs vinp and vinn in the filter |
| drain_p, drain_n | drains of M1 and M2, to the first-stage loads |
| source | common source, fed by the tail current source |
| vss | ptap guard ring |

The cell is drawn by `layout/pair.py`, the module of all four pairs of the OTA. Each device is split into two-finger units (42 with the present sizing), and the units are placed in one row in the order ABBA ABBA and so on, so both devices share one centroid. The finger count must therefore be a multiple of 4, and a finger must be wide enough for the three Metal2 straps. Neighbouring units share their source diffusion. A two-finger dummy unit at each end has its gates, drain and source on the common source, so LVS drops it. Gates of M1 are strapped above the row and gates of M2 below it, and three Metal2 straps across the row collect the source and the two drains. The gates leave the cell on Metal2 to the left and the source and drains to the right.

The n-well of the pair is closed by an ntap ring tied to the common source, so the pair has no body effect and the tail keeps its headroom. A ptap ring at vss surrounds the well. With the present sizing the cell is 2208.8 µm² (`input_pair.area_um2` of `signoff run signoff/aaf.toml --only drc,lvs,pex`), and DRC, LVS and extraction pass.

The schematic `build/netlist/input_pair.spice` is written by `generator/input_pair.py` from the same design file. It gives the pair's bulk as the common source, so a well tied elsewhere fails LVS.

## Device cells

Every device of the filter lies in one of nine cells: seven hold the transistors of the OTA, and two banks hold the resistors and capacitors. Each is drawn by `make layout` from `build/sizing/aaf.json`, so a new sizing redraws it. `generator/cells.py` writes each cell's schematic from the same sizing, with the cell's devices exactly as the filter schematic has them, and the cell's ports named as the filter's nets. The filter schematic `build/netlist/aaf.spice` stays flat, because LVS flattens the layout and the loop bench cuts devices inside the aaf subcircuit.

| Cell | Devices | Ports | Pattern | Size (µm) | Area (µm²) |
|---|---|---|---|---|---|
| input_pair | M1, M2 | gate_p gate_n drain_p drain_n source vss | ABBA of two-finger units, dummies at both ends, n-well tied to the common source, ptap ring at vss | 161.46 × 13.68 | 2208.8 |
| nmos_load_pair | M3, M4 | o1p o1n cm1 vss | ABBA of two-finger units, dummies at both ends, ptap ring at vss | 52.30 × 8.51 | 445.07 |
| nmos_stage_pair | M5, M6 | voutp voutn o1p o1n vss | as above | 22.30 × 8.86 | 197.58 |
| pmos_load_pair | M7, M8 | voutp voutn cm2 vdd vss | as above, in an n-well with an ntap ring at vdd inside a ptap ring at vss | 189.62 × 13.73 | 2603.5 |
| mirror_bank | MR, MT, MT_LEG0, MT_LEG1, MCM, MCM_LEG0, MCM_LEG1, MS_BIAS | ibias tail tail_leg0 tail_leg1 cm2 icm_leg0 icm_leg1 startup vdd vss | one row of the 1 µm fingers with vdd sources, MR's fingers between MT's, dummies at both ends, ntap ring at vdd inside a ptap ring at vss | 118.06 × 14.93 | 1762.6 |
| trim_logic | the inverter, pass and off switches of each trim bit | trim_tail0 trim_tail1 trim_icm0 trim_icm1 tail_leg0 tail_leg1 icm_leg0 icm_leg1 ibias vdd vss | one column a bit, the PMOS in an n-well with an ntap ring at vdd, the NMOS below it, a ptap ring at vss around both | 13.97 × 14.60 | 203.96 |
| startup | MS_SENSE, MS_PULL_P, MS_PULL_N | startup cm1 voutp voutn vss | the pull-downs mirrored about the centre line over the sense device, ptap ring at vss | 6.76 × 7.15 | 48.334 |
| resistor_bank | Rf, Rz, RCM1, RCM2 of both sides | voutp voutn vinp vinn o1p o1n zp zn cm1 cm2 vss | rppd strips mirrored about the centre line, each P/N pair in one row with a shorted dummy at each end (A B B A of RCM1's two segments a side, A B of the others), ptap ring at vss | 55.82 × 39.85 | 2224.4 |
| capacitor_bank | Cf, Cc, CCM1, CCM2 of both sides | vinp vinn voutp voutn o1p o1n zp zn cm1 cm2 | cap_cmim between Metal5 and TopMetal1, Cf's four units a side in a 2 × 4 array of rows A B B A and B A A B, Cc, CCM1 and CCM2 mirrored about the centre line in a row below it | 155.00 × 108.45 | 16811 |

The areas are the `CELL.area_um2` figures of `signoff run signoff/aaf.toml -v` on this machine, in which every cell passed the kit's DRC deck, LVS with pins and device sizes, and RC extraction, and `make check` passed the guard-ring rule on each.

The four pairs are drawn by one module, `layout/pair.py`, which places two-finger units in the order ABBA with a shorted dummy unit at each end, so both devices of a pair share one centroid. The finger count of each pair device must therefore be a multiple of 4, which the sizer keeps. Sources run on the middle Metal2 strap and the two drains on straps mirrored about it, and the gates leave to the left on one port where both share a net. The mirror bank splits MT into groups of two-finger units with MR's units placed between them, so the reference shares the tail's gradients, and it ends its diffusion where a device with an odd finger count (MCM, MS_BIAS) needs it. The resistor bank gives each resistor of a pair the same wire on each layer and the same vias in series, so the extracted wiring of P and N agrees to the milliohm (19.3 Ω in series with each Rf, 5.5 Ω with each Rz). A pair of one segment a side, drawn A B between its dummies, cannot share a centroid, so Rf, Rz and RCM2 keep P's centroid 2.0, 5.0 and 1.5 µm from N's along their rows. These three cases of `tests/test_resistor_bank.py` are listed misses. The capacitor bank keeps every top plate on TopMetal1 and every bottom plate on Metal5, with no wire of another net under any plate, and the two Cf sides share one centroid. Cf's unit count is set in `design/aaf.toml` (`cf_units`, 4) and must be a multiple of 4 for the array. Each cell refuses a sizing with a device left out, a width that is not a number, or a size that its pattern cannot hold, with an error that names the device, and it writes no GDS then.

`make pictures` renders `doc/nmos_stage_pair.png` and `doc/mirror_bank.png` from the GDS with the kit's layer colours:

![nmos_stage_pair](doc/nmos_stage_pair.png)

![mirror_bank](doc/mirror_bank.png)

The tests draw each cell in a temporary folder and read the GDS back: in each pair the centroids of the A and B fingers coincide within 5 nm and a dummy unit stands at each end, each device's finger count, finger width and length equal the sizing's, every finger of MR lies within the span of MT's fingers, each resistor's segments and each capacitor's units equal the sizing's, no shape of another net lies under a capacitor plate, and bad sizings are refused. `tests/test_cells_netlist.py` compares every device of each cell's schematic with the filter schematic in nets, W, L and fingers.

## Top cell

`layout/aaf.py` places the nine cells as `make layout` drew them and routes the filter into `build/gds/aaf.gds`. It reads each cell's GDS and its labelled pins, so a new sizing that changes a cell's size moves the floorplan with it. Every cell is centred on the vertical axis except the start-up cell and the trim logic, which have no P and N sides. From the bottom up the rows are the capacitor bank, turned over so that its pins face up, the resistor bank, the first-stage load with the start-up cell beside it, the second stage, the input pair, the second-stage load and the mirror bank with the trim logic. `make pictures` renders the floorplan from the GDS with each cell named:

![floorplan](doc/aaf.png)

| Port | Metal | Edge |
|---|---|---|
| vinp, vinn | Metal3 | left, carried on from the input pair's gates |
| voutp, voutn | Metal3 | right, carried on from the second stage's drains |
| ibias, trim_tail0, trim_tail1, trim_icm0, trim_icm1 | Metal4 | top |
| vdd, vss | TopMetal1 | right, at each supply's star |

Cell wiring stays on Metal1 and Metal2. Between the cells every net runs on one vertical Metal4 trunk beside the widest cell, the inputs, cm2 and the quiet ground on the left and the other nets on the right, with Metal3 branches across. P and N nets run side by side on the same layers, but not at equal length: where a cell brings both sides out on one edge (the pairs) or on opposite edges (the banks), one side crosses the block and the other does not. In `make wiring` on the extraction of `signoff run signoff/aaf.toml` the N side's total differs from the P side's by +7.7 % on vin, -3.9 % on o1 and -7.0 % on vout (17, 6 and 22 fF). No top-level wire of another net enters the capacitor bank's area, so nothing passes under a MIM capacitor. The capacitor bank's pins rise on their own TopMetal1 or Metal5 into a channel of six Metal3 levels under the resistor bank. cm1 runs as one Metal4 line from the capacitor bank over the resistor bank's tap to the first-stage load, so the RCM1 junction sits beside the M3/M4 gates. The top cell labels every port and the inner nets cm1, cm2, tail, o1p and o1n on metal.

The supplies are drawn as stars. The source straps of the first-stage load, the second stage, the second-stage load and the mirror bank are covered with Metal3 and Via2 along their length, and each reaches its supply port on a TopMetal1 route of its own. The two NMOS pairs keep their guard rings off their source straps, and the rings reach the port through the quiet ground trunks. On the first extraction, where both NMOS stages shared their ground wiring, the first-stage common-mode loop read as positive feedback at every -40 °C point of tt. A solve of that netlist's vss resistor network put 0.49 Ω in the ground path of both M3/M4 and M5/M6, so the second stage's current moved the sources of M3 and M4, and that loop through gm5, the shared ground and gm3 outweighed the first-stage common-mode loop. Shorting the vss wiring of that netlist gave back the schematic's loop. With the stars and the untied rings, the same solve finds 9.5 mΩ shared, the port's own tap.

`make wiring` reads the extracted top of the last sign-off run and sums the wiring capacitance of each budgeted net to ground and to every other net (`amethyst_sizer/wiring.py`). It writes `build/layout/wiring.md` and `wiring.json` and fails when a net exceeds its budget in `design/aaf.toml`. It also compares the two sides of each pair.

## Matched resistor pair

The matched pair (cell `rpair`) holds two 250 Ω rppd resistors, A and B, that must match within 0.3 % in at least 95 % of 200 fixed-seed mismatch samples (row match_yield of `signoff/rpair.limits.toml`). Each resistor is made of equal rppd strips in parallel, and the strips of both resistors are interdigitated in one row, so A and B share one centroid.

| Port | Description |
|---|---|
| a1, a2 | the two ends of resistor A |
| b1, b2 | the two ends of resistor B |
| vss | ptap guard ring and the rppd body terminal |

### Sizing

`make sizing` also runs `amethyst_sizer/pair.py` on `design/rpair.toml` and writes `build/sizing/rpair.json` and the report `build/sizing/rpair.md`. The sizer measures the mismatch of the kit's own model (`cornerRES.lib res_typ_mismatch`). One ngspice run on one thread holds 2000 pairs of one-strip resistors of each of two sizes, with a fixed seed (`.option seed`). A second run of the same deck with the plain `res_typ` library must show no spread. The σ of the relative difference is fitted to the mismatch terms of the r3_cmc model:

σ² = s²·(A² + B²·(1/w + 1/l))/(N·w·l)

Here w and l are the strip width and length in µm, N is the strip count of one resistor and s is the share of a strip's resistance outside its contact heads, which do not vary. The Pelgrom coefficient of Section 4.3 of the reference dissertation (2 %·µm) is context only.

The sizer then takes the least area whose predicted pair σ is 0.12 % or less. It gives the share of pairs within 0.3 % for a normal difference of that σ, and the binomial probability that at least 190 of 200 samples lie inside. A size whose probability is under 0.99 is refused (design review R8), and the sizer then exits with 1 and writes nothing. Because the edge term falls with width, the least area always comes with the fewest and widest strips, two per resistor.

In `make sizing` on this machine (8 cores, 4.4 s wall and 7.7 s CPU) the sizer gave:

| Figure | Value |
|---|---|
| A | 2.140 %·µm |
| B | 1.361 %·µm^1.5 |
| σ of 1 µm × 4 µm strips, 2000 pairs | 1.229 % |
| σ of 8 µm × 32 µm strips, 2000 pairs | 0.137 % |
| strips of each resistor | 2 of 9.4 µm × 17.83 µm in parallel, 500.0 Ω each |
| resistor | 249.99 Ω, 335.2 µm² |
| predicted pair σ | 0.1189 % |
| predicted share within 0.3 % | 98.84 % |
| probability that 190 of 200 samples pass | 0.99997 |

A pair of 250 µm² per resistor is refused. With the review's coefficient it has a σ of 0.152 % and a pass probability of 0.62, and with the measured coefficients 0.138 % and 0.96.

### Layout and schematic

`layout/rpair.py` draws the cell from the kit's rppd PCell with the strips of `build/sizing/rpair.json` in the order D A B B A D, where D is a dummy strip whose two ends are both tied to vss, so that LVS drops it. A closed ptap ring at vss surrounds the row. The ends of the A strips and of the B strips are joined by Metal buses above and below the row. Because the ABBA row puts A's strips at the ends, equal bus lengths would leave A about 0.13 % low in the extracted netlist. The ports of A are therefore moved out along their buses by 1/N of the strip pitch, which gives both resistors the same bus resistance, and the extracted pair then differs by 0.004 % without mismatch. `generator/rpair.py` writes the schematic `build/netlist/rpair.spice` from the same sizing, with each resistor as one rppd of N strips in parallel (m = N) and no dummies.

In `signoff run signoff/rpair.toml` on this machine, DRC, LVS and extraction with wire resistance pass, and the cell is 1999.2 µm² (`rpair.area_um2`).

### Bench and result

`benches/match.sp` is a plain ngspice deck that runs alone as well as under `signoff`. It drives both resistors from {vdd} into 0 V sources and prints `mismatch_pct`, which is 200·(IB - IA)/(IA + IB), the difference of the two resistances over their mean in percent, and `within`, which is 1 when its magnitude is 0.3 % or less. A resistor that carries no current stops the deck with an error, so an open pair can never read as matched. The locked row match_yield takes the mean of `within` over 200 samples at the typical corner on the extracted netlist. `signoff/rpair.toml` adds a stretch row, match_sigma, that prints the σ of `mismatch_pct` over the same samples, so that the sizer's σ can be compared with a second simulation. `tests/test_match_bench.py` runs that comparison through `signoff sim` and requires agreement within 20 %.

| Figure | Sizer | `signoff run signoff/rpair.toml`, 200 samples on the extracted pair |
|---|---|---|
| pair σ | 0.1189 % | 0.1124 % |
| share within 0.3 % | 98.84 % | 100 % (200 of 200) |

The run ends in `SIGNOFF PASS`.

## Guard-ring rule

The kit's DRC deck does not require guard rings, so the project checks them itself. `make check` runs the check on the resistor pair and on every cell of the OTA:

```
.venv/bin/python checks/guard_ring.py build/gds/input_pair.gds [--top CELL] [--ptap-net vss] [--ntap-net vdd]
```

Every NMOS and every poly resistor body must lie inside a closed ptap ring tied to vss. Every PMOS must lie inside a closed ntap ring in its own n-well, and that n-well must lie inside a closed ptap ring tied to vss. An ntap ring is tied to vdd, or to a net wired to a source or drain of every PMOS that it encloses, which is how the input pair's well is tied to its common source. A ring is closed when its tap diffusion has a hole, so a gap of one grid step opens it. Nets are named by the text labels on Metal1 to Metal3 (layers 8/25, 10/25 and 30/25).

Each violation is printed with its place in µm, and the last line is `guard_ring: PASS`, `guard_ring: FAIL` (exit 1) or `guard_ring: ERROR` (exit 2) for a layout that cannot be judged, such as a missing or garbled GDS or a cell with nothing in it. A cell of MIM capacitors alone, such as the capacitor bank, holds nothing that the rule covers and passes with a line that says so.

| Message | Meaning |
|---|---|
| `nmos at (x, y): not inside a closed ptap ring` | the NMOS has no closed substrate ring |
| `pmos at (x, y): not inside a closed ntap ring` | the PMOS has no closed ring in its own well |
| `pmos at (x, y): n-well not inside a closed ptap ring` | the well of the PMOS has no closed substrate ring |
| `rppd at (x, y): not inside a closed ptap ring` | the resistor body has no closed substrate ring (rhigh and rsil are named alike) |
| `ptap ring at (x, y): tied to NET, not to vss` | the substrate ring is on the wrong net |
| `ntap ring at (x, y): tied to NET, not to vdd or the source of its devices` | the well ring is on the wrong net |

The planted fault `guard_ring_removed` (`tests/faults/guard_ring_removed.patch`) removes the ptap ring around the input pair in a copy of the project. The sign-off run's faults check builds that copy and requires this check to fail it with `n-well not inside a closed ptap ring`.

## Tests

`make test` runs pytest on the built tables, passives, junctions and sizing, with one pytest-xdist worker a core (the `test` extra of `pyproject.toml`). Every test that draws a layout or starts `signoff sim` works in a folder of its own, so the workers never share a file. Beside the tests of each step, `tests/test_planted_faults.py` checks that the tests can catch the faults they are written for. Each patch in `tests/faults/suite/` plants one fault, begins with a line that says it is a deliberate test bug and names the tests that must fail in `Caught by:` lines. The test copies the Python sources into a temporary folder, applies the patch, re-sizes the filter where a `Build:` line asks for it, and requires every named test to fail there. A build that fails counts as no catch.

A test that fails on the product as it is stays in and is listed in `signoff/pending` as a row `miss:NODE` with its figures, where NODE is the test's pytest node id (for example `miss:tests/test_nominal_point.py::test_return_ratios[cm1]`). `tests/conftest.py` marks each listed test as an expected failure, strictly, so a listed miss does not fail `make test`, and a listed test that starts to pass fails until its row is removed. `tests/test_listed_misses.py` requires every row to name a test that exists and to give its figures.

## Sign-off, pending list and release

`signoff/aaf.toml` and `signoff/rpair.toml` include the locked limits and add the cells, benches and faults. The filter's top cell `aaf` is laid out, so DRC, LVS and RC extraction check it like its cells, and every row of the specification is judged on its extracted netlist: gain_dc, pm_dm and pm_cm by the loop bench, zin, noise, f3db and idd by the closed bench, startup by the start-up bench, and the stretch rows by the trim and Monte Carlo benches and the cell's area. The resistor pair is built whole, and its run ends in `SIGNOFF PASS`.

`signoff/pending` is the one list of what is not built or not met. A row is dropped only when its item is built and met. A row that waits for the layout names the layout's item alone (`aaf:spec:gain_dc`, never `aaf:spec:gain_dc*`), so the /schematic item stays judged, and a schematic that stops meeting its row ends the run in `SIGNOFF FAIL`. The rows of the design review that wait for a bench carry their rule in the bench's row. A release is cut only when `signoff/pending` is empty. A row that stays unmet after three recorded attempts is printed as unmet with its best figure, and it still blocks the release. The rows of the next release stay in the list, so they are built before any release.

## CI

`.ci/run` installs the Python packages (in `.venv` and, for Hdl21, `.venv-hdl21`), builds the gm/ID tables, the sizing, the schematics and the layouts from source, and runs the guard-ring check, `make op` and `make agreement`. It then runs the tests on one worker a core beside `signoff run signoff/aaf.toml`, whose fault step gives each fault one core. After the filter's sign-off it runs `make wiring` and `make reduction` on that run's extracted netlist and figures, then signs off the resistor pair and prints `signoff/pending`. It fails when a step fails or a sign-off verdict is FAIL, and it prints the wall and CPU time of each step.

### CI time budget

CI must end within an hour on the project's 8-core machine, and signoff gives each of the 15 faults one core, so the fault step lasts as long as its longest fault. On the extracted top, with 550 one-finger transistors and about 3900 wire resistors against 35 devices in the schematic, every deck spent most of its time in ngspice's gmin stepping. These steps were taken in order, each timed on one ngspice thread:

| Step | What was done | Measured |
|---|---|---|
| First placement | the benches on the extracted top before the supply stars, tt, 3.3 V, 27 °C, codes 0/0, `signoff sim` | loop 12.9 s, closed 16.0 s, start-up about 92 s and trim about 73 s a run (the last three side by side) |
| 1 | 500 direct Newton steps (`[spice] options`), and no `op` of the loop bench's own (`keepopinfo`) | closed 16.0 s to 9.1 s with the same figures; the loop bench could not skip the operating point that each AC run solves again, since ngspice skips it only for a linear circuit |
| 2 | `reduce()` of `benches/loop.py`: resistors under 1 Ω shorted, each wire mesh replaced by resistors between its ports, fingers on the same meshes merged (515 transistors into 46) | loop runs of 1.6 to 7.1 s on an idle core against 71 to 146 s extracted; a closed run of 3.6 s at ff/bcs, 3.6 V, -40 °C against 103 s; a start-up run of 11.4 s |
| 3 | the differential and common-mode injections in shared sweeps | dropped: it saved 0.15 s a run after step 2, and a 5 % lopsided stand-in read pm_dm up to 0.47° high |
| 2b | the loop bench's operating point solved once and every AC run started from all its node voltages | a reduced loop run at ff/bcs, 3.6 V, -40 °C, codes 3/3 from 8.2 s to 1.4 s of ngspice time, the same figures |
| 4 | pytest on one worker a core (414 s against 1034 s serial on an idle machine), beside `signoff run` | see the CI log |

The closed, start-up and trim benches run their decks on the same reduced netlist through `benches/reduced.py`. The Monte Carlo bench never merges fingers, because each finger carries its own mismatch, so it runs on the extracted netlist as it is. `make reduction` (`benches/reduction.py`) checks the reduction after every sign-off run. At the worst point of pm_dm and pm_cm on each corner it runs the loop bench on the reduced and on the extracted netlist and fails where pm_dm, pm_cm1 or pm_cm2 moves by more than 0.5°. At the worst points of zin, noise, idd and both ends of f3db it does the same for the closed bench with a band of 1 %. On the first run of the check, the wire meshes of vss and vdd shorted whole had moved pm_cm1 by -1.0 to -1.3°, which is why the supply meshes keep each port's resistance to the supply pin. In `make reduction` of the clean-clone CI run the six loop points agreed within 0.026° (reduced runs of 4.4 to 8.0 s against 24.5 to 130.5 s extracted, eight side by side) and the six closed points within 0.072 %.

## Repository

| Folder | Contents |
|---|---|
| `amethyst_sizer/` | gm/ID tables, lookup, lookup accuracy, charts, design equations, kit passives and junctions, the sizer, the pair sizer and the agreement run |
| `design/` | design files of the cells |
| `benches/` | ngspice testbenches and bench scripts: the loop, closed, start-up, trim and Monte Carlo benches and the operating-point check of the filter, and the match bench of the resistor pair |
| `layout/` | one KLayout cell per file, with the shared drawing helpers in `kit.py`, the pair module `pair.py`, the small-device helpers `small_devices.py` and the picture script `picture.py` |
| `generator/` | schematic writers: the Hdl21 generator of the filter, its plain fallback, the filter's device cells, and the input pair and resistor pair |
| `checks/` | the project's own layout rule checks |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest, with `cases/` for the project's own inputs, `faults/` for planted faults and `faults/suite/` for the faults that the tests themselves must catch |
| `doc/` | the design review table, the gm/ID charts and the pictures of two cells |
