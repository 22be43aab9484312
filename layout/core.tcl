# SLATO core layout

# Locate the project and the netlist
set root [file normalize [file join [file dirname [info script]] ..]]
set netlist_path [file join $root analog slato_core.sp]
set out_dir [file join $root build layout]
set top_cell slato_core
set top_ports {vdd vss en enb vbp vbn osc armb}
file mkdir $out_dir

# Placement plan
#
# Blocks are drawn in this order, left to right in shelves no wider than
# shelf_width. A block is one row of devices inside its own guard ring, and a
# row too wide for a shelf is split over several.
#   centroid NAME {SET ...}: the sets' units in pairs mirrored about the row's
#                            middle, odd units in the middle, and one dummy of
#                            the first unit's size at each end
#   row NAME {PATTERN ...} [N]: the matching devices in netlist order, at most N
#                            to a row
#   mim NAME {PATTERN} N:    the MIM capacitors at the right end of a new shelf,
#                            beside the N shelves that follow; their plates are
#                            fed by stubs from the channel under them
#   shelf:                   start a new shelf
# Patterns are globs on flattened instance names (xiref/xmq2_*). A device that
# no pattern names falls into a generic row of its own model and body net, and
# a MIM capacitor into a block of its own, after the planned blocks.
set shelf_width 122.0
set plan {
    {centroid wilson {xiref/xmq10_? xiref/xmq11_? xiref/xmq2_?}}
    {row startup_n {xiref/xmsus xiref/xmsui xiref/xminvn xiref/xmcla xiref/xmclb xiref/xmclg}}
    {shelf}
    {centroid copies {xiref/xmq10oa_? xiref/xmq10ob_? xiref/xmsuc_?}}
    {row startup_p {xiref/xmsuk xiref/xmsur xiref/xmclp xiref/xminvp}}
    {shelf}
    {centroid cascodes {xiref/xmq11oa_? xiref/xmq11ob_?}}
    {row q9 {xiref/xmq9_? xiref/xmq9c xiref/xmcg}}
    {row damping {xiref/xmcb}}
    {shelf}
    {centroid bank_p {xbank/xpc? xbank/xpfp? xbank/xpin xbank/xpn}}
    {row bank_p_bias {xbank/xpbp xbank/xpbn xbank/xpnc xbank/xpoffb}}
    {shelf}
    {centroid bank_n {xbank/xnd? xbank/xnn xbank/xnl xbank/xnfn}}
    {row bank_n_bias {xbank/xnbp xbank/xnbn? xbank/xnfp? xbank/xnnc xbank/xnlc xbank/xnoff?}}
    {row bank_fb {xbank/xpfn}}
    {shelf}
    {row top_limit {xbank/xpl xbank/xpoffl}}
    {row schmitt_top {xschmitt/xptop}}
    {row schmitt_p {xschmitt/xpbot xschmitt/xpfb}}
    {row loop_p {xbank/xpcc xramp/xpsw xramp/xpstarve xramp/xpinv}}
    {row loop_n {xramp/xninv xschmitt/xnfb xschmitt/xntop xschmitt/xnbot xschmitt/xnoff xramp/xnstarve xramp/xnosc xramp/xnsw xbank/xndc xramp/xnclamp}}
    {centroid mirror {xiref/xmp1 xiref/xmp2}}
    {mim timing {xramp/xct} 6}
    {row q3 {xiref/xmq3_*} 4}
    {row limiter {xiref/xmsul_*} 4}
    {row kick {xiref/xmsup_*} 4}
}
set dummies_each_end 1

# Nets whose wiring capacitance slows the loop, routed first on the tracks nearest their pads
set quiet_nets {sch osc ramp ichg idis ilimp ilimn xschmitt/mid_p xschmitt/mid_n}

# Drawing rules in um
set grid 0.005
set device_gap 0.6
set ring_margin_x 1.0
set ring_margin_y 0.5
set block_gap 1.6
set channel_margin 0.5
set track_pitch 0.7
set track_width 0.34
set drop_width 0.14
set spine_pitch 1.0
set spine_width 0.3

proc snap_um {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Read the netlist

proc spice_lines {path} {
    set handle [open $path r]
    set text [string tolower [read $handle]]
    close $handle
    set lines {}
    foreach raw [split $text "\n"] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set cut [string first "\$" $line]
        if {$cut >= 0} {set line [string trim [string range $line 0 [expr {$cut - 1}]]]}
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc read_spice {path subckts_var} {
    upvar $subckts_var subckts
    set current ""
    foreach line [spice_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {$first eq ".include" || $first eq ".inc"} {
            set name [string trim [lindex $words 1] "\"'"]
            read_spice [file join [file dirname $path] $name] subckts
        } elseif {$first eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first "=" $word] < 0} {lappend ports $word}
            }
            dict set subckts $current ports $ports
            dict set subckts $current elements {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $first 0] ne "."} {
            dict with subckts $current {lappend elements $words}
        }
    }
}

# Flatten into devices with instance-path net names
proc flatten {subckts cell prefix netmap devices_var} {
    upvar $devices_var devices
    foreach words [dict get $subckts $cell elements] {
        set name [lindex $words 0]
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nodes $word
            }
        }
        set nets {}
        if {[string index $name 0] eq "x"} {
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
        } else {
            set model ideal
        }
        foreach node $nodes {
            if {[dict exists $netmap $node]} {
                lappend nets [dict get $netmap $node]
            } else {
                lappend nets "$prefix$node"
            }
        }
        if {[dict exists $subckts $model]} {
            set childmap [dict create]
            foreach port [dict get $subckts $model ports] net $nets {
                dict set childmap $port $net
            }
            flatten $subckts $model "$prefix$name/" $childmap devices
        } else {
            lappend devices [dict create name "$prefix$name" model $model nets $nets params $params]
        }
    }
}

set subckts [dict create]
read_spice $netlist_path subckts
set netmap [dict create]
foreach port [dict get $subckts $top_cell ports] {dict set netmap $port $port}
set devices {}
flatten $subckts $top_cell "" $netmap devices
puts "core.tcl: [llength $devices] elements read from $netlist_path"

# Create the top cell first, so that loading it later replaces nothing
cellname create $top_cell
load $top_cell

# Sort the elements
set mos_devices [dict create]
set mim_devices {}
foreach device $devices {
    set model [dict get $device model]
    if {[regexp {^sky130_fd_pr__(n|p)fet_01v8$} $model]} {
        dict set mos_devices [dict get $device name] $device

        # Every nfet ring taps the one substrate, so an nfet body must be vss
        if {[string match *nfet* $model] && [lindex [dict get $device nets] 3] ne "vss"} {
            puts "core.tcl: warning: [dict get $device name] has its body off vss, which this layout cannot isolate"
        }
    } elseif {$model eq "sky130_fd_pr__cap_mim_m3_1"} {
        lappend mim_devices $device
    } else {
        puts "core.tcl: warning: [dict get $device name] ($model) is not drawn"
    }
}

# Device cells

# Draw each distinct device once and return its cell name
proc device_cell {model w l} {
    global device_cells
    set key "$model/$w/$l"
    if {[info exists device_cells($key)]} {return $device_cells($key)}
    set kind [expr {[string match *nfet* $model] ? "n" : "p"}]
    set name [string map {. p} "slato_${kind}fet_w${w}_l${l}"]
    cellname create $name
    load $name
    box values 0 0 0 0
    set params [dict merge [sky130::${model}_defaults] [dict create \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100]]
    sky130::${model}_draw $params
    select top cell
    set bbox [box values]
    set device_cells($key) $name
    set device_cells($key,bbox) [lmap v $bbox {expr {$v * 0.005}}]

    # The generator centres the whole device, so find the gate's own centre
    select clear
    select area ${kind}fet
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set device_cells($key,centre) [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
    return $name
}

proc mim_cell {w l} {
    set name [string map {. p} "slato_mim_w${w}_l${l}"]
    cellname create $name
    load $name
    box values 0 0 0 0
    # A narrow top-plate contact keeps metal 4 off most of the plate, which Magic
    # would otherwise extract as metal 4 to metal 3 capacitance on top of the MIM's own
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [dict create w $w l $l ccov 5]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    select top cell
    return [list $name [lmap v [box values] {expr {$v * 0.005}}]]
}

# Draw a guard ring of the device's kind, centred on the origin
proc ring_cell {index model gx gy} {
    set name "slato_ring_$index"
    cellname create $name
    load $name
    box values 0 0 0 0
    if {[string match *nfet* $model]} {
        set kind [dict create plus_diff_type psd plus_contact_type psc sub_type psub]
    } else {
        set kind [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
    }
    set params [dict merge $sky130::ruleset $kind [dict create \
        full_metal 1 viagt 100 viagb 0 viagl 0 viagr 0]]
    sky130::guard_ring $gx $gy $params
    select top cell
    return [list $name [lmap v [box values] {expr {$v * 0.005}}]]
}

# Build the blocks from the plan

proc device_param {device key} {
    return [magic::spice2float [dict get [dict get $device params] $key]]
}

proc device_body {device} {
    return [lindex [dict get $device nets] 3]
}

set placed [dict create]
set blocks {}

proc take_matching {pattern} {
    global mos_devices placed
    set found {}
    foreach name [dict keys $mos_devices] {
        if {![dict exists $placed $name] && [string match $pattern $name]} {
            lappend found $name
            dict set placed $name 1
        }
    }
    return $found
}

proc dummy_of {name} {
    global mos_devices
    set device [dict get $mos_devices $name]
    set body [device_body $device]
    dict set device name "$name/dummy"
    dict set device nets [list $body $body $body $body]
    return $device
}

foreach entry $plan {
    set kind [lindex $entry 0]
    if {$kind eq "shelf"} {
        lappend blocks shelf
        continue
    }
    set label [lindex $entry 1]
    if {$kind eq "mim"} {
        set order {}
        foreach device $mim_devices {
            set name [dict get $device name]
            if {![dict exists $placed $name] && [string match [lindex $entry 2] $name]} {
                lappend order $device
                dict set placed $name 1
            }
        }
        set beside [expr {[llength $entry] > 3 ? [lindex $entry 3] : 1}]
        if {[llength $order] > 0} {lappend blocks shelf [list $label $order mim $beside]}
        continue
    }
    if {$kind eq "row"} {
        set order {}
        foreach pattern [lindex $entry 2] {
            foreach name [take_matching $pattern] {
                lappend order [dict get $mos_devices $name]
            }
        }
    } else {
        # Mirror pairs of units about the middle, taking the sets in turn
        set sets {}
        foreach pattern [lindex $entry 2] {
            set members [take_matching $pattern]
            if {[llength $members] > 0} {lappend sets $members}
        }
        set left {}
        set right {}
        set middle {}
        set pairs_left 1
        while {$pairs_left} {
            set pairs_left 0
            set next {}
            foreach members $sets {
                if {[llength $members] >= 2} {
                    lappend left [lindex $members 0]
                    lappend right [lindex $members 1]
                    set members [lrange $members 2 end]
                    set pairs_left 1
                }
                lappend next $members
            }
            set sets $next
        }
        foreach members $sets {lappend middle {*}$members}
        set order {}
        foreach name [list {*}[lreverse $left] {*}$middle {*}$right] {
            lappend order [dict get $mos_devices $name]
        }
        if {[llength $order] > 0} {
            set first [dict get [lindex $order 0] name]
            for {set count 0} {$count < $::dummies_each_end} {incr count} {
                set order [list [dummy_of $first] {*}$order [dummy_of $first]]
            }
        }
    }
    set per_row [expr {$kind eq "row" && [llength $entry] > 3 ? [lindex $entry 3] : 0}]
    if {[llength $order] > 0} {lappend blocks [list $label $order mos $per_row]}
}

# Generic rows for whatever the plan does not name, by model and body net
set leftover [dict create]
foreach name [dict keys $mos_devices] {
    if {[dict exists $placed $name]} continue
    set device [dict get $mos_devices $name]
    dict lappend leftover "[dict get $device model] [device_body $device]" $device
    puts "core.tcl: $name is placed by the generic rows"
}
foreach key [lsort [dict keys $leftover]] {
    lappend blocks [list "rest [lindex $key 1]" [dict get $leftover $key] mos]
}
foreach device $mim_devices {
    if {[dict exists $placed [dict get $device name]]} continue
    lappend blocks shelf [list "rest mim" [list $device] mim 1]
    puts "core.tcl: [dict get $device name] is placed in a block of its own"
}

# Split every block whose row is wider than a shelf
proc device_width {device} {
    global device_cells
    set cell [device_cell [dict get $device model] [device_param $device w] [device_param $device l]]
    set key "[dict get $device model]/[device_param $device w]/[device_param $device l]"
    set bbox $device_cells($key,bbox)
    return [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
}

set split_blocks {}
foreach block $blocks {
    if {$block eq "shelf" || [lindex $block 2] eq "mim"} {lappend split_blocks $block; continue}
    lassign $block label order kind per_row
    set row {}
    set width [expr {2 * $ring_margin_x}]
    foreach device $order {
        set step [expr {[device_width $device] + $device_gap}]
        if {[llength $row] > 0 && ($width + $step > $shelf_width - 2.0 || ($per_row > 0 && [llength $row] >= $per_row))} {
            lappend split_blocks [list $label $row mos]
            set row {}
            set width [expr {2 * $ring_margin_x}]
        }
        lappend row $device
        set width [expr {$width + $step}]
    }
    if {[llength $row] > 0} {lappend split_blocks [list $label $row mos]}
}


# Place the blocks in shelves
#
# Positions are shelf-local until the channels are sized. Each record is
# {shelf kind ...}: instances {cell x y}, straps {x1 y1 x2 y2} and pads
# {net x y}, where a pad is a terminal dropped up to its shelf's channel.

proc cell_of {device} {
    return [device_cell [dict get $device model] [device_param $device w] [device_param $device l]]
}

proc bbox_of {device} {
    global device_cells
    cell_of $device
    return $device_cells([dict get $device model]/[device_param $device w]/[device_param $device l],bbox)
}

# Gate centre in the device's cell, then terminal offsets from it: drain x
# (the source is its mirror) and gate contact y
proc terminals {device} {
    global device_cells
    set w [device_param $device w]
    set l [device_param $device l]
    set gate_to_poly [expr {[string match *pfet* [dict get $device model]] ? 0.32 : 0.275}]
    cell_of $device
    lassign $device_cells([dict get $device model]/$w/$l,centre) x0 y0
    return [list $x0 $y0 [expr {-($l / 2.0 + 0.145)}] [expr {$w / 2.0 + $gate_to_poly}]]
}

set items {}
set shelf_heights {}
set shelf 0
set cursor_x 0.0
set shelf_height 0.0
set layout_right 0.0
set ring_index 0

set shelf_limit $shelf_width
set narrow_until -1
set shelf_has_mim 0

proc next_shelf {} {
    global shelf cursor_x shelf_height shelf_heights shelf_limit shelf_width narrow_until shelf_has_mim
    if {$cursor_x == 0.0 && !$shelf_has_mim} return
    lappend shelf_heights $shelf_height
    incr shelf
    set cursor_x 0.0
    set shelf_height 0.0
    set shelf_has_mim 0
    if {$shelf > $narrow_until} {set shelf_limit $shelf_width}
}

set mim_places {}
set mim_spans {}
set block_spans {}
foreach block $split_blocks {
    if {$block eq "shelf"} {next_shelf; continue}
    lassign $block label order kind
    set first_item [llength $items]

    # MIM capacitors at the right end, narrowing the shelves beside them
    if {$kind eq "mim"} {
        if {$shelf == 0} {error "a MIM needs a shelf under it for its stubs"}
        set x_right $shelf_width
        set tallest 0.0
        foreach device [lreverse $order] {
            lassign [mim_cell [device_param $device w] [device_param $device l]] name bbox
            lassign $bbox x1 y1 x2 y2
            set mx [snap_um [expr {$x_right - $x2}]]
            # Stand clear of the channel under it by the bottom plate's 1.2 um to other metal 3
            set my [snap_um [expr {1.5 - $y1}]]
            lappend items [list $shelf instance $name $mx $my [dict get $device name]]
            lassign [dict get $device nets] top bottom
            lappend mim_places [list $shelf $top $mx $bottom [snap_um [expr {$mx + $x2 - 0.26}]] $my \
                [expr {$mx + $x1}] [expr {$mx + $x2}]]
            set x_right [expr {$mx + $x1 - $block_gap}]
            set tallest [expr {max($tallest, $y2 - $y1 + 2.5)}]
        }
        lappend mim_spans [list $shelf [lindex $block 3] $tallest]
        set shelf_limit [expr {$x_right - 1.0}]
        set narrow_until [expr {$shelf + [lindex $block 3] - 1}]
        set shelf_has_mim 1
        continue
    }
    if {[llength $order] == 0} continue

    # Size the ring around the row
    set inner_width [expr {2 * $ring_margin_x - $device_gap}]
    set inner_height 0.0
    foreach device $order {
        lassign [bbox_of $device] x1 y1 x2 y2
        set inner_width [expr {$inner_width + $x2 - $x1 + $device_gap}]
        set inner_height [expr {max($inner_height, $y2 - $y1)}]
    }
    set inner_height [expr {$inner_height + 2 * $ring_margin_y}]
    set gx [snap_um [expr {$inner_width + 0.17}]]
    set gy [snap_um [expr {$inner_height + 0.17}]]
    set outer_width [expr {$gx + 0.6}]
    if {$cursor_x > 0 && $cursor_x + $outer_width > $shelf_limit} {next_shelf}

    # Ring, with its body pad at the top left corner
    set model [dict get [lindex $order 0] model]
    lassign [ring_cell $ring_index $model $gx $gy] ring_name ring_bbox
    incr ring_index
    set cx [snap_um [expr {$cursor_x + $outer_width / 2.0}]]
    set cy [snap_um [expr {$gy / 2.0 + 0.3}]]
    lappend items [list $shelf instance $ring_name $cx $cy "ring $label"]
    set body [device_body [lindex $order 0]]
    lappend items [list $shelf pad $body [snap_um [expr {$cx - $gx / 2.0 + 0.45}]] [expr {$cy + $gy / 2.0}]]

    # Devices along the ring's floor, left to right
    set x [expr {$cx - $gx / 2.0 + 0.085 + $ring_margin_x}]
    set y_floor [expr {$cy - $gy / 2.0 + 0.085 + $ring_margin_y}]
    foreach device $order {
        lassign [bbox_of $device] x1 y1 x2 y2
        set dx [snap_um [expr {$x - $x1}]]
        set dy [snap_um [expr {$y_floor - $y1}]]
        lappend items [list $shelf instance [cell_of $device] $dx $dy [dict get $device name]]
        lassign [terminals $device] x0 y0 xd yg
        set dx [expr {$dx + $x0}]
        set dy [expr {$dy + $y0}]
        set xs [expr {-$xd}]
        lassign [dict get $device nets] nd ng ns nb

        # Strap a diode's gate to its drain or source in metal 1
        if {$ng eq $nd} {
            lappend items [list $shelf strap [expr {$dx + $xd - 0.115}] [expr {$dy - 0.115}] $dx [expr {$dy + $yg + 0.115}]]
        }
        if {$ng eq $ns} {
            lappend items [list $shelf strap $dx [expr {$dy - 0.115}] [expr {$dx + $xs + 0.115}] [expr {$dy + $yg + 0.115}]]
        }

        # Drop every terminal that is not strapped to the gate
        lappend items [list $shelf pad $ng $dx [expr {$dy + $yg}]]
        if {$nd ne $ng} {lappend items [list $shelf pad $nd [expr {$dx + $xd}] $dy]}
        if {$ns ne $ng} {lappend items [list $shelf pad $ns [expr {$dx + $xs}] $dy]}
        set x [expr {$x + $x2 - $x1 + $device_gap}]
    }
    set shelf_height [expr {max($shelf_height, $cy + $gy / 2.0 + 0.3)}]
    lappend block_spans [list $shelf $first_item [expr {[llength $items] - 1}] [expr {$cy + $gy / 2.0 + 0.3}]]
    set cursor_x [expr {$cursor_x + $outer_width + $block_gap}]
    set layout_right [expr {max($layout_right, $cursor_x)}]
}
next_shelf
set shelf_count [llength $shelf_heights]

# Hang every row block from its shelf's top, so that its drops to the channel stay short
foreach span $block_spans {
    lassign $span s first last top
    set lift [snap_um [expr {[lindex $shelf_heights $s] - $top}]]
    for {set index $first} {$index <= $last} {incr index} {
        set item [lindex $items $index]
        switch [lindex $item 1] {
            instance - pad {lset item 4 [expr {[lindex $item 4] + $lift}]}
            strap {
                lset item 3 [expr {[lindex $item 3] + $lift}]
                lset item 5 [expr {[lindex $item 5] + $lift}]
            }
        }
        lset items $index $item
    }
}

# Plan the wiring
#
# Every pad drops on metal 2 to a metal 3 track of its net in the channel over
# its shelf. A net in more than one channel also gets a metal 4 spine in a
# column of its own that joins its tracks.

set net_shelves [dict create]
set net_xs [dict create]
foreach item $items {
    lassign $item s kind net x y
    if {$kind ne "pad"} continue
    dict set net_shelves $net $s 1
    dict lappend net_xs $net $x
}

# Keep every spine left of the MIM capacitors; each MIM net also needs a track
# in the channel under its capacitor, where its stub starts
set spines [dict create]
set keepouts {}
foreach place $mim_places {
    lassign $place s top x_top bottom x_bottom y left right
    lappend keepouts [list [expr {$left - 1.0}] 1e6]
    dict set net_shelves $top [expr {$s - 1}] 1
    dict set net_shelves $bottom [expr {$s - 1}] 1
}

proc spine_free {x} {
    global spines spine_pitch keepouts
    dict for {net other} $spines {
        if {abs($x - $other) < $spine_pitch} {return 0}
    }
    foreach span $keepouts {
        if {$x >= [lindex $span 0] && $x <= [lindex $span 1]} {return 0}
    }
    return 1
}

foreach net [lsort [dict keys $net_shelves]] {
    if {[dict exists $spines $net]} continue
    if {[dict size [dict get $net_shelves $net]] < 2} continue
    set xs [dict get $net_xs $net]
    set mean [expr {([tcl::mathop::+ {*}$xs]) / [llength $xs]}]
    set best ""
    for {set step 0} {$step < 400} {incr step} {
        foreach sign {1 -1} {
            set x [snap_um [expr {round($mean / $spine_pitch) * $spine_pitch + $sign * $step * $spine_pitch}]]
            if {$x < 0.5 || $x > $layout_right} continue
            if {[spine_free $x]} {set best $x; break}
        }
        if {$best ne ""} break
    }
    if {$best eq ""} {error "no free spine column for $net"}
    dict set spines $net $best
}

# Pack each channel's tracks, left edge first
set track_of [dict create]
set channel_tracks {}
for {set s 0} {$s < $shelf_count} {incr s} {
    set spans [dict create]
    foreach item $items {
        lassign $item shelf_number kind net x y
        if {$shelf_number != $s || $kind ne "pad"} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    # Stretch the tracks under a MIM to its stubs
    foreach place $mim_places {
        lassign $place shelf_number top x_top bottom x_bottom
        if {$shelf_number != $s + 1} continue
        foreach net [list $top $bottom] x [list $x_top $x_bottom] {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }

    # Stretch each track to its net's spine
    dict for {net x} $spines {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
    }
    # Quiet nets take the lowest tracks first, then the rest go in by left edge
    set order {}
    foreach net [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]] {
        set net [lindex $net 0]
        if {[lsearch $quiet_nets $net] >= 0} {lappend order $net}
    }
    foreach net [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]] {
        set net [lindex $net 0]
        if {[lsearch $quiet_nets $net] < 0} {lappend order $net}
    }
    set tracks {}
    foreach net $order {
        lassign [dict get $spans $net] a b
        if {$b - $a < 1.0} {set b [expr {$a + 1.0}]}
        set chosen -1
        for {set t 0} {$t < [llength $tracks] && $chosen < 0} {incr t} {
            set fits 1
            foreach span [lindex $tracks $t] {
                if {$a < [lindex $span 1] + 1.2 && $b > [lindex $span 0] - 1.2} {set fits 0; break}
            }
            if {$fits} {set chosen $t}
        }
        if {$chosen < 0} {
            lappend tracks {}
            set chosen [expr {[llength $tracks] - 1}]
        }
        lset tracks $chosen [list {*}[lindex $tracks $chosen] [list $a $b]]
        dict set track_of $s $net [list $chosen $a $b]
    }
    lappend channel_tracks [llength $tracks]
}

# Stack the shelves and channels
set shelf_y {}
set y 0.0
for {set s 0} {$s < $shelf_count} {incr s} {

    # Clear the top of any MIM beside the shelves below
    foreach span $mim_spans {
        lassign $span first count tallest
        if {$s == $first + $count} {set y [expr {max($y, [lindex $shelf_y $first] + $tallest)}]}
    }
    lappend shelf_y $y
    set y [expr {$y + [lindex $shelf_heights $s]}]
    set tracks [lindex $channel_tracks $s]
    set channel_height [expr {2 * $channel_margin + max(0, $tracks - 1) * $track_pitch + $track_width}]
    puts [format "core.tcl: shelf %2d at %6.1f um, %5.1f um high, channel of %2d tracks" \
        $s [lindex $shelf_y $s] [lindex $shelf_heights $s] $tracks]
    set y [snap_um [expr {$y + $channel_height}]]
}

proc track_y {s t} {
    global shelf_y shelf_heights channel_margin track_pitch track_width
    return [snap_um [expr {[lindex $shelf_y $s] + [lindex $shelf_heights $s] + $channel_margin + $track_width / 2.0 + $t * $track_pitch}]]
}

# Draw

# Loading a cell leaves the box in the last one until the box is set again
load $top_cell
select top cell
select clear
box values 0 0 0 0
set placement [open [file join $out_dir placement.txt] w]
foreach item $items {
    set s [lindex $item 0]
    set base [lindex $shelf_y $s]
    switch [lindex $item 1] {
        instance {
            lassign $item s kind name x y what
            box position ${x}um [snap_um [expr {$y + $base}]]um
            getcell $name child 0 0
            puts $placement [format "%-24s %-32s %8.3f %8.3f" $what $name $x [expr {$y + $base}]]
        }
        strap {
            lassign $item s kind x1 y1 x2 y2
            paint_rect m1 $x1 [expr {$y1 + $base}] $x2 [expr {$y2 + $base}]
        }
    }
}

close $placement

# Drop every pad to its track
proc via_at {kind x y size} {
    set x1 [snap_um [expr {$x - $size / 2.0}]]
    set y1 [snap_um [expr {$y - $size / 2.0}]]
    box values ${x1}um ${y1}um [expr {$x1 + $size}]um [expr {$y1 + $size}]um
    sky130::${kind}_draw
}

foreach item $items {
    lassign $item s kind net x y
    if {$kind ne "pad"} continue
    set y [snap_um [expr {$y + [lindex $shelf_y $s]}]]
    lassign [dict get $track_of $s $net] t
    set ty [track_y $s $t]
    via_at via1 $x $y 0.26
    paint_rect m2 [expr {$x - $drop_width / 2.0}] $y [expr {$x + $drop_width / 2.0}] $ty
    via_at via2 $x $ty 0.28
}

# Tracks and spines
set spine_ends [dict create]
dict for {s nets} $track_of {
    dict for {net span} $nets {
        lassign $span t a b
        set ty [track_y $s $t]
        paint_rect m3 [expr {$a - 0.3}] [expr {$ty - $track_width / 2.0}] [expr {$b + 0.3}] [expr {$ty + $track_width / 2.0}]
        if {[dict exists $spines $net]} {
            set x [dict get $spines $net]
            via_at via3 $x $ty 0.32
            if {[dict exists $spine_ends $net]} {
                lassign [dict get $spine_ends $net] low high
                dict set spine_ends $net [list [expr {min($low, $ty)}] [expr {max($high, $ty)}]]
            } else {
                dict set spine_ends $net [list $ty $ty]
            }
        }
    }
}

# Run a metal 4 stub from the channel under each MIM into its plate and strip
foreach place $mim_places {
    lassign $place s top x_top bottom x_bottom y
    set y [expr {$y + [lindex $shelf_y $s]}]
    foreach net [list $top $bottom] x [list $x_top $x_bottom] {
        set ty [track_y [expr {$s - 1}] [lindex [dict get $track_of [expr {$s - 1}] $net] 0]]
        via_at via3 $x $ty 0.32
        paint_rect m4 [expr {$x - $spine_width / 2.0}] [expr {$ty - 0.165}] [expr {$x + $spine_width / 2.0}] $y
    }
}

dict for {net ends} $spine_ends {
    lassign $ends low high
    set x [dict get $spines $net]
    paint_rect m4 [expr {$x - $spine_width / 2.0}] [expr {$low - 0.165}] [expr {$x + $spine_width / 2.0}] [expr {$high + 0.165}]
}

# Label the ports and the reference's b line on their first track
set labels [list {*}$top_ports xiref/b]
set port_number 0
foreach net $labels {
    set text [string map {/ _} $net]
    set done 0
    for {set s 0} {$s < $shelf_count && !$done} {incr s} {
        if {![dict exists $track_of $s $net]} continue
        lassign [dict get $track_of $s $net] t a b
        set ty [track_y $s $t]
        box values [snap_um [expr {$a - 0.3}]]um [snap_um [expr {$ty - 0.15}]]um [snap_um [expr {$a}]]um [snap_um [expr {$ty + 0.15}]]um
        label $text c metal3
        if {[lsearch $top_ports $net] >= 0} {
            port make [incr port_number]
        }
        set done 1
    }
    if {!$done} {puts "core.tcl: warning: $net has no track to label"}
}

# Write the layout
select top cell
set bbox [box values]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]
puts [format "core.tcl: %d shelves, %.1f um x %.1f um" $shelf_count $width $height]
gds write [file join $out_dir $top_cell.gds]
puts "core.tcl: wrote [file join $out_dir $top_cell.gds]"
quit -noprompt
