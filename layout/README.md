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

`make layout` prints one line for each block and shelf and the core's size. The
extraction takes seconds, runs the LVS match and writes
`build/extracted/slato_core.spice`.

## Floorplan

Devices stand in rows, and each block of one or more rows is enclosed in its
own guard ring: a substrate tie ring for nfets and an n-well with a well tie
ring for pfets. A pfet block holds devices of one body net only, so the
Schmitt's pfets, the rail follower XPfp and the reference's MSUT, whose wells
sit on their sources, get wells of their own. Blocks are packed left to right
into shelves 135 um wide, and every block hangs from the top of its shelf.
The core is 135 um x 276.3 um.

| Shelf | Blocks |
|---|---|
| 0 to 1 | S-unit arrays (Q11, Q3, Q11O, MSUB), eight rows each |
| 2 to 4 | N-unit arrays (Q10, Q2, Q10O, MSUC) in five rows |
| 5 | The bank's nfet units |
| 6 | Q9 array, three rows |
| 7 | Start-up limiter MSUL, the enable stretch's MINVN and the one-shot's limiter MSOL, five rows |
| 8 | MP1 and MP2 array, the bank's pfet units |
| 9 | Bank bias pfets, start-up pfets, arming latch |
| 10 | The one-shot's pull-up string MSOP and its nfets (MSON, MSOA, MSOD, MSOC), MSUT in its own well |
| 11 | Top limit array (XPl, XPlb), the Schmitt with the bank's top clamp XPlc beside its top pfet, rail followers, loop inverter, switches, boost select; the MIM stands at the right-hand edge beside the loop's shelves |
| 12 | Loop nfets, bottom limit array (XNl, XNlb) |
| 13 | Start-up and clamp nfets with the damping capacitors and the enable stretch's MCEN, bank nfet bias |
| 14 | The dip reset (MBH and MBP in a well on bh, MCBH, MBL, MBA, MBB, MBG), and the window diodes XPfd, XNft and XNfs in generic rows |

The matched sets are common-centroid arrays. Their series strings are cut
into segments, and segments are taken in pairs from each set in turn. Each
pair goes to the narrowest row, one segment left of the row's middle and its
mirror image right of it, so every set's centroid lies on the array's middle
line. One dummy of the unit's size closes each end of every row, with its
gate, source and drain on its body net. XPlb and XNlb are three units wide
and are drawn as three parallel units beside their limit unit, which the LVS
match merges again. With one unit against three, the limit unit sits next to
the middle rather than on it.

## Wiring

Neighbours in a row are turned end for end so that a shared diffusion net
meets its neighbour, and the two are joined in metal 1. A series string
therefore needs no track for its inner nodes. Every other terminal is dropped
on metal 2 to a metal 3 track of its net in the channel over its shelf. The
drops of one block never share a column: each row of a block is shifted until
its source and drain drops are 0.43 um clear of the others, and each gate pad
slides along its gate contact strip to a free column. Drops of a gate shorter
than 0.6 um are carried out on metal 1 stubs to clear its gate pad. Tracks are
packed by left edge. A net in more than one channel gets a metal 4 spine in a
column of its own, kept left of the MIM. The MIM's plates are reached by metal
4 stubs from the channel under it. A diode's gate is strapped to its drain in
metal 1.

The nets that slow the loop when loaded (`sch`, `osc`, `ramp`, `ichg`,
`idis`, `ilimp`, `ilimn` and the Schmitt's inner nodes) are listed in
`quiet_nets` and take the tracks nearest their devices first. The devices on
these nets and on `oscb`, `vfbn` and `vfbp` share shelf 9 and the shelf above
it, beside the MIM, so that their tracks stay short. Adding `oscb`, `vfbn` and
`vfbp` to `quiet_nets` did not help, because the quiet nets then crowd the
same low tracks and couple into each other. On the first floorplan, with XPl in the bank
array, ilimp carried 42 fF and the core ran at 5.75 kHz at ss, 2.0 V, 70 C.
The MIM's top-plate contact is drawn at 5% coverage, because Magic extracts
the metal 4 over the plate as extra capacitance from ramp to vss (84 fF at
full coverage, 15 fF at 5%).

The ports `vdd vss en enb vbp vbn osc armb` and the reference's b line are
labelled on metal 3 in the top cell. The b line's label is `xiref_b`, the name
that the extracted netlist gives the schematic's `xiref/b`.

## Updating the plan

When a block's devices change, run `make layout` first. A device that no
pattern of the plan names is still placed, in a generic row of its own model
and body net after the planned shelves, and reported in `core.log` as
"placed by the generic rows". The layout stays DRC-clean and LVS-matching, so
you can then tidy the plan:

1. Add the new device's instance name to the row or centroid set where it
   belongs (patterns are globs, for example `xiref/xmq2_*`).
2. If a matched set grows, keep its segments even in number so that the
   centroid is exact.
3. If a row no longer fits its shelf, it is split over several shelves. Move
   blocks between shelves with the `{shelf}` markers, and keep the Schmitt and
   loop rows in the shelf under the MIM. `make layout` prints each block's
   size and shelf.
4. If `make layout` stops with "no drop columns left", the block has more
   rows than its drops can pass; give it fewer rows or more blocks.
5. Run `make layout`, `signoff extract signoff/slato_core.toml` and
   `signoff run signoff/slato_core.toml`.
