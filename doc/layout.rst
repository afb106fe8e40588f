Leaf cell layout
================

``isobit.layout`` draws the cells of the block with klayout.db from the device sizes in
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
   * - strap layer (GCLK, WE, SAE, SP and PRE_N across ``dice8x8``)
     - met3
     - not given yet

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

The leaf cells ``wlatch``, ``olatch`` and ``sense`` and every row of ``dice_col`` other than the
cell rows are drawn by a row generator. A row lies between VSS with the substrate tap along its
bottom edge and VDD with the n-well tap along its top edge. NMOS chains sit at the bottom and PMOS
chains at the top. A chain is a run of diffusion in which contacts alternate with gates, with one
contact more than gates. A gate is either one poly line through both chains, or split into an NMOS
gate and a PMOS gate of different nets, as the pass gate and the hold devices of the write latch
are (GCLK and GCLK\_).

The channel between the NMOS and PMOS chains holds horizontal levels. Each gate has a poly contact
on the level given for its net, and a bar on the local layer (li1 on sky130) joins the contacts of
that net along the level. A vertical strip on the track layer (met1) joins the NMOS and PMOS
contacts of a column and reaches every level of its net, with a contact onto the bar there. A
supply contact runs its local strip down or up to the tap of its rail instead. A contact between two
devices in series whose node joins nothing else is internal and gets no first metal. It can be
internal on one side only (``internal="n"`` or ``internal="p"``). In the amplifier, the NMOS nodes
between the tail, input and latch devices are internal, while the PMOS contacts above them carry R,
R\_ or VDD.

The contact of an internal node can name a bridge level. Its local strip then runs from its chain to
that level, above an NMOS chain or below a PMOS chain, and the bar on the level joins it to the
other contacts of its net. A row can also carry stubs, each of which runs a level's bar on to an x
where its net has no contact.

A net that leaves the row is given a landing. That is a local pad on a level with a contact to the
track layer, and where needed a via up to the bitline layer (met2). The driver rows land D, GCLK
and WE with vias, and the precharge row lands each bitline. A landing can put its via at another
x on its level, which is how the read rows meet the lines of the column. A row planned with a jog
also has a track under its NMOS chain, which carries a stack output sideways to a via on its
bitline.

A gate jog brings a bitline to a gate. The NMOS gate is taken from its pad down over its own
channel on the track layer to the track under the NMOS chain, and along that track to a via at the
bitline. The net must have exactly one gate pad. The generator refuses a gate jog that would pass
first metal of the columns beside it, which is why the NMOS contacts on both sides of each
amplifier input are internal.

A row drawn with via pads covers each of its vias with a pad on the bitline layer (met2), long
enough for the via's end enclosure and the least area of that metal. The ``sense`` leaf needs them
because it is signed off on its own, where no line of the column covers its vias. The pads stay in
the column, and the pad of each unused amplifier output carries its label (A0\_, A1\_).

Rows that must line up share one plan, which fixes the NMOS height, the PMOS height and the number
of levels. The generator refuses two nets that meet on one level, a device wider than its row, a
split gate whose two levels leave no room for both contacts, a pinned chain that overlaps the chain
before it, and a chain that does not have one contact more than gates. The floorplan of the column
is given in the column guide (The column).

The write rows, ``wlatch`` and the eight driver rows, share a plan of five levels. From the bottom
they carry GCLK\_ for the hold NMOS, the latch node, GCLK and WE, the complement node, and GCLK\_
for the pass PMOS. Each split gate takes its NMOS gate from two levels below its PMOS gate, because
neighbouring levels leave no room for two poly contacts. GCLK\_ reaches both of its levels on the
first metal of the clock inverter's output. The clock inverter's rail contact comes first in its
chain, so that GCLK lands over it with its via, clear of the BL1\_ line at the right edge.

Read rows
---------

The read rows of ``dice_col`` are two sense rows, two output latch rows and the C-element row. A
sense row holds the amplifier chain of six gates, with a latch, an input and a tail device on each
side of the middle VSS contact, and then the two output inverters, centred on the right SAE via. An
output latch row holds the latch from D to Q\_ and then its clock inverter, with D pinned under the
line of its amplifier's true output. The C-element row holds the two stacks and the keeper on one
diffusion, whose node between the stacks is internal on both sides, and then the forward inverter
that makes QK.

The channel of a sense row has five levels. From the bottom they carry the tail node S, the inputs,
R, SAE and R\_. The two tail drains sit on either side of the middle VSS contact and are joined by a
bridge on the lowest level, on the local layer. The SAE bar lies between the bars of R and R\_, so
that its edge couples into both alike. With both latch bars on one side of it, the extracted leaf
read about 120 mV of offset toward the nearer latch node, and with the bar between them the nominal
extracted offset fell to about -6 mV, both measured during the design of commit 8c24273. The output
inverters are centred on the right SAE via, so that the via's pad lies as near the R\_ gate as the R
gate, and stubs run the bars of R and R\_ on under OUT\_ as they run under OUT, so that both latch
nodes carry the same load. OUT lands on the level of R\_ and OUT\_ on the level of the inputs.

The read rows land their nets on lines of the column whose places depend on the kit. The kit module
gives these places in ``READ_PLAN``, in um, and the generator refuses to draw ``sense`` or the read
rows on a kit without it. sg13g2 has none yet. Each x below is from the left edge.

.. list-table::
   :header-rows: 1

   * - Entry
     - Place
     - sky130 (um)
   * - ``sense_vias`` SAE
     - the two SAE vias of ``sense``
     - 0.860, 4.300
   * - ``sense_vias`` OUT
     - the OUT via of ``sense``
     - 3.800
   * - ``sense_vias`` OUT\_
     - the OUT\_ via of ``sense``
     - 4.400
   * - ``lines`` SAE
     - the SAE line
     - 4.300
   * - ``lines`` SP
     - the SP line
     - 4.750
   * - ``lines`` Q0\_
     - the Q0\_ line
     - 1.300
   * - ``lines`` Q1\_
     - the Q1\_ line
     - 2.175
   * - ``lines`` VSS
     - the VSS strap in the read rows, which runs straight on below them where it clears the lines
       of the driver rows by a line pitch
     - 3.320
   * - ``olatch0_clock``
     - the SPB contact of the clock inverter of olatch0, in the column
     - 0.560

The vias of ``sense`` are given in the leaf's own frame. In sense1, which is mirrored left to right,
each lies at the column width less that x, so the OUT\_ via falls at 0.760 um on the A1 line and
the first SAE via at 4.300 um on the SAE line. The A0 and A1 lines take their places from these
vias, and the Q line from the Q contact of the C-element row.

Array
-----

``dice8x8`` places eight ``dice_col`` columns side by side with a word-line driver to the left of
each cell row. Columns 1, 3, 5 and 7 are mirrored about their own vertical middle, so every column
edge meets its own mirror image. The rails, taps, wells and implant bands then line up across each
edge, and the bitlines of neighbouring columns stay apart. The word lines, VDD and VSS cross from
column to column by abutment on the track layer.

The word-line driver (``wldriver``) is a row of the row generator, drawn at the height of a cell
row with its rails at the cell's rail centres. An input inverter turns RS into WLB, and an output
inverter of two fingers on each side drives WL. The output's first-metal strip runs down to the
cell's word-line track and along it to the driver's right edge, where the first cell of the row
abuts. Each driver is mirrored as its cell row is. The driver fills the cell row's height with an
output PMOS of 1.2 um a finger, so a wider output needs more fingers and a wider driver.

GCLK, WE, SAE and SP run vertically in each column and end at its bottom or top edge. The array
joins each of them on a horizontal strap on the strap layer, over a via onto each column's line,
with GCLK and WE along the bottom and SAE and SP along the top. PRE_N lands on the first metal of
the precharge row, so its strap comes down to that landing through a via onto a second-metal pad
and a via onto the landing. The straps are 0.33 um wide at a pitch of 0.63 um.

The children's labels are removed, and the array labels its ports in its top cell. RS0 to RS7 lie
on the drivers' RS landings, D and Q on the bottom and top ends of each column's lines, VDD and VSS
on the first column's supply straps, and the strapped controls at the left end of their straps.
WL0 to WL7 are labelled where each word line leaves its driver, so that benches can probe them
after extraction.

.. list-table::
   :header-rows: 1

   * - Cell (sky130)
     - Width (um)
     - Height (um)
     - Area (um2)
   * - ``wldriver``
     - 2.650
     - 4.525
     - 11.991
   * - ``dice_col``
     - 5.160
     - 117.630
     - 606.97
   * - ``dice8x8``
     - 43.930
     - 117.630
     - 5167.5

The areas are those that ``signoff run signoff/dice8x8_sky130.toml`` reported at commit c33681d.
``dice8x8`` takes 6.4 % more than eight columns (4855.8 um2), which is the strip of drivers. The
area stretch row (2500 um2) is not met, because the column alone takes a quarter of it, mostly in
the eight write latch copies and the two read halves that harden it.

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
     - ``wlatch``, ``olatch``, ``sense``, the write driver rows, the precharge row, the read rows and
       the word-line driver
   * - ``tiler``
     - ``dice_col``, stacked from the driver rows, the precharge row, eight ``dice_cell`` rows
       and the read rows, with its lines, straps and labels, and ``dice8x8``, tiled from the
       columns and the word-line drivers, with its straps and labels
