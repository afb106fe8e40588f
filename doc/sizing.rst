Sizing of the cell
==================

``isobit size --kit KIT`` chooses the widths and lengths of the pull-up (P), pull-down (N) and
access (A) devices of ``dice_cell`` and rewrites ``designs/KIT.toml``. It keeps the candidate of
least drawn area that meets both criteria below at every point, and writes the report of its search
into ``doc/sizing/KIT.rst``, which this document includes. Both files say in their first line that
the sizer wrote them and by which command.

.. code-block:: sh

   isobit size --kit sky130
   isobit size --kit sg13g2
   python3 -m isobit build --kit sky130     # then rebuild the netlists and layouts

Criteria
--------

Each criterion holds at every corner of the specification table and at the lowest points of the
crossing studies that the table does not hold (``CROSSINGS`` in each kit module). It is judged on
the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Criterion
     - Figure
     - Holds when
   * - write margin
     - ``margin_v`` of the write_margin bench
     - the nominal figure reaches the specification's limit at every point, read from
       ``signoff/dice8x8_KIT.limits.toml``, and at the worst point it lies at least six standard
       deviations above the limit
   * - read stability
     - ``read_margin_v`` of the read_margin bench
     - the nominal figure is above zero at every point, and at the worst point it lies at least six
       standard deviations above zero
   * - area
     - drawn area of ``dice_cell``
     - least

The deviation is taken from 40 mismatch samples (seeds 1 to 40, those of the sign-off rows) at the
worst point, which is the point of the least nominal figure. A deviation from 40 samples scatters by
about 11 percent, and a search for the least area would keep the candidates that drew low ones, so
the rule uses the one-sided 95 percent upper bound of the deviation, 1.232 times the sample figure
for 40 samples. Every sample must also meet the limit. Six deviations are asked although the block
holds 64 cells, because the same cell must serve a megabit memory.

The candidate that passes is then confirmed with 300 more samples (seeds 41 to 340) at the same
worst points, judged the same way with the bound for 300 samples (1.072 times the sample figure).
A candidate that fails its confirmation is dropped, and the search goes on with the next.

Search
------

The candidates are every combination of widths and lengths from the kit's least sizes upward in
steps of 0.05 um, 12 steps of width and 3 of length by default. Each is placed by the layout
generator, and the search takes them in order of the area of that outline, the smaller sizes first
where areas are equal. Every candidate that is run is drawn, and its drawn area must equal the
outline's.

For each candidate the nominal figures of both criteria run first at the points where the last
candidate run at every point had its least figures. Only if those pass do the other points run, and
then the 40 samples of each criterion. A candidate stops at its first failure, so a table row leaves
out the figures that were not run, and its verdict says how many points were run. Three rules save
runs. None of them can let a candidate pass that fails a criterion, but each can pass over one that
the full runs would accept, so the choice is the least area among the candidates judged:

* A candidate is skipped when an earlier one has failed a nominal figure and the candidate has the
  same lengths and widths no better for that criterion. A wider access device helps the write and
  hurts the read, and a wider pull-up or pull-down does the opposite. Lengths get no such rule,
  because a longer access or pull-down device is stronger at some lengths on both kits.
* A candidate is not sampled while its worst nominal figure lies less than 0.75 times six
  deviations above the floor, taking the least deviation sampled so far for that criterion. Its row
  says so.
* The samples run in two batches, the first 10 and then the other 30. After the first batch the
  candidate is dropped when even the one-sided 95 percent lower bound of their deviation (0.730
  times the sample figure) leaves the nominal under six upper-bound deviations of 40 samples.

The candidate that is chosen is always sampled and confirmed in full.

The search is bounded by a count of ngspice runs (``--runs``) and stops without a result when the
next batch would pass it. The default is set in each kit module, 2900 runs on sky130 and 1500 on
sg13g2, so that a search fits 20 minutes on 2 cores. Runs go to a process pool of one worker for
each core that the process may use, each in its own folder under ``build/KIT/size`` with one thread
and a fixed seed. The sizer prints the runs done, each candidate's verdict and the best candidate so
far.

Results
-------

.. include:: sizing/sky130.rst

.. include:: sizing/sg13g2.rst
