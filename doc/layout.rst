Leaf cell layout
================

``isobit.layout`` draws ``dice_cell`` and ``ref6t`` with klayout.db from the device sizes in
``designs/KIT.toml`` and the rules of the kit module. No dimension is written in the generator, so
a new size gives a new layout with no other step. ``python3 -m isobit build --kit KIT`` writes the
GDS into ``build/KIT/gds``.

Floorplan
---------

Each cell is made of halves. A half holds an NMOS chain at the bottom and a PMOS chain above it,
with two vertical poly gates that run through both chains.

.. list-table::
   :header-rows: 1

   * - Chain
     - Half A of ``dice_cell``
     - Half B of ``dice_cell``
   * - NMOS
     - BL, WL, X0, gate X0\_, VSS, gate X1, X0\_, WL, BL\_
     - BL1, WL, X1, gate X1\_, VSS, gate X0, X1\_, WL, BL1\_
   * - PMOS
     - X1, gate X0\_, VDD, gate X1, X1\_
     - X0, gate X1\_, VDD, gate X0, X0\_

Every storage node thus joins an NMOS drain in one half to a PMOS drain in the other half and to a
gate. The four nodes cross between the halves on horizontal tracks in the channel between the
chains. ``ref6t`` is one half with its drains joined as a plain 6T cell.

The word line has a poly contact under each access gate and runs horizontally on the track layer,
as do VSS along the bottom edge and VDD along the top edge. The substrate tap lies under VSS and
the n-well tap under VDD, inside the cell. Rows mirrored about a horizontal edge share the rails and
taps. Columns mirrored about a vertical edge share no bitline, because each cell keeps its four
bitline shapes inside its own width, so a mirrored pair of cells has eight separate bitlines.

Layer roles
-----------

The generator draws layer roles, and each kit module maps them onto its layers.

.. list-table::
   :header-rows: 1

   * - Role
     - sky130
     - sg13g2
   * - contact cut
     - licon
     - Cont
   * - local layer (stubs, bridges, bars, contacts)
     - li1
     - Metal1
   * - track layer (node tracks, WL, VDD, VSS)
     - met1
     - Metal2
   * - bitline layer (BL, BL\_, BL1, BL1\_)
     - met2
     - Metal3

Every port is labelled on the label purpose of its metal in the top cell, and so is each storage
node (X0, X0\_, X1, X1\_ in ``dice_cell``, Q and Q\_ in ``ref6t``), because benches probe those nets
after extraction.

Cell sizes
----------

The sizes below are the bounding boxes that ``signoff run`` reports for the device sizes that
``isobit size`` wrote into ``designs/`` (sky130 P 0.42/0.15, N 0.52/0.15, A 0.57/0.15 um; sg13g2
P 0.15/0.13, N 0.15/0.13, A 0.35/0.13 um).

.. list-table::
   :header-rows: 1

   * - Kit
     - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - sky130
     - ``dice_cell``
     - 5.160
     - 4.525
     - 23.349
   * - sky130
     - ``ref6t``
     - 2.580
     - 3.685
     - 9.507
   * - sg13g2
     - ``dice_cell``
     - 5.560
     - 4.135
     - 22.991
   * - sg13g2
     - ``ref6t``
     - 2.780
     - 3.305
     - 9.188

On sg13g2, 64 DICE cells alone take about 1,471 um2, which leaves about 29 um2 of the 1,500 um2
area stretch row for the periphery.

Periphery rows
--------------

The write latch ``wlatch``, the write driver rows and the precharge row of ``dice_col`` are drawn by
a row generator. A row lies between VSS with the substrate tap along its bottom edge and VDD with
the n-well tap along its top edge. NMOS chains sit at the bottom and PMOS chains at the top. A chain
is a run of diffusion in which contacts alternate with gates, with one contact more than gates. A
gate is either one poly line through both chains, or split into an NMOS gate and a PMOS gate of
different nets, as the pass gate of the latch is (GCLK and GCLK\_).

The channel between the NMOS and PMOS chains holds horizontal levels. Each gate has a poly contact
on the level given for its net, and a bar on the local layer (li1 on sky130) joins the contacts of
that net along the level. A vertical strip on the track layer (met1) joins the NMOS and PMOS
contacts of a column and reaches every level of its net, with a contact onto the bar there. A
supply contact runs its local strip down or up to the tap of its rail instead.

A net that leaves the row is given a landing. That is a local pad on a level with a contact to the
track layer, and where needed a via up to the bitline layer (met2). The driver rows land D, GCLK
and WE with vias, and the precharge row lands each bitline. A row planned with a jog also has a
track under its NMOS chain, which carries a stack output sideways to a via on its bitline.

Rows that must line up share one plan, which fixes the NMOS height, the PMOS height and the number
of levels. The generator refuses two nets that meet on one level, a device wider than its row, a
split gate whose two levels leave no room for both contacts, a pinned chain that overlaps the chain
before it, and a chain that does not have one contact more than gates. The floorplan of the column
is given in the column guide (The column).

Modules
-------

``isobit.layout`` is a package of the modules below. Its ``draw`` picks the module for a cell by
name. ``LAID_CELLS`` in a kit module lists the cells that ``build`` draws on that kit, and a kit
without it draws the two bit cells only, as sg13g2 does so far.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``primitives``
     - the kit's rules in database units, named through the layer roles, contact placement,
       implant keep-outs, the taps and rails along a row's edges, and the canvas that every cell
       draws on
   * - ``bitcell``
     - ``dice_cell`` and ``ref6t``, drawn from their halves
   * - ``rows``
     - the row generator of periphery devices
   * - ``periphery``
     - ``wlatch``, the write driver rows and the precharge row
   * - ``tiler``
     - ``dice_col``, stacked from the driver rows, the precharge row and eight ``dice_cell`` rows
