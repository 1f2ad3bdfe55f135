Design review
=============

The anti-aliasing filter and the matched resistor pair were taken through a design review of the architecture before any design work began. The table gives each finding raised there, the fix adopted for it and the test or run that covers it, with its present status. No limit, corner or grid point of the specification was eased by any fix. The project now holds the repository skeleton and CI, the input_pair cell carried through the drc, lvs and pex steps of ``signoff run``, the guard-ring rule check ``checks/guard_ring.py`` with its tests, the gm/ID tables with their lookup, the design equations, the worst-case sizer and the matched resistor pair, signed off. Most tests therefore belong to steps that are not built yet, and the status column names the step.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 21 12

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1
     - high
     - The 1 µF DC block charges with τ = 2.75 ms, which leaves every design unsettled at 20 µs, and an operating point found on the all-off state lets a dead filter read 1.
     - The start-up bench couples the mixer branch through 10 pF. Its reference point comes from .op with .nodeset at the sized voltages and counts only when the tail current is within 10 % of its sized value and both outputs sit at least 0.5 V below vdd.
     - The startup row at every corner and the extreme trim codes. The startup_path_removed fault must read 0.
     - The start-up bench couples the mixer branch through 10 pF and judges both outputs and the tail against a reference point that must pass the operating-point check of third review T1. startup/schematic is 1 at all 12 points of the row, and startup_path_removed fails every one of them.
   * - R2
     - high
     - At 1 kHz the 1 µF block raises the feedback factor from 0.0909 to 0.1076, which overstates gain_dc by 1.46 dB and lets a 46.6 dB OTA pass.
     - gain_dc is read in the loop bench as the gain from the input-pair gates to the outputs at 1 kHz, which needs no feedback factor. The AC benches use a 1 F block.
     - An ideal 48.0 dB amplifier with the mixer branch reads 48.0 ± 0.1 dB, and a 47.9 dB amplifier fails the row.
     - Not built yet (loop bench).
   * - R3
     - high
     - Extracted devices are renumbered, so a cut by instance name moves no gate, and a loop gain that never reaches 0 dB reads as 180° of margin.
     - The loop bench finds the devices to cut by type and gate net (including ``NET__*`` pieces) and checks their count and total width against the schematic. It cuts vinp and vinn separately with two probes in antiphase, and it exits non-zero when the loop gain starts below 0 dB or does not cross it inside the sweep.
     - A cut net with no device, a loop of DC gain 0.5 and a crossing above the sweep must all fail. An ideal loop of A = 1000 and β = 0.0909 reads 39.2 dB. The extracted and schematic runs agree within 1 dB and 3°.
     - Not built yet (loop bench).
   * - R4
     - high
     - At ss, wcs, 125 °C and tail code 0 the hand-sized design gives about 23.8 pA/√Hz per node against 23.2 allowed, much of it flicker noise of the small NMOS loads.
     - The sizer budgets noise device by device at that point with 10 % margin in pA, keeps W3·L3 large and gm3/gm1 low, and books the supply as Iref + Itail·(1 + k·(1 + λ·ΔV)).
     - The noise row at ss, 125 °C, 3.0 V and tail code 0, the sizer's report split by device, and the agreement run on noise.
     - The sizer keeps the noise row 10 % under its limit at every grid point and splits it by device at ss, wcs, 125 °C and tail code 0. In the present sizing (``make sizing``) the worst point is fs, 3.0 V, 125 °C at 20.79 pA/√Hz, and at the slow point the input pair gives 74 % of the PSD and the M3 loads 23 %. ``make agreement`` compares the predicted noise with .noise of the schematic at 36 points, with a worst difference of -1.9 % against the 20 % band. The closed bench measures the noise row on the schematic at every point of its grid, worst 21.09 pA/√Hz at ss, wcs, 3.0 V, 125 °C and tail code 0.
   * - R5
     - high
     - A GBW of 120 MHz puts the closed-loop corner at 4.5 MHz at tt and 3.8 MHz at ss, wcs and 125 °C, both below the 5.6 MHz floor.
     - The sizer computes the closed-loop corner at both ends of the window and picks Cf and GBW together, with GBW ≥ 200 MHz at the slow end, Cf near 5.6 pF and at least 4 % margin at each edge. The Zin budget is redone for the larger Zf and needs GBW ≥ 135 MHz at the slow end.
     - Ideal single-pole OTAs of 120 and 270 MHz give 4.51 and 5.78 MHz in the closed bench. The f3db row at ss, 125 °C, 3.0 V, code 0 and at ff, -40 °C, 3.6 V, code 3.
     - The design equations give the exact closed-loop corner and match an ngspice run of an ideal integrating OTA of 120 MHz within 0.01 %. The sizer takes the corner from the closed-loop response of its small-signal model at every grid point, centres Cf in the window and requires GBW of 200 MHz at the slow end. The present sizing predicts 6.16 to 9.90 MHz (10.0 % at each edge) with Cf of 7.21 pF and 331 MHz at the slow end. The closed bench gives 4.51 and 5.78 MHz for the ideal OTAs of 120 and 270 MHz, and 6.165 to 9.905 MHz on the schematic over the f3db row's grid.
   * - R6
     - high
     - RCM2 of 20 kΩ with about 1 pF at the M7/M8 gates adds a pole near 16 MHz and leaves pm_cm at 6° at ff, -40 °C and code 3. Halving Cc would still leave 64° of pm_dm.
     - CCM1 and CCM2 (cap_cmim) bypass the CM resistors. Cc is the smallest value that keeps pm_dm at 60° or more everywhere.
     - pm_cm at ff, -40 °C and 3.6 V at every trim code, a two-pole loop with a zero in tests/cases, and the cc_halved fault.
     - The sizer takes CCM1 and CCM2 from a ladder and the least Cc that keeps pm_dm at 60° everywhere. The present sizing predicts 60.04° for pm_dm and 62.99° for pm_cm at ff, -40 °C and 3.6 V. Both CM return ratios are checked against hand values at 1 kHz, and at tt, 3.3 V and 27 °C the three margins agree with Tian probes in ngspice within 3° (pm_cm1 70.9° against 73.4°). The loop bench and the cc_halved fault are not built yet.
   * - R7
     - medium
     - With the pair's n-well at vdd, a VSB near 0.55 V raises the threshold by about 0.19 V and drives the tail source into triode at the top CM code, while gm moves only about 6 %.
     - The pair's n-well and its ntap ring are tied to the pair's common source. The tables add VSB points up to 1.0 V, the agreement run also compares VGS within 20 mV, and the trim bench prints the tail VSD at the top CM code.
     - LVS of input_pair, whose schematic gives the pair's bulk as the common source, so an n-well tied elsewhere fails the match. The guard-ring rule check requires the ntap ring to be tied to the source of every device it encloses. The lookup tests compare table points at VSB of 0.3 and 0.6 V, between the table's nodes, with direct ngspice operating points.
     - The well tie and the VSB points (0 to 1.0 V in 0.25 V steps) are covered now. The sizer solves the pair at VSB of 0 and reports the tail VSD at every pair of trim codes. Its least tail VSD - VDSAT is 95 mV, at ff, 3.0 V, 125 °C and ICM code 0, the top CM code. ``make agreement`` compares the VGS of M1 and M2, among every device, at tt, ss and ff and -40, 27 and 125 °C, with a worst difference of 2.6 mV against 20 mV. The trim bench prints the tail VSD at the pair of codes with the highest output common mode on every netlist, and ``make op`` judges the tail's VDS - VDSAT on the schematic.
   * - R8
     - medium
     - At 250 µm² per resistor the pair σ is 0.152 %, and 190 of 200 fixed-seed samples pass with a probability of only 0.63.
     - The pair is sized for σ ≤ 0.12 %. The sizer prints the predicted yield and the probability that 200 samples pass, and rejects a size whose probability is under 0.99.
     - A sizer test that rejects the 250 µm² pair, and the match_yield row.
     - The pair sizer measures the kit's mismatch coefficients, sizes each resistor for a pair σ of 0.12 % or less and refuses a size whose pass probability is under 0.99. A test refuses the 250 µm² pair (σ 0.152 % and probability 0.62 with the review's coefficient). The present pair has 335 µm² per resistor, a predicted σ of 0.1189 % and a probability of 0.99997. In ``signoff run signoff/rpair.toml`` all 200 samples lie within 0.3 % on the extracted pair, with a σ of 0.1124 %.
   * - R9
     - medium
     - The first grids needed about 1070 bench runs, or 110 to 150 minutes on 2 cores against the 60-minute limit.
     - The three loop rows share one grid and one set of runs, one closed-bench run gives zin, f3db, idd and noise, and the three cuts share one ngspice process a grid point at about 10 AC points a decade. The budget is 100 CPU-minutes.
     - ``.ci/run`` prints the CPU and wall time of each step. The total is read against the budget at each review.
     - The timing printout runs now. The shared loop grid and the single closed-bench run belong to the loop and closed benches, which are not built yet. The total can be read only once they run.

Second review
-------------

A second review of the architecture read only the architecture and the specification, with nothing simulated. It found four cases that the findings above leave open. Each is given with the rule the project adopts.

.. list-table::
   :header-rows: 1
   :widths: 5 35 40 20

   * - ID
     - Case
     - Rule
     - Status
   * - S1
     - Start-up is tested only with the reference already flowing. A late reference lets vdd settle with ibias at zero, M7/M8 then pull the outputs to the rail, and the start-up path must break the all-off state at full static vdd.
     - The start-up path must work at static vdd. The start-up bench adds a run in which vdd settles with the reference at zero and the reference then rises to 20 µA, judged by the same settled criterion.
     - The start-up path of the schematic senses the first-stage current at cm1 and pulls the outputs down while it is missing, so it acts at static vdd. ``tests/test_startup_path.py`` runs the late-reference case on the schematic, and it settles at all 24 points of S2, where the same netlist without the path fails at all 24. The start-up bench now holds both cases, the late one starting from vdd at 0 with the reference at zero, so that the block sits unbiased before the reference arrives.
   * - S2
     - No run proves start-up at 3.6 V or hot, although the latch was seen at 3.6 V. The locked startup row fixes 3.0 V and -40 °C, and a start-up device carries only about 0.45 of its -40 °C current at 125 °C.
     - The locked row stays. The project adds its own start-up runs at 3.0 and 3.6 V and at -40 and 125 °C, in all three corners and at the extreme trim codes, and CI fails on any miss.
     - ``tests/test_startup_path.py`` runs the start-up bench through ``signoff sim`` on the schematic at those points and trim codes 0 and 3 of both trims in CI, and all 48 runs settle within 20 mV. The runs on the extracted filter wait for its layout.
   * - S3
     - Reading PSRR as ohms over volts per volt adds about 48 dB. The source of the f3db row is a current, which gives 2500 V/A (68 dB) at 1 MHz against a voltage gain of 10 V/V (20 dB).
     - The signal gain of the psrr row is the dimensionless voltage gain from a differential voltage source behind 250 Ω per side. A hand-calculated test case of known supply gain checks the bench.
     - The Monte Carlo bench drives the filter from a differential voltage source behind 250 Ω per side. Its test reads 10 V/V of signal gain and 69.54 dB of PSRR on an ideal case of known supply gain, and shows that a current drive would read 5000 V/A instead.
   * - S4
     - The release rule lets a filter ship with an unmet row marked out_of_reach, and the next-release rows in the pending list would block the first release anyway.
     - A release is cut only when signoff/pending is empty, with no out_of_reach exception. A row still unmet after three recorded attempts stays printed as unmet. The rows of the next release (mixer, folded-cascode variant, 1.2 V port) stay listed and are built before any release.
     - Fixed in the release rule, which the README states.

Third review
------------

A third review read the plan of the benches, the faults and the whole-filter layout, the locked specification, the sizing and the sign-off command's documents, with earlier runs of the sized filter that found it all-off at 5 of 10 points without a .nodeset. It found five more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 40 20

   * - ID
     - Case
     - Rule
     - Status
   * - T1
     - The start-up reference needs device currents (``@m``), which the extracted netlist does not name, and no bench checked its operating point, so an all-off sample could read 0 mV of offset.
     - The start-up reference and every bench check the operating point with the vdd source current (at least half the least sized supply current) and both outputs at least 0.5 V below vdd. A dead run prints ``alive = 0`` and failing figures with the reason.
     - The loop bench checks it, and its test with a dead operating point prints ``alive = 0`` and failing figures. The schematic's start-up test and ``make op`` judge the outputs and the supply or tail current. The closed bench checks the outputs in its deck and the supply current in its post script, with a dead case in its tests. The start-up bench judges its reference point, the trim bench each pair of codes and the Monte Carlo bench each sample the same way.
   * - T2
     - Under a layout fault only labelled nets keep their names, and one opened resistor of a bypassed CM pair raises pm_cm instead of lowering it, so rcm_open_pm_cm cannot fail.
     - cm1, cm2, tail, o1p and o1n are labelled in the top cell. A dead or non-crossing loop prints 0°. rcm_open stays as given and is measured, and ccm2_removed proves that the bench sees a lost CM margin.
     - The loop bench prints 0° with the reason for a loop that starts under 0 dB or never crosses, tested on ideal loops. ccm2_removed is a fault of ``signoff/aaf.toml`` on pm_cm. The labels and rcm_open wait for the filter's layout.
   * - T3
     - A quartered tail patched into the design file comes back re-sized with a larger Cc, so tail_quartered_zin vanishes.
     - Circuit faults patch the sizing after the sizer, the generator or the layout, never the sizer's inputs, and the sizer predicts each faulted row before the patch is written.
     - cc_halved patches what the sizer writes and ccm2_removed the generators, each with the sizer's prediction beside the measured figure in the README. tail_quartered patches what the sizer writes and fails noise (33.68 pA/√Hz) and zin (151.7 Ω), each beside its prediction in the README.
   * - T4
     - The schematic holds M1 as one instance with 84 fingers and the extraction as 84 one-finger devices on ``gate_p__*`` pieces, so a count of devices voids every extracted loop run.
     - The loop bench compares the summed fingers (ng·m) and the total width on each cut net within 1 % and exits non-zero on no device or a larger difference.
     - Tested on the extracted input_pair netlist, where the cut finds 84 devices with 84 fingers and 404.88 µm on each gate net, and on a schematic with one finger of M1 missing and one with no device on cm2, which both exit non-zero.
   * - T5
     - The fault entries overran the 40 CPU-minutes of their budget, and the start-up matrix added 96 transients to the tests.
     - CI prints the CPU time of each step, and a simulated fault past the budget becomes a command fault at the points of its largest predicted miss.
     - ``.ci/run`` prints the CPU and wall time of each step. The start-up matrix of the schematic (72 runs) runs in the tests step. The budget is read against the printed times at each review.
