# channelbridge

channelbridge is a cell library for the IHP SG13G2 process. Its cells carry a four-phase bundled-data channel from an always-on domain on a low supply, VDDL, into the 1.2 V core. The kit has no level shifters and no Muller cells, so we draw them ourselves: up- and down-shifters, C-elements, a mutex and a latch controller, in rows that abut the kit's sg13g2_stdcell cells. A generator places and routes each cell from its hand-written schematic, and the machine's `signoff` command judges the result.

Two cells are drawn so far. chb_lsup_dcvs_1, the conventional cross-coupled up-shifter, is the reference cell, signed off in `signoff/chb_ref.toml` at the typical and slow-hot corners. Its specification names those two corners alone. On slow silicon at 25 C it does not convert at the 0.40 V design point, and with VDD at 1.32 V it does not convert at any input rate. At -40 C it does not convert over its VDDL range.

chb_lsup_wcm_1, the Wilson current-mirror up-shifter, is the first cell of the main library, signed off in `signoff/chb.toml` at all three corners, the slow cold one included. At the cold corner it is judged with that corner's 100 kHz input. At 10 MHz it does not convert at slow_1p08V_m40C, nor on slow silicon at 25 C with VDD at 1.32 V and VDDL at 0.36 V.

## Getting started

On a fresh machine, from the repository's root:

```
make
make test
```

`make` builds every cell that has a generator input into `build/`, side by side on `nproc` jobs, has `signoff extract` write each configuration's extracted netlists, characterises those netlists into `build/lib/`, and places and routes the reference row block into `build/block/refrow/`. A shifter's z3 question takes seconds, because its generator input commits the routes and access points, the characterisation some four minutes on two cores (the cold corner's microsecond edges take most of it), and the block under a minute. `make test` runs the unit tests, counts the access points of every built cell's pins with the independent checker and fails on a pin with none or with fewer than its generator input commits, then runs `signoff run` on `signoff/chb_ref.toml` and on `signoff/chb.toml`, prints the pending list, and fails when either configuration fails. CI runs exactly these two commands in `.ci/run`, after installing what they need.

## Sign-off

The last line that `signoff` prints decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason, and CI accepts it while the library is being built. SIGNOFF FAIL and SIGNOFF ERROR fail CI.

The specification's limits are locked. `signoff/chb_ref.limits.toml` and `signoff/chb.limits.toml` are equal copies of the locked files, and we never edit them. `signoff/pending` also lists the goals (stretch rows) that a cell misses, under keys of our own that signoff does not read, since signoff prints stretch rows without gating on them.

## Tools

| tool | used for |
|---|---|
| Python 3.11 with `requirements.txt` (z3-solver, klayout, pytest, each pinned) | the generator and the tests |
| KLayout's Python module, klayout.db | writing and reading layouts |
| the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | rules, kit cells, DRC deck and device models |
| ngspice | sizing and characterisation |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| OpenROAD-flow-scripts on the ihp-sg13g2 platform | placing and routing the blocks |
| `signoff` | sign-off of the library |

`.ci/run` installs the Python packages and the few system packages that it calls. The EDA tools and the kit come with the machine.

## Other targets

| command | what it does |
|---|---|
| `make cells` | builds the cells alone, without extraction, characterisation or the block |
| `make block` | builds the cells and places and routes the reference row block from scratch, and `make block-flow` runs the flow alone on the cells already built |
| `make lef` | builds the cells and copies their LEF from `build/lef/` into `lef/`, to be committed |
| `make lib` | characterises the cells, copies the Liberty from `build/lib/` into `lib/`, and writes each Verilog model's specify block from the typical library, to be committed |
| `make datasheets` | runs the shifter bench through `signoff sim` on the cell and on the kit's sg13g2_buf_1 and sg13g2_dlhq_1, and writes `doc/datasheets/` |
| `make pinaccess` | counts each pin's Metal2 access points in the built GDS with the independent checker, into `reports/pin_access.md`, and compares them with the router's in the block, into `reports/pin_access_block.md` |
| `make drc` | runs the kit's DRC deck on each freshly built cell and lists each marker's rule and place, the designer's quick loop |
| `make widths` | asks the model, with the routes free, at each cell's committed width and each narrower one, to find the narrowest that is sat, which we then commit |
| `make routes` | asks the model at each cell's committed width with the routes free, the design-time search of some ten minutes a shifter, and writes the routes and access points that it found into the generator input, to be committed |
| `python3 -m benches.sizing CELL sweep` | runs the shifter bench on a shifter's schematic, folded as the generator folds it, for each size in `cells/CELL/sizing/sizing.toml`, and judges each by the cell's specification rows |
| `make clean` | removes `build/` |

`make` never runs `make drc`. A fault planted in the generator must reach `signoff`, and a build that stops on a DRC marker would hide it.

## Repository

| path | holds |
|---|---|
| `cellgen/` | the generator: rule table, kit envelope, row template, CDL reader, z3 model, GDS and LEF writers, DRC loop and width search |
| `cells/CELL/` | each cell's CDL schematic, Verilog model, generator input, and the sizes tried with their results |
| `char/` | the characteriser, the Liberty writer, and the generators of the specify blocks and datasheets |
| `benches/` | the shifter bench, which signoff runs at each corner, and the sizing runs built on it |
| `pinaccess/` | the independent pin-access checker, which imports nothing from `cellgen/` |
| `block/` | the reference row block, `block/refrow`, and the flow scripts that the project's blocks share: tracks, power grid, shifter column and VDDL straps |
| `reports/` | short generated reports, such as the pin-access counts |
| `lef/`, `lib/` | committed LEF and Liberty, generated and marked so |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `doc/` | row template, generator, characterisation, CI time, reference row block, design review and datasheets |
| `tests/` | unit tests, own test inputs and planted faults |

The channelbridge block itself comes once the central cells are drawn.
