# slato_core layout

The core is drawn by one Magic script, `layout/core.tcl`, from the kit's own
device generators (`sky130::sky130_fd_pr__nfet_01v8_draw`, `..._pfet_01v8_draw`,
`..._cap_mim_m3_1_draw` and `sky130::guard_ring`). Every device's model, w, l
and nets are read from `analog/slato_core.sp` and the block files it includes
at build time, flattened with instance-path net names (`xiref/b`). Only the
placement plan is written in the script.

![slato_core](../doc/slato_core_layout.png)

## Building

```
make layout        # build/layout/slato_core.gds, log in build/layout/core.log
make layout-png    # doc/slato_core_layout.png
signoff extract signoff/slato_core.toml
signoff run signoff/slato_core.toml
```

`make layout` prints one line for each shelf and the core's size. The
extraction takes seconds, runs the LVS match and writes
`build/extracted/slato_core.spice`.

## Floorplan

Devices stand in rows, and each row is enclosed in its own guard ring: a
substrate tie ring for nfets and an n-well with a well tie ring for pfets. A
pfet row holds devices of one body net only, so the Schmitt's pfets, whose
wells sit on their sources, get rows of their own. Rows are packed left to
right into shelves, and every row hangs from the top of its shelf.

| Shelf | Rows |
|---|---|
| 0 | Wilson array (Q10, Q11, Q2 units), start-up and clamp nfets |
| 1 | Output copies (Q10OA, Q10OB, MSUC), start-up and clamp pfets |
| 2 | Output cascodes (Q11OA, Q11OB), Q9 and its cascode, MCG, MCB |
| 3 | Bank pfet units, bank pfet cascodes and bias |
| 4 to 5 | Bank nfet units, bank nfet cascodes, bias and clamps, the vfbn pfet |
| 6 | Schmitt's top limit (Pl, Poffl), Schmitt, loop inverter, switches, charge and discharge cascodes, MP1 and MP2 |
| 7 to 12 | Q3 units, start-up limiter units, MSUP units; the MIM stands beside them |

The matched sets are common-centroid rows: units are taken in pairs from
each set in turn and mirrored about the row's middle, odd units go in the
middle, and one dummy of the first unit's size closes each end. A dummy has
its gate, source and drain on its body net.

## Wiring

Every terminal is dropped on metal 2, in a column of its own, to a metal 3
track of its net in the channel over its shelf. Tracks are packed by left
edge. A net in more than one channel gets a metal 4 spine in a column of its
own, kept left of the MIM. The MIM's plates are reached by metal 4 stubs from
the channel under it. A diode's gate is strapped to its drain in metal 1.

The nets that slow the loop when loaded (`sch`, `osc`, `ramp`, `ichg`,
`idis`, `ilimp`, `ilimn` and the Schmitt's inner nodes) are listed in
`quiet_nets` and take the tracks nearest their devices first. For the same
reason the bank's top limit unit (Pl) and the switch cascodes (Pcc, Ndc) stand
beside the Schmitt and the switches, out of the bank's arrays. On the first
floorplan, with Pl in the bank array, ilimp carried 42 fF and the core ran at
5.75 kHz at ss, 2.0 V, 70 C; beside the Schmitt it carries 14 fF. The MIM's top-plate contact is drawn at
5% coverage, because Magic extracts the metal 4 over the plate as extra
capacitance from ramp to vss (84 fF at full coverage, 15 fF at 5%).

The ports `vdd vss en enb vbp vbn osc` and the reference's b line are labelled
on metal 3 in the top cell. The b line's label is `xiref_b`, the name that the
extracted netlist gives the schematic's `xiref/b`.

## Updating the plan

When a block's devices change, run `make layout` first. A device that no
pattern of the plan names is still placed, in a generic row of its own model
and body net after the planned shelves, and reported in `core.log` as
"placed by the generic rows". The layout stays DRC-clean and LVS-matching, so
you can then tidy the plan:

1. Add the new device's instance name to the row or centroid set where it
   belongs (patterns are globs, for example `xiref/xmq2_*`).
2. If a matched set grows, keep the sets' units even in number so that the
   centroid is exact.
3. If a row no longer fits its shelf, it is split over several shelves. Move
   rows between shelves with the `{shelf}` markers, and keep the Schmitt and
   loop rows in the shelf under the MIM.
4. Run `make layout`, `signoff extract signoff/slato_core.toml` and
   `signoff run signoff/slato_core.toml`.
