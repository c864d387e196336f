# chain8_pg on extracted netlists

No chain8_pg figure on an extracted netlist exists yet. The bench
`benches/chain8_pg.sp` and its rows (`signoff/pg.limits.toml`) are written, and
`signoff/pg_corners.toml` adds the fs corner (1.32 V, 125 C) for `signoff sim`, but
`afkeep_pg_1` has no layout: the cell router found no complete wiring
(`runs/pg_sizing.md`), so the cell is not in `afkeep/cells/__init__.py` or
`signoff/afkeep.toml` and `signoff sim signoff/afkeep.toml chain8_pg` cannot run.

The commands to run once the cell is built and listed are:

    taskset -c 4,5 signoff sim signoff/afkeep.toml chain8_pg --corner tt
    taskset -c 4,5 signoff sim signoff/afkeep.toml chain8_pg --corner ss
    taskset -c 4,5 signoff sim signoff/pg_corners.toml chain8_pg --corner fs

The schematic figures of the same deck at tt, ss and fs are in `runs/pg_sizing.md`
(set `final`).
