Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding was shown with a failing case, worked from hand calculation or short ngspice runs of hand-written schematics without extracted parasitics, and each was fixed in the plan. The table gives the test or run that covers each finding. Where that part is not built yet, the issue that builds it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - Characterisation planned at 2 core-minutes for each of 10 cells at 4 corners needs 40 minutes on 2 cores, and with 30 minutes of sign-off and 10 of place and route CI reached 80 minutes before installation. One ngspice start for each cell, corner and arc (1,112 runs) at about 8 s of model loading each takes more than 70 minutes on 2 cores.
     - high
     - One ngspice process for each cell and corner sweeps every table and bisection with ``alterparam`` and ``reset``. The budget is kept in core-minutes against the 120 that 2 cores give in 60 minutes, and is measured by ``make`` rather than gated in seconds.
     - ``.ci/run`` on a clean clone of commit 4b812a4 under ``taskset -c 0,1``: 616 s in all, with characterisation of the three central cells at four corners in 251 s (496 core-seconds, 12 ngspice processes and 8 second ones) and ``signoff run`` with the benches and faults in 291 s. The figures of each cell and corner are in doc/characterisation.rst.
   * - R2
     - At ff_100C_1v95 with all inputs at 0.585 V for 10 us, X of ilka_dor8_dk_1 peaked at 0.45 mV with 0.84 um keepers and at 0.57 mV with one keeper at half width, against a limit of 195 mV. The half-width fault could never fail that row.
     - high
     - A hold-level row was added (the DC input level at which X reaches 0.1 VDD within 10 us must be at least 0.35 VDD) beside the hold at rest with inputs at 0 V. Keepers are the weakest that meet it, with no more than 5% to spare. A bound for each cell between the design's value and the fault's was not taken, because it would derive the limit from the design.
     - The hold-level bench ``benches/hold.sp`` and ``tests/faults/half_keeper.patch``, in ``.ci/run`` on a clean clone of commit 4b812a4 (doc/cells.rst, ``runs/spec/report.txt``). The keepers were sized by ``make sizing`` to 0.352 VDD at ff_100C_1v95 (ilka_dor8_ck_1 and ilka_dor8_dk_1), and the fault with MK1 of ilka_dor8_dk_1 at 0.42 um fails at 0.331 VDD. The AO21 keeper meets the row with 30% to spare, because the rule asks for a 2.2 um keeper that its drawing cannot hold, and stands on the pending list.
   * - R3
     - With kg pulled up by a PMOS gated by X and pulled down by an NMOS gated by clkd, both conduct in CHIL. ilka_dor8_hs_1 drew 54 uA in CHIL and 55 uA in CHIH at tt_025C_1v80, and 85 uA at ff_100C_1v95, against 50 nA.
     - high
     - The hs control follows its publication, with a PMOS gated by clkd pulling kg high and an NMOS gated by clkd connecting kg to X. It is simulated in CHIL and CHIH on the schematic before it is drawn. If the published circuit still exceeds the limit in CHIH, the current is listed against the cell and the circuit is kept, because it is the reference.
     - Not built yet for ilka_dor8_hs_1, which stands on the pending list. The leakage bench ``benches/leakage.sp`` runs in CHIL, CLIL and CHIH on the central cells in ``.ci/run`` on a clean clone of commit 4b812a4 (doc/cells.rst, ``runs/spec/report.txt``), at most 8.2 nA.
   * - R4
     - With the sky130hd follow-pins on ilkadbl rows, OpenROAD drew VDD rails at 5.44, 16.32 and 27.2 um above the core edge, where the kit rows need VGND. The routed block fails LVS.
     - high
     - The shuttle power grid is built from the unithd rows only. The ilkadbl rows are removed before pdngen and created again before placement.
     - The routed check of ``signoff run`` on the shuttle macro (doc/shuttle.rst): DRC clean in Magic and the KLayout deck, and LVS matching 2,499 devices, with the follow-pins drawn on the unithd rows alone (``shuttle/pdn.tcl``) and the ilkadbl rows made again on VGND pairs afterwards (``shuttle/rows.tcl``). The stock grid also failed a second pdngen pass while the ilkadbl rows existed, so they are removed in the PDN script and made again after it.
   * - R5
     - In a schematic of ilka_dao21_dk_1 at ss_100C_1v60 the keeper margin was +32 ps through B1 and -8 ps through A1 with A2, and the evaluate delay 182 ps against 235 ps. Measuring B1 alone hides the failure.
     - high
     - The delay and margin rows run each single discharge path (each OR input, B1, and A1 with A2) and report the greatest delay and the least margin.
     - ilka_dao21_dk_1 is drawn, and its Liberty takes the slower of B1 and A1 with A2 for the evaluate arc at every grid point (317.8 ps at ss_100C_1v60, 0.04 ns and 6 fF, in ``lib/``). ``tests/test_characterise.py`` picks the worst with unequal values in both orders. ``benches/evaluate.sp`` and ``benches/margin.sp`` run every single path at the four corners in ``.ci/run`` on a clean clone of commit 4b812a4 (doc/cells.rst, ``runs/spec/report.txt``): at ss_100C_1v60 A1 with A2 takes 304.8 ps against 248.3 ps through B1, and its keeper margin, the least of the cell, is 95.6 ps (40.8 ps at ff_100C_1v95).
   * - R6
     - With all three delay inverters bypassed, clkbd equals CLK and the outer keeper stays off through evaluation. The margin run then finds no clkbd crossing and is voided, or reports nearly the whole high phase as margin.
     - medium
     - The fault feeds the outer keeper from clkb, which keeps the inversion and removes the delay (about -33 ps at ss in the schematic). The margin is measured only inside evaluation, and a clkbd that does not fall there prints a failing number.
     - ``tests/faults/bypass_lvs.patch`` (caught by lvs, clkb and clkbd unmatched) and ``tests/faults/bypass_margin.patch`` (caught by the keeper margin row, -64.0 ps at ss_100C_1v60 and negative at all four corners), in ``.ci/run`` on a clean clone of commit 4b812a4 (doc/cells.rst, ``runs/spec/report.txt``).
   * - R7
     - Inputs were checked only against the rising CLK edge. A 16-stage chain at 250 ps a stage passes STA with a 5 ns clock, although CLK falls at 2.5 ns and precharges stages 11 to 16 before they evaluate.
     - medium
     - An evaluation-window check (``setup_falling``) on each input is found by bisection, and the shuttle clock period must meet it at ss_100C_1v60.
     - The ``setup_falling`` tables of every input in ``lib/``, from the bisections of ``python -m ilka.characterise`` at 0.5 and 18 fF (at ss_100C_1v60, 0.04 ns edges: 390.6 ps for ilka_dor8_ck_1 and ilka_dao21_dk_1, 434.4 ps for ilka_dor8_dk_1). In the shuttle macro the 12 ns clock meets the window of both late-input chains at ss_100C_1v60 with 2.44 ns (ck) and 2.03 ns (dk) of slack on the routed block (``make shuttle-sta``, doc/shuttle.rst).
   * - R8
     - In three ilka_dor8_dk_1 stages at tt_025C_1v80, clkbd turned the outer keeper on at 69 ps and the dyn of stage 2 crossed at 172 ps, a margin of -103 ps. A late-input chain then measures the same keeper-on arc as the ck chain. With inputs set up before CLK the margin was 24 ps at ss_100C_1v60 and 2.7 ps at ff_100C_1v95.
     - medium
     - Clock-edge chains are added beside the late-input chains, and the delay chain is sized at every corner. The clocking of these chains was corrected in the second review (C1).
     - ``benches/margin.sp`` at all four corners in ``.ci/run`` on a clean clone of commit 4b812a4 (doc/cells.rst, ``runs/spec/report.txt``), after the delay chain was sized (MD2P 0.42/0.25 um): ilka_dor8_dk_1 100.7, 135.9, 81.8 and 59.9 ps, ilka_dao21_dk_1 77.8, 95.6, 66.4 and 40.8 ps, thinnest at ff_100C_1v95. The shuttle macro carries clock-edge chains beside the late-input chains (doc/shuttle.rst).
   * - R9
     - In CHIH at ff_100C_1v95 the off precharge pfet_01v8 leaks 60 nA at 0.84/0.15 um (3.9 nA at 0.84/0.18 um), and ilka_dor8_dk_1 drew 73 nA against 50 nA.
     - medium
     - The precharge device is drawn at 0.18 um or longer, or in narrow fingers.
     - The precharge length of 0.18 um in the cell table and its test in ``tests/test_library.py``, and the leakage row in ``.ci/run`` on a clean clone of commit 4b812a4 (doc/cells.rst, ``runs/spec/report.txt``): at ff_100C_1v95 the greatest VPWR current is 4.0 nA (ilka_dor8_ck_1) and 8.2 nA (both dk cells). The same row found the 0.15 um pfet_01v8 of the first two delay inverters at 60 nA, so they are 0.18 and 0.25 um long.

Second review
-------------

A second review of the plan found the four cases below, by reading the plan and the specification without simulation. None of these parts is built yet, so no case was simulated. The rule for each is given here, and each case stands on the pending list until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 45 30 20

   * - Id
     - Failing case
     - Rule
     - Covered by
   * - C1
     - In the clock-edge chains each stage is clocked at its own tap time t_k, so the XOR pulse is (t_16 - t_1) + (d_16 - d_1). After the reference line is subtracted only d_16 - d_1 remains, which is about zero for every keeper style.
     - Each stage is clocked from the X of the previous stage with its A0 already high, so that the CLK-to-X delays add up between launch and arrival. The chain is simulated with one style slowed, and the pulse must grow.
     - The clock-edge chains of the shuttle macro, and ``runs/shuttle/report.txt`` with ``tests/test_shuttle_runs.py``: a chain of 16 ilka_dor8_dk_1 gives a 2479.2 ps pulse at tt_025C_1v80, the sum of the stage delays less the XOR's arcs, and with both output pfet fingers of stage 8 at half width the pulse grows by 64.6 ps, the extra delay of stage 8 (49.5 ps) and of stage 9, which its slower edge clocks (15.1 ps).
   * - C2
     - Every input of the addressable array is tied low, so a cell that never evaluates reads as a perfect hold. A wrong decoder polarity, a gated clock that never rises or a wrong mux select also reads 0 for 10 us.
     - A0 of the array cells is driven from a test pin, low for the hold measurement and high to check that each selected X rises.
     - The addressable array of the shuttle macro, and the two-cell slice in ``runs/shuttle/report.txt`` at ff_100C_1v95: with the test pin low the selected X peaks at 0.003 VDD over 10 us, with it high the selected X and the mux output reach 0.992 and 0.999 VDD, and with the other address the first cell's clock and X stay below 0.001 VDD.
   * - C3
     - No timing check covers a CLK low phase too short to precharge. At ss_100C_1v60 precharge can take 300 ps. With 150 ps low, dyn is not restored, the keeper is off because X is high, and X stays at 1 through evaluation.
     - ``min_pulse_width_low`` on CLK is characterised at every corner, with dyn fully precharged and clkbd (or clkd) back at its precharge level, and written to Liberty.
     - The ``min_pulse_width`` groups on CLK in ``lib/`` (``fall_constraint``), from ``python -m ilka.characterise``: at ss_100C_1v60 with 0.04 ns edges 156.1 ps for ilka_dor8_ck_1, 403.8 ps for ilka_dor8_dk_1 and 439.2 ps for ilka_dao21_dk_1, whose slower delay chain takes longer to bring clkbd back. ``tests/test_characterise.py`` fails the precharge-time trial with dyn 2 mV under 90% of VDD or X 2 mV over 10%.
   * - C4
     - Characterisation needs about 64 core-minutes, not 47. An 8-input OR needs 25 evaluate, 25 precharge and 200 late-input runs and 576 constraint runs (8 inputs, 3 checks, 4 points, 6 steps), which is 826 runs at 0.1 s plus 8 s of loading, about 91 s. A 16-input OR takes 168 s and an AO21 42 s. Six, two and two such cells at four corners take about 3,860 s, and the total reaches 137 core-minutes against 120.
     - Full tables are characterised for one input of each equivalent group. They are shared with the other inputs only where a spot check of each agrees within tolerance. The budget is kept in elapsed time, with spare.
     - ``python -m ilka.characterise`` with groups and spot checks (doc/characterisation.rst). The 8-input OR cells take 523 transient analyses at a corner and ilka_dao21_dk_1 672 (551 and a second process for B1 with A1 high), listed in ``build/lib/characterise.txt``.

Review of the template change
-----------------------------

A review of the change to a 0.42 um gate pitch, the clock-edge chains and the Liberty checks found six cases. D1 and D4 concern the drawn cells, D2, D3 and D5 the Liberty model and the shuttle's constraints, and D6 the shuttle macro.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - Magic writes HVTP as each hvt gate grown by 0.18 um and bridges gaps under 0.38 um. Its hvtp.4 rule names pfethvt and not the standard-cell type scpfethvt, and the kit's KLayout deck checks only hvtp.1 and hvtp.2. The 12-site OR8 cells had the precharge gate 0.295 um from its hvt neighbours and HVTP 0.115 um from it, and sign-off passed them.
     - high
     - The rule table of ``ilka/rules.py`` carries hvtp.4, and the .mag writer refuses a pfet_01v8 gate within 0.36 um of an hvt gate or 0.18 um of HVTP carried to a cell side (tests at 0.36 and 0.355 um). ``make hvtp`` checks the written GDS (no pfet_01v8 gate within 0.18 um of HVTP) and stands in under a 'tool:' row of the pending list. Drawing the dk cell showed that HVTP bridged over a lower hvt pfet reached the precharge gate above it, so the first two delay-chain pfets are pfet_01v8.
     - ``make hvtp`` on the redrawn cells (0 failures, both cells) and on the 12-site GDS (both fail, HVTP 0.115 um from the precharge gate), and ``tests/test_hvtp.py`` with planted cases.
   * - D4
     - A poly contact pad is 0.27 um wide, so pads of gates on different nets 0.42 um apart are 0.15 um apart against the 0.21 um of poly.2. An eight-gate strip with no two neighbours on one net cannot take all its pads in one row.
     - medium
     - Input gates with a pad in the channel are 0.48 um apart, or their pads alternate with a second row over a p band left empty (ilka_dor8_ck_1). Footer and inverter gates share poly columns through both halves instead of taking pads. ilka_dor8_dk_1 needed 10 sites, and 11 since the keeper and delay chain were sized, and its area row stays on the pending list with the rules that stop 9.
     - Magic's full DRC, ``signoff run`` (drc, lvs, lef, pex, original) and ``make abutment`` (0 violations) on both cells. The ngspice look of ``runs/look/report.txt`` on the extracted netlists.
   * - D2
     - In a four-stage clock-edge chain of a stand-in domino cell OpenSTA listed the CLK pins of stages 2 to 4 as unclocked, and no check saw the phase that each stage shortens by the difference of its precharge and evaluate delays.
     - medium
     - Each stage's X carries a generated clock whose master is the stage before, and Liberty has ``min_pulse_width_high`` beside ``min_pulse_width_low`` on CLK.
     - The ``rise_constraint`` of the ``min_pulse_width`` groups in ``lib/`` (at ss_100C_1v60 with 0.04 ns edges 403.8, 421.5 and 403.8 ps), and ``tests/test_characterise.py``, which compares the evaluation time of ilka_dor8_ck_1 at tt_025C_1v80 from the bisection with a direct sweep in 2 ps steps. In the shuttle macro every stage output of a clock-edge chain carries a generated clock on the stage before (``shuttle/constraint.sdc``), every ILKA CLK pin is clocked, and the stage-16 pulse widths are reported and met: at ss_100C_1v60 the shortened high phase is 5.79 and 5.87 ns (ck, dk chains) against a 6 ns phase (doc/shuttle.rst).
   * - D3
     - In a schematic AO21 at tt_025C_1v80, A2 arriving last differed from A1 arriving last by 0.6% at 150 ps and 5 fF, by +10.8% at 10 ps and 1 fF and by -6.6% at 600 ps and 1 fF, so a spot check at the grid centre shares a table that is off by more than 5% and 2 ps at its corners.
     - medium
     - Each input of a series stack has tables of its own, and a shared input is spot-checked at the four corners of the grid.
     - A1, A2 and B1 of ilka_dao21_dk_1 each have their own tables (at tt_025C_1v80, 0.04 ns and 6 fF, the late arcs are 203.4, 211.4 and 185.7 ps). ``tests/test_characterise.py`` gives a follower off by more than 5% and 2 ps at any one grid corner its own table.
   * - D5
     - With the plan's groups an 8-input OR needs 244 runs at a corner before spot checks and about 380 with them, 46 s per cell and corner, and ten cells at four corners take about 31 core-minutes, 16 elapsed minutes on two cores against the 12 planned.
     - low
     - The budget is recounted, and the difference comes out of the spare.
     - The counts and core-seconds of ``build/lib/characterise.txt``, quoted in doc/characterisation.rst: 1,063 to 1,831 transients for an 8-input OR at a corner and 1,464 for ilka_dao21_dk_1, since each constraint is taken at two loads, and 2,196 core-seconds for the three cells at four corners. Extended to ten cells that is about 61 elapsed minutes on two cores, past the recount, and it stands on the pending list.
   * - D6
     - With the array's test pin on A1 of an AO21 and A2 tied low, the selected AO21 X can never rise, and the cell reads as a broken address path.
     - low
     - The test pin drives B1 of every AO21 cell.
     - ``ilka/shuttle.py`` puts B1 of ilka_dao21_dk_1 on ``array_in`` (``tests/test_shuttle.py``), and the two-cell slice of ``runs/shuttle/report.txt`` shows the AO21 X at 0.999 VDD with the test pin high.

Review of the output-stage and Liberty-model change
---------------------------------------------------

A review of the skewed output stage, the keepers sized again and the Liberty model held to a chain found four cases, E1 to E4. E3 concerns the sizing of the central cells. Two more cases were found while the cells were studied on their extracted netlists before this change, and are recorded under it as E3.1 and E3.2. Cases found in the Liberty model after the change start at E5.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E3
     - With keepers sized to 5% spare (0.3675 VDD at ff_100C_1v95), the half-keeper fault, which lowers the level by about 0.0176 VDD, leaves ilka_dor8_dk_1 at 0.3499 VDD, one bench step of VDD/1024 from passing.
     - medium
     - Each cell's keeper length is swept on a grid fine enough for at most 2.5% spare, and ``make sizing`` stops beyond it. The fault's margin under the row is written with each sizing and is a listed miss under two bench steps.
     - ``runs/sizing/keepers.txt`` (``make sizing``): 0.7%, 0.2% and 0.5% to spare on the schematics of ilka_dor8_ck_1, ilka_dor8_dk_1 and ilka_dao21_dk_1 as drawn, and the fault at 0.3320 VDD, 18.4 bench steps under the row. ``tests/test_sizing.py`` at 0.35875 and 0.35876 VDD and at 2 and 1.99 steps. In the fault run of ``.ci/run`` on a clean clone of commit 50c61f4 the faulted cell prints 0.3320 VDD at ff_100C_1v95, but its 0.42/0.43 um keeper stops ngspice at ss_100C_1v60, so the fault stands on the pending list.
   * - E3.1
     - The hold bench put every input of a cell on one DC source, which for an AO21 is not its weakest false state. On the extracted ilka_dao21_dk_1 at ff_100C_1v95 the level was 0.455 VDD with all inputs on one source and 0.429 VDD with A1 at VDD. The outer keeper gated by A1 instead of clkbd kept the one-source level at 0.362 VDD and fell to 0.112 VDD with A1 high.
     - medium
     - ``benches/hold.sp`` runs one instance for each state of static-high inputs in which the function is false (for the AO21: none high, A1 high, A2 high), prints each, and prints the least as ``level_vdd``. ``tests/faults/outer_a1.patch`` plants the surviving fault.
     - ``tests/test_benches.py`` with an AO21 stand-in whose A1-high state, and in a second case its A2-high state, is the weakest. ``tests/faults/outer_a1.patch`` fails the row at every corner in the fault run of ``.ci/run`` on a clean clone of commit 50c61f4: 0.092 VDD with A1 high at ff_100C_1v95. With the 0.42 um keepers of the redrawn cell the one-source state also falls, to 0.317 VDD.
   * - E3.2
     - When a path's measurement failed, the evaluate bench kept the greatest of the other paths, so a cell with the A2 device removed printed 248.3 ps at ss_100C_1v60.
     - medium
     - A path whose X does not rise, or does not fall again, counts the half-cycle (3 ns) for both delays.
     - ``tests/test_benches.py`` with a dead first path and a dead last path in each cell, an output that stops at 0.49 VDD and one that never rises, all printing 3000 ps.
   * - E5
     - Constraints taken at 2 fF failed at 5 fF and heavier, setup at 0.5 fF, and the AO21 clock arc missed B1 with A1 high.
     - high
     - Bisected at 0.5 and 18 fF (``max_capacitance``), the greater kept, and every single-path state timed.
     - ``tests/test_constraint_loads.py``, ``tests/test_characterise.py``
   * - E6
     - With every OR input still high as CLK fell, precharge took 328.2 ps (ck) and 353.6 ps (dk) at ss_100C_1v60.
     - high
     - Two 0.84 um precharge fingers in each OR cell, and the bench holds every input high.
     - ``benches/evaluate.sp``, ``tests/test_benches.py``
