Characterisation
================

Every drawn cell is characterised on the netlist that ``signoff extract`` writes (``build/extracted/CELL.spice``), with the kit's combined models (``libs.tech/combined/sky130.lib.spice``), at the four corners of the specification. ``make`` runs ``python -m ilka.characterise``, which writes one Liberty file for each corner to ``build/lib/ilka__CORNER.lib``, and ``python -m ilka.verilog``, which writes the Verilog models to ``build/verilog/ilka.v``. ``make update`` copies both over the committed ``lib/`` and ``verilog/``, which ``signoff run`` holds equal to the rebuilt ones.

Liberty model
-------------

The function of X is the evaluation function ANDed with CLK, for example ``(A0|A1|A2|A3|A4|A5|A6|A7)&CLK`` and ``((A1&A2)|B1)&CLK``. The sign-off configuration declares ``precharge = "!CLK"``, so inputs are taken as low or rising while CLK is high.

.. list-table::
   :header-rows: 1

   * - arc or check
     - from
     - to
     - Liberty
     - tables
   * - evaluate
     - CLK rise
     - X rise
     - ``rising_edge``, ``cell_rise`` and ``rise_transition``
     - 5 by 5, slowest single-path state
   * - precharge
     - CLK fall
     - X fall
     - ``falling_edge``, ``cell_fall`` and ``fall_transition``
     - 5 by 5, slowest of the single-path states and all inputs high
   * - late input
     - input rise
     - X rise
     - ``combinational``, ``positive_unate``, ``when`` CLK is high and the other inputs let the input raise X
     - 5 by 5, slowest side state
   * - setup
     - input fall
     - CLK rise
     - ``setup_rising``, ``fall_constraint``
     - 2 by 2
   * - hold
     - input fall
     - CLK rise
     - ``hold_rising``, ``fall_constraint``
     - 2 by 2
   * - evaluation window
     - input rise
     - CLK fall
     - ``setup_falling``, ``rise_constraint``
     - 2 by 2
   * - evaluation time
     - CLK
     - CLK
     - ``min_pulse_width``, ``rise_constraint``
     - 2 points
   * - precharge time
     - CLK
     - CLK
     - ``min_pulse_width``, ``fall_constraint``
     - 2 points

A single-path state is a set of high inputs under which exactly one discharge path conducts. It includes the side inputs that join a path without completing another, so that the AO21 has four: A1 with A2, B1 alone, and B1 with A1 or with A2 high. With B1 and A1 high, A1 joins the node between the A1 and A2 devices to dyn, which the clock arc must discharge as well.

Delay and transition tables are indexed by input transition (0.01, 0.04, 0.15, 0.5 and 1.5 ns) and output load (0.5, 2, 6, 18 and 50 fF). X carries a ``max_capacitance`` of 18 fF. Constraint and pulse-width tables are indexed by the transitions 0.04 and 0.5 ns of CLK and of the input. The thresholds are the kit's: 50% for delays and constraints, 20% and 80% for transitions, and the driver is a straight ramp from rail to rail that takes the transition divided by 0.6.

Measurements
------------

.. list-table::
   :header-rows: 1

   * - figure
     - stimulus
     - measured
   * - evaluate
     - the inputs of one single-path state high from the start, CLK rising
     - CLK at 50% to X at 50%, X from 20% to 80%
   * - precharge
     - as evaluate, and CLK falling once X has settled high
     - CLK at 50% to X at 50%, X from 80% to 20%
   * - late input
     - CLK high 0.6 ns before the input rises, so that the delay chain has settled and the keeper is on
     - input at 50% to X at 50%, X from 20% to 80%
   * - setup
     - the input, high before CLK rises, falls the setup time before CLK (mid-point to mid-point)
     - works while X stays below 10% of VDD
   * - hold
     - the input, high when CLK rises, falls the hold time after it
     - works when X ends above 90% of VDD
   * - evaluation window
     - the input rises the window time before CLK falls
     - works when X reaches 90% of VDD
   * - evaluation time
     - the inputs of one single-path state high, CLK high for the pulse width
     - works when X reaches 90% of VDD
   * - precharge time
     - X high after a first evaluation, the inputs falling with CLK, and CLK low for the pulse width
     - works when, at the next CLK rise, dyn and (in dk cells) clkbd are within 10% of VDD, and X is below 10% of VDD at the end of the next evaluation. X falls by the precharge arc, which at heavy loads ends after that rise.
   * - pin capacitance
     - the pin rising and falling with X low (inputs with CLK low, CLK with every input low)
     - charge drawn from the driver over the swing
   * - internal energy
     - the runs above
     - energy from VPWR and VPB, less leakage and less the load's C VDD\ :sup:`2` where the supply charges it
   * - leakage
     - CHIL (CLK high, every input low), CLIL (CLK low, every input low) and CHIH (CLK high, one input high), 15 ns after the last edge
     - VDD times the current of VPWR and VPB, averaged over 5 ns

A setup, hold, window or pulse width is found by bisection. Both ends of the bracket are tried first, and the cell must work at the upper end and fail at the lower end, otherwise the characterisation stops. Six halvings follow, and the Liberty value is the upper end of the last interval, at which the cell was seen to work. The brackets are -800 to 400 ps for setup, -200 to 800 ps for hold, -200 to 1200 ps for the window and up to 1200 ps for the pulse widths, so that the value lies within 1/64 of the bracket (16 to 22 ps) above the boundary. A CLK pulse is at least one ramp wide, because a narrower pulse does not reach the rail. Where the cell still works at that width, the pulse width is one ramp, as the kit's tables give it.

Loads of the constraints
------------------------

Each setup, hold, window and pulse width is bisected twice, with 0.5 fF on X (the least table load) and with 18 fF (its ``max_capacitance``), and the Liberty takes the greater value. Hold, window and evaluation time end in a level of X, so they grow with its load. Setup is judged by the glitch that an input still high at the CLK rise leaves on X, which is greatest on the lightest load. Every Liberty constraint therefore holds for any load on X from 0.5 to 18 fF. That range takes in the 5 fF of the specification's benches and every X of the shuttle macro, of which the heaviest carries 15.4 fF (edge_dk_1, whose X drives the 9.6 fF CLK pin of the next stage and an input of the pulse XOR, as OpenSTA's ``report_net`` gives it on the block routed from the sources of the commit that gives the 8-input ORs two precharge fingers). The pulse widths are the greatest over the single-path states that have whole clock tables (A0 and A4 of an 8-input OR, all four of the AO21).

In ``build/lib/characterise.txt`` of the characterisation described under Runs, no setup value was greater at 18 fF, and no hold, window or evaluation time was greater at 0.5 fF, at any corner. The precharge time of ilka_dor8_ck_1 was greater at 0.5 fF at ss_100C_1v60 and ff_100C_1v95 and the same at both loads at the other corners, and that of the dk cells was the same at both loads except at ff_100C_1v95, where 18 fF gave the greater. The table gives the values at 0.04 ns CLK and input edges, the greatest over the inputs.

.. list-table:: Constraints and pulse widths at 0.04 ns edges (ps)
   :header-rows: 1

   * - cell
     - corner
     - setup
     - hold
     - window
     - evaluation time
     - precharge time
   * - ilka_dor8_ck_1
     - tt_025C_1v80
     - -87.5
     - 112.5
     - 259.4
     - 262.3
     - 120.7
   * - ilka_dor8_ck_1
     - ss_100C_1v60
     - -125.0
     - 175.0
     - 390.6
     - 403.8
     - 156.1
   * - ilka_dor8_dk_1
     - tt_025C_1v80
     - -68.8
     - 112.5
     - 281.2
     - 280.0
     - 262.3
   * - ilka_dor8_dk_1
     - ss_100C_1v60
     - -125.0
     - 175.0
     - 434.4
     - 421.5
     - 403.8
   * - ilka_dao21_dk_1
     - tt_025C_1v80
     - -68.8
     - 112.5
     - 259.4
     - 262.3
     - 280.0
   * - ilka_dao21_dk_1
     - ss_100C_1v60
     - -106.2
     - 175.0
     - 390.6
     - 403.8
     - 439.2

Shared tables
-------------

Full tables are characterised for one input of each group of parallel inputs that the circuit treats alike, and for each input of a series stack. The groups are the OR inputs of one band (A0 to A3 and A4 to A7 of an 8-input OR), and A1, A2 and B1 of an AO21 each stand alone. Every other input of a group is spot-checked at the four corners of the delay grid and at every constraint point at both loads. It shares the group's tables only where its delay and transition agree within 5% or 2 ps at all four corners, where it works at each of the group's constraint values, and where it fails at the lower end of the group's last interval less 5% or 2 ps. An input with more than one side state (B1 of an AO21, with A1 or A2 high) has a full table for its first state, and each other state is spot-checked in the same way and gets its own tables where it is slower or needs a larger constraint. The evaluate and precharge tables take the slowest single-path state at each point. Every state of a series stack or with a side input has whole tables, and the single-input states of the other inputs of a group are spot-checked at the four grid corners.

The spot checks run in the same ngspice process as the tables, which reads the group's values from its own control vectors. Inputs and states that the spot checks set apart are characterised in a second process.

Runs
----

One ngspice process characterises one cell at one corner, with one thread. It loads the models once and sweeps every table, spot check and bisection in a control loop, changing the sources with ``alter``, because a ``reset`` after ``alterparam`` took 60 ms each. A pool runs one process for each core that ``make`` may use (``taskset`` limits it). A failed ngspice run, an error line in its output, a measurement that does not trigger, an unparsed or repeated figure, or a bisection outside its bracket stops the build with a message that names the cell, corner and run, and no Liberty file is written. ``build/lib/characterise.txt`` lists the transient analyses and core-seconds of each cell and corner.

The table gives that list from ``make models`` on the sources of the commit that gives the 8-input ORs two precharge fingers, run with eight processes on an 8-core machine. Characterisation took 385 s elapsed, 2,196 core-seconds in all.

.. list-table::
   :header-rows: 1

   * - cell
     - transients at a corner
     - core-seconds at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95
   * - ilka_dor8_ck_1
     - 1,063, and 1,831 at ff_100C_1v95 with A3, A5, A6 and A7 set apart
     - 122.2, 122.3, 128.1, 193.0
   * - ilka_dor8_dk_1
     - 1,639 at tt_025C_1v80 (A1 to A3 set apart), 1,255 at ss_100C_1v60 (A7), 1,063 at the ff corners
     - 273.8, 219.0, 180.3, 178.1
   * - ilka_dao21_dk_1
     - 1,464, with B1 with A1 high in a second process
     - 198.1, 187.4, 199.9, 193.7

Loading the models takes about 7 s of each process. The 8-input OR cells run 247 delay runs, 13 pin runs, 3 leakage runs, 64 bisections of 8 transients (each constraint and pulse width at two loads) and 144 spot checks of 2 (each follower at every constraint point and both loads). At this rate ten cells at four corners take about 122 core-minutes, 61 elapsed minutes on two cores, nearly four times the 16 minutes that the plan's recount allows, so the budget no longer closes for the whole library. With the three drawn cells, ``.ci/run`` on a clean clone of commit dfe68eb under ``taskset -c 0,1`` took 3,538 s, of which characterisation took 1,436 s, pytest 691 s, the shuttle 163 s and ``signoff run`` 1,155 s, while another CI run held the other six cores.

Verilog models
--------------

``verilog/ilka.v`` describes each cell with gate primitives, the evaluation function ANDed with CLK, and power ports under ``USE_POWER_PINS`` as the kit's models have them. Its specify block takes every value from ``lib/ilka__tt_025C_1v80.lib``: delays at 0.04 ns input transition and 6 fF, and the first entry of each constraint and pulse-width table. The setup and hold of each input are a ``$setuphold`` on its falling edge, and the evaluation window a ``$setup`` of its rising edge against the falling CLK.

Checks
------

``signoff run`` (checks logic, liberty and arcs) simulates the cells again against the Verilog models and the Liberty files: the function at a typical and a slow corner, and each delay and transition table at one grid point within 5% or 2 ps, with capacitance, leakage and energy within a factor of 1.35. It does not simulate setup, hold, window or pulse widths of these cells, because its input sequences keep the inputs monotonic while CLK is high. ``tests/test_characterise.py`` compares one setup and one evaluation time from the bisection with a direct sweep in 2 ps steps on the extracted ilka_dor8_ck_1, the delay measurement with an ideal RC (0.69 RC and the closed form for a ramp), and the energy measurement with a capacitor charged from the supply (C VDD\ :sup:`2`). It also tries each pass level 2 mV either side, an output that stops just short of 80%, and missing, garbled, repeated and error lines in the ngspice output.

``tests/test_constraint_loads.py`` tries every setup, hold, window and pulse-width value of the committed Liberty at tt_025C_1v80 and ss_100C_1v60 on the extracted netlists, at 0.5 fF, 5 fF and the ``max_capacitance`` of X. An input's values are tried under each of its side states, and the pulse widths under every single-path state, 1,992 trials in all, each of which must work by the criteria above. ``tests/test_characterise.py`` compares the clock arc of ilka_dao21_dk_1 at 1.5 ns and 2 fF with every single-path state, B1 with A1 high among them, at the four corners.
