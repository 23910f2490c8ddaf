# Botrell

Botrell is a Python library of SRAM layout primitives for IHP SG13G2 at 1.2 V. Every device is an
sg13_lv_nmos, sg13_lv_pmos or rppd drawn by the library's own code with gdstk and klayout.db. A small array
compiler tiles the primitives into 8x8 and 16x16 arrays with SPICE, GDS and LEF views, and an on-array
test-voltage generator will lower the cell supply or the bitlines to screen weak bits.

The bitcell (a thin cell of 4.578 um2 with its bitlines along the row), the edge dummy, the tap strap and the
test-switch, precharge and equaliser blocks are drawn, and the extracted bitcell meets its hold, read, write-trip
and mismatch rows at every corner. The 8x8 and 16x16 arrays (bitcells, edge cells, strap columns and the
periphery column of test switches, precharge and equaliser inside a VSS guard ring) are clean in DRC, LVS,
extraction and LEF, match in the kit's own KLayout LVS deck, and meet the split-time and precharge rows on the
extracted 16x16 array, which also reads back all 512 bits of a written checkerboard and its inverse at every
corner (the pattern row). The test-voltage generator (brl_tvgen: a 64-unit rppd ladder, its decoder,
multiplexers and supply switches) is drawn and signed off alone on its wire-resistance extraction, clean in DRC,
LVS and LEF, and meets its block rows at every corner. Its place in the arrays and the benches that need it are not
built yet. They are listed, each with its reason, in `signoff/pending`, so the sign-off ends `SIGNOFF OPEN` for now.

## Quick start

On a fresh machine of the project's kind (IHP SG13G2 in `$PDK_ROOT`, default `/opt/pdk`), from a clone:

```
make views    # makes .venv, draws every cell and compiles the 8x8 and 16x16 arrays
make test     # unit tests, the tap check on the built strap, the guard-ring checks and the kit's LVS on both arrays
```

`make views` writes the cells' GDS and LEF to `build/gds` and `build/lef`, and each array's GDS, SPICE and LEF
to `build/gds`, `build/spice` and `build/lef`. One array alone, after `make views` has made the environment:

```
PYTHONPATH=src .venv/bin/python -m botrell compile --rows 16 --cols 16 --out build
```

The other commands in `doc/` (`python -m botrell...`) run the same way.

`make signoff` runs the sign-off on the built views and then compares the datasheets with it (`make
check-datasheets`), the pattern bench's read with the column bench's (`make check-pattern`) and one code of each
mode of the generator's block bench with its hand calculation (`make check-tvgen`), and `make pictures` redraws
the PNG files in `doc/`. The
bitcell's plots are drawn from the cell bench's runs of the last `make signoff` and need matplotlib, which
`make pictures` installs as the package's `plot` extra.

## Sign-off

The project's sign-off is the machine's `signoff` command, which the project needs but does not contain:

```
signoff run signoff/botrell.toml
```

It judges DRC and LVS in the kit's decks, the extracted netlists, the LEF abstracts, the committed views and
the specification in `signoff/botrell.limits.toml` (a locked copy, never edited here). Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

`signoff/botrell.toml` takes the cells, benches and faults from `signoff/common.toml` and extracts the arrays
without wire resistance (parasitics = "c"). `signoff/rc.toml` is the same set with the arrays extracted with
wire resistance. It is for comparisons while designing and is never run by CI, for example:

```
signoff sim signoff/rc.toml column --corner ss_hot
```

## Python

The package needs Python 3.11 or newer, gdstk, numpy and the `klayout` module. `make` keeps them in a virtual
environment inside the clone (`.venv`, ignored by git) and installs nothing outside it. The environment
holds third-party packages only, listed from `pyproject.toml` by `python -m botrell.requirements`; botrell
itself always runs from `src/` of the tree that `make` starts in (`PYTHONPATH`), so a copy of the folder, such
as the one in which `signoff` plants a fault, runs its own sources. `pyproject.toml` pins klayout 0.30.12
from PyPI, so that every machine draws with the same klayout.db. The cell bench and its tests run ngspice with
the kit's compiled models from `$PDK_ROOT`, and the kit's LVS deck runs under `$PYTHON_EXE`.

## Layout of the repository

| Path | Contents |
|---|---|
| src/botrell/cells/ | one generator a primitive (`python -m botrell.cells bitcell --help`) |
| src/botrell/compiler/ | the array compiler: plan, tiler, netlister (`python -m botrell compile --help`) |
| src/botrell/characterize/ | the cell bench (`python -m botrell.characterize cell`), its curve analysis and plots |
| src/botrell/checks/ | the project's own checks: tap strap, guard ring, kit LVS of an array, datasheets against the run, the generator's hand calculation |
| src/botrell/studies/ | studies that run outside CI |
| cells/ | leaf schematics in SPICE, written apart from the layout; `brl_tvgen.spice` is written by `make views` from the generator's sizes, by a netlister apart from its drawing |
| benches/ | ngspice decks of the array benches and the generator's block bench, which `signoff` runs at every corner |
| lef/ | committed LEF of every cell and the site, generated by `make views` |
| views/ | committed SPICE and LEF of brl_array8 and brl_array16, generated by `make views` |
| signoff/ | sign-off configurations, locked limits, pending list |
| tests/ | unit tests; `tests/cases/` holds the project's own inputs, `tests/faults/` the planted faults |
| doc/ | datasheets and the design review |

## Documents

- `doc/bitcell.rst`: the bitcell and the tap strap, the study of layouts and sizes, the cell bench's results at
  every corner, and the faults.
- `doc/array.rst`: the edge dummy, the array compiler, the guard ring and its check, the arrays' ports, sizes and
  sign-off, and the size sweep.
- `doc/periphery.rst`: the precharge and equaliser cells, their place in the arrays, the precharge and column
  benches and their results at every corner.
- `doc/ci.rst`: what CI runs and the measured time of every step against the budget.
- `doc/design_review.rst`: the review findings and what covers each.
- `doc/tvgen.rst`: the test-voltage generator's datasheet (design, ports, block bench and error budget, feeds,
  hand calculation, mismatch study), its code table and the pre-study that fixed it, and the test switches.
