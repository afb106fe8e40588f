The column
==========

``dice_col`` is one column of the block. It holds eight ``dice_cell`` rows, one precharge row, the
write driver and the read path. The write driver is eight write latch copies, each with its own
pull-down stack onto its own bitline. The read path is two sense amplifiers, each followed by its
own output latch, and a C-element that merges the two latches into Q. The column is drawn on sky130
from the device sizes in ``designs/sky130.toml``. ``python3 -m isobit build --kit sky130`` writes
its netlist and GDS with those of the leaf cells. At commit c33681d,
``signoff run signoff/dice8x8_sky130.toml`` passed drc, lvs and pex on ``dice_col`` and on every
leaf cell.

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
     - 5.445
     - copies 0, 2, 4 and 6, top to bottom
   * - precharge row
     - 2.965
     - top to bottom
   * - cell rows, row 0 to row 7
     - 4.525
     - rows 1, 3, 5 and 7, top to bottom
   * - sense0, amplifier SA0
     - 7.285
     - no
   * - sense1, amplifier SA1
     - 7.285
     - top to bottom and left to right
   * - olatch1, output latch of SA1
     - 6.445
     - no
   * - olatch0, output latch of SA0
     - 6.445
     - top to bottom and left to right
   * - celement
     - 7.445
     - no

The heights come from the generator at commit c33681d. The column is 5.160 um wide and 117.630 um
high, an area of 606.97 um2, which signoff reports as ``dice_col.area_um2``. Copy 0 lies at the
bottom edge. Cell row 0 sits next to the precharge row, and cell row 7, the farthest from the write
drivers, sits under the read rows. The C-element row lies at the top edge.

An unmirrored row has VSS at its bottom edge and VDD at its top edge. The even driver rows, the
precharge row, the odd cell rows, sense1 and olatch0 are mirrored top to bottom and have VDD at
their bottom edge. Neighbouring rows then share the rail and the taps of their common edge. Every
row carries its own substrate and well taps.

Every row other than the cell rows comes from the row generator of periphery devices (see Leaf cell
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
     - 0.42/0.15
   * - hold NMOS, between the feedback NMOS and Wk
     - GCLK\_
     - 0.42/0.15
   * - hold PMOS, between the feedback PMOS and Wk
     - GCLK
     - 0.42/0.15
   * - pass gate NMOS
     - GCLK
     - 0.42/0.15
   * - pass gate PMOS
     - GCLK\_
     - 0.42/0.15
   * - clock inverter, NMOS and PMOS
     - GCLK
     - 0.42/0.15

The stack sits at the left edge with its bitline contact under BL. Its output runs on a metal-1
track under the NMOS devices to a via on its own bitline. The clock inverter makes GCLK\_ for this
copy alone.

The hold devices sit in series with the feedback inverter and are off while GCLK is high, so the
pass gate writes the latch node with nothing against it. D then sees only the charge of the eight
latch nodes and their wiring, and draws no current once they have settled (see Ports). When GCLK
falls, the pass gate turns off and the hold devices close the loop, so the latch holds from the
same edge. Because no contention has to be won, the pass gate and the feedback inverter take the
least width and length of the kit.

The precharge row holds one PMOS pull-up of 1.0/0.15 um on each bitline, gated by PRE_N. The
leaf cell ``wlatch`` is the same latch and clock inverter on the plan of the driver rows, without
the stack, and is signed off on its own.

Read path
---------

The read path has two halves that share no node. SA0 senses BL against BL\_, and SA1 senses BL1
against BL1\_. Each amplifier drives its own output latch, and the C-element on the two latch nodes
Q0\_ and Q1\_ drives Q.

.. list-table::
   :header-rows: 1

   * - Half
     - Amplifier inputs (BL, BL\_ of the leaf)
     - Amplifier outputs (OUT, OUT\_ of the leaf)
     - Output latch (D, Q, Q\_ of the leaf)
   * - 0
     - BL, BL\_
     - A0, A0\_
     - A0, Q0, Q0\_
   * - 1
     - BL1\_, BL1
     - A1\_, A1
     - A1, Q1, Q1\_

SA1 is the same leaf mirrored left to right, so its BL input lands on BL1\_ and its OUT\_ is the
true output A1. A0\_ and A1\_ drive nothing. When the cell holds a one (X0 high), BL stays high,
so A0 and Q0 go high, Q0\_ goes low and Q goes high. Half 1 does the same through BL1 and A1.

Sense amplifier
~~~~~~~~~~~~~~~

``sense`` is a latch-type amplifier with gate inputs. The bitlines reach only gates, so no isolation
devices are needed. Its one tail is drawn as two NMOS, NTA and NTB, in parallel between the node S
and VSS and enabled by SAE. The input pair NIA and NIB, on BL and BL\_, sits between S and the latch
NMOS NLA and NLB, which are cross-coupled with the latch PMOS PLA and PLB on R and R\_. While SAE is
low, PRA1 and PRA2 hold R\_ at VDD and PRB1 and PRB2 hold R, so both outputs rest low. When SAE
rises, BL above BL\_ pulls R\_ low first, and OUT, the inverter of R\_, goes high. OUT\_ is the
inverter of R.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - W/L (um)
   * - NTA, NTB, tail NMOS
     - SAE
     - 1.26/0.15
   * - NIA, NIB, input NMOS
     - BL, BL\_
     - 1.26/0.15
   * - NLA, NLB, latch NMOS
     - R, R\_
     - 1.26/0.15
   * - PLA, PLB, latch PMOS
     - R, R\_
     - 0.42/0.15
   * - PRA1, PRA2, PRB1, PRB2, reset PMOS
     - SAE
     - 0.42/0.15
   * - NOA, NOB, output inverter NMOS
     - R\_, R
     - 0.42/0.15
   * - POA, POB, output inverter PMOS
     - R\_, R
     - 2.0/0.15

The amplifier of commit 50f6a04 had a tail of its own on each side. Its tails set the current and
its inputs gave little gain, so its offset sigma came to between 118 and 231 mV, measured during the
design of commit 8c24273, and it was replaced. The offset section of the bench guide (Benches) gives
the offset of the present amplifier.

Each input gate is taken down over its own channel on metal 1 to the track under the NMOS chain, and
along it to a via on its bitline (see Leaf cell layout, Periphery rows). The two tail drains are
joined on the lowest level of the channel, and the SAE bar runs between the bars of R and R\_ to
keep the two latch nodes alike (see Leaf cell layout, Read rows). The leaf has two SAE vias, at
0.860 and 4.300 um, so the SAE line at 4.300 um meets a via in both placements. The leaf cell
``sense`` is the same row, 5.160 um wide and 7.285 um high (generator at commit 4a81593), and is
signed off on its own.

Output latch
~~~~~~~~~~~~

``olatch`` is a transmission-gate latch clocked by SP, with sizes of its own, and is transparent
while SP is high. Unlike the write latch it has no hold devices. As drawn, its row holds D, the pass
gate, Q, the feedback inverter, the rail, the forward inverter and Q\_, then the clock inverter that
makes SPB, the inverted clock. D sits under the line of its amplifier's true output.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - W/L (um)
   * - TN, pass gate NMOS
     - SP
     - 0.42/0.15
   * - TP, pass gate PMOS
     - SPB
     - 2.0/0.15
   * - FN, forward inverter NMOS
     - Q
     - 0.84/0.15
   * - FP, forward inverter PMOS
     - Q
     - 1.26/0.15
   * - KN, KP, feedback inverter
     - Q\_
     - 0.42/0.9
   * - CN, CP, clock inverter
     - SP
     - 0.42/0.15

The feedback inverter stays on while SP is high, so the output PMOS of the amplifier must write a
one into Q through the pass gate against the feedback NMOS. On the schematic at sf_low_cold, a pass
PMOS of 1.26 um, feedback channels of 0.45 um and an output PMOS of 0.42 um could not write that
one. The pass PMOS and the output PMOS are therefore 2.0 um wide, and the feedback channels 0.9 um
long. The forward inverter is wider than that of the write latch because Q\_ drives the large gates
of the C-element.

The leaf cell ``olatch`` is the same latch on its own, 4.060 um wide and 6.445 um high (generator at
commit c33681d), and is signed off on its own.

C-element
~~~~~~~~~

The C-element drives Q to the complement of Q0\_ when Q0\_ and Q1\_ agree. While they differ,
neither stack conducts and the keeper holds Q. CFN and CFP make QK from Q, and the keeper drives Q
back from QK. Because the two halves share no node, a strike on one amplifier or one output latch
can disturb only one input of the C-element, which then holds Q.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - W/L (um)
   * - CNA, CNB, NMOS stack
     - Q0\_, Q1\_
     - 0.84/0.15
   * - CPA, CPB, PMOS stack
     - Q0\_, Q1\_
     - 3.0/0.15
   * - CFN, CFP, forward inverter
     - Q
     - 0.42/0.15
   * - CKN, CKP, keeper
     - QK
     - 0.42/1.0

The stacks and the keeper are sized against each other. With a PMOS stack of 2.0 um, the extracted
column did not overturn the keeper in time at ss_low_hot and sf_low_cold. With keeper channels of
2.0 um, a strike on one input let the node between the devices of a stack share its charge onto Q
and flip it at ss_low_hot and sf_low_cold, on the schematic.

Vertical lines
--------------

Every vertical line is on metal 2. The table gives the centre of each line from the left edge,
from the generator at commit c33681d.

.. list-table::
   :header-rows: 1

   * - Line
     - x (um)
     - Runs through
   * - BL
     - 0.280
     - the bottom edge to its input via in sense0
   * - Q
     - 0.325
     - celement to the top edge
   * - A1
     - 0.760
     - sense1 to olatch1
   * - WE
     - 1.240
     - the driver rows
   * - Q0\_
     - 1.300
     - olatch0 to celement
   * - VDD strap
     - 1.770
     - the whole height
   * - Q1\_
     - 2.175
     - olatch1 to celement
   * - BL\_
     - 2.300
     - the bottom edge to its input via in sense0
   * - BL1
     - 2.860
     - the bottom edge to its input via in sense1
   * - VSS strap
     - 3.320
     - the whole height
   * - D
     - 3.720
     - the driver rows
   * - A0
     - 3.800
     - sense0 to olatch0
   * - GCLK
     - 4.280
     - the driver rows
   * - SAE
     - 4.300
     - the top edge to sense0
   * - SP
     - 4.750
     - the top edge to olatch1
   * - BL1\_
     - 4.880
     - the bottom edge to its input via in sense1

Each strap has a via on every rail of its net. The VSS strap takes its place in the read rows from
the kit's read plan and runs straight down at that place, since it clears D and BL1 there by a line
pitch. Where a line of the driver rows came nearer, the generator would move the part below the read
rows to the widest gap on the right, and the two parts would meet on the VSS rail between cell row 7
and sense0. Every driver row lands D, GCLK and WE at the same x. A read line that joins two rows ends at a via in each, and the
generator refuses a line that misses one of its vias.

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
     - write data. While GCLK is high, D charges the eight latch nodes through their pass gates and
       draws no current once they have settled, a load of about 60 fF (see Data input load).
   * - SAE
     - input
     - metal 2
     - sense enable, active high
   * - SP
     - input
     - metal 2
     - output latch enable. The output latches are transparent while SP is high.
   * - Q
     - output
     - metal 2
     - read data
   * - BL, BL\_, BL1, BL1\_
     - inout
     - metal 2
     - bitlines of X0, X0\_, X1 and X1\_
   * - VDD, VSS
     - supply
     - metal 2
     - supply straps

GCLK, WE, D, the bitlines and the supplies are pinned at the bottom edge, and SAE, SP and Q at the
top edge.

Data input load
---------------

While GCLK is high, D charges the eight latch nodes of the column through their pass gates, and the
hold devices keep the feedback off them. The data_load bench (``benches/data_load.sp``) drives D of
the extracted column from an ideal source with GCLK high, takes D up and down in 100 ps, and divides
the charge that D draws in each edge by the supply. It also checks that all eight latch nodes
followed D within a tenth of the supply, and prints no load if one did not. The figures below come
from ``signoff run signoff/dice8x8_sky130.toml`` at commit c33681d, where the data_load stretch row
records the rising figure.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising (fF)
     - Falling (fF)
     - Current once settled (nA)
   * - tt
     - 59.9
     - 59.8
     - 0.4
   * - ss_low_hot
     - 60.7
     - 60.6
     - 0.9
   * - ff_high_cold
     - 59.4
     - 59.3
     - 0.2
   * - sf_low_cold
     - 57.9
     - 57.7
     - 0.2
   * - fs_high_hot
     - 61.8
     - 62.1
     - 2.1

Of the 60 fF, 16.6 fF is the wiring of the D line, which couples mostly to VSS (6.2 fF) and GCLK (4.6
fF). The rest is the eight latch nodes with the diffusion of their pass gates. A driver of D must
bring the last latch node within reach of the supply before GCLK falls. In the pattern bench each D
is driven by ``sky130_fd_sc_hd__buf_1``, which writes every bit at every corner.

``tests/test_data_load.py`` runs the bench on stand-in columns whose D is a capacitor of 20, 40 and
80 fF, which must read back within 1 %, and 40 fF with 1 Mohm beside it, whose 1.8 uA must read back
as the settled current. Stand-in latch nodes at 85 % of D, or stuck at either rail, must leave the
load unprinted, and nodes at 95 % of D must not. A load of 0.9 fF, under the bench's floor of 1 fF,
and a D that joins nothing must leave it unprinted too, so the row fails.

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

Read cycle
----------

A read also takes one 5 ns cycle. The edges below are those of the strike_read bench, with which the
read path is signed off. Each edge takes 50 ps.

.. list-table::
   :header-rows: 1

   * - Time in the cycle (ns)
     - Signal
     - Effect
   * - 0 to 3.2
     - PRE_N low
     - the bitlines are precharged
   * - 3.3 to 4.0
     - word line of the read row high
     - the bitlines split
   * - 3.8 to 4.75
     - SAE high
     - the amplifiers resolve
   * - 4.15 to 4.65
     - SP high
     - the output latches pass A0 and A1, and Q follows

SP opens only after both amplifiers have resolved and closes before SAE falls. It opens 0.35 ns
after SAE rises, because an extracted amplifier with four standard deviations of offset against the
split resolves up to 0.22 ns after SAE at ss_low_hot. It stays open for 0.5 ns, because the output
latch of the extracted column takes up to 0.45 ns from SP opening to settle at ss_low_hot. SAE is
held for 0.1 ns after SP falls, since the latch's own inverted clock SPB turns off the wide pass
PMOS about 0.12 ns after SP has turned off the NMOS. These edges differ from those of the section
"A cycle" of "isobit architecture", where SAE is high from 3.8 to 4.3 ns and SP from 3.9 to 4.2 ns
and the edges may move during design. The output latches and Q hold from SP falling at 4.65 ns. The
strike_read section of the bench guide (Benches) gives the capture, hold and SP-open margins
measured at each corner, with and without the offset.

Labelled nets
-------------

Every net that a bench drives or judges inside the column is labelled in the top cell. Under a
layout fault, signoff finds inner nets only where the top cell labels them.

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

The write latch nodes are labelled on metal 1 and the cell nodes as their cell labels them. The
nets of the read path are labelled as below.

.. list-table::
   :header-rows: 1

   * - Label in the top cell
     - Labelled on
     - Bench probe
   * - Q0\_, Q1\_ (output latch nodes)
     - their metal-2 lines
     - ``v(xdut.q0_)``, ``v(xdut.q1_)``
   * - A0, A1 (true amplifier outputs)
     - their metal-2 lines
     - ``v(xdut.a0)``, ``v(xdut.a1)``
   * - A0\_, A1\_ (unused amplifier outputs)
     - the metal-2 pad of their via
     - ``v(xdut.a0_)``, ``v(xdut.a1_)``
   * - Q0, Q1 (true output latch nodes)
     - metal 1 of the node
     - ``v(xdut.q0)``, ``v(xdut.q1)``
   * - Xol0/SPB, Xol1/SPB (inverted clock of each output latch)
     - metal 1 of the clock inverter's output
     - ``v(xdut.xol0.spb)``, ``v(xdut.xol1.spb)``

The labels of Q0\_, Q1\_, A0 and A1 sit at the upper end of their lines. Q, SAE and SP are ports and
carry their pin labels at the top edge. ``tests/test_column.py`` checks that all 48 storage nodes
and every read net above are labelled, that every inner net named by a bench of the column is
labelled, and that SAE, SP and Q reach the top edge on their lines.

The true node of each output latch is named Q0 or Q1 so that the extracted netlist keeps the names
Q0\_ and Q1\_. The extraction drops a trailing underscore from a net name unless the name without it
also exists. This is a behaviour of the extraction tool, seen on the inverted clock inside
``olatch`` while it was still named SP\_, which the extracted column called ``xol0_sp``. The net is
now named SPB, and the extracted column calls it ``xol0_spb`` and ``xol1_spb``.

Bitline capacitance
-------------------

The pex step of signoff extracts the column with parasitics ``c``. The wiring capacitance of each
bitline below is the sum of the capacitors on its net in the netlist that ``signoff run`` extracted
at commit c33681d. Each bitline runs from the bottom edge to its amplifier's input.

.. list-table::
   :header-rows: 1

   * - Bitline
     - Wiring capacitance (fF)
     - Largest couplings (fF)
   * - BL
     - 13.1
     - VSS 5.4, VDD 2.7, WE 2.3
   * - BL\_
     - 23.0
     - VDD 8.7, BL1 7.6, VSS 2.5
   * - BL1
     - 26.8
     - VSS 12.4, BL\_ 7.6, VDD 2.0
   * - BL1\_
     - 19.4
     - VSS 8.8, GCLK 3.6, VDD 1.5

The difference comes mainly from the lines beside each bitline. BL\_ and BL1 run side by side over
the whole height, and the VSS strap runs 0.46 um from BL1. At commit 78ad8dd, with the strap at
3.980 um below the read rows and D beside BL1 in the driver rows, BL1 carried 25.1 fF, of which 5.8
fF to VSS and 3.4 fF to D, and BL1\_ 20.7 fF. The write bench runs on the extracted column, so the
write drivers see the loads of the column as it now stands.

Clock complement under a strike
-------------------------------

Each copy makes GCLK\_ with its own clock inverter. A strike on that node while GCLK is low can
turn on only the pass gate of that copy and turn off its hold NMOS. Because D is held through the
write, the copy then reloads the value that it holds. Even if D had changed, only that one copy could follow it, which is the single
upset that the two copies of each bitline tolerate. A GCLK\_ shared by all eight copies would open
every pass gate at once.

Write cycle under a strike
--------------------------

The strike_write section of the bench guide (Benches) gives the cases and the figures at each
corner. On the extracted column every case wrote at every corner of the table and at every point of
the crossing study, and the last written node crossed half the supply at least 0.425 ns before the
word line closed (ss_low_hot, ``signoff run`` at commit c33681d). strike_write counts a write that
reaches its value only after the word line closes as an error, which the column with BL tied to BL1
does at four corners.

Read under a strike
-------------------

The strike_read section of the bench guide (Benches) gives the cases and the figures at each corner.
On the extracted column at commit 4a81593, every case read right, flipped its struck output latch,
wrote row 7 in the next cycle and kept Q on its side of half the supply to the end of the 10 us of
idle time, at every corner.

Cell under a strike in a read
-----------------------------

The strike section of the bench guide (Benches) gives the cases and the figures at each corner. The
column does not meet the strike row. A strike on a storage node in the first 150 ps of a read can
upset the cell, and a struck read can leave the split at SAE reversed or under four standard
deviations of the amplifier offset, so one half reads wrong and the C-element keeps the previous Q.
The Strike study section of the design review gives the sweep, its findings and the changes tried.

sg13g2
------

The sg13g2 column is not drawn yet. Its netlists are written, the read path included, and its rows
stand in ``signoff/pending``.
