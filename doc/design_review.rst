Design review
=============

The plan of ``dice8x8`` went through a design review before any design work, made by reading and
hand calculation, and was reviewed again as it grew. Each finding changed the plan, and no
requirement or limit was eased to meet it. The findings keep the review's numbers, 1 to 30, which
the issues and ``signoff/pending`` cite. The last column of each table names the test or sign-off
run that checks the fix. Where the part that carries that test is not built yet, the row says so.
Findings 8, 9, 19 and 20 still name only that part, and findings 5, 6 and 21 name a test for the
part of their fix that is built. Until such a part is built, its specification rows
stand in ``signoff/pending``, one row for each item. When you build it, name its test or run in the
row.

First review of the plan
------------------------

Findings 1 to 11 come from the first reading of the plan. Findings 12 and 13 come from a further
reading of the change that finding 11 made to the write driver.

.. list-table::
   :header-rows: 1
   :widths: 3 16 7 26 24 24

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The leaf cells had no well or substrate taps.
     - high
     - signoff checks ``dice_cell`` and ``ref6t`` on their own. Without taps they fail the tap rules
       of Magic's full sky130 deck and LU.b of the sg13g2 deck, and LVS finds a floating n-well.
       Neither write_margin nor the strike charge could then be signed off.
     - Each leaf cell draws its own n-well and substrate taps on a mirrored edge, which its
       neighbours share.
     - drc and lvs of ``dice_cell`` and ``ref6t`` in ``signoff run`` on
       ``signoff/dice8x8_sky130.toml`` and ``signoff/dice8x8_sg13g2.toml``, and
       ``tests/test_layout.py`` on both kits.
   * - 2
     - Under a layout fault the benches could not reach the nets they strike and probe, and a patch
       to the sources changed no built file.
     - high
     - signoff finds inner nets of a faulted layout only where the top cell labels them. A strike
       deck that names an unlabelled node errors, and an error does not count as a catch. GDS is
       built and never committed, so a patch has no effect without a rebuild.
     - Every net that a bench drives or judges is labelled on metal in the ``dice_col`` top cell,
       and starting states are set on those labelled nodes. Each patch changes the netlister and the
       layout generator together, and each ``[[fault]]`` entry rebuilds with its ``build`` key. The
       write_latch patch leaves the removed latch drawn.
     - ``test_every_net_that_a_bench_names_is_labelled`` and
       ``test_every_storage_node_is_labelled`` in ``tests/test_column.py``, and the write_latch
       fault entry of the sky130 configuration, which rebuilds the netlists and GDS with its
       ``build`` key.
   * - 3
     - Tying BL to BL1 does not make the strike row fail at the specified charge.
     - high
     - Both sense amplifiers misread on the tied line (twice one bitline's capacitance) only when
       the charge exceeds the read current times twice the development time. The hand calculation of
       the review puts that at 50 fC or more, against 20 to 26 fC from twice the 6T critical charge.
     - The plan no longer claims that Q catches the tie. A study on schematics adds every strike
       case that separates a tied column from a clean one (see `Strike study`_). A second entry,
       bl_tied_bl1_write, applies the same patch to strike_write. An entry that stays uncaught is
       listed as a miss, with the sweep.
     - The strike study on the extracted ``dice_col`` (see `Strike study`_), whose 24 cases that
       only the tied column fails are cases of the strike bench, and the bl_tied_bl1 and
       bl_tied_bl1_write entries of the sky130 configuration. The strike row fails on the clean
       column, so bl_tied_bl1 cannot turn it from passing to failing and stands in
       ``signoff/pending`` as a listed miss.
   * - 4
     - strike_write struck a write latch while it was still transparent.
     - high
     - GCLK stayed high until 3.2 ns, so D rewrote the node struck at 3.0 ns through the open gate.
       Either the write_latch fault would escape, or the sound column would fail the bench's own
       check that the latch flipped.
     - GCLK falls at 2.8 ns. The latch critical charge is measured with GCLK low, and the bench
       checks at 3.3 ns that the struck latch still holds the flipped value.
     - strike_write in ``signoff run`` on the sky130 configuration at every corner, with its check
       that each struck latch still holds the flipped value at 3.3 ns, and with the latch critical
       charge bisected on the ``wlatch`` leaf with GCLK low.
   * - 5
     - The strike bench excused a Q held over from a read of other data.
     - medium
     - The previous read returned one, the cell holds zero and X0\_ is struck. SA0 misreads, SA1
       reads zero, and the C-element keeps the old one. The locked row counts that wrong Q as a
       failure.
     - Both orders of previous data are cases, and a stale Q is an error. The sizer holds the split
       at SAE above the strike's disturbance of the bitline plus the amplifier offset at ss_low_hot.
     - In part. The strike bench in ``signoff run`` on the sky130 configuration runs every case
       with the previous read the same and the opposite, and counts a Q held from the other data as
       a read error. ``test_read_check`` in ``tests/test_strike.py``
       tests that check. strike_read also starts each read with Q at the opposite value. The sizer
       test of the read bound is not built yet (step 8 of the plan).
   * - 6
     - SAE and SP shared both edges.
     - medium
     - At 3.8 ns the open output latches passed an unresolved amplifier output, and at 4.2 ns they
       closed while the amplifier reset. Both copies could take the same wrong level, and the
       C-element would then drive it onto Q.
     - SAE is high from 3.8 to 4.3 ns and SP from 3.9 to 4.2 ns. Both margins are checked at every
       corner and stated in the datasheet. The timing of the extracted column has since moved the
       edges to 3.8 to 4.75 ns for SAE and 4.15 to 4.65 ns for SP (see The column, Read cycle).
     - In part. strike_read in ``signoff run`` on the sky130 configuration measures both margins at
       every corner on the extracted column and counts a negative one as an error, which
       ``test_open_margin_is_the_least_over_the_reads``,
       ``test_capture_margin_counts_below_zero`` and
       ``test_slow_clock_inverter_sets_the_hold_margin`` in ``tests/test_strike_read.py`` test just
       past zero (see findings 23 and 26). The timing table of the datasheet waits for the datasheet, which is not written yet.
   * - 7
     - The CI budget left out the bisections and fault re-runs, and assumed that decks run in
       parallel.
     - high
     - By the review's count, the strike runs, the pattern runs and two fault re-runs came to about
       97 minutes of serial ngspice for each kit, and signoff runs the decks of a configuration one
       after another.
     - One bisection for each struck node kind, polarity and corner, on a 0.5 ns window. The budget
       is counted on 2 cores with both kits side by side, and measured minutes are recorded.
     - The README records the sign-off minutes measured under ``taskset -c 0,1``, and the minutes of
       strike, strike_write, strike_read, the offset run, the bl_tied_bl1 re-runs and the pattern
       bench at five corners, the pattern bench with its checkerboard and distinct-word passes
       timed apart on one core.
   * - 8
     - The sg13g2 read-time stretch row cannot be met with SAE at 3.8 ns.
     - medium
     - SAE already comes 0.5 ns after RS, which is the whole sg13g2 limit, before the amplifier,
       latch and C-element delays.
     - The limit stands. SAE timing is a design choice, but it is never moved earlier at the cost of
       a binding row. While the row is unmet it is printed with its analysis.
     - Not built yet. ``pattern.read_ns`` in the sg13g2 sign-off table, from the pattern bench on
       ``dice8x8``, will carry it.
   * - 9
     - The sg13g2 area stretch row lies below the kit's own cell density.
     - medium
     - By estimate, about 1,400 devices at the 1.7 um2 per device of the kit's own latch need about
       2,400 um2, against a limit of 1,500 um2.
     - The limit stands. The sg13g2 layout is drawn as densely as the rules allow, and the row is
       printed as unmet with its analysis while it is.
     - Not built yet. ``dice8x8.area_um2`` in the sg13g2 sign-off table will carry it.
   * - 10
     - A strike on a node at zero had the wrong polarity.
     - medium
     - Every strike current pulled its node down. A hit on a PMOS drain lifts a node at zero, so
       half of the cases tested nothing physical.
     - The current pulls the struck node toward the other rail, and the 6T critical charge is
       measured for each polarity.
     - ``tests/test_strike_write.py``, which checks the sign and the integral of the strike
       current for both polarities.
   * - 11
     - One upset write latch could leave high a bitline that must be pulled low, and the other three
       bitlines cannot write the cell.
     - high
     - Runs of the cell alone (8 fF bitlines, word line open from 3.3 to 4.0 ns, a one written into
       a zero with BL\_ left high) failed at ss_low_hot on sky130 for every size tried, and at tt on
       sg13g2. The opposite upset, an extra pull-down, wrote correctly at every corner on both kits.
     - Each bitline has two latch copies, eight in all, each with its own pull-down stack in
       parallel on the bitline. One upset can then only add a pull-down. write_latch now removes one
       BL\_ copy.
     - strike_write in ``signoff run`` on the sky130 configuration at every corner, with its eight
       latches and both data values, and the write_latch fault entry, which must fail
       spec:strike_write. The sg13g2 column is not drawn yet.
   * - 12
     - With two stacks on each bitline, a tie of BL to BL1 biases the write toward the right value,
       so bl_tied_bl1_write is not expected to fail.
     - high
     - One upset BL copy pulls the tied line through one stack against the pull-ups of two cells,
       while BL\_ and BL1\_ each have two stacks against one pull-up. The right pair ends lower, and
       the cell stores the right value. The cell-alone runs had no driver and cannot show this.
     - The entry is kept as an expected miss, and the cell-alone runs are no longer cited for it.
       The strike study runs every strike_write case on a tied and a clean schematic column at every
       corner on both kits.
     - The strike study (see `Strike study`_) ran every strike_write case on the tied and the
       clean extracted column at every corner on sky130. The tied column wrote every case, as
       the finding expects, but four cases at four corners only after the word line closed.
       strike_write now counts such a late write as an error, and the bl_tied_bl1_write entry of
       the sky130 configuration fails it. The sg13g2 column is not drawn yet.
   * - 13
     - With 16 strike_write cases, bisections inside the column and three fault re-runs, one kit's
       run came to about 54 minutes against 35.
     - high
     - The review's estimate was 15 minutes of pattern, 14 of strike rows, 6 of mismatch samples and
       other decks, and 19 of fault re-runs.
     - The CI pattern is the checkerboard and its inverse (32 cycles). Latch critical charges are
       measured on the leaf cells ``wlatch`` and ``olatch``. Cases start from ``.ic`` on labelled
       nodes without ``uic``. Each fault re-run has its own budget line, and one strike_write case
       and one pattern run are timed before their rows are fixed.
     - As for finding 7. The README records the sign-off minutes measured under ``taskset -c 0,1``,
       and the minutes of one pattern run a corner on one core, which were measured before the
       deck's steps and tolerances were fixed.

Second review of the plan
-------------------------

A second reading of the plan found the four cases below, findings 14 to 17. ``signoff/pending`` and
the issues cite them as second review case 1 to 4, which the Case column gives. They come from
reading the plan alone, and nothing was simulated for them. Each gives a rule that the plan now
takes.

.. list-table::
   :header-rows: 1
   :widths: 4 5 38 31 22

   * - No.
     - Case
     - Finding
     - Rule
     - State
   * - 14
     - 1
     - The strike bench uses one strike time. The pulse starts at 3.4 ns and is over by 3.6 ns,
       which leaves 0.2 ns to recover before SAE rises at 3.8 ns. A strike on X0\_ at 3.65 ns, with
       the cell at zero and the old Q at one, lasts until 3.85 ns. It stops BL\_ falling and leaves
       SA0 a reduced split with no time to recover. If SA0 misreads, the C-element keeps the old
       one, which is wrong. The study adds only times that separate a tied column from a clean one,
       so a time at which both columns misread never enters the bench.
     - The strike time is swept on the clean extracted column from RS rising to SP falling at every
       corner. The worst time for each node and polarity is added to the bench whether or not a tied
       column differs.
     - The strike study swept the time on the clean extracted column at every corner (see `Strike
       study`_), and the latest failing time of each node and polarity is a case of the strike
       bench in ``signoff run`` on the sky130 configuration.
   * - 15
     - 2
     - No row reads with sense amplifier mismatch. pattern and strike run matched devices, so a
       struck read at ss_low_hot that leaves a split of, for example, 15 mV passes, while a real
       amplifier with an offset of tens of mV misreads. One wrong amplifier of the 16 leaves its
       C-element holding old data. The sizer applies its read bound on schematics at one corner
       only.
     - A struck read also fails when the split at SAE in the right sense is below four standard
       deviations of the sense amplifier offset. The offset is measured over mismatch samples on the
       extracted column at each corner.
     - The strike bench in ``signoff run`` on the sky130 configuration counts a case whose lesser
       split at SAE in the right sense is below four times the offset sigma of its corner, which
       the mc_offset row measures on the extracted ``sense`` leaf (by the fix of finding 21), and
       ``test_split_takes_the_lesser_pair`` in ``tests/test_strike.py`` tests the check just past
       the bound.
   * - 16
     - 3
     - A checkerboard holds only two words. An array in which RS[i] drives word line i mod 2, or in
       which word lines 0 and 2 are joined, passes the pattern. LVS cannot catch this, because the
       schematic and the layout come from one description.
     - Besides the checkerboard and its inverse, the pattern bench writes every row and then reads
       every row, with words that make every row and every column different (row r holds r+1 ones,
       in D[0] to D[r]). This runs at least once at tt on the schematic array.
     - The pattern row of ``signoff run`` on the sky130 configuration runs the distinct-word pass
       at every corner on the extracted ``dice8x8`` and counts its errors apart as
       ``errors_distinct``, and ``isobit sim pattern --kit sky130 --corner tt`` runs it on the
       schematic array. ``test_aliased_rows_pass_the_checkerboard_and_fail_the_distinct_words`` in
       ``tests/test_pattern.py`` judges the reads of an array whose row selects 0 and 2 reach the
       same cells, and ``test_distinct_words`` tests the words. No planted fault joins two word
       lines in a simulated array. On sg13g2 the case waits for its array.
   * - 17
     - 4
     - strike_read watches Q only until the next precharge, at most 0.8 ns after SP falls. Without
       its keeper, Q moves by about 0.2 mV in that time and is lost some microseconds later.
     - After each latch upset SP stays low, and the run goes on through a full write cycle and then
       at least 10 us of idle time with long time steps. The case fails if Q crosses half the supply
       at any time.
     - strike_read in ``signoff run`` on the sky130 configuration at every corner, whose cases run
       through a write cycle and 10 us of idle time after the upset. The cases of
       ``test_errors_count_the_failed_cases`` in ``tests/test_strike_read.py`` that leak Q across
       half the supply just before or just after the end of the hold, or move it past half the
       supply during the write, test the check of Q. The sg13g2 column is not drawn yet.

Third review of the plan
------------------------

The sizer, the layout package and the reference block of step 9 came into the plan after the first
sign-off of the leaf cells. A third review covered the sizer, the changed benches and the reference
block. Each of its five findings below was checked against the measured cells before the plan was
fixed.

.. list-table::
   :header-rows: 1
   :widths: 3 16 7 26 24 24

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 18
     - The read figure of the sizer, the word-line level at which a static read upsets the cell,
       cannot be measured.
     - high
     - With matched devices and all four bitlines at the supply, the ring maps onto itself when the
       stored value is inverted. A raised word line only pulls the four storage nodes together, so
       no level flips the cell. The search then ends without a figure and every candidate fails, or
       the figure saturates and never binds.
     - The read figure ``read_margin_v`` is the static noise margin in read. With the word line and
       all four bitlines at the supply, DC sources in series with the gate connections of the
       storage nodes push against the held state. A bisection in [0, VDD/2] finds the largest push
       that the cell survives, for both stored values, and the smaller is kept.
     - The read_margin bench (``benches/read_margin.sp``) on the extracted ``dice_cell`` at every
       corner, run by ``signoff run`` as the project's own stretch row read_margin on both
       configurations. ``tests/test_read_margin.py`` compares it at tt on the schematic with a
       second simulation by DC sweep, and the sizer's read criterion in ``isobit.size`` is judged on
       the same figure.
   * - 19
     - The bounds of the write driver and the read path pass on the schematic bitline and fail after
       extraction.
     - high
     - A single stack sized to bring a 4 fF schematic bitline to the write level by 3.95 ns needs
       about 1.9 ns on the 10 fF of the extracted line, and so gets there only after the word line
       closes at 4.0 ns. The read split and the strike's disturbance of the bitline scale with one
       over its capacitance and the amplifier offset does not, so a split of twice four standard
       deviations of the offset on the schematic falls to 0.8 times that after extraction.
     - The bounds are judged with the drawn bitline resistance and capacitance, and the chosen
       sizes are confirmed on the extracted column at every corner before they are written.
     - Not built yet. The sizer of the write driver and the read path (step 8 of the plan) will
       carry it, together with strike_write and strike on the extracted column at every corner.
   * - 20
     - The bound for a write by one latch copy was set at ss_low_hot alone.
     - medium
     - The cell is hardest to write at sf_low_cold on sg13g2 (0.268 V) and at fs, 1.62 V and 125 C
       on sky130 (0.460 V). With one BL\_ copy struck, a stack sized just to the bound at
       ss_low_hot leaves X0\_ above its trip point at 4.0 ns at those points.
     - The write by one copy holds at every corner of the table and at the kit's lowest write point
       of the crossing study.
     - Not built yet. The sizer of the write driver and the read path (step 8 of the plan), with
       its runs at the crossings, will carry it, together with strike_write on the extracted column
       at every corner.
   * - 21
     - The new benches push one kit's sign-off run past its budget.
     - high
     - The earlier budget lines already came to about 35 minutes a kit. The offset over 40 samples
       at five corners on the extracted column, the swept strike times, the larger tie re-run, the
       distinct-word pass and the reference block add about 25 minutes more.
     - The offset is measured on the signed-off ``sense`` leaf, outside the fault re-runs, and
       compared once inside the column. Each new run has its own budget line, and the reference
       block has its own configuration at tt and two extremes.
     - In part. The mc_offset row of ``signoff run`` on both configurations runs the offset bench
       on the ``sense`` leaf (extracted on sky130, the schematic on sg13g2), outside the fault
       re-runs, and ``test_column_spread_matches_the_leaf`` in ``tests/test_offset.py`` compares it
       once with SA0 inside the schematic column at tt. Its minutes are recorded in the README.
       The reference block and its configuration are not built yet.
   * - 22
     - Six standard deviations from 40 samples can pass by chance.
     - medium
     - In the review's check on sg13g2 at sf_low_cold, 300 samples gave (0.271 - 0.18) / 0.0148 =
       6.1 standard deviations, close to the rule. A deviation from 40 samples scatters by about 11
       percent, so a smaller candidate at a true 5.3 standard deviations passes with one seed in
       six, and a search for least area keeps such draws.
     - The rule is judged with the one-sided 95 percent upper bound of the deviation, 1.23 times
       the figure from 40 samples, and the chosen candidate is confirmed with 300 samples at its
       worst point.
     - ``tests/test_size.py``, and the sizer's confirmation runs of 300 samples on both kits,
       recorded in the sizing guide (Sizing of the cell).

Fourth review of the plan
-------------------------

After the sky130 column was signed off, its benches were read against the running design. Three
figures were found to say less than they seemed (findings 23 to 25), and the fixes went into the
plan. One reviewer then read the fixes against the landed layout code and benches and found
findings 26 to 30 in them.

.. list-table::
   :header-rows: 1
   :widths: 3 16 7 26 24 24

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 23
     - The close margin of the output latch was the bench's own edge spacing.
     - high
     - ``sae_close_margin_ns`` ran from SP to SAE at the ports, both PWL sources, so it was 0.060 ns
       at every corner for any column and could not fail.
     - Every timing margin is measured on nodes of the column. Capture and hold are taken from the
       latch's own closing and input.
     - strike_read in ``signoff run`` on sky130 at every corner, with ``capture_margin_ns`` and
       ``sense_hold_margin_ns``. ``tests/test_strike_read.py`` slows the stand-in latch's clock
       inverter until the hold margin goes 5 ps below zero, and
       ``test_margins_match_the_waveforms_of_the_column`` reads every edge again from the waveforms
       of the schematic column at tt. With the earlier edges the extracted column gave a capture
       margin of -0.105 ns at ss_low_hot, and the edges were moved (bench guide, strike_read).
   * - 24
     - The SP-open margin was not measured under mismatch.
     - high
     - 32 ps at ss_low_hot with matched amplifiers, against an offset of 39 to 45 mV a standard
       deviation. An amplifier whose offset opposes the split resolves later, SP opens first, and Q
       can glitch in a read.
     - The SP-open and capture margins are measured again with one input device of each amplifier
       shifted to four standard deviations of offset against the split. A negative margin is an
       error.
     - strike_read in ``signoff run`` on sky130, with ``sp_open_margin_4sigma_ns`` and
       ``capture_margin_4sigma_ns`` at every corner. The shift that adds four standard deviations
       was measured on the extracted leaf at every corner with ``scripts/shift_offset``.
   * - 25
     - The write_latch fault was caught at one corner by one case.
     - medium
     - The sized cell writes with BL\_ left high at four corners, so removing a BL\_ copy changed the
       stored value only at ss_low_hot. A later resize could let the fault escape everywhere.
     - strike_write also judges the remaining copy's pull-down itself (finding 27). The design is
       not weakened.
     - The write_latch entry of ``signoff run`` on sky130, caught at every corner, at sf_low_cold by
       the struck latch turning back before 4.0 ns (bench guide, strike_write).
   * - 26
     - The first form of the hold margin could not fail either.
     - high
     - Timed from SP at the port to the amplifier output leaving its level after SAE falls, it is
       0.06 ns plus the amplifier's reset delay for any column, and it ignores the latch's clock
       inverter, which turns off the wide pass PMOS.
     - The latch's closing is the later of SP and its own inverted clock, labelled in the top cell,
       and the margin runs to the latch input leaving its level, with no reference to SAE.
     - As for finding 23. SPB of each output latch is labelled in the top cell, and
       ``tests/test_column.py`` checks the labels. In the extracted column SPB rises through 90 %
       about 0.12 ns after SP falls through 10 %.
   * - 27
     - The single-copy pull-down check could be passed by the cell.
     - high
     - Under write_latch with copy 2 struck at ff_high_cold, the other three bitlines write the cell,
       whose pull-down then discharges BL\_ through the access device, about 150 uA on 30 fF, below
       10 % of the supply well before 4.0 ns.
     - Each case that removes a pull-down is repeated with the word line held low, and the bitline
       must pass 10 % of the supply by 4.0 ns.
     - strike_write in ``signoff run`` on sky130 at every corner, with ``pull_down_slack_ns``.
       ``tests/test_strike_write.py`` switches off both BL\_ stacks of the schematic column and
       checks that the case fails at tt and ff_high_cold.
   * - 28
     - The offset shift could land on the wrong device.
     - high
     - The extracted column is flat and renumbers its devices, so an alter by device number shifts
       another device after a layout change, the margins stay near the matched ones, and a check on
       the leaf still passes.
     - The input device is found by its connections, each run checks the shifted device's gate net
       and threshold, and the shift is compared once inside the extracted column.
     - ``benches/sense_inputs.py`` with ``tests/test_sense_inputs.py``, the gate and threshold checks
       of strike_read in every run, a test with a planted finder bug that the gate check must
       catch, and ``scripts/shift_offset`` at tt on the extracted leaf and column (bench guide,
       offset).
   * - 29
     - The control lines of the column do not cross its neighbours by abutment.
     - high
     - GCLK, WE, SAE and SP run vertically in ``dice_col`` and end at its bottom or top edge. Eight
       abutted columns give LVS eight nets for each against one in the schematic.
     - The array joins each across the columns with a horizontal strap above the bitlines, labelled
       as the port. Only the word lines cross by abutment.
     - lvs of ``dice8x8`` in ``signoff run`` on the sky130 configuration, and
       ``test_straps_join_every_column`` in ``tests/test_array.py``, which finds each strap with
       a via onto every column's line.
   * - 30
     - The distinct-word pass was budgeted at tt only.
     - medium
     - Run at every corner at 90 s it adds about 6 minutes against the plan's lines. Run at tt only,
       it misses a word-line driver that selects the wrong word at a slow corner.
     - The pass runs at every corner on the extracted array, its 16 cycles with their own line of
       45 s a corner, and once at tt on the schematic array.
     - The pattern row of ``signoff run`` on the sky130 configuration, which runs the distinct-word
       pass at every corner on the extracted ``dice8x8``. The README records the minutes of each
       pass at each corner on one core.

Findings of the project's own runs
----------------------------------

The findings below came from the project's own sign-off runs and studies, not from the design
review, so they are labelled P1 to P12 to keep them apart from the review's numbers.

sg13g2 sign-off runs
~~~~~~~~~~~~~~~~~~~~

Taking the two leaf cells to sg13g2 changed the plan in the places below. Each was found while the
cells were brought through ``signoff run signoff/dice8x8_sg13g2.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Finding
     - Change to the plan
     - Test or run
   * - P1
     - sg13g2 has no local interconnect. With the node tracks on Metal2 and vertical bitlines on
       Metal2 as well, the tracks would have to cross BL\_ and BL1 in the middle of the cell, and a
       cell wired in Metal1 and Metal2 alone came out larger.
     - The generator speaks of layer roles (contact cut, local layer, track layer, bitline layer)
       that each kit module maps. On sky130 they are li, met1 and met2. On sg13g2 they are Metal1,
       Metal2 and Metal3, so the bitlines run vertically on Metal3 there and not on the second
       metal layer.
     - drc, lvs and pex of both cells on both configurations, and the role and label checks of
       ``tests/test_layout.py``.
   * - P2
     - The kit's Magic reader merges two Via1 or Via2 cuts that stand at exactly the least spacing
       into one contact, which shorted WL to VSS in lvs while the KLayout deck passed the layout.
       sky130's mcon reading behaves the same at 0.19 um.
     - Vias on different nets are held one grid step further apart than the least spacing.
     - lvs of both cells on both configurations, and a via spacing check in
       ``tests/test_layout.py``.
   * - P3
     - Two rows of the sg13g2 cell mirrored about their shared edge merge their supply rails into
       one wide Metal2 line, which then needs the wide-line spacing (Mn.e) to the word line. A lone
       cell passes, so only a tile shows it.
     - Every shape that merges across a mirrored edge is spaced by the rule of its merged width.
     - The mirror checks of ``tests/test_layout.py``, and drc of a mirrored tile of each cell on
       both kits.
   * - P4
     - The architecture holds that the OSDI lines of the sg13g2 start-up file break a sky130 run.
       On ngspice 45 a sky130 write-margin run with those lines gave the same figure.
     - No change. Each run still writes its own kit's start-up file into its own folder.
     - ``tests/test_sim.py`` runs both kits side by side in one pool and checks each folder's
       start-up file.

Write-margin study
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Finding
     - Change
     - Test or run
   * - P5
     - write_margin searched each crossing from the start of the run. A cell that the open word line
       disturbs flips at once, and the bench read that flip as a write at the full supply, which
       passes any limit.
     - Each write now follows a 10 ns hold with every bitline high, and each crossing is searched
       from its own ramp, so such a cell leaves its write unmeasured and the run fails.
     - ``tests/test_write_margin.py`` runs the bench on a cell with an always-on pull-down, which
       must fail, on both kits.
   * - P6
     - With the first access widths (A 0.42 um on sky130, 0.20 um on sg13g2), the 40 mismatch
       samples at the lowest point of the crossing sweep came within 2.7 and 2.5 standard
       deviations of the limits, although every row passed.
     - A was widened to 0.55 um on sky130 and 0.30 um on sg13g2, and neither cell grew. The sizer
       now holds the write margin six deviations above the limit at the worst point with mismatch,
       by the rule of finding 22, and its sizes have replaced these.
     - ``isobit size`` on both kits, whose reports are in the sizing guide (Sizing of the cell), the
       crossing study of the cell (Crossings), and the write_margin and mc_write_margin rows
       on both configurations.

Sizing runs
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Finding
     - Change
     - Test or run
   * - P7
     - The lowest points of the crossing study move with the sizes. With the first sizes that the
       sizer chose on sky130, the lowest read margin moved from sf, 1.62 V and 125 C to sf, 1.98 V
       and 125 C, and with the next the lowest write margin moved from 125 C to -40 C at fs and
       1.62 V. A cell sized without those points is held to less than the rule there.
     - After each sizing the crossing study is run again, each new lowest point is added to
       ``CROSSINGS`` of the kit module, and the cell is sized again, until every lowest point is
       among the sizer's points. The sky130 cell grew from 23.091 to 23.349 um2.
     - The crossing study of the cell (Crossings) and the sizing reports (Sizing of the cell).
   * - P8
     - A few mismatch samples of the sg13g2 PSP models collapse ngspice's time step on one step of
       the read-margin search, and a collapsed step voids the run. In the first sg13g2 sizing this
       dropped a candidate that met every criterion, on its confirmation.
     - The read_margin deck sets ``reltol=1e-4`` and ``rshunt=1e12``, and ``isobit.sim`` runs a
       deck whose step still collapses once more with the trapezoidal method, keeping the first log.
     - ``test_collapsed_sample_is_run_again`` and ``test_deck_that_always_collapses_fails`` in
       ``tests/test_read_margin.py``, and 300 samples of the extracted sg13g2 cell at fs_high_hot
       with every sample measured (Crossings).
   * - P12
     - Write-latch feedback stayed on while GCLK was high, so at cold low supply no hd buffer wrote
       a one through D.
     - Hold devices open the feedback while GCLK is high.
     - The pattern row, each D driven by ``sky130_fd_sc_hd__buf_1``.

Strike study
------------

``scripts/strike_study`` runs the strike bench case by case on the extracted ``dice_col`` at every
corner, on the clean column and on a column with BL tied to BL1, as findings 3, 12 and 14 require.
Both columns come from one extraction. The study joins BL1 to BL at the ports of the column, which
is the join of the bl_tied_bl1 patch less its 0.12 ohm resistor, and it joins BL\_ to BL1\_ as well
for the conventional cell. Each read runs the deck of the strike bench with its own case list, the
charges that the bench found at that corner and the bench's verdicts. Each write strikes a node of
row 7 during a write of the opposite value (``scripts/strike_study_write.sp``) and fails when the
cell holds the wrong value at 5 ns. The study was run as follows.

.. code-block:: sh

   signoff extract signoff/dice8x8_sky130.toml dice_col ref6t wlatch
   scripts/strike_study --netlists build/extracted --out /tmp/study_full --workers 6
   scripts/strike_study --netlists build/extracted --out /tmp/study_qcrit --workers 4 --skip sweep \
       --plot /tmp/study_qcrit/strike_qcrit.svg

The first command ran at commit c9e5373 and gave the sweep. It stopped in the search of the upset
charge, on a fault of the script that the next commits mended, so the second command ran that search
and strike_write on both columns again at commit d422c61. Its plot is ``doc/strike_qcrit.svg``. The
bench of d422c61 differs from that of c9e5373 in its case list, which the study replaces, in a
message, and in dropping a term of the read check that the others imply, so every verdict of the
sweep stands.

The sweep covers the four storage nodes, both stored values, both previous reads and 22 strike
times from 3.30 to 4.35 ns in steps of 0.05 ns, from the word line rising to SP falling, on each
column at each corner. SP then fell at 4.35 ns. The read timing has since moved SP's fall to
4.65 ns, and the strike times from 4.40 to 4.65 ns have not been swept. They come after the word
line has closed at 4.05 ns, where a strike cannot reach a bitline, and the sweep below found no
upset later than the first 150 ps of the access and no read error later than 3.8 ns. That is 352
reads and 352 writes a column and corner. In a read the polarity
is the one that the stored value of the struck node gives, since the other only pushes the node
further toward its own rail. In a write the node moves between the rails, so both polarities run.
The charges are twice the 6T critical charges that the bench finds at each corner (Benches, strike).

.. list-table:: Failed cases of the sweep
   :header-rows: 1

   * - Column
     - Corner
     - Reads failed on Q or the split
     - Reads that left the cell upset
     - Writes that left the cell wrong
     - Least split at SAE (mV)
     - Four sigma of offset (mV)
   * - clean
     - tt
     - 39
     - 2
     - 0
     - -580.5
     - 167.92
   * - clean
     - ss_low_hot
     - 56
     - 0
     - 0
     - -377.3
     - 166.36
   * - clean
     - ff_high_cold
     - 5
     - 34
     - 0
     - -2025.5
     - 164.12
   * - clean
     - sf_low_cold
     - 52
     - 16
     - 0
     - -763.1
     - 156.84
   * - clean
     - fs_high_hot
     - 8
     - 4
     - 0
     - -1220.5
     - 179.28
   * - tied
     - tt
     - 12
     - 0
     - 0
     - 28.6
     - 167.92
   * - tied
     - ss_low_hot
     - 34
     - 0
     - 0
     - -201.7
     - 166.36
   * - tied
     - ff_high_cold
     - 0
     - 40
     - 0
     - -2022.1
     - 164.12
   * - tied
     - sf_low_cold
     - 30
     - 0
     - 0
     - -323.9
     - 156.84
   * - tied
     - fs_high_hot
     - 4
     - 4
     - 0
     - -403.1
     - 179.28

The clean column fails the strike row at every corner. Every upset falls in the first 150 ps of the
access (20 at 3.30 ns, 22 at 3.35 ns, 12 at 3.40 ns and 2 at 3.45 ns, over the corners), and the
read errors run from 3.30 to 3.80 ns. The case of section 3 of the DICE paper, X0\_ struck at 3.4 ns
while the cell holds zero, leaves no upset at any corner, as the paper finds. Its read fails at tt,
ss_low_hot and sf_low_cold, where the split of BL\_ and BL at SAE is -93, -241 and -75 mV. No strike
during a write left the cell wrong, on either column.

The latest failing time of each node and polarity on the clean column, over the corners, became a
case of the bench. X0 holding zero fails last at 3.45 ns (previous read one), X0 holding one at
3.55 ns (previous zero), X0\_ at 3.50 and 3.65 ns, X1 at 3.45 and 3.75 ns, and X1\_ at 3.50 and
3.80 ns, each with the previous read opposite to the data.

The tied column fails 24 read cases at one corner at least where the clean column passes them, at
strike times from 3.30 to 3.50 ns on X0 holding one, X1 at either value and X1\_ at either value.
They are cases of the bench, six of them among the 16 of the paper. The other way round, 123 reads
of a corner fail on the clean column and pass on the tied one, because the tied line carries twice
the capacitance and so moves less under a strike. No write separates the columns.

``benches/strike_write.sp`` on both columns (the second command above) gives the figures below.
The tied column writes every case, but at every corner other than fs_high_hot four cases reach the
written value only after the word line has closed. With the tie, one upset BL copy pulls down both
X0 and X1, and the cell then settles from its own nodes. strike_write counts such a late write as
an error, so the bl_tied_bl1_write entry fails strike_write there.

In ``signoff run signoff/dice8x8_sky130.toml`` at commit 2abda66, which builds the patched column
and extracts it, bl_tied_bl1_write failed strike_write with 4 cases at each of tt, ss_low_hot,
ff_high_cold and sf_low_cold. bl_tied_bl1 ran the strike row on the patched column with 8, 25, 22,
18 and 6 errors (tt, ss_low_hot, ff_high_cold, sf_low_cold, fs_high_hot), against 18, 22, 21, 29
and 6 on the clean column, and signoff lists it as a fault that cannot be caught while the row fails
without it.

.. list-table:: strike_write on the clean and the tied column
   :header-rows: 1

   * - Corner
     - Clean errors
     - Clean ``write_slack_ns``
     - Tied errors (all late)
   * - tt
     - 0
     - 0.562
     - 4
   * - ss_low_hot
     - 0
     - 0.423
     - 4
   * - ff_high_cold
     - 0
     - 0.620
     - 4
   * - sf_low_cold
     - 0
     - 0.557
     - 4
   * - fs_high_hot
     - 0
     - 0.550
     - 0

Separated and conventional cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For the comparison of Fig. 9 of the DICE paper, the study bisects the least charge that upsets the
cell in a read at 3.4 ns (``dice_qcrit_fc``), with the previous read opposite, 10 steps over [0, 400]
fC, for each node and stored value, and keeps the least. The conventional cell is the same
extracted column with BL joined to BL1 and BL\_ joined to BL1\_, so each of its bitlines carries two
lines of wiring, about twice the capacitance of a column drawn with one line.

.. list-table:: Least upset charge in a read at 3.4 ns
   :header-rows: 1

   * - Corner
     - Separated (fC)
     - Conventional (fC)
     - Paper case, separated (fC)
     - Paper case, conventional (fC)
     - Strike charges n and p (fC)
   * - tt
     - 32.8 (X0 at one)
     - 51.2 (X0 at one)
     - 59.4
     - 64.8
     - 23.5, 57.9
   * - ss_low_hot
     - 49.2 (X0 at one)
     - 64.1 (X1 at one)
     - above 400
     - 95.7
     - 19.3, 38.8
   * - ff_high_cold
     - 29.7 (X0 at one)
     - 47.3 (X1\_ at one)
     - above 400
     - 76.2
     - 29.4, 80.7
   * - sf_low_cold
     - 19.5 (X0\_ at one)
     - 46.1 (X0 at one)
     - 19.5
     - 59.8
     - 17.4, 60.6
   * - fs_high_hot
     - 37.5 (X0 at one)
     - 48.4 (X0\_ at one)
     - 46.9
     - 81.2
     - 29.1, 53.7

.. image:: strike_qcrit.svg
   :alt: least upset charge in a read at 3.4 ns of the separated and the conventional cell at each
         corner, against the lesser strike charge of the corner

The plot (``doc/strike_qcrit.svg``, from the second command above) shows the separated cell
in blue and the conventional cell in red, with the lesser strike charge of each corner dashed. The
comparison of Fig. 9 is not reproduced. On this column the separated cell upsets at less charge
than the conventional one at every corner, and at ff_high_cold and sf_low_cold at about the strike
charge itself. The study does not separate the causes. In the conventional cell a floating node at
zero shares its bitline with its twin, which its own pull-down holds low, and the doubled wiring
moves less under a strike.

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Finding
     - Change
     - Test or run
   * - P9
     - A strike in the first 150 ps of an access upsets the separated cell. The struck node gates
       the pull-down of a node at zero (X0\_ gates X0, X0 gates X1\_ and so on), which is then held
       by nothing but its access device, while its bitline is still at the precharge level. The
       bitline lifts the node past the trip point of the ring within the strike. Later in the
       access the node's own read current has pulled its bitline down, and the cell holds above
       400 fC at most corners.
     - None to the design in this issue. The strike row stands unmet in ``signoff/pending`` with
       its figures and the attempts below.
     - The strike bench in ``signoff run`` on the sky130 configuration, whose cases include the
       latest failing times, and the sweep above.
   * - P10
     - A strike during the read leaves the struck half with a reversed or small split at SAE. The
       struck node stops its own read current, and a neighbour that the strike turns on discharges
       the bitline that should stay high. At sf_low_cold the cell recovers slowly in the access, so
       a strike at 3.3 ns still reverses the split at SAE 0.5 ns later. The amplifier, whose inputs
       are NMOS gates, also resolves late when both bitlines have fallen.
     - As P9.
     - As P9.
   * - P11
     - BL\_ and BL1 run side by side for the whole column, 0.56 um apart on met2, with 7.9 fF of
       coupling out of some 25 fF of wiring on BL1. In a read of one, BL\_ falls and drags BL1,
       which should stay high, by up to a third of its step, and a strike in one half reaches the
       other half in the same way.
     - None yet. Placing the two complement lines side by side (BL, BL\_, BL1\_, BL1) would keep
       the coupling within lines that move together.
     - The extracted ``dice_col`` of ``signoff extract signoff/dice8x8_sky130.toml dice_col``.

Attempts at the strike row
~~~~~~~~~~~~~~~~~~~~~~~~~~

Three changes were tried on the extracted column with the study's own options, each on the clean
column at every corner and every strike time, reads only. None passes the row at any corner.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - Attempt
     - Command (each with ``--netlists build/extracted --columns clean --skip writes --skip latches
       --skip qcrit``)
     - Outcome
   * - SAE and SP 0.2 ns later (SAE from 4.0 ns, SP from 4.25 to 4.55 ns), at commit 9efcde8
     - ``scripts/strike_study --out /tmp/attempt_sae --sae-delay 0.2``
     - Read errors fall at tt, ss_low_hot and fs_high_hot (20, 18 and 0 of 352) and rise at
       sf_low_cold (55). Upsets stay (2, 0, 34, 14 and 4). The split is frozen when the word line
       closes, and an early strike at sf_low_cold still reverses it then.
   * - Weaker access and pull-up devices (P 0.42/0.35 um, A 0.42/0.6 um, N as drawn), at commit
       d422c61
     - ``scripts/strike_study --out /tmp/attempt_size --resize P=0.42/0.35,A=0.42/0.6``
     - The study edits the sizes in the extracted netlist and keeps the drawn wiring and
       diffusions. The schematic cell still writes (write margin 0.438 V at ss_low_hot, the least).
       Upsets fall to 0 at every corner but sf_low_cold (20), and read errors rise to 64, 102, 46,
       54 and 64 (tt, ss_low_hot, ff_high_cold, sf_low_cold, fs_high_hot), since the weaker access
       device builds less split by SAE.
   * - More capacitance on every storage node of the column, 10 fF and 20 fF, with ``ref6t`` and so
       the charges unchanged, at commit d422c61
     - ``scripts/strike_study --out /tmp/attempt_cap --node-cap 10``, and the same with ``--out
       /tmp/attempt_cap20 --node-cap 20`` without ``--skip latches``
     - With 10 fF every read of the sweep passes at tt, ff_high_cold and fs_high_hot, and 2 reads
       fail at ss_low_hot and 15 reads and 6 upsets at sf_low_cold. With 20 fF every read of the
       sweep passes at every corner, the least split being 301 mV at ss_low_hot. The writes are then
       late: strike_write on that column reaches the written value only after the word line closes
       in 14 cases at ss_low_hot and 10 at sf_low_cold, up to 4.22 ns, and its slack falls to
       0.133 ns at tt.

The capacitors are added in the netlist only, so this is a direction and not a design. It changes
the cell, whose twelve transistors of three sizes the plan fixes, and it needs stronger pull-ups or
access devices to write the heavier nodes in the word line, which the sizer must hold with the
write margin. A hardened cell with storage node capacitance, sized by the sizer with the strike in
its criteria, is the change that this study points to.
