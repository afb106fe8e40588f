The column
==========

``dice_col`` is one column of the block. It holds eight ``dice_cell`` rows, one precharge row and
the write driver, which is eight write latch copies, each with its own pull-down stack onto its own
bitline. The read path (sense amplifiers, output latches and C-element) is not part of the column
yet. The column is drawn on sky130 from the device sizes in ``designs/sky130.toml`` and passes drc
and lvs of signoff. ``python3 -m isobit build --kit sky130`` writes its netlist and GDS with those
of the leaf cells.

Floorplan
---------

The column is as wide as ``dice_cell`` and tiles with its neighbours by abutment. The rows are
stacked from the bottom edge in the order below.

.. list-table::
   :header-rows: 1

   * - Rows, bottom to top
     - Height of each (um)
     - Mirrored
   * - write driver rows, copy 0 to copy 7
     - 5.865
     - copies 0, 2, 4 and 6
   * - precharge row
     - 2.965
     - yes
   * - cell rows, row 0 to row 7
     - 4.525
     - rows 1, 3, 5 and 7

The column is 5.160 um wide and 86.085 um high, an area of 444.2 um2, which signoff reports as
``dice_col.area_um2``. Copy 0 lies at the bottom edge. Cell row 0 sits
next to the precharge row, and cell row 7 at the top edge, the farthest from the write drivers.

An unmirrored row has VSS at its bottom edge and VDD at its top edge. The even driver rows and the
precharge row are mirrored and have VDD at their bottom edge. The odd cell rows are mirrored as
well. Neighbouring rows then share the rail and the taps of their common edge. Every row carries its
own substrate and well taps.

The driver and precharge rows come from the row generator of periphery devices (see Leaf cell
layout, Periphery rows).

Write driver row
----------------

Each driver row holds one latch copy and its stack. From left to right it contains the pull-down
stack, the latch and the clock inverter. In copy k the latch node is Wk and its complement Wk\_.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - W/L (um)
   * - stack enable NMOS, at the bitline side
     - WE
     - 1.0/0.15
   * - stack data NMOS, to VSS
     - Wk or Wk\_ (see the copies below)
     - 1.0/0.15
   * - forward inverter, NMOS and PMOS
     - Wk
     - 0.42/0.15
   * - feedback inverter, NMOS and PMOS
     - Wk\_
     - 0.42/0.45
   * - pass gate NMOS
     - GCLK
     - 0.42/0.15
   * - pass gate PMOS
     - GCLK\_
     - 1.26/0.15
   * - clock inverter, NMOS and PMOS
     - GCLK
     - 0.42/0.15

The stack sits at the left edge with its bitline contact under BL. Its output runs on a metal-1
track under the NMOS devices to a via on its own bitline. The clock inverter makes GCLK\_ for this
copy alone.

The feedback inverter stays on while the latch is written, so the pass PMOS must lift the latch node
past the feedback NMOS to write a one. A sweep of that write on the schematic latch at sf_low_cold,
the worst corner, needed a pass PMOS at least 0.65 um wide, so 1.26 um leaves about twice that.

The precharge row holds one PMOS pull-up of 1.0/0.15 um on each bitline, gated by PRE_N. The
leaf cell ``wlatch`` is the same latch and clock inverter on the plan of the driver rows, without
the stack, and is signed off on its own.

Vertical lines
--------------

Every vertical line is on metal 2. The table gives the centre of each line from the left edge.

.. list-table::
   :header-rows: 1

   * - Line
     - x (um)
     - Runs through
   * - BL
     - 0.280
     - the whole height
   * - WE
     - 1.240
     - the driver rows
   * - VDD strap
     - 1.770
     - the whole height
   * - BL\_
     - 2.300
     - the whole height
   * - BL1
     - 2.860
     - the whole height
   * - D
     - 3.510
     - the driver rows
   * - VSS strap
     - 3.980
     - the whole height
   * - GCLK
     - 4.455
     - the driver rows
   * - BL1\_
     - 4.880
     - the whole height

Each strap has a via on every rail of its net. Every driver row lands D, GCLK and WE at the same x.

Ports
-----

The ports are listed in the order of the netlist.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Function
   * - WL0 to WL7
     - input
     - metal 1
     - word lines of cell rows 0 to 7, active high, each on its row's word-line track
   * - PRE_N
     - input
     - metal 1
     - bitline precharge, active low, in the precharge row
   * - GCLK
     - input
     - metal 2
     - write latch clock. The latches are transparent while GCLK is high.
   * - WE
     - input
     - metal 2
     - write enable, active high
   * - D
     - input
     - metal 2
     - write data
   * - BL, BL\_, BL1, BL1\_
     - inout
     - metal 2
     - bitlines of X0, X0\_, X1 and X1\_
   * - VDD, VSS
     - supply
     - metal 2
     - supply straps

The metal-2 ports are pinned at the bottom edge.

Latch copies
------------

Each bitline has two latch copies, and their stacks are in parallel on it. Every copy samples D on
its node Wk, and Wk\_ holds the complement. The BL and BL1 copies drive their stacks from Wk\_ and
pull their bitline low to write a zero. The BL\_ and BL1\_ copies drive theirs from Wk. A
bitline that must stay high is left precharged.

.. list-table::
   :header-rows: 1

   * - Copies
     - Bitline
     - Stack gate
   * - 0, 1
     - BL
     - Wk\_
   * - 2, 3
     - BL\_
     - Wk
   * - 4, 5
     - BL1
     - Wk\_
   * - 6, 7
     - BL1\_
     - Wk

One upset latch can therefore only add a pull-down to one bitline. The bitline that needs a
pull-down keeps it through the other copy.

Write cycle
-----------

A write takes one 5 ns cycle. D settles while GCLK is high and is held through the write.

.. list-table::
   :header-rows: 1

   * - Time in the cycle (ns)
     - Signal
     - Effect
   * - 0 to 2.8
     - GCLK high
     - the latches are transparent while D settles
   * - 0 to 3.2
     - PRE_N low
     - the bitlines are precharged
   * - 3.2 to 4.2
     - WE high
     - the stacks pull their bitlines
   * - 3.3 to 4.0
     - word line of the written row high
     - the bitlines write the cell

The latches hold from GCLK falling at 2.8 ns until the next cycle.

Labelled nets
-------------

Every net that a bench drives or judges inside the column is labelled on metal 1 in the top cell.
Under a layout fault, signoff finds inner nets only where the top cell labels them.

.. list-table::
   :header-rows: 1

   * - Label in the top cell
     - Name in the extracted netlist
     - Bench probe, for example
   * - W0 to W7, W0\_ to W7\_ (latch nodes)
     - ``w0`` to ``w7``, ``w0_`` to ``w7_``
     - ``v(xdut.w3)``
   * - Xcell<r>/X0, X0\_, X1, X1\_ (cell storage nodes)
     - ``xcell<r>_x0``, ``xcell<r>_x0_``, ``xcell<r>_x1``, ``xcell<r>_x1_``
     - ``v(xdut.xcell7.x0)``

``tests/test_column.py`` checks that all 48 storage nodes are labelled, and that every inner net
named by a bench of the column is labelled.

Bitline capacitance
-------------------

The pex step of signoff extracts the column with parasitics ``c``. The wiring capacitance of each
bitline below is the sum of the capacitors on its net in the netlist that ``signoff run`` extracted
at commit af7290f.

.. list-table::
   :header-rows: 1

   * - Bitline
     - Wiring capacitance (fF)
   * - BL
     - 12.5
   * - BL\_
     - 22.5
   * - BL1
     - 21.5
   * - BL1\_
     - 17.5

The difference comes mainly from coupling. BL\_ and BL1 run side by side over the whole height and
couple 7.7 fF to each other, and BL\_ couples another 9.0 fF to VDD. The write bench runs on the
extracted column, so the write drivers see these loads.

Clock complement under a strike
-------------------------------

Each copy makes GCLK\_ with its own clock inverter. A strike on that node while GCLK is low can
open only the pass gate of that copy. Because D is held through the write, the copy then reloads the
value that it holds. Even if D had changed, only that one copy could follow it, which is the single
upset that the two copies of each bitline tolerate. A GCLK\_ shared by all eight copies would open
every pass gate at once.

Write cycle under a strike
--------------------------

The strike_write section of the bench guide (Benches) gives the cases and the figures at each
corner. On the extracted column every case wrote at every corner of the table and at every point of
the crossing study, and the last written node crossed half the supply at least 0.438 ns before the
word line closed (ss_low_hot).

sg13g2
------

The sg13g2 column is not drawn yet. Its netlists are written, and its rows stand in
``signoff/pending``.
