# Gaumira

Gaumira is a Python library of layout primitives for the SKY130 5 V devices (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`, `cap_mim_m3_1`). A primitive is described once, by one TOML table of parameters. An Hdl21 generator turns the table into a SPICE netlist, and a klayout.db generator draws the layout from the library's own device geometry. Two blocks are to be built from it: the output stage of an implantable neural stimulator and the 5-bit current DAC that feeds it.

## Commands

| Command | Does |
|---|---|
| `make` | creates `.venv` and `.venv-hdl21` from `requirements/`, then writes `build/netlist/CELL.spice`, `build/gds/CELL.gds` and `build/lef/CELL.lef` for every point in `cells/` and every case in `tests/cases/placements/`, the stimulator's schematic `build/netlist/stimulator.spice`, and the stimulator's current source `stimulator_source` (its netlist, GDS and LEF, the layout drawn by `blocks/stimulator/layout.py`) |
| `make pictures` | rewrites the committed floorplan picture `doc/stimulator_source.png` from the GDS with `gaumira/picture.py` |
| `make test` | runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make signoff-NAME` | one configuration while working (`primitives`, `stimulator`, `dac`) |
| `make sizes` | reruns the stimulator's sizing code, which rewrites the committed `blocks/stimulator/sizes.toml` and prints its budgets at every corner of the characterisation table, with the node voltages and saturation margins of the stage |
| `make characterisation` | reruns the characterisation of the stimulator's unit devices, which rewrites the committed `blocks/stimulator/characterisation.toml` (about 70 minutes at its default of two ngspice runs at a time; the committed table took 37 minutes with `--jobs 5`, which `make characterisation CHAR_JOBS=5` passes) |

`make test` is the test command, and `.ci/run` calls it after installing what it needs.

The project needs `signoff`, the sign-off command installed on the machine, together with Magic, Netgen, KLayout, ngspice and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, cell and fault of the specification that is not built or not met yet.

## Layout of the repository

| Folder | Holds |
|---|---|
| `gaumira/` | tech rules (`tech.py`), parameters, placement and strip widths (`params.py`, `plan.py`, `mim_plan.py`), device geometry (`mos.py`, `row_heights.py`), primitives (`mirror.py` for mirrors and unit arrays, `diffpair.py`, `guard_ring.py`, `mim_array.py`, `route.py`), the LEF writer, and the readers of the kit's SPICE model files (`kit_models.py`) |
| `gaumira/checks/` | the layout checks (centroid, end dummies, rings, shields, MIM arrays), read from the GDS and its labels, for a primitive cell or a block of primitive subcells (`primitive = "block"`, such as `blocks/stimulator/stimulator_source.toml`) |
| `gaumira/netlist/` | Hdl21 generators, run only in `.venv-hdl21` |
| `cells/` | parameter points of the primitive sweep, one file a cell |
| `blocks/` | the stimulator (characterisation, sizing, schematic, H-bridge, testbenches) and the DAC |
| `signoff/` | configurations, the locked limits and `pending` |
| `benches/` | testbenches of the sign-off configurations and the hand calculations that check them |
| `doc/` | reference pages and the design review table |
| `tests/` | unit tests, with their inputs in `tests/cases` |

The netlist package never imports klayout and the layout package never imports hdl21. `params.py` and `plan.py` import neither, and both sides read them. `kit_models.py` imports neither too, and it is where the blocks and the hand calculations read the kit's models, because no block may import a script under `benches/`.

## Cell parameters

| Key | Meaning |
|---|---|
| `primitive` | `mirror`, `diffpair`, `unit_array`, `mim_array` or `shielded_route` (whose own keys are in `doc/route.rst`) |
| `device` | `nfet_g5v0d10v5` or `pfet_g5v0d10v5`, or `cap_mim_m3_1` for a MIM array |
| `w`, `l` | width and length of one finger in um, at least 0.42 and 0.50, or of one MIM unit's capm plate, at least 1.0 each, on the 5 nm grid; a finger wider than the latch-up reach of the taps above and below its row allows (26.29 to 27.33 um, see `tests/cases/bad_params/README.md`) is refused |
| `fingers` | fingers of one unit, any count from 1 (odd runs get parting dummies, see `doc/mirror.rst`), transistors only |
| `ratio` | units of each device or capacitor, for example `[1, 20]` or `[4, 5, 1]`; a diffpair takes two equal counts, `[k, k]`, a unit array its weights, such as `[1, 2, 4, 8, 16, 31]`, and a MIM array at most one odd count, for example `[1]` or `[1, 4]` |
| `pattern` | `interdigitated`, `abba`, `centroid2d`, or rows of device letters separated by `/` (`x` is a filler dummy unit); a diffpair takes all but `interdigitated`, and a MIM array `centroid2d` or rows |
| `rows` | rows of a `centroid2d` grid (optional) |
| `tail` | units of a diffpair's tail device, drawn in rows of their own below the pair (default 0, no tail) |
| `dummies` | dummy fingers at each end of every row (a unit array's are at least `fingers` wide), or rings of dummy units round a MIM array (default 1) |
| `ring` | `ptap` around nfets, `ntap` around pfets, `double` (that ring with a ring of the other tap outside it, pin `GR`), or `none`, which draws tap strips of the body kind under, between and over the rows, joined to pin `B`, and is the only value for a MIM array |
| `kit` | `sky130A` (default) |
| `nets` | tags of the cell's nets, `quiet`, `digital` or `supply`, read by the shield check |
| `gate_reach` | mirror only: um of poly from the diffusion to the real gates' contacts beyond the usual head (default 0), so that a gate net can leave a cell more than 3 um from the drains' metal |

`doc/mirror.rst` describes the mirror and its layout, `doc/diffpair.rst` the differential pair, `doc/unit_array.rst` the unit array with its dummy border, `doc/mim_array.rst` the MIM array, `doc/route.rst` the shielded route and its own keys, and `doc/checks.rst` the layout checks that every configuration runs as its `layout` bench. `doc/stimulator.rst` describes the output stage as built, its sizing and its bench figures, `doc/characterisation.rst` the characterisation of its devices, and `doc/design_review.rst` the findings of the design review with the tests that cover them.
