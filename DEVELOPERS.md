# Working on kobfgsizer

## 1 Locked specification

The limits files in `signoff/` are copies of the locked specification and must never be edited. Refresh them with the command below from the project's root.

    rsync -rl --exclude pending ../shared/lock/ .

`signoff/pending` may only drop or narrow the locked rows, or add rows whose reason starts with `tool:`.

## 2 Loop

| Step | Command |
|---|---|
| Build the netlist and layout | `make` |
| Only DRC, LVS and extraction | `signoff run signoff/fg_bias_cell.toml --only drc,lvs,pex -v` |
| Unit tests | `make pytest` |
| Whole sign-off | `make test` |
| Commit a changed netlist | `make views`, then commit `cells/` |

A planted fault is a patch under `tests/faults/` that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug. A patch whose context no longer matches fails the faults check, so a patch is refreshed with the file it touches.
