# The DRC sheets: every layout CI checks, in a few kit DRC runs (one per sheet)

The kit's `run_drc.py` costs about a minute per run whatever the layout's size (about 40 rule tables, each a
KLayout start-up, plus the one-core extra-rule deck). CI used one run per layout (cell, 3x3 array, the
spacing damage). `make drc-sheet` (`scripts/checks/drc_sheet.py`, `mk/checks.mk`) puts them all on one sheet:

| item | what |
|---|---|
| `solo_<c>` | the cell alone |
| `array_<c>` | 3 x 3 copies, rows 2 flipped (as `array.py`) |
| `stdrows_<c>` | the cell with a row of sg13g2_stdcell cells (dfrbp_1, inv_1, nand2_1, buf_1, tiehi, decap_4, fill) flipped about x directly above it (sharing its VDD edge) and below it (sharing its VSS edge), as OpenROAD's hybrid rows put them |
| `row_pairs` | one row in which every ordered pair of different cells abuts once, side by side |
| `col_pairs_a`, `col_pairs_b` | two columns of alternately upright and flipped cells: every ordered pair (a below, b above) shares a VDD edge once and a VSS edge once |
| `damaged_<c>_<kind>` | each DRC-damaged copy (`damage.py --kind spacing`), with the rules that must fire (M1.b, M2.b) |

The order in the row and the columns is an Euler walk of the complete directed graph on the cells, so n cells
take n(n-1)+1 copies per row or column instead of one item per pair; `part` lines in the items file name the
pair at each shared edge (5 um either side), and a failing item says at which pair its markers are.
Each item is a separate copy of its whole hierarchy, 10 um from the next. The judge reads the result
databases and gives every marker to the item whose box holds it (a marker in a sub-cell: to the item that owns
the sub-cell). PASS only if every clean item has 0 markers, every damaged item has at least one marker inside
its own box and one of each expected rule, and no marker is left unattributed; and the judge itself must fail
copies of the databases with one marker added in a clean item and one outside every item (`selftest`). Report:
`build/sheet/drc/sheet_report.txt`.

## Split under the kit's per-chip rule npn13G2.bR

The kit's recommended rule npn13G2.bR ("Max. recommended total number of npn13G2 emitters per chip is 4000",
`rule_decks/sg13g2_tech_default.json` `npn13G2_bR`, checked in `feol/6_1_npnsubstratetie.drc`) counts the emitters
of the whole layout of one DRC run and marks the whole chip extent when there are more. With 14 cells and the PRBS
macro one sheet held 5951 emitters, and the marker covered every item: not attributable, the sheet failed. The
rule is a per-chip rule and a sheet is not a chip, so the sheet is split, not the rule waived:

- The limit is in the technology table (`src/tech/ratings.hpp`, `npn13g2_emitters_per_chip_max`, printed by
  `rulegrid template`); `drc_sheet.py build --template build/template.txt` reads it.
- build counts each item's emitters as the rule does (EmWind 33/0 windows inside the npn marker TRANS 26/0, whole
  hierarchy) and packs the items on `build/sheet/sheet_<k>.gds` (+ `.items`, listed in `sheets.txt`): at least
  `SHEET_MIN` (2, the CI cores) sheets, more if the emitters need them, each at or under the limit; items by falling
  area, each to the sheet of least area with room for its emitters, so the runs take about as long.
- Each sheet is its own kit DRC run, judge and selftest (`build/sheet/drc_<k>/sheet_report.txt`); `make -j2
  drc-sheet` runs two at once (a second make, started once `sheets.txt` says how many sheets there are).
- `drc_sheet.py verify` (run after build) counts each sheet's emitters again from its GDS and checks that every
  item the arguments make is on exactly one sheet. `make sheet-split-damage` (in CI, no DRC run, ~40 s) builds three
  damaged splits (every item on one sheet, 9961 emitters; an item left out; an item on two sheets) and verify must
  fail each.
- The damaged item `emitters_over_limit` (`drc_sheet.py overlimit`: the npn13G2 device of the cells with the most
  emitters, rg_bias_1's Nx = 10, tiled 401 times = 4010 emitters) is over the limit, so it gets a sheet of its own;
  the kit's DRC must report npn13G2.bR on it and the judge must give the marker to it (it is expected there): a
  sheet over the limit fails with the bR marker reported.
- Cost: the row and the two columns already use the Euler walk (n(n-1)+1 = 183 copies each for 14 cells, every copy
  in two pairs: left and right neighbour, or the VDD and the VSS edge); dropping any would lose a pair on one side
  or an edge, so they stay whole. The split spends the two CI cores on the maximal deck, which runs on one core per
  DRC run and was the critical path.

**Each kit DRC run is two runs of the kit's runner** (`scripts/checks/drc.py`, issue 26): every rule table in the
runner's default deep mode (`--disable_extra_rules`), then the extra-rule (maximal) deck in flat mode (`--run_mode=flat
--no_feol --no_beol --no_offgrid --no_angle`, which leaves it the forbidden and pin tables besides, so those two run
twice). Together they are every deck of the default run, once. The maximal deck's latch-up rules grow contacts inside
active in 29 sizing steps (`ext_enlarge_inside`), which deep mode does per cell context: with KLayout's `profile`
on a copy of the deck outside the repository, 173 s of a 337 s deep run of sheet_1 were those steps; flat, the deck
takes 148 s. Measured on CI's sheets of 17 Dec (`taskset` 2 cores each, the three at once): sheet_1 186 s wall / 272
CPU-s (one deep run: 544 s / 520), sheet_2 177 s / 269 (484 s / 537), sheet_3 65 s / 118 (126 s / 145); the same
markers (sheet_2: M1.b=28, M2.b=11, M5.b=1, V1.c1=2064, V2.c1=298, V3.c1=72 both ways), every sheet PASS with its
selftest. The flat maximal deck alone on sheet_2 gives M1.b=15 where deep gives 28 for the same spots (deep reports a
marker per cell context), which is why the rule tables stay deep.

CI (`TEST_TARGETS`) runs `drc-sheet` and `ci-check-<cell>` (LVS, template, the LVS/template damage tests)
instead of `check-<cell>`; `make drc CELL=x`, `make drc-array CELL=x` and `make check-x` stay for developers.

Measured (`taskset -c 0,1`, the machine shared with other sessions, load average 15-26):
- template v1 cells: 197 s for the sheet (11 items: stdrows_* FAIL with M1.b/M1.e where the 1.26 um rails
  reached the stdcell rows' signals; the damaged copy caught); one single-cell run of rg_term50_1 at the
  same time: 194 s. CI had 5 such runs for the two cells (drc x2, drc-array x2, spacing damage).
- template v2 cells: 378 s for the sheet at load 26 (every clean item clean, damaged copy caught with M1.b=1, M2.b=1).
- main at 09:20, the 10 cells that build (34 items: 10 solo, 10 arrays, 10 with stdcell rows, the Euler row and two
  columns of 91 cells each, the damaged copy): 686 s (`taskset -c 0,1`, load average 10-13). The extra-rule
  (maximal) deck runs on one core and is the critical path (673 s); the other 37 tables add up to 906 s over two
  processes. Per-cell runs for the same checks would be 21 runs (cell and array for each, one damage).
  It found rg_latcht_1's M2.b (in every item holding the latch); everything else clean; damaged copy caught.
- main at 14:20 (14 cells + the q = 4 PRBS macro and its damaged copy; 59 items holding 5951 npn13G2
  emitters) on ONE sheet, kit DRC + judge, `taskset -c 0,1`, load average 18-20: 1157 s, and FAIL: npn13G2.bR=1
  as one marker over the whole sheet (0,0;15404.16,9429.56), unattributed. Every item otherwise clean, every damaged
  copy caught.
- split (this page), `taskset -c 2,3 make -j2 drc-sheet` at the same time as the run above (disjoint cores, same load;
  sheets already built, building them takes ~15 s): 983 s wall, PASS. sheet_1: 25 items, 3109 emitters, 860 s;
  sheet_2: 34 items (with the macro), 2842 emitters, 915 s (the two at once); sheet_3: `emitters_over_limit` alone,
  4010 emitters, 117 s, caught with npn13G2.bR=1. Every clean item clean, all 14 damaged items caught, both
  selftests of each sheet caught. `make sheet-split-damage`: 37 s wall (`taskset -c 4,5`, 6 s CPU), the three
  damaged splits caught.
- the split again after merging main (sheets identical), `taskset -c 0,1 make -j2 drc-sheet` alone at 14:46, load
  average 6-13, cores 0 and 1 shared with other sessions' kpex/klayout jobs: 1420 s wall, PASS (sheet_1 1144 s,
  sheet_2 1208 s at once, then sheet_3 268 s). The over-limit sheet runs after the two big ones: on 2 cores it adds its
  own run (117-268 s) to the critical path.
