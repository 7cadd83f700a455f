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
     - a whole number of sites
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

Contacted gates are 0.42 um apart, as the kit draws its multi-finger cells, and the gate grid is not tied to the 0.46 um site. A strip of diffusion holds gates of one width only, because a step in width between gates one contact apart breaks poly.7. The first contact of a strip is 0.21 um from the first gate and its diffusion ends 0.125 um beyond the contact, 0.135 um or more inside the cell side, so a strip of n gates takes 0.42 n + 0.52 um of width. A pfet_01v8 gate stays 0.36 um from every pfet_01v8_hvt gate (hvtp.4, HVTP being the hvt gate grown by 0.18 um), so the 0.18 um precharge gate is 0.525 um from an hvt neighbour.

.. list-table::
   :header-rows: 1

   * - band
     - devices
     - y in the lower half (um)
   * - n band
     - nfet_01v8, pull-down, footer, delay-chain and output pull-down
     - diffusion from 0.235 up, 0.65 wide (0.62 under the keepers of a dk cell)
   * - p band
     - pfet_01v8 precharge and delay-chain devices, pfet_01v8_hvt keepers and output pull-up
     - diffusion from 2.485 down, at most 1.0 wide

The upper half is the mirror of the lower half about y = 2.72 um. Contact rows lie at y = 0.38 and 0.74 um in the n band (0.72 um in a 0.62 um strip) and at 1.975 and 2.32 um in the p band. A 1.0 um p strip (the precharge device of ilka_dao21_dk_1) reaches down to 1.485 um, where the n-well encloses it by exactly difftap.8 and the channel pads keep licon.9 from it. A strip end contact is enclosed by 0.04 um of diffusion along the strip, so it keeps 0.06 um across it (licon.5c).

Gate contacts lie in the channel between the bands at y = 1.16 um (1.14 um over a 0.62 um strip). A poly pad is 0.27 um wide, so pads of neighbouring gates 0.42 um apart would be 0.15 um apart against the 0.21 um of poly.2. Gates with a pad in the channel are therefore 0.48 um apart, or their pads alternate with a second row at y = 1.64 to 1.70 um over a p band that holds no device there. A poly column that carries one net through both halves needs no pad of its own in the channel it crosses (the clock columns of the footers), and a gate of one half can take its pad in the other half's p band where that band is empty. The pad of a gate next to a p band stays 0.235 um from the p diffusion (licon.9).

Signal li1 stays 0.255 um or more from the outer rails and 0.17 um or more from the cell sides, so that the li1 rails of kit cells above, below and beside a cell keep li.3. met1 cannot cross the VPWR rail, so only li1 and poly join the halves. Inner met1 runs over the n bands and the p bands, clear of the input pins, so that the router can land on every pin.

Stick diagrams
--------------

Each cell is drawn as a text stick diagram in ``cells/NAME.stick``. A band line gives the x of its first contact in nm and then alternates contacts and gates, 0.21 um apart: contact positions name the net of the contact (``net@row`` chooses the contact row by name or height, ``~net`` leaves the diffusion uncontacted), gate positions name the gate net (``net:w=0.42,l=0.18,m=pfet_01v8`` sets the device), ``+N`` widens the next step by N nm, and ``.`` leaves a position empty. Wires (``li``, ``m1``, ``poly``) run through points ``HALF.LEVEL:X`` with x in nm, and ``pad``, ``via``, ``pin`` and ``label`` place a gate contact, an mcon, a port label or an inner net label. A pad is joined by poly to every gate of its net in the same half whose x range holds it. An ``include`` line reads a part shared by several cells. Every net must be a port or an inner net of the cell in the cell table, and the port order of the layout is the table's. ``ilka/magic.py`` draws the shapes, checks them against the kit's rule table in ``ilka/rules.py`` (spacing, notches, enclosures and hvtp.4) and writes Magic's .mag. Magic's own rules and the PDK's KLayout deck are the sign-off. They miss hvtp.4 on the standard-cell pfet types, so ``make hvtp`` checks the written GDS with ``ilka/hvtp.py`` (no pfet_01v8 gate within 0.18 um of HVTP) until they see it.

Floorplans
----------

Both OR8 cells place A0 to A3 in the lower n band and A4 to A7 in the upper one, each strip running from one inverter drain or supply contact to the other end with the footer next to the inputs. ilka_dao21_dk_1 places the A1 and A2 stack in the lower n band over three footer fingers and B1 in the upper one. In every cell the two output pull-up fingers, the precharge device and the keepers lie in strips of their own width: 0.84 um for the pull-up, the dk keepers and the two precharge fingers of the 8-input ORs, 1.0 um for the AO21's MP, and 0.42 um for the narrow keepers and delay-chain pfets.

.. list-table::
   :header-rows: 1

   * - band
     - ilka_dor8_ck_1 (8 sites)
     - ilka_dor8_dk_1 (11 sites)
     - ilka_dao21_dk_1 (10 sites)
   * - upper n
     - MXN, MF1, A4 to A7
     - MD2N, MF2, A4 to A7, MF3, MD3N (0.62 um strip)
     - MD3N and MD2N, MB1, and MF3, each group in a strip of its own (0.62 um)
   * - upper p
     - MXP1, and MK in a 0.42 um strip
     - MD2P in a 0.42 um strip, MP0, MP1, MK2, MK1 and MXP1 in a 0.84 um strip, and MD3P over MD3N
     - MD3P and MD2P in a 0.42 um strip, and MXP0, MXP1 and MD1P in a 0.84 um strip
   * - lower p
     - MXP0, MP0 and MP1 in a 0.84 um strip, MP1 on the clock column
     - MD1P, MXP0
     - MK2 and MK1 in a 0.42 um strip, and MP in a 1.0 um strip
   * - lower n
     - MF0, A0 to A3
     - MD1N, MF0, A0 to A3, MF1, MXN
     - A1, A2, MF0 and MD1N, and MXN, MF1 and MF2 in a second strip

The clock reaches every footer and the precharge gate on poly columns that run through both halves: one column in ilka_dor8_ck_1 and ilka_dao21_dk_1, two in ilka_dor8_dk_1, joined over the lower n band by met1. Each dk cell keeps a foot net in each half (foot and foot_upper), because no li1 corridor is left between the halves.

In ilka_dor8_ck_1 the two precharge fingers continue the strip of the lower pull-up finger, the first on the clock column's crossing, 0.525 um from the pull-up gate, and the second on the footer's clock column. The two pull-up fingers lie one in each half over the output pull-down's end of the cell. dyn crosses between the halves on li1 at the second precharge finger's dyn contact. A seven-site arrangement places every device, but dyn, foot and CLK must then cross between the halves through the rows of input pads, and no route was found that keeps poly.2 and li.3 from the pads.

In ilka_dor8_dk_1 the two precharge fingers open the keeper strip beside MD2P, dyn, VPWR and dyn contacts between them, the second sharing its dyn contact with MK2. A poly strap two widths deep joins the second finger to the clock column, so that it closes on the end caps of the column's gates where a narrower gap would be a poly.2 notch. The second pull-up finger MXP1 ends the keeper strip, sharing MK1's VPWR contact, because the lower p band has no room for it. The gates of MD2, MK2, MK1 and MXP1 take their pads in the lower half's p band. dyn crosses between the halves on li1 over the second precharge finger, and X crosses on li1 from MXP1's drain to the lower X wire. The upper n strip is 0.62 um, so that the poly end caps of the keepers keep poly.2 from the input pads between them. Ten sites do not hold the upper p band: MD2P, the keeper strip with both precharge fingers and MXP1, and MD3P span 4.76 um of diffusion and gaps (x = 0.135 to 4.89 um), against the 4.33 um that ten sites leave inside the side margins, and none of them can move down, because the input pads in the lower channel come within poly.2 of a 0.84 um gate's end cap except at the ends of the band, which MD1P and MXP0 hold.

In ilka_dao21_dk_1 the keepers and the precharge device take the lower p band and the output pull-up the upper one, because MK2, MK1 and MP can share a band only with each other by width. MK1's left end is fixed at x = 1.035 um, where its HVTP meets the HVTP carried to the cell side, so a new keeper length changes only the steps beside it. CLK crosses on one poly column through MF1, MP and MD1P into MF3, dyn on a poly column from its pad over MXN into MXP0, and X on li1 between the keeper strip and MP. MF2 shares MF1's foot contact and needs no foot wire of its own. B1 has a strip of its own, because no input pad fits over the 0.84 um pull-up gates. Nine sites do not hold the lower n band: its seven 0.65 um nfets need two strips of 3.98 um together, and the widened steps that keep the dyn and X wires clear of the A1, A2 and dyn pads need 0.35 um more than the 0.16 um left.

Where an hvt gate lies within 0.635 um of a cell side, its HVTP is carried out to the side over y = 1.25 to 4.19 um as a mask hint, as the kit's cells of a row pair draw theirs. Otherwise the kit's HVTP in the next cell would lie within hvtp.2 of it.

Area
----

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area (um2)
     - against the kit's static 8-input OR (16.27 um2)
   * - ilka_dor8_ck_1
     - 8
     - 20.02
     - 1.23
   * - ilka_dor8_dk_1
     - 11
     - 27.53
     - 1.69
   * - ilka_dao21_dk_1
     - 10
     - 25.02
     - 3.33 times the kit's a21o_1 (7.51 um2)

The areas are the outline figures of ``signoff run signoff/ilka.toml`` (check lvs). The cells kept their widths through the change to the skewed output stage, the precharge devices and the third AO21 footer finger, which cost ilka_dao21_dk_1 the site its first redraw had saved (9 sites with two fingers). The limit of 24.4 um2 (9 sites) for ilka_dor8_dk_1 and the 7-site goal for ilka_dor8_ck_1 are not met, for the reasons given under Floorplans.
