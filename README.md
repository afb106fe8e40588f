# isobit

isobit sizes, netlists, lays out and characterises a single-event-upset hardened SRAM block built on the separated-bitline DICE cell. One Python description builds the block on SKY130 (1.8 V) and on SG13G2 (1.2 V), and every simulation is a batch ngspice run.

## Setup and use

You need the process kits under `$PDK_ROOT` (sky130A and ihp-sg13g2), ngspice, Magic, Netgen, KLayout with its Python module, and the machine's sign-off command `signoff`. The project cannot be signed off without `signoff`: its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

```
make            # install, build both kits and sign off the default kit (sky130)
make test       # install, build, unit tests, then signoff run on both configurations
```

`make build` writes every netlist and GDS of both kits into `build/`. `python3 -m isobit sim write_margin --kit sky130 --corner tt` runs a bench on the schematic netlists.

`isobit size --kit KIT` sizes the cell. It searches the widths and lengths of the pull-up, pull-down and access devices for the least drawn area that meets the write margin and read stability criteria at every corner, rewrites `designs/KIT.toml` and writes its report into `doc/sizing/KIT.rst`. The sizing guide, `doc/sizing.rst`, gives the criteria, the search and the results. Rebuild with `make build` after a new sizing.

## Sign-off

Each kit has its own configuration, `signoff/dice8x8_sky130.toml` and `signoff/dice8x8_sg13g2.toml`. Each includes the locked limits file of its name, copied from the project's shared lock by `scripts/copy_lock`, and lists the cells of the block: eight on sky130, with the word-line driver `wldriver`, and seven on sg13g2, which has no driver yet. A cell whose layout is not drawn yet has `layout = ""`, and the rows that wait for it stand in `signoff/pending`, one row for each item with its reason. `signoff lock` compares the copies with the lock.

`make test` runs the unit tests and then `scripts/signoff_all`, which starts `signoff run` on both configurations side by side and fails when either ends in FAIL or ERROR. `.ci/run` installs what it uses, calls `make test` and prints `signoff/pending`.

### Results

| row | kit | worst | where | bound |
|---|---|---|---|---|
| write_margin | sky130 | 0.602 V | ss_low_hot | at least 0.27 V |
| mc_write_margin, 40 samples | sky130 | 0.727 V | tt, sample 1 | at least 0.27 V |
| read_margin (stretch) | sky130 | 0.205 V | sf_low_cold | at least 0 V |
| mc_read_margin, 40 samples (stretch) | sky130 | 0.200 V | tt, sample 17 | at least 0 V |
| write_margin | sg13g2 | 0.294 V | sf_low_cold | at least 0.18 V |
| mc_write_margin, 40 samples | sg13g2 | 0.409 V | tt, sample 24 | at least 0.18 V |
| read_margin (stretch) | sg13g2 | 0.092 V | fs_high_hot | at least 0 V |
| mc_read_margin, 40 samples (stretch) | sg13g2 | 0.138 V | tt, sample 14 | at least 0 V |
| strike_write | sky130 | 0 cases | every corner | at most 0 cases |
| strike_read | sky130 | 0 cases | every corner | at most 0 cases |
| strike, unmet | sky130 | 22 cases of 42 | ss_low_hot | at most 0 cases |
| pattern, each D from `sky130_fd_sc_hd__buf_1` | sky130 | 0 bits | every corner | at most 0 bits |
| read_time (stretch), unmet | sky130 | 1.354 ns | sf_low_cold | at most 0.8 ns |
| area (stretch), unmet | sky130 | 5167.5 um2 | `dice8x8` | at most 2500 um2 |
| mc_offset, sigma of 40 samples (stretch) | sky130 | 44.8 mV | fs_high_hot | none |
| data_load (stretch) | sky130 | 61.8 fF | fs_high_hot | none |
| mc_offset, sigma of 40 samples (stretch, schematic) | sg13g2 | 32.5 mV | fs_high_hot | none |

Each figure is `write_margin.margin_v` or `read_margin.read_margin_v` on the extracted `dice_cell`, from `signoff run` on the configuration of its kit at commit beea111. The runs timed below at commit 5ec10c0 gave the same figures. The rows of sky130 beyond the cell come from `taskset -c 4,5 signoff run signoff/dice8x8_sky130.toml` on a clean clone at commit c33681d, on the extracted `dice_col`, `sense` and `dice8x8`, with the read edges of the column cycle in the bench guide (SAE high from 3.8 to 4.75 ns, SP from 4.15 to 4.65 ns). strike_write judges the written cell and, with the word line held low, the pull-down that a struck copy leaves, and its write_latch fault entry was caught at every corner, its bl_tied_bl1_write entry at four. strike_read measures the capture, hold and SP-open margins at the output latches, with and without four standard deviations of amplifier offset, and the least of them is 0.087 ns. The strike row is `strike.errors`. It fails at every corner, with 16 to 22 failed cases of 42 and 8 at fs_high_hot, and stands in `signoff/pending`. The Strike study section of the design review gives the sweep behind the strike cases and the changes tried. In the pattern row each data input D0 to D7 is driven by `sky130_fd_sc_hd__buf_1`, the kit's smallest buffer, on the block's supply. Every bit read right at every corner, with `read_ns` from 1.076 ns at ff_high_cold to 1.354 ns at sf_low_cold, and read_time misses its stretch limit because SP opens 0.85 ns after the row select rises. The same bench read every bit right at ss and fs, 1.62 V and -40 C, as the crossing study records. data_load is the charge that D of the column draws while GCLK is high, as a capacitance, from 57.9 fF at sf_low_cold to 61.8 fF at fs_high_hot. The area row is the bounding box of `dice8x8`: eight columns of 606.97 um2 take 4855.8 um2, and the word-line drivers bring the block to 5167.5 um2. The bench guide and the column guide give the figures of each row at each corner, and the analysis of read_time. The sg13g2 mc_offset row ran on the schematic `sense`, which has no layout there yet, in `signoff run signoff/dice8x8_sg13g2.toml --only spec` at commit 8c24273. The bench guide gives the critical charges, the read timing margins and the offset at each corner. The read rows, mc_offset and data_load are stretch rows of the project. The rows of sg13g2 beyond the cell stand in `signoff/pending` until its column and array are built. Both figures at the crossings of supply, temperature and process, with 300 mismatch samples at the worst of them, are in the document "Crossing study of the cell". The sizes come from `isobit size`, and the sizing guide gives its criteria and reports.

### Run times

The rows at commit c33681d were measured on a machine that ran the pattern deck about 2.65 times slower than the one of the other rows (292 s against 110 s for the same deck at tt), beside other runs on other cores; the bench guide gives that comparison. The `.ci/run` rows at commit 1a5b941 come from one run under `taskset -c 0,1`. The eight rows after the first five come from the strike bench, its fault entries and its study: the sign-off rows from one `taskset -c 0,1 signoff run signoff/dice8x8_sky130.toml` at commit 2abda66, and the study rows from runs on 6 and 4 workers that shared the machine with other runs. The next two rows were measured with `taskset -c 0,1` at commit 48de88c, the strike_write and strike_read rows on one core at commit 48de88c, and the offset row on one core at commit 4a81593. The other rows predate the read half. They were measured with `taskset -c 0,1` on a clean clone at commit 5ec10c0, with the leaf cells of both kits, the sky130 `wlatch` and `dice_col`, the write_margin, read_margin and strike_write benches and the write_latch fault entry, and on the sizer runs that wrote `designs/` (sky130 at commit a4b0863, sg13g2 at commit 4505b74).

| run | minutes |
|---|---|
| `taskset -c 4,5 signoff run signoff/dice8x8_sky130.toml` on a clean clone at commit c33681d, on the slower machine | 52.9 |
| the spec check within it, with the pattern row and the data_load row at five corners | 32.0 |
| the faults check within it, whose three re-runs go side by side | 20.8 |
| `taskset -c 2,3,6,7 scripts/crossings_column` on 4 workers at commit c33681d, strike_write on the clean and the faulted column at 45 points each (outside CI, slower machine) | 42.1 |
| `taskset -c 6,7 scripts/crossings_array` at commit c33681d, the pattern at ss and fs, 1.62 V and -40 C, side by side (outside CI, slower machine) | 4.9 |
| `taskset -c 0,1 signoff run signoff/dice8x8_sky130.toml` at commit 2abda66, with the strike row and three fault entries | 12.5 |
| the strike row within it, 42 cases at five corners on the extracted column | 5.8 |
| the faults check within it, whose three re-runs go side by side | 5.9 |
| the bl_tied_bl1 re-run of the strike row at five corners, with its rebuild | 5.9 |
| the bl_tied_bl1_write re-run of strike_write at five corners, with its rebuild | 2.6 |
| the write_latch re-run of strike_write at five corners, with its rebuild | 2.75 |
| `scripts/strike_study` on 6 workers at commit c9e5373, the sweep of both columns and strike_write on both (outside CI) | 37 |
| `scripts/strike_study --skip sweep` on 4 workers at commit d422c61, the upset charge search of both cells and strike_write on both (outside CI) | 12.5 |
| `taskset -c 0,1 .ci/run` on a clean clone with an empty HOME (install, build, unit tests, both sign-off runs side by side), at commit 1a5b941, with `dice8x8` and the pattern row | 33.8 |
| the unit tests alone within that run (798 passed, 1 listed expected failure) | 10.2 |
| the sky130 spec check within that run, with the pattern row at five corners | 16.0 |
| `.ci/run` on a clean clone with an empty HOME, at commit 48de88c, before `dice8x8` | 25.8 |
| `make test` from an empty `build/` (build, unit tests, both sign-off runs side by side) | 5.55 |
| `scripts/signoff_all dice8x8_sky130 dice8x8_sg13g2` (both sign-off runs side by side) | 3.69 |
| `signoff run signoff/dice8x8_sky130.toml` alone | 2.46 |
| `signoff run signoff/dice8x8_sg13g2.toml` alone | 1.18 |
| `taskset -c 4 signoff sim signoff/dice8x8_sky130.toml strike_write` (the strike_write row at five corners on the extracted column, with the eight runs a corner that hold the word line low, one core, at commit 48de88c) | 3.25 |
| `signoff run signoff/dice8x8_sky130.toml --only faults` (the write_latch re-run of strike_write at five corners, with its rebuild, at commit af7290f) | 2.49 |
| `taskset -c 2 signoff sim signoff/dice8x8_sky130.toml strike_read` (the strike_read row with its four timing runs a corner and its 10 us hold at five corners on the extracted column, one core, at commit 48de88c) | 1.87 |
| `taskset -c 0 signoff sim signoff/dice8x8_sky130.toml offset` (the mc_offset row, 40 samples at five corners on the extracted `sense`, one core, at commit 4a81593) | 2.41 |
| `taskset -c 2,3 signoff sim signoff/dice8x8_sky130.toml pattern` (the pattern row at five corners on the extracted `dice8x8`, two corners at a time, with its extraction, at commit 14c92c3) | 5.84 |
| `taskset -c 2 python3 -m isobit sim pattern --kit sky130 --corner tt` (the pattern deck on the schematic array, at commit 14c92c3) | 1.29 |
| `isobit size --kit sky130` (2702 runs of its default bound of 2900) | 14.5 |
| `isobit size --kit sg13g2` (744 runs of its default bound of 1500) | 6.5 |

The pattern bench has a budget of 90 s a corner on one core for its 32 checkerboard cycles and 45 s for its 16 distinct-word cycles. Since commit c33681d the deck drives its data inputs through kit buffers on an array whose write latches carry hold devices, and it runs 20 % longer than before: by the ratio of the two machines its checkerboard passes take about 106 s at tt, over their budget, and its distinct words about 27 s. The bench guide records three attempts at a cheaper run: two saved no time, and the third read bits wrong. The seconds below are those of the deck before that change. The seconds below come from the run folders of that `signoff sim` at commit 14c92c3: each corner's whole deck ran on core 2 beside a copy cut at 160 ns (the checkerboard passes alone) on core 3, and the distinct-word pass is the difference. Each includes about 5 s of loading. At ff_high_cold the checkerboard passes took 0.6 s more than their budget in this run. Times vary on this machine by up to a quarter from run to run: an earlier sequence, one run at a time with the deck's voltage tolerance at 1e-5 V, gave 82 to 118 s for the checkerboard passes and 117 to 140 s for the whole deck, 82 s and 135 s at ff_high_cold.

| corner | whole deck (s) | checkerboard passes (s) | distinct words (s) |
|---|---|---|---|
| tt | 110.3 | 75.8 | 34.5 |
| ss_low_hot | 108.7 | 73.9 | 34.8 |
| ff_high_cold | 129.6 | 90.6 | 39.0 |
| sf_low_cold | 112.8 | 86.5 | 26.3 |
| fs_high_hot | 123.5 | 81.5 | 42.0 |

## Layout of the repository

| path | contents |
|---|---|
| `isobit/` | the Python package: kits, design, netlist, layout (primitives, bit cells, periphery rows with the word-line driver, column and array tiler), sim, size, cli |
| `designs/KIT.toml` | device sizes of each kit: the cell's, written by `isobit size`, and the periphery's, which it keeps |
| `benches/` | ngspice decks run by `signoff` on extracted netlists and by `isobit sim` on schematics |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `scripts/` | the lock copy, the side-by-side sign-off runs, and the studies run outside CI (the column and the array at the crossings, the offset estimate, the shift comparison, the strike study) |
| `doc/` | the project's design review, the bench guide, the layout guide, the column guide, the crossing study and the sizing guide with its reports |
| `tests/` | unit tests, with project-written inputs in `tests/cases/` and the planted faults of the `[[fault]]` entries in `tests/faults/` |
