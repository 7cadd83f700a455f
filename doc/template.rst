Cell template
=============

Every ILKA cell is double height and sits on a pair of kit rows of 2.72 um. The lower kit row is in its normal orientation and the upper row is flipped, so the pair has VGND on both outer edges and VPWR in the middle, as the kit's own double-height cells on site ``unithddbl`` have. Kit cells, kit tap cells and the placer therefore see ordinary rows.

Site and outline
----------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - site
     - ``ilkadbl``, CLASS CORE, SYMMETRY X Y, 0.46 by 5.44 um, defined in ``lef/ilka.lef``
   * - width
     - a whole number of sites (both OR8 cells are 12 sites, 5.52 um)
   * - VGND rails
     - met1, 0.48 um wide, centred on y = 0 and y = 5.44 um, with li1 0.17 um wide under them and an mcon every 0.46 um at x = 0.23 um + k 0.46 um, on the kit's grid
   * - VPWR rail
     - met1, 0.48 um wide, centred on y = 2.72 um; VPWR contacts reach it through mcons on the same grid
   * - n-well
     - one band from y = 1.305 to 4.135 um, 0.19 um beyond both sides
   * - implants
     - nsdm from y = -0.19 to 1.015 um and from 4.425 to 5.63 um, psdm from 1.355 to 4.085 um, across the whole width as mask hints, so that kit cells and taps abut cleanly
   * - boundary
     - FIXED_BBOX over the outline, which Magic writes as prBoundary, and areaid.standardc over every cell because the transistors are the standard-cell types
   * - taps
     - none inside; each row is tapped by ``sky130_fd_sc_hd__tapvpwrvgnd_1``
   * - pins
     - li1, labelled over the 0.17 by 0.33 um pads of the gate contacts and over the output's contact strip; VPB on the n-well and VNB on the p-well

Bands and grid
--------------

Columns lie on a 0.23 um grid. Diffusion contacts sit on even columns (the site edges) and gates on odd columns (the site centres), so gates that share a contact are 0.46 um apart. The first contact column is 0.46 um from the cell side, which keeps every diffusion at least 0.135 um inside the outline.

.. list-table::
   :header-rows: 1

   * - band
     - devices
     - y in the lower half (um)
   * - n band
     - nfet_01v8, pull-down and footer, delay-chain and output pull-down
     - diffusion from 0.235 up, at most 0.65 wide
   * - p band
     - pfet_01v8 precharge, pfet_01v8_hvt keepers and pull-ups
     - diffusion from 2.485 down, at most 0.84 wide

The upper half is the mirror of the lower half about y = 2.72 um. Contact rows lie at y = 0.36 and 0.74 um in the n band and at 1.975 and 2.32 um in the p band. Gate contacts lie in the channel between the bands or, over the empty lower p band, at 1.16 and 1.70 um, alternately, because neighbouring poly pads 0.46 um apart are 0.19 um apart at one height and poly.2 asks for 0.21 um. Within one diffusion run every gate has the same width, because a step in width between gates one contact apart breaks poly.7.

Signal li1 stays 0.255 um or more from the outer rails and 0.17 um or more from the cell sides, so that the li1 rails of kit cells above, below and beside a cell keep li.3. Inner met1 runs on tracks over the lower p band and in the upper half, clear of the input pins.

Stick diagrams
--------------

Each cell is drawn as a text stick diagram in ``cells/NAME.stick``. A band line lists the columns from a start column: contact columns name the net of the contact (``net@row`` chooses the contact row, ``~net`` leaves the diffusion uncontacted), gate columns name the gate net (``net:w=0.42,l=0.18,m=pfet_01v8`` sets the device), and ``.`` leaves a column empty. Wires (``li``, ``m1``, ``poly``) run through points ``HALF.LEVEL:COLUMN``, and ``pad``, ``via``, ``pin`` and ``label`` place a gate contact, an mcon, a port label or an inner net label. An ``include`` line reads a part shared by several cells (the lower half of the eight-input OR cells is ``cells/dor8_pulldown.inc``). Every net must be a port or an inner net of the cell in the cell table, and the port order of the layout is the table's. ``ilka/magic.py`` draws the shapes, checks them against the kit's rule table in ``ilka/rules.py`` and writes Magic's .mag. Magic's own rules and the PDK's KLayout deck are the sign-off.

Area
----

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area (um2)
     - against the kit's static 8-input OR (16.27 um2)
   * - ilka_dor8_ck_1
     - 12
     - 30.03
     - 1.85
   * - ilka_dor8_dk_1
     - 12
     - 30.03
     - 1.85

The areas are the outline figures of ``signoff run signoff/ilka.toml`` (check lvs). The limit of 24.4 um2 for ilka_dor8_dk_1 is not met and stands on the pending list.
