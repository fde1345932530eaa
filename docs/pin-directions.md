# Pin directions: every view of a cell says the same (`make pindir-check`, issue 20)

A cell's pins are described in up to eight views. A block router and a block-level checker read the LEF's
`DIRECTION`, a timer the Liberty's, a simulator the Verilog model's, an LVS or netlister the CDL's; they must not
disagree, and no view may lack a pin another has. `scripts/pindir/pindir.py` reads them all and compares them pin
by pin; `make pindir-check` (CI, part of `make test`) runs it on the committed kit, on damaged copies and on the
shared case. Text only: about 5 s.

## How each view states a direction

Every direction is one of input, output, inout (power and ground are inout).

| view | file | how it says it |
|---|---|---|
| .sym | `cells/c/c.sym` | `pin X input|output ...`; `pin VDD power`, `pin VSS ground` are inout; `pin VB bias` is an input (a tail gate on the row's VB track), `pin VB bias output` an output (the cell drives the track: rg_bias_1). Read through the tool itself (`rulegrid pins c.sym`), so the implicit VB track of a cell that declares none is included (docs/symbolic-format.md) |
| LEF | `cells/c/c.lef` (committed, `make views-update`) | `PIN X` `DIRECTION INPUT | OUTPUT | INOUT ;`, written by `rulegrid cell` from the .sym's direction |
| .desc | `cells/c/c.desc` | `dir: input | output` (a pair's negative pin as its positive), `dir: power | ground` inout, `dir: bias` an input unless `direction: output` (docs/cell-description.md) |
| Verilog | `cells/c/c.v` | `input` / `output` / `inout` declarations of module c (non-ANSI or ANSI). The models leave out the supplies and VB (they carry no logic): a pin another view gives as power, ground or bias may be missing, every other pin may not |
| CDL | `cells/c/c.cdl` (hand-written) | a `*.PININFO A:I AN:I Z:O VB:I VDD:B VSS:B` comment line under the `.SUBCKT` line: I input, O output, B inout; every `.SUBCKT` pin listed once, nothing else |
| Liberty | `lib/rulegrid_{typ,slow,fast}.lib` (`make lib`) | `pin (X) { direction : ... }`; a bias `pg_pin` carries `direction : input | output` (from the .desc); a `primary_power` / `primary_ground` pg_pin without a direction is inout |

The `*.PININFO` line is a comment to every tool the kit runs: the kit LVS matches (`make lvs CELL=rg_xor2_1`,
`make lvs CELL=rg_bias_1`, 0 warnings), ngspice and kpex take the CDL as before, the project's own CDL readers skip
`*` lines, and the datasheet's function text leaves out `*.` directive lines.

## What the check reports

One line per cell whose views agree (`pindir: rg_bias_1: 3 pins agree in 7 views (...): VB:O VDD:B VSS:B`), and one
`pindir: FAIL` line per pin on which two views differ or which a view lacks. It leads with the file and line of the
statement that stands out and lists every view's statement with its file and line:

```
pindir: FAIL ../shared/cases/c-dir1/rg_xor2_1.lef:29: rg_xor2_1 pin B: LEF says output (../shared/cases/c-dir1/rg_xor2_1.lef:29: DIRECTION OUTPUT); .sym/.desc/Verilog/CDL/Liberty typ/Liberty slow/Liberty fast say input (cells/rg_xor2_1/rg_xor2_1.sym:14: input INPUT, cells/rg_xor2_1/rg_xor2_1.desc:7: dir: input, ...)
```

A view that cannot be read (a `*.PININFO` entry that is not `pin:I|O|B`, a pin named twice, a `.sym` the tool
refuses, a LEF PIN without its END, a Liberty group not closed, a cell in one Liberty corner but not another) is a
`FAIL file:line: what` line. Any FAIL line: exit 1.

`pindir.py check --use PATH=REPLACEMENT` reads REPLACEMENT wherever the kit's PATH would be read: a damaged copy or
a case standing in place of a committed view, without touching the checkout.

## What `make pindir-check` runs

1. `check` on the committed kit: must pass (every cell, rg_bias_1 included).
2. `selftest`: ten damaged copies made at run time from the committed views (cells and pins picked from what the
   files say; none is named in the code), each must fail naming its cell and pin: a LEF signal pin INPUT -> OUTPUT,
   the bias driver's LEF VB back to INPUT, a Liberty (fast) output pin made an input, the bias driver's Liberty (typ)
   pg_pin back to input, a CDL `*.PININFO` entry I -> O, a `*.PININFO` entry dropped, a Verilog input declaration
   made an output, the bias driver's .desc without `direction: output`, its .sym without `output`, a .desc input
   described as an output.
3. `case` on each folder of `PINDIR_CASES` (default `$(SHARED)/cases/c-dir1`, `SHARED` defaults to `../shared`):
   each LEF there stands in place of the committed LEF of its MACRO; the check must fail naming that cell and every
   pin whose DIRECTION the case's LEF changed (found by comparing the two LEFs, not typed in). A missing case folder
   fails the target.

## The fault it was written for

rg_bias_1 drives the row's VB track (its CDL and .desc said so in prose), yet its LEF said `DIRECTION INPUT` and its
Liberty `pg_pin (VB) { ... direction : input; }`, as every other cell's VB: in a block the VB net had inputs only.
Now its .sym says `pin VB bias output`, its .desc `VB: {dir: bias, direction: output}`, its CDL `*.PININFO VB:O`;
the LEF and the Liberty are generated from those (`make`, `make views-update`, `make lib`). The test block
(`make block`, every cell of the kit) then exports VB as an output port: block/make_block.py makes the block's VB
port an output when a cell's LEF drives it.
