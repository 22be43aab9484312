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
# shelf_width. A block is one or more rows of devices inside its own guard
# ring, and a row too wide for a shelf is split over several.
#   centroid NAME {SET ...} [ROWS] [SEGMENT] [PER_BLOCK]:
#                            the sets' series strings, cut into segments of at
#                            most SEGMENT units, in pairs mirrored about each
#                            row's middle and spread over ROWS rows, odd
#                            segments in the middle, one dummy of the first
#                            unit's size at each end of every row, and at most
#                            PER_BLOCK rows to a ring. A device as long as the
#                            first unit and a whole number of units wide is cut
#                            into parallel units.
#   row NAME {PATTERN ...} [N] [ROWS]:
#                            the matching devices in netlist order, at most N
#                            to a row (0 for no limit), ROWS rows to a ring
#   mim NAME {PATTERN} N:    the MIM capacitors at the right end of a new shelf,
#                            beside the N shelves that follow; their plates are
#                            fed by stubs from the channel under them
#   shelf:                   start a new shelf
# Patterns are globs on flattened instance names (xiref/xmq2_*). A device that
# no pattern names falls into a generic row of its own model and body net, and
# a MIM capacitor into a block of its own, after the planned blocks.
set shelf_width 135.0
set plan {
    {centroid s_units {xiref/xmq11_[1-4]_* xiref/xmq3_[1-6] xiref/xmq11o_[1-8]_*} 8 2}
    {shelf}
    {centroid s_units {xiref/xmq11_* xiref/xmq3_* xiref/xmq11o_* xiref/xmsub_*} 8 2}
    {shelf}
    {centroid n_units {xiref/xmq10_* xiref/xmq2_* xiref/xmq10o_* xiref/xmsuc_*} 5 8 2}
    {centroid bank_n {xbank/xnd[0-9] xbank/xnn}}
    {shelf}
    {centroid q9 {xiref/xmq9_*} 3}
    {shelf}
    {row limiter {xiref/xmsul_* xiref/xminvn_* xiref/xmsol_*} 6 6}
    {shelf}
    {centroid mirror {xiref/xmp1_* xiref/xmp2_*} 2 2}
    {centroid bank_p {xbank/xpc[0-9] xbank/xpin xbank/xpn}}
    {shelf}
    {row bank_p_bias {xbank/xpbp xbank/xpbn xbank/xpfh xbank/xpnc xbank/xpoffb}}
    {row startup_p {xiref/xmsup_* xiref/xmclp xiref/xminvp xiref/xmensp}}
    {row arm_p {xramp/xparm xramp/xparmb xramp/xcarmb}}
    {row arm_n {xramp/xnrst xramp/xnarm xramp/xnarmb xramp/xcarm}}
    {row oneshot_p {xiref/xmsop_*} 2 2}
    {row oneshot_n {xiref/xmson xiref/xmsoc xiref/xmsoe xiref/xmsoa xiref/xmsod}}
    {row startup_t {xiref/xmsut_*} 1 2}
    {shelf}
    {row loop_p {xramp/xpinv xramp/xpsw xbank/xpcc xramp/xpstarve xramp/xpbinv xramp/xpbstarve}}
    {row boost_n {xbank/xnls xbank/xnlc xramp/xnbinv xramp/xnoscb xramp/xnbstarve}}
    {row schmitt_p {xschmitt/xpbot xschmitt/xpfb}}
    {row schmitt_top {xschmitt/xptop xbank/xplc}}
    {row follower_n {xbank/xnfn}}
    {row follower_p {xbank/xpfp}}
    {row limit_p_switch {xbank/xpls xbank/xpoffl}}
    {centroid limit_p {xbank/xpl xbank/xplb}}
    {mim timing {xramp/xct} 2}
    {row loop_n {xschmitt/xnfb xschmitt/xntop xschmitt/xnbot xschmitt/xnoff xramp/xninv xramp/xnsw xramp/xnclamp xramp/xnosc xbank/xndc xramp/xnstarve xramp/xnset}}
    {centroid limit_n {xbank/xnl xbank/xnlb}}
    {shelf}
    {row startup_n {xiref/xmq9c xiref/xmsui xiref/xmsus xiref/xmensn xiref/xmcen xiref/xmcla xiref/xmclb xiref/xmclg xiref/xmcg xiref/xmcb_*}}
    {row bank_n_bias {xbank/xnbp xbank/xnbn? xbank/xnnc xbank/xnfh xbank/xnoff? xbank/xnfl}}
    {row dip_p {xiref/xmbh xiref/xmbp}}
    {row dip_n {xiref/xmcbh xiref/xmbl xiref/xmba xiref/xmbb xiref/xmbg}}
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
set row_gap 0.6
set pad_reach 0.43
set pad_separation 0.43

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

proc cell_of {device} {
    return [device_cell [dict get $device model] [device_param $device w] [device_param $device l]]
}

proc bbox_of {device} {
    global device_cells
    cell_of $device
    return $device_cells([dict get $device model]/[device_param $device w]/[device_param $device l],bbox)
}

# Width a device takes in its row, with room for the pads of a short gate
proc device_width {device} {
    lassign [bbox_of $device] x1 y1 x2 y2
    return [expr {$x2 - $x1 + 2 * [pad_room $device]}]
}

# Gate centre in the device's cell, then terminal offsets from it: drain
# contact x (the source is its mirror), gate contact y and drain pad x
proc terminals {device} {
    global device_cells pad_reach
    set w [device_param $device w]
    set l [device_param $device l]
    set gate_to_poly [expr {[string match *pfet* [dict get $device model]] ? 0.32 : 0.275}]
    cell_of $device
    lassign $device_cells([dict get $device model]/$w/$l,centre) x0 y0
    set xd [expr {-($l / 2.0 + 0.145)}]
    return [list $x0 $y0 $xd [expr {$w / 2.0 + $gate_to_poly}] [expr {min($xd, -$pad_reach)}]]
}

# Extra room each side of a device whose drain and source pads move out past its cell
proc pad_room {device} {
    global pad_reach
    set l [device_param $device l]
    return [expr {$l / 2.0 + 0.145 < $pad_reach - 1e-6 ? 0.3 : 0.0}]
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

proc dummy_of {device} {
    set body [device_body $device]
    dict set device name "[dict get $device name]/dummy"
    dict set device nets [list $body $body $body $body]
    return $device
}

# Cut a wide device into parallel units of the unit's width, so that it can
# share an array with its unit; the match merges the parallel units again
proc unit_copies {device unit} {
    set w [device_param $device w]
    set unit_w [device_param $unit w]
    set count [expr {round($w / $unit_w)}]
    if {[device_param $device l] != [device_param $unit l] || $count < 2 || abs($count * $unit_w - $w) > 1e-6} {
        return [list $device]
    }
    set copies {}
    for {set index 1} {$index <= $count} {incr index} {
        set copy $device
        dict set copy name "[dict get $device name]/$index"
        dict set copy params w $unit_w
        lappend copies $copy
    }
    return $copies
}

# Group units into series strings by their name less its last index (xmq2_3_7
# is in xmq2_3), then cut each string into segments of at most max_units
proc segments_of {devices max_units} {
    set strings [dict create]
    foreach device $devices {
        set name [dict get $device name]
        if {![regsub {_[0-9]+$} $name {} key]} {set key $name}
        dict lappend strings $key $device
    }
    set segments {}
    dict for {key units} $strings {
        for {set start 0} {$start < [llength $units]} {incr start $max_units} {
            lappend segments [lrange $units $start [expr {$start + $max_units - 1}]]
        }
    }
    return $segments
}

proc row_width {order} {
    global device_gap
    set width 0.0
    foreach device $order {set width [expr {$width + [device_width $device] + $device_gap}]}
    return $width
}

# Split devices into rows no wider than a shelf and at most per_row long
proc split_rows {order per_row} {
    global shelf_width ring_margin_x device_gap
    set rows {}
    set row {}
    set width [expr {2 * $ring_margin_x}]
    foreach device $order {
        set step [expr {[device_width $device] + $device_gap}]
        if {[llength $row] > 0 && ($width + $step > $shelf_width - 2.0 || ($per_row > 0 && [llength $row] >= $per_row))} {
            lappend rows $row
            set row {}
            set width [expr {2 * $ring_margin_x}]
        }
        lappend row $device
        set width [expr {$width + $step}]
    }
    if {[llength $row] > 0} {lappend rows $row}
    return $rows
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
        set per_row [expr {[llength $entry] > 3 ? [lindex $entry 3] : 0}]
        set stack [expr {[llength $entry] > 4 ? [lindex $entry 4] : 1}]
        set rows [split_rows $order $per_row]
        for {set start 0} {$start < [llength $rows]} {incr start $stack} {
            lappend blocks [list $label [lrange $rows $start [expr {$start + $stack - 1}]] mos]
        }
        continue
    }

    # Centroid array: segments of each set in mirrored pairs, spread over the rows
    set stack [expr {[llength $entry] > 3 ? [lindex $entry 3] : 1}]
    set max_units [expr {[llength $entry] > 4 ? [lindex $entry 4] : 1}]
    set sets {}
    set unit ""
    foreach pattern [lindex $entry 2] {
        set members {}
        foreach name [take_matching $pattern] {
            set device [dict get $mos_devices $name]
            if {$unit eq ""} {set unit $device}
            lappend members {*}[unit_copies $device $unit]
        }
        if {[llength $members] > 0} {lappend sets [segments_of $members $max_units]}
    }
    if {$unit eq ""} continue
    set pairs {}
    set singles {}
    set pairs_left 1
    while {$pairs_left} {
        set pairs_left 0
        set next {}
        foreach segments $sets {
            if {[llength $segments] >= 2} {
                lappend pairs [list [lindex $segments 0] [lindex $segments 1]]
                set segments [lrange $segments 2 end]
                set pairs_left 1
            }
            lappend next $segments
        }
        set sets $next
    }
    foreach segments $sets {lappend singles {*}$segments}

    # Give each pair to the narrowest row; the right half is mirrored
    set lefts [lrepeat $stack {}]
    set rights [lrepeat $stack {}]
    set middles [lrepeat $stack {}]
    set widths [lrepeat $stack 0.0]
    foreach pair $pairs {
        set row [lsearch -exact -real $widths [tcl::mathfunc::min {*}$widths]]
        lassign $pair first second
        lset lefts $row [list {*}[lreverse $first] {*}[lindex $lefts $row]]
        lset rights $row [list {*}[lindex $rights $row] {*}$second]
        lset widths $row [expr {[lindex $widths $row] + [row_width $first] + [row_width $second]}]
    }
    set row 0
    foreach segment $singles {
        set row [lsearch -exact -real $widths [tcl::mathfunc::min {*}$widths]]
        lset middles $row [list {*}[lindex $middles $row] {*}$segment]
        lset widths $row [expr {[lindex $widths $row] + [row_width $segment]}]
    }
    set rows {}
    for {set row 0} {$row < $stack} {incr row} {
        set order [list {*}[lindex $lefts $row] {*}[lindex $middles $row] {*}[lindex $rights $row]]
        if {[llength $order] == 0} continue
        for {set count 0} {$count < $dummies_each_end} {incr count} {
            set order [list [dummy_of $unit] {*}$order [dummy_of $unit]]
        }
        lappend rows $order
    }
    set per_block [expr {[llength $entry] > 5 ? [lindex $entry 5] : $stack}]
    for {set start 0} {$start < [llength $rows]} {incr start $per_block} {
        lappend blocks [list $label [lrange $rows $start [expr {$start + $per_block - 1}]] mos]
    }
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
    foreach row [split_rows [dict get $leftover $key] 0] {
        lappend blocks [list "rest [lindex $key 1]" [list $row] mos]
    }
}
foreach device $mim_devices {
    if {[dict exists $placed [dict get $device name]]} continue
    lappend blocks shelf [list "rest mim" [list $device] mim 1]
    puts "core.tcl: [dict get $device name] is placed in a block of its own"
}

# Count each net's terminals, so that a net whose only two terminals are strapped side by side needs no track
set terminal_count [dict create]
foreach net [list {*}$top_ports xiref/b] {dict set terminal_count $net 100}
foreach block $blocks {
    if {$block eq "shelf" || [lindex $block 2] ne "mos"} continue
    foreach row [lindex $block 1] {
        foreach device $row {
            foreach net [lrange [dict get $device nets] 0 2] {dict incr terminal_count $net}
        }
    }
}
foreach device $mim_devices {
    foreach net [dict get $device nets] {dict incr terminal_count $net 100}
}
dict for {name device} $mos_devices {dict incr terminal_count [device_body $device] 100}


# Place the blocks in shelves
#
# Positions are shelf-local until the channels are sized. Each record is
# {shelf kind ...}: instances {cell x y}, straps {x1 y1 x2 y2} and pads
# {net x y}, where a pad is a terminal dropped up to its shelf's channel.

# Order a row left to right, flipping a device end for end where that puts a
# diffusion net beside the same net of its neighbour
proc row_plan {order} {
    global device_gap
    set plan {}
    set x 0.0
    set right ""
    set count [llength $order]
    for {set index 0} {$index < $count} {incr index} {
        set device [lindex $order $index]
        lassign [dict get $device nets] nd ng ns
        set flip 0
        if {$right ne ""} {
            if {$nd ne $right && $ns eq $right} {set flip 1}
        } elseif {$index + 1 < $count} {
            set next [lrange [dict get [lindex $order [expr {$index + 1}]] nets] 0 2]
            if {[lsearch $next $nd] >= 0 && [lsearch $next $ns] < 0} {set flip 1}
        }
        set right [expr {$flip ? $nd : $ns}]
        lappend plan [list $device $x $flip]
        set x [expr {$x + [device_width $device] + $device_gap}]
    }
    return [list $plan [expr {$x - $device_gap}]]
}

# Instances, straps and pads of a planned row, and the columns of its drops.
# Neighbours on one diffusion net are joined in metal 1 and drop once; a net
# with no terminal elsewhere does not drop at all.
proc row_items {plan shelf x_base y_floor taken} {
    global terminal_count pad_separation
    set parts {}
    foreach record $plan {
        lassign $record device x flip
        lassign [bbox_of $device] x1 y1 x2 y2
        set dx [snap_um [expr {$x_base + $x + [pad_room $device] - $x1}]]
        set dy [snap_um [expr {$y_floor - $y1}]]
        lassign [terminals $device] x0 y0 xd yg xp
        lassign [dict get $device nets] nd ng ns
        set nets [expr {$flip ? [list $ns $nd] : [list $nd $ns]}]
        lappend parts [dict create device $device dx $dx dy $dy gx [expr {$dx + $x0}] gy [expr {$dy + $y0}] \
            xd $xd yg $yg xp $xp gate $ng left [lindex $nets 0] right [lindex $nets 1] \
            drop_left [expr {[lindex $nets 0] ne $ng}] drop_right [expr {[lindex $nets 1] ne $ng}] bar 0]
    }
    for {set index 1} {$index < [llength $parts]} {incr index} {
        set before [lindex $parts [expr {$index - 1}]]
        set part [lindex $parts $index]
        set net [dict get $part left]
        if {$net ne [dict get $before right] || abs([dict get $part gy] - [dict get $before gy]) > 0.001} continue
        dict set part bar 1
        dict set part drop_left 0
        if {[dict get $terminal_count $net] <= 2} {dict set before drop_right 0}
        lset parts $index $part
        lset parts [expr {$index - 1}] $before
    }

    set items {}
    set xs {}
    set gates {}
    set before ""
    foreach part $parts {
        dict with part {
            lappend items [list $shelf instance [cell_of $device] $dx $dy [dict get $device name]]
            set left_x [expr {$gx + $xd}]
            set right_x [expr {$gx - $xd}]

            # Strap a diode's gate to its drain or source in metal 1
            if {$gate eq $left} {
                lappend items [list $shelf strap [expr {$left_x - 0.115}] [expr {$gy - 0.115}] $gx [expr {$gy + $yg + 0.115}]]
            }
            if {$gate eq $right} {
                lappend items [list $shelf strap $gx [expr {$gy - 0.115}] [expr {$right_x + 0.115}] [expr {$gy + $yg + 0.115}]]
            }

            # Carry a short device's diffusion out to pads clear of its gate pad
            if {$xp < $xd} {
                lappend items [list $shelf strap [expr {$gx + $xp - 0.13}] [expr {$gy - 0.13}] $left_x [expr {$gy + 0.13}]]
                lappend items [list $shelf strap $right_x [expr {$gy - 0.13}] [expr {$gx - $xp + 0.13}] [expr {$gy + 0.13}]]
            }

            # Join this device's left diffusion to its neighbour's right one
            if {$bar} {
                lappend items [list $shelf strap [dict get $before right_x] [expr {$gy - 0.13}] $left_x [expr {$gy + 0.13}]]
            }

            if {$drop_left} {
                lappend items [list $shelf pad $left [expr {$gx + $xp}] $gy]
                lappend xs [expr {$gx + $xp}]
            }
            if {$drop_right} {
                lappend items [list $shelf pad $right [expr {$gx - $xp}] $gy]
                lappend xs [expr {$gx - $xp}]
            }
            lappend gates [list $gate $gx [expr {$gy + $yg}] [expr {max(0.0, [device_param $device l] / 2.0 - 0.5)}]]
        }
        set before [dict create right_x $right_x]
    }

    # Keep the diffusion drops clear of the drops already taken
    foreach x $xs {
        foreach other $taken {
            if {abs($x - $other) < $pad_separation - 1e-6} {return ""}
        }
    }

    # Slide each gate pad along its contact strip to a free column
    set used [list {*}$taken {*}$xs]
    foreach gate_pad $gates {
        lassign $gate_pad net gx y reach
        set found ""
        for {set step 0} {$step * 0.05 <= 2 * $reach + 1e-9 && $found eq ""} {incr step} {
            set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
            if {abs($offset) > $reach + 1e-9} continue
            set x [snap_um [expr {$gx + $offset}]]
            set clear 1
            foreach other $used {
                if {abs($x - $other) < $pad_separation - 1e-6} {set clear 0; break}
            }
            if {$clear} {set found $x}
        }
        if {$found eq ""} {return ""}
        lappend items [list $shelf pad $net $found $y]
        lappend xs $found
        lappend used $found
    }
    return [list $items $xs]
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
foreach block $blocks {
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
    set rows $order

    # Lay out each row, then shift it until no two of the block's drops share a column
    set plans {}
    set heights {}
    set shifts {}
    set taken {}
    set inner_width 0.0
    foreach row $rows {
        lassign [row_plan $row] plan width
        set height 0.0
        foreach device $row {
            lassign [bbox_of $device] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        set chosen ""
        for {set step 0} {$step < 600 && $chosen eq ""} {incr step} {
            set shift [expr {$step * 0.05}]
            set trial [row_items $plan 0 $shift 0.0 $taken]
            if {$trial ne ""} {set chosen $shift}
        }
        if {$chosen eq ""} {error "no drop columns left for a row of $label"}
        lappend taken {*}[lindex $trial 1]
        lappend plans $plan
        lappend heights $height
        lappend shifts $chosen
        set inner_width [expr {max($inner_width, $width + $chosen)}]
    }
    set inner_width [expr {$inner_width + 2 * $ring_margin_x}]
    set inner_height [expr {[tcl::mathop::+ {*}$heights] + ([llength $rows] - 1) * $row_gap + 2 * $ring_margin_y}]
    set gx [snap_um [expr {$inner_width + 0.17}]]
    set gy [snap_um [expr {$inner_height + 0.17}]]
    set outer_width [expr {$gx + 0.6}]
    if {$cursor_x > 0 && $cursor_x + $outer_width > $shelf_limit} {next_shelf}
    puts [format "core.tcl: block %-16s %2d rows, %5.1f x %5.1f um in shelf %d" $label [llength $rows] $outer_width [expr {$gy + 0.6}] $shelf]

    # Ring, with its body pad at the top left corner
    set model [dict get [lindex $rows 0 0] model]
    lassign [ring_cell $ring_index $model $gx $gy] ring_name ring_bbox
    incr ring_index
    set cx [snap_um [expr {$cursor_x + $outer_width / 2.0}]]
    set cy [snap_um [expr {$gy / 2.0 + 0.3}]]
    lappend items [list $shelf instance $ring_name $cx $cy "ring $label"]
    set body [device_body [lindex $rows 0 0]]
    lappend items [list $shelf pad $body [snap_um [expr {$cx - $gx / 2.0 + 0.45}]] [expr {$cy + $gy / 2.0}]]

    # Rows up from the ring's floor
    set x_left [expr {$cx - $gx / 2.0 + 0.085 + $ring_margin_x}]
    set y_floor [expr {$cy - $gy / 2.0 + 0.085 + $ring_margin_y}]
    set taken {}
    foreach plan $plans height $heights shift $shifts {
        set placed_row [row_items $plan $shelf [expr {$x_left + $shift}] $y_floor $taken]
        if {$placed_row eq ""} {error "the drops of a row of $label moved when placed"}
        lappend items {*}[lindex $placed_row 0]
        lappend taken {*}[lindex $placed_row 1]
        set y_floor [expr {$y_floor + $height + $row_gap}]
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
# Widen a net's range in a dict of {low high} pairs to take in a value
proc widen {name net value} {
    upvar $name ranges
    if {[dict exists $ranges $net]} {
        lassign [dict get $ranges $net] low high
        dict set ranges $net [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
    } else {
        dict set ranges $net [list $value $value]
    }
}

for {set s 0} {$s < $shelf_count} {incr s} {
    set spans [dict create]
    foreach item $items {
        lassign $item shelf_number kind net x y
        if {$shelf_number != $s || $kind ne "pad"} continue
        widen spans $net $x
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
            widen spine_ends $net $ty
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
