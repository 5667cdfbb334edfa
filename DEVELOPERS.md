# Working on kobfgsizer

## 1 Locked specification

The limits files in `signoff/` are copies of the locked specification and must never be edited. Refresh them with the command below from the project's root.

    rsync -rl --exclude pending ../shared/lock/ .

`signoff/pending` may only drop or narrow the locked rows, or add rows whose reason starts with `tool:`.

The project's own sign-off files are listed below.

| File | Holds |
|---|---|
| `signoff/fg_bias_cell.toml` | the cell's sign-off: library, rebuilt views, the rows over the supply range and the planted faults |
| `signoff/fg_bias_cell.benches.toml` | the benches and the own rows at the locked corners (headroom, run_over_measured), included by both configurations |
| `signoff/fg_bias_cell_crossings.toml` | the crossing corners of `make crossings`, which runs outside CI |
| `signoff/fg_mirror_p.toml`, `signoff/fg_mirror_p.benches.toml`, `signoff/fg_mirror_p_crossings.toml` | the same three for the pFET mirror, with its own rows (headroom, the control-gate sequence) and its planted fault |

A block is added by a description in `src/kobfgsizer/blocks/` (registered in its `__init__.py`), its specification and views files in `specs/`, its bench templates and the three sign-off files, and its name in the Makefile's `BLOCKS`. Every target takes `SPEC=specs/NAME.yaml`.

The package imports one way down. The descriptions use `bench`, `hand`, `layout`, `netlist` and `spec`, which never import `blocks/`, and a command line (`python -m kobfgsizer`, `search`, `area`, `handcalc` and the rest) resolves a block's name to its description and passes it down. `tests/test_imports.py` reads the imports of every module under `src/`, inside functions too, and fails on any circle.

## 2 Loop

| Step | Command |
|---|---|
| Build the netlist and layout | `make` |
| Only DRC, LVS and extraction | `signoff run signoff/fg_bias_cell.toml --only drc,lvs,pex -v` |
| Unit tests | `make pytest` |
| Whole sign-off | `make test` |
| Commit changed views (netlist, LEF, symbol) | `make views`, then commit `cells/` |
| Datasheet from one whole sign-off run | `make datasheet`, then commit `doc/` |
| One bench at a crossing | `signoff sim signoff/fg_bias_cell_crossings.toml transfer_p --corner ss_cold_3v0` |
| Crossings and the 500-sample Monte Carlo | `make crossings`, `make mc`, then commit `doc/` |
| Layout checks of the FG net and the guard ring | `make check` (one check: `make check LAYOUT_CHECKS=fg_net`) |
| Hand analysis against the benches and Monte Carlo | `make hand`, then commit `doc/` |
| Area model and parasitic allowance after a layout change | `make area`, then commit `specs/fg_bias_cell.area.yaml` |
| Sizing search, re-simulation and adoption of the winner | `make size`, `make size-grid`, `make size-report`, then commit `specs/` and `doc/` |

A planted fault is a patch under `tests/faults/` that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug. A patch whose context no longer matches fails the faults check, so a patch is refreshed with the file it touches.
