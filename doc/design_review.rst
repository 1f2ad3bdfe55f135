Design review
=============

The anti-aliasing filter and the matched resistor pair were taken through a design review of the architecture before any design work began, and three later reviews of the plan found the cases S1 to S4, T1 to T5 and U1 to U5, of which U1, U2, U4 and U5 are listed so far. The tables give each finding, the fix or rule adopted for it and its present status, and the first and fourth tables also name the test or run that covers it. No limit, corner or grid point of the specification was eased by any fix. The project now holds the gm/ID tables with their lookup, the design equations, the worst-case sizer with its predictions and the agreement run, and the Hdl21 generator of the filter schematic with its plain fallback. The loop, closed, start-up, trim and Monte Carlo benches judge the filter schematic over the locked grid, and every planted fault of ``signoff/aaf.toml`` must be caught by a bench, the agreement run or the guard-ring check. Every device of the filter lies in one of nine cells (the input pair, three more device pairs, the mirror bank, the trim logic, the start-up devices and the resistor and capacitor banks), each drawn from the sizing and passing DRC, LVS, extraction and the guard-ring check, and the sizer judges every row with a wiring budget for the layout. The filter's top cell places and routes those cells and passes DRC, LVS and RC extraction, and every row of the specification is judged on its extracted netlist. The matched resistor pair is signed off. The views are not built yet.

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
     - The start-up bench couples the mixer branch through 10 pF and judges both outputs and the tail node against a reference point that must pass the operating-point check of third review T1, which reads the vdd current instead of the tail current. In ``signoff run signoff/aaf.toml --only spec -v`` the schematic reads 1 at all 12 points of the startup row, and ``tests/test_startup_path.py`` settles at all 48 runs of second review S2, the extreme trim codes included. startup_path_removed is a fault of ``signoff/aaf.toml`` on spec:startup. Run by hand with ``signoff sim signoff/aaf.toml startup --schematic`` in a patched copy, it failed both cases at all 12 points. The runs on the extracted filter wait for its layout.
   * - R2
     - high
     - At 1 kHz the 1 µF block raises the feedback factor from 0.0909 to 0.1076, which overstates gain_dc by 1.46 dB and lets a 46.6 dB OTA pass.
     - gain_dc is read in the loop bench as the gain from the input-pair gates to the outputs at 1 kHz, which needs no feedback factor. The AC benches use a 1 F block.
     - An ideal 48.0 dB amplifier with the mixer branch reads 48.0 ± 0.1 dB, and a 47.9 dB amplifier fails the row.
     - The loop bench reads gain_dc from the input-pair gates to the outputs at 1 kHz, and the loop, closed and Monte Carlo benches use a 1 F block. In ``tests/test_loop_bench.py`` an ideal 48.0 dB amplifier reads 48.00 dB behind the mixer branch, and a 47.9 dB one fails the row. In ``signoff run signoff/aaf.toml --only spec -v`` the worst gain_dc of the schematic is 49.46 dB at ff/bcs, 3.0 V, 125 °C and codes 0/0, where the sizer predicts 49.48 dB. The run on the extracted filter waits for its layout.
   * - R3
     - high
     - Extracted devices are renumbered, so a cut by instance name moves no gate, and a loop gain that never reaches 0 dB reads as 180° of margin.
     - The loop bench finds the devices to cut by type and gate net (including ``NET__*`` pieces) and checks their count and total width against the schematic. It cuts vinp and vinn separately with two probes in antiphase, and it exits non-zero when the loop gain starts below 0 dB or does not cross it inside the sweep.
     - A cut net with no device, a loop of DC gain 0.5 and a crossing above the sweep must all fail. An ideal loop of A = 1000 and β = 0.0909 reads 39.2 dB. The extracted and schematic runs agree within 1 dB and 3°.
     - The loop bench cuts by device type and gate net, extracted pieces included, and compares the summed fingers and width on each cut net with the schematic (third review T4). It cuts vinp and vinn separately with two Tian probes in antiphase. A loop that starts under 0 dB or never crosses prints 0° with the reason (third review T2), which fails the row. ``tests/test_loop_bench.py`` stops the bench on a cut net with no device, reads 0° for a loop of 0.5 and for a crossing above 10 GHz, and reads 39.17 dB for 1000 V/V with β = 250/2750. The comparison of the extracted and schematic runs waits for the filter's layout.
   * - R4
     - high
     - At ss, wcs, 125 °C and tail code 0 the hand-sized design gives about 23.8 pA/√Hz per node against 23.2 allowed, much of it flicker noise of the small NMOS loads.
     - The sizer budgets noise device by device at that point with 10 % margin in pA, keeps W3·L3 large and gm3/gm1 low, and books the supply as Iref + Itail·(1 + k·(1 + λ·ΔV)).
     - The noise row at ss, 125 °C, 3.0 V and tail code 0, the sizer's report split by device, and the agreement run on noise.
     - The sizer keeps the noise row 10 % under its limit at every grid point and splits it by device at ss, wcs, 125 °C and tail code 0, where the input pair gives about three quarters of the PSD and the M3 loads most of the rest. In ``make sizing`` the predicted worst is 20.79 pA/√Hz at fs, 3.0 V and 125 °C. ``make agreement`` compares the predicted noise with a noise run of the schematic at 36 points, with a worst difference of -1.9 % against the 20 % band. In ``signoff run signoff/aaf.toml -v`` the closed bench gives a worst of 21.09 pA/√Hz on the schematic at ss, wcs, 3.0 V, 125 °C and codes 0/0, within 2.1 % of the sizer's prediction at every point of the row. The run on the extracted filter waits for its layout.
   * - R5
     - high
     - A GBW of 120 MHz puts the closed-loop corner at 4.5 MHz at tt and 3.8 MHz at ss, wcs and 125 °C, both below the 5.6 MHz floor.
     - The sizer computes the closed-loop corner at both ends of the window and picks Cf and GBW together, with GBW ≥ 200 MHz at the slow end, Cf near 5.6 pF and at least 4 % margin at each edge. The Zin budget is redone for the larger Zf and needs GBW ≥ 135 MHz at the slow end.
     - Ideal single-pole OTAs of 120 and 270 MHz give 4.51 and 5.78 MHz in the closed bench. The f3db row at ss, 125 °C, 3.0 V, code 0 and at ff, -40 °C, 3.6 V, code 3.
     - The design equations give the exact closed-loop corner, which agrees with ngspice runs of ideal elements within 0.01 %. The sizer takes the corner from the closed-loop response of its small-signal model at every grid point, centres Cf in the window and requires GBW of 200 MHz at the slow end. The present sizing predicts 6.14 to 9.92 MHz with the wiring budget, with Cf of 7.12 pF in four units a side and 290 MHz at the slow end. In ``tests/test_closed_bench.py`` the ideal OTAs of 120 and 270 MHz give 4.51 and 5.78 MHz. In ``signoff run signoff/aaf.toml -v`` the schematic gives 6.138 to 9.918 MHz over the f3db row's grid, with the low end at ss, wcs, 3.0 V, 125 °C and codes 0/0, and a worst \|Zin\| of 41.70 Ω. The runs on the extracted filter wait for its layout.
   * - R6
     - high
     - RCM2 of 20 kΩ with about 1 pF at the M7/M8 gates adds a pole near 16 MHz and leaves pm_cm at 6° at ff, -40 °C and code 3. Halving Cc would still leave 64° of pm_dm.
     - CCM1 and CCM2 (cap_cmim) bypass the CM resistors. Cc is the smallest value that keeps pm_dm at 60° or more everywhere.
     - pm_cm at ff, -40 °C and 3.6 V at every trim code, a two-pole loop with a zero in tests/cases, and the cc_halved fault.
     - The sizer takes CCM1 and CCM2 from a ladder and the least Cc that keeps pm_dm at 60° everywhere. At tt, 3.3 V and 27 °C its pm_dm and pm_cm2 agree with Tian probes in ngspice within 3°, and its pm_cm1 reads 4.7° low (82.9° against 87.6°), a listed miss of ``tests/test_nominal_point.py`` since the sizing took a CCM1 of 0.2 pF. ``tests/test_loop_bench.py`` reads the margin of a two-pole loop with a zero in ``tests/cases/loop`` within 1° of its analytic value. In ``signoff run signoff/aaf.toml -v`` the loop bench judges all 16 pairs of trim codes, and the schematic gives a worst pm_dm of 64.91° (63.73° predicted for the schematic) and a worst pm_cm of 64.10° (65.63° predicted), both at ff/bcs, 3.6 V and -40 °C. cc_halved fails pm_dm, with the figures given under T3. The runs on the extracted filter wait for its layout.
   * - R7
     - medium
     - With the pair's n-well at vdd, a VSB near 0.55 V raises the threshold by about 0.19 V and drives the tail source into triode at the top CM code, while gm moves only about 6 %.
     - The pair's n-well and its ntap ring are tied to the pair's common source. The tables add VSB points up to 1.0 V, the agreement run also compares VGS within 20 mV, and the trim bench prints the tail VSD at the top CM code.
     - LVS of input_pair, whose schematic gives the pair's bulk as the common source, so an n-well tied elsewhere fails the match. The guard-ring rule check requires the ntap ring to be tied to the source of every device it encloses. The lookup tests compare table points at VSB of 0.3 and 0.6 V, between the table's nodes, with direct ngspice operating points.
     - The input_pair cell ties its n-well and ntap ring to the common source, passes LVS in ``signoff run signoff/aaf.toml --only drc,lvs,pex`` and passes the guard-ring check. The tables hold VSB of 0 to 1.0 V in 0.25 V steps, and the lookup tests at VSB of 0.3 and 0.6 V run in ``make test``. ``make agreement`` compares the VGS of every device, M1 and M2 among them, at tt, ss and ff and -40, 27 and 125 °C, with a worst difference of -2.6 mV against 20 mV. The sizer keeps the tail 95 mV above VDSAT at its worst point (ff, 3.0 V, 125 °C and ICM code 0, the top CM code), and ``make op`` measures 94.8 mV for MT on the schematic at ff/bcs, 3.0 V, 125 °C and codes 0/0. The trim bench prints the tail VSD at the pair of codes with the highest output common mode on every netlist. The LVS of the whole filter waits for its layout.
   * - R8
     - medium
     - At 250 µm² per resistor the pair σ is 0.152 %, and 190 of 200 fixed-seed samples pass with a probability of only 0.63.
     - The pair is sized for σ ≤ 0.12 %. The sizer prints the predicted yield and the probability that 200 samples pass, and rejects a size whose probability is under 0.99.
     - A sizer test that rejects the 250 µm² pair, and the match_yield row.
     - The pair sizer measures the kit's mismatch coefficients, sizes each resistor for a pair σ of 0.12 % or less and refuses a size whose pass probability is under 0.99. A test refuses the 250 µm² pair (σ 0.152 % and probability 0.62 with the review's coefficient). The present pair has 335 µm² per resistor, a predicted σ of 0.1189 % and a probability of 0.99997. In ``signoff run signoff/rpair.toml`` all 200 samples lie within 0.3 % on the extracted pair, with a σ of 0.1124 %, and the run ends in SIGNOFF PASS.
   * - R9
     - medium
     - The first grids needed about 1070 bench runs, or 110 to 150 minutes on 2 cores against the 60-minute limit.
     - The three loop rows share one grid and one set of runs, one closed-bench run gives zin, f3db, idd and noise, and the three cuts share one ngspice process a grid point at about 10 AC points a decade. The budget is 100 CPU-minutes.
     - ``.ci/run`` prints the CPU and wall time of each step. The total is read against the budget at each review.
     - gain_dc, pm_dm and pm_cm come from the loop bench at the same 192 points, and the bench runs the operating point and every AC run of the three cuts in one ngspice process a grid point at 10 points a decade. In ``signoff run signoff/aaf.toml -v`` the spec step over every row's grid took 102 s, and the whole run with its nine faults 10 min 52 s wall and 41.3 CPU-minutes on 8 cores. One closed-bench run gives zin, f3db, idd and noise. ``.ci/run`` prints the wall and CPU time of each step. Its run on a clean clone of the work that drew the OTA's cells took 2036 s in all on 8 cores, 954 s of them in the tests step and 741 s in the filter's sign-off. The top cell, its extraction and the benches on the extracted filter are not built yet, so the budget can be read in full only once they run.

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
     - The start-up path of the schematic senses the first-stage current at cm1 and pulls the outputs down while it is missing, so it acts at static vdd. The start-up bench holds the late case beside the ramp, with the block unbiased at full vdd until the reference rises from 30 to 40 µs, judged by the same criterion. ``tests/test_startup_path.py`` runs both cases on the schematic at the 48 points of S2, and every run settles. With the path removed (startup_path_removed, run by hand on the startup row's 12 points) both cases fail at every point. The runs on the extracted filter wait for its layout.
   * - S2
     - No run proves start-up at 3.6 V or hot, although the latch was seen at 3.6 V. The locked startup row fixes 3.0 V and -40 °C, and a start-up device carries only about 0.45 of its -40 °C current at 125 °C.
     - The locked row stays. The project adds its own start-up runs at 3.0 and 3.6 V and at -40 and 125 °C, in all three corners and at the extreme trim codes, and CI fails on any miss.
     - ``tests/test_startup_path.py`` runs the start-up bench through ``signoff sim`` on the schematic at those points and at trim codes 0 and 3 of both trims, and all 48 runs settle within 20 mV. It runs in the tests step of CI, which fails on any miss. The runs on the extracted filter wait for its layout.
   * - S3
     - Reading PSRR as ohms over volts per volt adds about 48 dB. The source of the f3db row is a current, which gives 2500 V/A (68 dB) at 1 MHz against a voltage gain of 10 V/V (20 dB).
     - The signal gain of the psrr row is the dimensionless voltage gain from a differential voltage source behind 250 Ω per side. A hand-calculated test case of known supply gain checks the bench.
     - The Monte Carlo bench drives the filter from a differential voltage source behind 250 Ω per side. Its test reads 10 V/V of signal gain and 69.54 dB of PSRR on an ideal case of known supply gain, and shows that a current drive would read 5000 V/A instead. In ``signoff sim signoff/aaf.toml mc --schematic`` the schematic gives a worst PSRR of 56.3 dB over the 40 samples. The run on the extracted filter waits for its layout.
   * - S4
     - The release rule lets a filter ship with an unmet row marked out_of_reach, and the next-release rows in the pending list would block the first release anyway.
     - A release is cut only when signoff/pending is empty, with no out_of_reach exception. A row still unmet after three recorded attempts stays printed as unmet. The rows of the next release (mixer, folded-cascode variant, 1.2 V port) stay listed and are built before any release.
     - Fixed in the release rule, which the README states. The three rows of the next release stand in ``signoff/pending``.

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
     - The loop, closed and Monte Carlo benches check the outputs and the supply current and print ``alive = 0`` with failing figures on a dead operating point. The start-up bench judges its reference point and the trim bench each pair of codes the same way. The tests of all five benches include a dead case that must fail. ``make op`` also judges the tail current on the schematic. The runs on the extracted filter, startup_path_removed among them, wait for its layout.
   * - T2
     - Under a layout fault only labelled nets keep their names, and one opened resistor of a bypassed CM pair raises pm_cm instead of lowering it, so rcm_open_pm_cm cannot fail.
     - cm1, cm2, tail, o1p and o1n are labelled in the top cell. A dead or non-crossing loop prints 0°. rcm_open stays as given and is measured, and ccm2_removed proves that the bench sees a lost CM margin.
     - The loop bench prints 0° with the reason for a loop that starts under 0 dB or never crosses, tested on ideal loops. ccm2_removed is a fault of ``signoff/aaf.toml`` on pm_cm. In ``signoff run signoff/aaf.toml -v`` it fails the row at 9 of 192 points, with the figures given under T3. That margin is small, because the sizing with the wiring budget takes CCM2 of 0.1 pF. The labels, rcm_open_lvs and rcm_open_pm_cm wait for the filter's layout.
   * - T3
     - A quartered tail patched into the design file comes back re-sized with a larger Cc, so tail_quartered_zin vanishes.
     - Circuit faults patch the sizing after the sizer, the generator or the layout, never the sizer's inputs, and the sizer predicts each faulted row before the patch is written.
     - cc_halved and tail_quartered patch what the sizer writes, and ccm2_removed and startup_path_removed patch what the generators write. The README gives the sizer's prediction beside each figure measured in ``signoff run signoff/aaf.toml -v``. cc_halved reads 47.65° of pm_dm against 44.4° predicted, ccm2_removed 49.49° of pm_cm against 51.4° of pm_cm2, and tail_quartered 33.67 pA/√Hz of noise against 33.85 and 168.4 Ω of zin against 169.0. The start-up row has no prediction, because the sizer's model has no large-signal figures. The faults that patch the layout (cf_doubled_layout and rcm_open) wait for the filter's layout.
   * - T4
     - The schematic holds M1 as one instance with 84 fingers and the extraction as 84 one-finger devices on ``gate_p__*`` pieces, so a count of devices voids every extracted loop run.
     - The loop bench compares the summed fingers (ng·m) and the total width on each cut net within 1 % and exits non-zero on no device or a larger difference.
     - ``tests/test_loop_bench.py`` cuts the extracted input_pair netlist, where each gate net holds 84 one-finger devices on its pieces against 84 fingers in the schematic. A schematic with one finger of M1 missing and one with no device on cm2 both stop the bench. The extracted loop runs of the whole filter wait for its layout.
   * - T5
     - The fault entries overran the 40 CPU-minutes of their budget, and the start-up matrix added 96 transients to the tests.
     - CI prints the CPU time of each step, and a simulated fault past the budget becomes a command fault at the points of its largest predicted miss.
     - ``.ci/run`` prints the CPU and wall time of each step. The fault entries run inside the sign-off step of the filter, so their time is printed with that step. The start-up matrix of S2 (48 runs of the bench) runs in the tests step. No simulated fault has been made a command fault. The total of the last CI run is given under R9, and the faults on the extracted filter wait for its layout.

Fourth review
-------------

A fourth review read the plan of the whole-filter layout, its extraction and the views, with the locked specification, the present sizing and the sign-off command's documents and source. Of its five findings, U1, U2, U4 and U5 are listed here. U3 is added with the views that it guards.

.. list-table::
   :header-rows: 1
   :widths: 5 24 24 27 20

   * - ID
     - Failing case
     - Fix
     - Covered by
     - Status
   * - U1
     - signoff gives each of the 15 faults one core, so a fault's runs go one after another. On the extracted top, with about 550 transistors against 40, a loop run of more than about 12 s makes one loop fault of 192 runs outlast CI's hour.
     - The fault step is budgeted by its longest fault. Every bench was timed on one core on the extracted first placement before it was routed, and the steps of the CI time budget were taken in order: 500 direct Newton steps and no operating point of its own in the loop bench, whose AC runs then start from its solved operating point, a reduced netlist (wire resistors under 1 Ω shorted, parallel fingers merged), no shared DM and CM sweeps, and pytest in parallel workers beside the fault step. The closed, start-up and trim decks run on the same reduced netlist.
     - ``make reduction`` after each sign-off run: the loop margins at each row's worst point on each corner within 0.5° and the closed figures within 1 % of the unreduced netlist. The wall time of the fault step that ``.ci/run`` prints.
     - Built. On the first placement at tt, 3.3 V, 27 °C and codes 0/0 a loop run took 12.9 s, a closed run 16.0 s (9.1 s with 500 direct steps) and a start-up run about 92 s. In the clean-clone CI run the fault step took 818 s of wall time, its longest fault cc_halved 771 s (140 s of rebuild and extraction and 192 loop runs), and ``make reduction`` found every loop margin within 0.026° and every closed figure within 0.072 % of the extracted netlist. The whole CI run took about 36 minutes.
   * - U2
     - If the sizer faults ran ``make predictions agreement`` on the clean sizing, sizer_w_l_swapped would never run the patched writer. The predictions and the netlist would then agree, and nothing would be caught.
     - A fault that leaves the writer alone is judged on predictions made from the sizing that the unpatched sizer wrote. A fault in the writer is caught by comparing the netlist with the sizing before anything is simulated.
     - The three sizer faults of ``signoff/aaf.toml``. sizer_tables_swapped and sizer_table_27c_at_125c run ``make predictions agreement`` on the sizing that the unpatched sizer wrote and are caught by agreement misses. sizer_w_l_swapped runs the patched sizer, the netlist and the agreement, which compares the W, L and fingers of each netlist device with the sizing before it simulates (rows agreement:geometry:DEVICE). In ``tests/test_predictions.py`` a sizing with the L of one device changed by hand gives predictions that differ at every point, and in ``tests/test_agreement.py`` a netlist with one finger fewer than its sizing gives one geometry miss.
     - Built. In patched scratch copies, ``make predictions agreement`` gave 1292 misses in 335 rows with sizer_tables_swapped and 329 misses in 90 rows, all at 125 °C, with sizer_table_27c_at_125c, and ``make sizing build/netlist/aaf.spice agreement`` gave 1614 misses in 405 rows with sizer_w_l_swapped. On the clean schematic the 51 devices of the netlist match the sizing and none of the 1656 comparisons misses.
   * - U4
     - The project dropped its own copies of the agreement:* and miss:* rows, so a new row such as agreement:gds:M7:ss:125 in ``signoff/pending`` would be neither a locked row nor a narrowing of one, and the lock would fail.
     - None in the project. The architecture (section Sign-off and CI) now states that the locked list keeps the wildcards.
     - ``signoff lock``, which every sign-off run makes.
     - Refuted by a run. A clean clone with the rows agreement:gds:M7:ss:125, miss:test_x and aaf:faults:rcm_open_pm_cm added passes ``signoff lock`` (LOCK PASS), because the lock compares the list with the locked list, which keeps the wildcards. ``signoff lock`` also passes on the present list.
   * - U5
     - The start-up row read the tail current, which no extracted netlist exposes, so every start-up run on the extracted top would be void and startup_path_removed would catch nothing.
     - The start-up reference is judged by the vdd source current (at least half the least predicted supply current) and by both outputs at least 0.5 V below vdd. The tail current stays in the schematic's start-up tests.
     - The start-up bench on the extracted top at its 12 points, and startup_path_removed, which leaves the start-up devices out of the schematic and the layout.
     - Built. The extracted top settled at all 12 points of the row.
