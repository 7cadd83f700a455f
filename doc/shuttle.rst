Shuttle macro
=============

The shuttle macro ``ilka_shuttle`` is the routed block of the library. ``ilka/shuttle.py`` writes it as a structural netlist of the drawn cells of ``ilka/library.py`` and kit cells of sky130_fd_sc_hd, and OpenROAD-flow-scripts places and routes it on the sky130hd platform with the ILKA LEF, Liberty and GDS added (``shuttle/config.mk``). The netlist is mapped already, so the flow takes it as its synthesis result, and the nets between chain stages and around the rings are marked dont_touch. ``make shuttle`` builds it under ``build/shuttle/``, and ``signoff run`` (check routed) runs DRC and LVS on its GDS and checks that it uses every drawn cell as now drawn.

.. list-table::
   :header-rows: 1

   * - part
     - contents
     - pins
   * - late-input chains
     - for ck and dk, 16 cells on ``clk``, each X on A0 of the next, X of stages 1 and 16 into a kit xor2_1
     - ``late_ck_in``, ``late_dk_in``, ``late_ck_pulse``, ``late_dk_pulse``
   * - clock-edge chains
     - for ck and dk, 16 cells, the CLK of each stage after the first on the X of the stage before and every A0 on the test pin, X of stages 1 and 16 into a kit xor2_1
     - ``edge_arm``, ``edge_ck_pulse``, ``edge_dk_pulse``
   * - addressable array
     - one of every drawn cell, each clock gated by the address decoder, A0 (B1 of the AO21) on the test pin, X through a mux4_1
     - ``addr[1:0]``, ``array_in``, ``array_x``
   * - corner references
     - inverter rings of 11, 21 and 31 stages with a nand2_1 enable, each divided by six dfxtp_1
     - ``ring_en``, ``ring_div[2:0]``

Every input of a domino cell that no signal drives is tied low by a conb_1 of its own. In a late-input chain every stage after the first evaluates on its late-input arc, with its keeper already on. In a clock-edge chain every stage evaluates on its CLK arc with A0 set up, so the XOR pulse is the sum of the CLK-to-X delays of stages 2 to 16, and the falling edges give a second pulse, the sum of the precharge delays.

Rows and power grid
-------------------

The platform's follow-pins are drawn on the unithd rows alone (``shuttle/pdn.tcl``), and the ilkadbl rows are created again afterwards on each pair of unithd rows that starts with a VGND rail (``shuttle/rows.tcl``), so every domino cell has VGND at its top and bottom and VPWR in its middle. With the ilkadbl rows present, the stock grid put VPWR follow-pins on VGND rails of the row pairs. The flow runs the grid generator a second time after the PDN script, which failed while the ilkadbl rows existed, so the rows are removed in one script and made again in the next.

Constraints
-----------

``clk`` has a 12 ns period. The late-input chain must reach A0 of stage 16 before the falling edge less its evaluation window (setup_falling). OpenSTA carries no clock through the edge arcs of a domino cell, so the X of every clock-edge stage carries a generated clock whose master is the clock of the stage before, and the pulse-width checks of stage 16 then see the phases that the chain has shortened. The address and test pins change only with the clock stopped and are not timed. Each ring is cut for timing at its first inverter, and the ring dividers are the only flip-flops without a clock. Clock tree synthesis builds a tree on ``clk`` only, and the port buffers are buf_4, whose rise and fall delays are alike, so that the pulse outputs keep their width.

Results
-------

The block figures below come from ``.ci/run`` on a clean clone of commit 845dadb under ``taskset -c 0,1`` (``make shuttle`` 115 s, of which place and route from floorplan to fill cells took 77 s, 50 s of it in detailed routing). The timing table and the chain and array figures come from ``make shuttle-sta`` and ``runs/shuttle/report.txt`` (``python3 runs/shuttle/chain.py``), run on two cores each on the sources of the commit that gives the 8-input ORs two precharge fingers. ``signoff run`` on the same sources passes the routed check: the block uses all three drawn cells as now drawn, Magic and the KLayout deck find no DRC violation, and LVS matches its 2,630 devices.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - die, core
     - 89.24 by 92.48 um, 80.04 by 81.6 um
   * - ILKA cells
     - 67 (33 ilka_dor8_ck_1, 33 ilka_dor8_dk_1, 1 ilka_dao21_dk_1), all on ilkadbl rows
   * - kit cells
     - 178 of the netlist, 15 port buffers and 13 clock-tree cells, 80 taps, 625 fill and decap cells
   * - core utilisation
     - 46% (3,010 um2)

.. list-table:: OpenSTA on the routed block (ns)
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - worst setup slack, worst hold slack
     - 3.12, 0.42
     - 2.03, 0.06
   * - evaluation window of the late-input chains, slack (ck, dk)
     - 3.37, 3.12
     - 2.44, 2.03
   * - stage-16 CLK pulse of the ck chain, high and low
     - 6.17, 5.83
     - 5.79, 6.20
   * - stage-16 CLK pulse of the dk chain, high and low
     - 6.22, 5.77
     - 5.87, 6.11

Every pulse-width check of stage 16 is met. A phase shortens along a chain by the sum of the differences between the stages' precharge and evaluate delays at their loads, so the low phase shortens at tt_025C_1v80 and the high phase at ss_100C_1v60. Every ILKA CLK pin has a clock, and the only CLK pins without one are the 18 ring-divider flip-flops.

Chain and array runs
--------------------

``runs/shuttle/chain.py`` simulates one clock-edge chain of 16 ilka_dor8_dk_1 on the extracted netlists, each stage driving the next stage's CLK pin and stage 16 driving 5 fF, with a kit xor2_1 on the X of stages 1 and 16. ``tests/test_shuttle_runs.py`` runs the same decks.

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - tt_025C_1v80
     - ss_100C_1v60
   * - CLK-to-X delay of stages 3 to 15
     - 180.3
     - 291.0
   * - XOR pulse (rising edges)
     - 2623.7
     - 4251.6
   * - sum of the CLK-to-X delays of stages 2 to 16
     - 2704.3
     - 4367.6
   * - XOR pulse with both output pfet fingers of stage 8 at half width
     - 2694.3
     - 4389.8
   * - pulse lengthened by
     - 70.7
     - 138.2
   * - stage 8 slower by, and stage 9 slower by
     - 54.5, 16.2
     - 98.1, 40.0

The pulse is the sum of the stage delays less the difference of the XOR's two input arcs (80 ps at tt_025C_1v80). With one stage's output pfet fingers at half width, planted in a copy of the netlist, the pulse grows by that stage's extra delay and by the extra delay of the next stage, which its slower edge clocks; every other stage moves by less than 0.2 ps. The narrower pull-up also loads X less, so the precharge edges of the chain move by 10.2 ps at tt_025C_1v80, within the quarter of stage 8's slow-down that ``tests/test_shuttle_runs.py`` expects.

A two-cell slice of the array (ilka_dor8_dk_1 on address 0 and ilka_dao21_dk_1 on address 1, clocks gated by kit and2_1 gates, X through a kit mux2_1) at ff_100C_1v95 with the clock high for 10 us: with address 0 and the test pin low the selected X peaks at 0.003 VDD and the mux output stays at 0, with the test pin high the selected X and the mux output rise to 0.994 and 0.999 VDD (335.7 ps from the clock), and with address 1 the gated clock of the first cell peaks at 0.001 VDD, its X below 0.001 VDD, and the output follows the second cell.
