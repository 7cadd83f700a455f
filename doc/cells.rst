Cells
=====

The central cells are footed domino gates with an output inverter. While CLK is low the precharge pfet MP (two fingers in the 8-input ORs) pulls dyn high and X is low. While CLK is high the footers conduct, and a single discharge path whose inputs are high pulls dyn low, so X rises. A keeper holds dyn high against leakage and noise when no path conducts.

.. list-table::
   :header-rows: 1

   * - cell
     - function while CLK is high
     - keeper
     - sites
   * - ilka_dor8_ck_1
     - A0 or ... or A7
     - MK from VPWR to dyn, gated by X
     - 8
   * - ilka_dor8_dk_1
     - A0 or ... or A7
     - MK1 from VPWR to kmid gated by clkbd, and MK2 from kmid to dyn gated by X
     - 11
   * - ilka_dao21_dk_1
     - (A1 and A2) or B1
     - as ilka_dor8_dk_1
     - 10

In the dual-keeper cells clkbd is CLK through three inverters (MD1 to clkb, MD2 to clkm, MD3 to clkbd). It holds the outer keeper off at the start of evaluation, so that a single path discharges dyn past the trip point of the output inverter without contention, and it turns the keeper on before noise or leakage can pull dyn down through a long evaluation.

Devices
-------

The schematic of every cell is written by ``ilka/netlist.py`` from the cell table in ``ilka/library.py`` into ``spice/ilka.spice``. Widths and lengths are in um.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - ilka_dor8_ck_1
     - ilka_dor8_dk_1
     - ilka_dao21_dk_1
   * - pull-downs MA0 to MA7, MA1, MA2, MB1
     - nfet_01v8
     - 0.65/0.15
     - 0.65/0.15 (lower band), 0.62/0.15 (upper band)
     - 0.65/0.15 (A1, A2), 0.62/0.15 (B1)
   * - footers MF
     - nfet_01v8
     - two of 0.65/0.15
     - four, two in each band
     - four, three under the A1 and A2 stack and one under B1
   * - precharge MP0 and MP1, or MP
     - pfet_01v8
     - two of 0.84/0.18
     - two of 0.84/0.18
     - one of 1.0/0.18
   * - keeper MK or MK1
     - pfet_01v8_hvt
     - 0.42/0.34
     - 0.84/0.43
     - 0.42/1.12
   * - inner keeper MK2
     - pfet_01v8_hvt
     -
     - 0.84/0.15
     - 0.42/0.15
   * - MD1P, MD2P, MD3P
     - pfet_01v8, pfet_01v8, pfet_01v8_hvt
     -
     - 0.84/0.18, 0.42/0.25, 0.42/0.15
     - 0.84/0.18, 0.42/0.25, 0.42/0.15
   * - MD1N, MD2N, MD3N
     - nfet_01v8
     -
     - strip height (0.65 or 0.62)/0.15
     - strip height (0.65 or 0.62)/0.15
   * - output MXP0 and MXP1, MXN
     - pfet_01v8_hvt, nfet_01v8
     - two of 0.84/0.15, 0.65/0.15
     - two of 0.84/0.15, 0.65/0.15
     - two of 0.84/0.15, 0.65/0.15

The output stage sets most of the evaluate delay. The two pull-up fingers make the inverter trip high, so X starts to rise soon after dyn starts to fall, and the single pull-down finger only resets X in precharge. With one 0.84 um finger the inverter tripped at 0.455 VDD at ss_100C_1v60 and about 60% of the evaluate delay came after dyn had crossed it. In a domino chain the inputs of a stage stay high until the stages before it have precharged, so the precharge device must also charge the foot nets through the conducting pull-downs before dyn passes the high trip point. The 8-input ORs therefore have two precharge fingers of 0.84 um, which share the strips of the pull-up or the keepers. The AO21 meets the row with its single 1.0 um finger, and a wider one would slow its A1 and A2 path, the slowest evaluate path of the library, towards the 250 ps row. The AO21 discharges through two devices in series on the A1 and A2 path, so that path has three footer fingers.

Sizing
------

The keeper of each cell is the weakest that meets the hold-level row (at least 0.35 VDD) at every corner, with no more than 2.5% to spare at ff_100C_1v95, where the pull-down conducts most. A stronger keeper adds contention to every evaluation with the keeper on, and area. The 2.5% bound keeps the half-keeper fault, which lowers the level of ilka_dor8_dk_1 by about 0.018 VDD, well clear of the row: with 5% to spare the faulted cell would pass within one bench step. The keepers of ilka_dor8_dk_1 stay 0.84 um wide, so that the half-width fault is still a legal device, and the other cells' keepers start at 0.42 um. Only the outer keeper of a dk cell is lengthened, because the gate of the inner one loads X.

``make sizing`` sweeps the keeper length of each cell's schematic on a grid of its own against ``benches/hold.sp`` at the four corners, runs the half-keeper fault at the chosen length, and writes ``runs/sizing/keepers.txt``. It stops when a cell has no length that meets the row, when the chosen one has more than 2.5% to spare, or when the next longer length has a run that ngspice stopped, so that the choice is not shown to be the weakest. The half-keeper fault is listed as a miss when it leaves the level less than two bench steps (2 VDD/1024) under the row.

The delay chain is sized so that the keeper margin is positive on every path at every corner. MD2P, narrow and long, sets most of the delay. MD1P and MD2P are pfet_01v8 (the HVTP of an hvt device there would reach the precharge gate), and 0.18 um or longer, because a 0.15 um pfet_01v8 that is off with VDD across it leaks about 60 nA at ff_100C_1v95.

.. list-table:: Keepers from ``runs/sizing/keepers.txt`` (``make sizing``, 588 s on five cores), hold level on the schematic at ff_100C_1v95
   :header-rows: 1

   * - cell
     - grid (um)
     - drawn keeper
     - hold level (VDD)
     - spare over 0.35 VDD
   * - ilka_dor8_ck_1
     - 0.26 to 0.62 in steps of 0.02
     - MK 0.42/0.34
     - 0.3525
     - 0.7%
   * - ilka_dor8_dk_1
     - 0.25 to 0.61 in steps of 0.02
     - MK1 0.84/0.43
     - 0.3506
     - 0.2%
   * - ilka_dao21_dk_1
     - 0.85 to 1.39 in steps of 0.03
     - MK1 0.42/1.12
     - 0.3516
     - 0.5%

With MK1 at half width, ilka_dor8_dk_1 holds to 0.3320 VDD at ff_100C_1v95, 18.4 bench steps under the row. The AO21 pull-down conducts little at a DC input level, because two of its paths are the A1 and A2 stack, so its outer keeper is narrow and long. The sweep chose 1.15 um for it (0.3506 VDD on the schematic), but the extracted layout held only to 0.3496 VDD with A1 high, one bench step under the row, so MK1 is drawn one grid step shorter, at 1.12 um.

The kit's ss model of a 0.42 um pfet_01v8_hvt stops ngspice with a time step too small at some lengths when the drain rises above the source, as dyn does at the clock edge. In the sweep this happened at ss_100C_1v60 for ilka_dor8_ck_1 at 0.42 um, which also left the other two cells without a figure at that step (0.41 and 1.09 um). Each cell therefore has a grid of its own: the grids are offset so that no stopped run lies next to a chosen length, and the report lists the stopped runs. A single 0.42/0.43 um device with its drain precharged above its source stops ngspice in the same way at ss_100C_1v60, while the other process corners and widths of 0.5 um and more run.

Specification benches
---------------------

Each row of the specification is measured by a plain ngspice deck in ``benches/``, which ``signoff run`` (check spec) runs at the four corners on the netlists that it extracts, with 5 fF on every X. The decks instantiate the central cells by name and print each figure once for every cell, after an echo of the cell's name. A row holds when every printed value holds.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
     - stimulus and measurement
   * - ``evaluate.sp``
     - ``delay_ps``, ``precharge_ps``
     - One instance for each single discharge path (each OR input, B1, and A1 with A2), its inputs high before CLK rises, and two with every input high: one holds them high through the CLK fall, and in the other they start to fall 170 ps after CLK crosses VDD/2, with a 100 ps ramp from rail to rail. CLK rises from 20% to 80% in 40 ps and stays high for 3 ns. The delays are CLK to X at VDD/2. The evaluate delay is the greatest over the single paths, and the precharge delay the greatest over the single paths and the two every-input states. A path whose X does not rise, or does not fall again, counts the half-cycle (3 ns) for both delays, and an every-input state whose X does not fall counts it for the precharge delay, so a dead path or state fails its rows.
   * - ``margin.sp``
     - ``keeper_margin_ps``
     - The dual-keeper cells, one instance for each single path. The trip point of the output inverter is found first, by a DC sweep of a source forced on dyn of a second instance in evaluation (X equal to dyn). The margin is the time at which clkbd falls below VDD - 0.5 V less the time at which dyn falls through the trip point, both inside the evaluation half-cycle, the least over the paths. A clkbd that does not fall there gives the negative of the time dyn takes to cross, and a dyn that does not cross gives the negative of the half-cycle.
   * - ``hold.sp``
     - ``rest_vdd``, ``level_vdd``
     - One instance for each state of static-high inputs in which the function is false, its high inputs at VDD and every other input on one DC source, CLK high for 10 us. An OR8 has one such state (every input on the source); the AO21 has three (none high, A1 high, A2 high), printed as ``level_none_vdd``, ``level_a1_vdd`` and ``level_a2_vdd``. At 0 V the highest X is the hold at rest. The level of each state is found by ten halvings between 0 V and VDD: the highest level at which X stays below 0.1 VDD through the 10 us, so it lies within VDD/1024 below the boundary. ``level_vdd`` is the least over the cell's states.
   * - ``leakage.sp``
     - ``chil_na``, ``clil_na``, ``chih_na``
     - Three instances of each cell with VPWR sources of their own, in CHIL (CLK high, every input low), CLIL (CLK low, every input low) and CHIH (CLK high, A0 or B1 high). The VPWR current is averaged from 15 to 20 ns.
   * - ``noise.sp``
     - ``unity_gain_vdd``
     - All inputs of a cell on one source, which carries a pulse of 10 ps edges and 30 ps width at half height, starting 0 to 500 ps after CLK crosses VDD/2 (nine start times). At each start time the amplitude is raised in tenths of VDD until the peak of X reaches the pulse's, and five halvings follow. The figure is the highest amplitude seen short of unity, the least over the start times, and VDD where no pulse up to VDD reached unity.

Results
-------

The table gives the figures of the spec runs of ``signoff run`` (on eight cores, on the sources of the commit that gives the 8-input ORs two precharge fingers, ``runs/spec/report.txt``, collected from the spec runs by ``runs/spec/collect.py``), at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95 in that order.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - ilka_dor8_ck_1
     - ilka_dor8_dk_1
     - ilka_dao21_dk_1
   * - evaluate delay (at most 250 ps)
     - 141.7, 226.0, 99.1, 111.3
     - 150.2, 240.3, 103.8, 117.4
     - 148.2, 241.6, 100.4, 115.1
   * - precharge delay (at most 300 ps)
     - 157.1, 221.1, 115.6, 116.8
     - 171.1, 245.3, 124.9, 126.5
     - 180.5, 254.4, 131.1, 132.9
   * - keeper margin (at least 0 ps)
     -
     - 87.3, 116.0, 71.8, 50.9
     - 81.1, 104.5, 68.3, 48.5
   * - hold at rest (at most 0.1 VDD)
     - below 2e-6
     - below 0.0015
     - below 0.0012
   * - hold level (at least 0.35 VDD)
     - 0.419, 0.452, 0.392, 0.3525
     - 0.418, 0.449, 0.390, 0.3506
     - 0.417, 0.445, 0.394, 0.3506
   * - greatest VPWR current of CHIL, CLIL and CHIH (at most 50 nA)
     - 0.03, 0.22, 0.02, 7.9
     - 0.10, 0.36, 0.02, 12.1
     - 0.03, 0.20, 0.02, 8.7
   * - unity noise gain (at least 0.5 VDD)
     - 0.847, 1, 0.653, 0.728
     - 0.744, 1, 0.597, 0.641
     - 1, 1, 0.863, 1

Every row is met at every corner, the precharge delay with every input high and with every input falling after CLK among its states. The every-input states set the precharge delay of every cell at every corner. At ss_100C_1v60 the single paths give 185.1, 192.3 and 233.5 ps, every input held high 217.8, 239.4 and 254.2 ps, and every input falling after CLK 221.1, 245.3 and 254.4 ps (ilka_dor8_ck_1, ilka_dor8_dk_1, ilka_dao21_dk_1, from the bench's measurement lines in the same run). The slowest path of ilka_dao21_dk_1 is still A1 with A2, through its three footer fingers. The AO21's hold level is least with A1 high, A2 and B1 on the source (0.3506 VDD at ff_100C_1v95, against 0.3525 with A2 high and 0.3721 with every input on the source), and at ss_100C_1v60 A2 high gives the same level. A unity noise gain of 1 means that no pulse up to VDD reached unity, and the bench says so. A VPWR current printed below zero (down to -0.06 nA at ff_n40C_1v95) is under 0.1 nA in size, against the row's 50 nA.

Faults
------

Each fault is a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the project, rebuilds with ``make views`` and checks. The figures are those of the same run.

.. list-table::
   :header-rows: 1

   * - patch
     - change
     - check
     - caught by
   * - ``bypass_lvs.patch``
     - MK1 of ilka_dor8_dk_1 wired to clkb in the layout only
     - lvs
     - clkb and clkbd unmatched between layout and schematic
   * - ``bypass_margin.patch``
     - MK1 fed from the first delay inverter in schematic and layout, with clkb and clkbd exchanged so that the keeper gate is still clkbd
     - spec keeper margin
     - -73.9 ps at ss_100C_1v60, negative at all four corners
   * - ``half_keeper.patch``
     - MK1 of ilka_dor8_dk_1 at 0.42/0.43 um in schematic and layout, in the 0.42 um strip of MD3P, two sites to the right
     - spec hold level
     - 0.3320 VDD at ff_100C_1v95, but the faulted 0.42/0.43 um keeper stops ngspice at ss_100C_1v60, so the fault is not counted as caught and stands on the pending list
   * - ``outer_a1.patch``
     - MK1 of ilka_dao21_dk_1 gated by A1 instead of clkbd in schematic and layout
     - spec hold level
     - 0.092 VDD with A1 high at ff_100C_1v95, and 0.317 VDD with every input on the source
   * - ``swap_a1_b1.patch``
     - A1 and B1 of ilka_dao21_dk_1 exchanged on the pull-down gates in schematic and layout
     - logic
     - X stays low with B1 alone high, where the model says 1
