# The DRC sheet: every layout CI checks, in one kit DRC run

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
