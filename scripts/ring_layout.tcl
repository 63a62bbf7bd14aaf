# Ring oscillator layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build layout]
file mkdir $out_dir
cd $out_dir

# Start from empty cells, since Magic would load an earlier run's cells from here
foreach old_file [glob -nocomplain *.mag ring.gds] {
    file delete $old_file
}
drc off
units microns
puts "ring_layout: writing into $out_dir"

# Grid and wiring pitches (um)
set grid 0.005
set pad 0.15
set wire 0.1
set track_pitch 0.7
set strap_gap 0.9
set device_gap 0.45
set band_gap 1.5
set gate_drop 0.4

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Draw one via with its metal pads
proc via {name x y} {
    global pad
    set layers [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}} $name]
    foreach layer $layers {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect $name [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Draw a via where a strap meets a track, its pads flush with both wires
# Metal3 tracks run across and the straps along, so each pad is 0.2 um on its wire's
# width and a via end cap of 0.05 um along it.
proc track_via {name x y} {
    global pad wire
    set layers [dict get {via2 {m2 m3} via3 {m4 m3}} $name]
    lassign $layers strap track
    rect $strap [expr {$x - $wire}] [expr {$y - $pad}] [expr {$x + $wire}] [expr {$y + $pad}]
    rect $track [expr {$x - $pad}] [expr {$y - $wire}] [expr {$x + $pad}] [expr {$y + $wire}]
    rect $name [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc label_port {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# Device cells
# Every device is a kit generator cell with its gate contacts on one side only, so the
# straps of the source and drain leave on the other side. Short devices get 0.22 um from
# gate to contact (0.19 in the kit's default) so that three straps fit at 0.57 um pitch.
proc device_cell {type width length fingers side} {
    global device
    set finger_width [expr {double($width) / $fingers}]
    set name [string map {. p} "${type}_w${finger_width}_l${length}_f${fingers}_$side"]
    if {[info exists device($name)]} {
        return $name
    }
    set top [expr {$side eq "upper" ? 1 : 0}]
    set params [dict create w $finger_width l $length nf $fingers m 1 guard 0 \
        gate_ring 0 topc $top botc [expr {1 - $top}] viasrc 0 viadrn 0 viagate 0 \
        doports 1 conn_gates [expr {$fingers > 1}] full_metal 1]
    if {$length < 0.3} {
        dict set params gate_to_diffcont 0.22
    }
    load $name
    if {$type eq "pmos"} {
        sg13g2::sg13_lv_pmos_draw [dict merge [sg13g2::sg13_lv_pmos_defaults] $params]
    } else {
        sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] $params]
    }

    # Read the contact places from the generator's labels
    set first [expr {$fingers == 1 ? "D" : "D0"}]
    set second [expr {$fingers == 1 ? "S" : "S1"}]
    set places {}
    foreach label [list $first $second G] {
        box values -999 -999 -999 -999
        findlabel $label
        set place [lrange [box values] 0 1]
        if {[lindex $place 0] == -999} {
            error "device $name has no label $label"
        }
        lappend places $place
    }
    lassign $places first_place second_place gate_place
    set pitch [expr {[lindex $second_place 0] - [lindex $first_place 0]}]
    set contacts {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend contacts [expr {[lindex $first_place 0] + $i * $pitch}]
    }

    # Drop the generator's ports, the block's wiring names the nets
    select top cell
    set bbox [box values]
    erase labels
    select clear

    set device($name) [dict create contacts $contacts y_sd [lindex $first_place 1] \
        x_gate [lindex $gate_place 0] y_gate [lindex $gate_place 1] \
        half_diff [expr {max($finger_width, 0.3) / 2.0}] bbox $bbox type $type \
        width $finger_width length $length]
    load ring
    box values 0 0 0 0
    return $name
}

# Row placement
# A device is {type width length fingers {left gate right}}. Contacts alternate between the
# left and right nets from the left. The gate strap runs beside the leftmost contact.
proc place_row {band side x_start devices} {
    global device device_gap strap_gap pad placed terminals
    set x $x_start
    foreach spec $devices {
        lassign $spec type width length fingers nets
        lassign $nets left_net gate right_net
        set name [device_cell $type $width $length $fingers $side]
        set info $device($name)
        set contacts [dict get $info contacts]
        set gate_x [expr {[lindex $contacts 0] - $strap_gap}]
        lassign [dict get $info bbox] llx lly urx ury
        set left [expr {min($gate_x - $pad, $llx)}]
        set right [expr {max([lindex $contacts end] + $pad, $urx)}]
        set origin [snap [expr {$x - $left}]]
        lappend placed($band,$side) [list $name $origin $nets]
        set i 0
        foreach contact $contacts {
            set net [expr {$i % 2 == 0 ? $left_net : $right_net}]
            lappend terminals($band) [list $net [snap [expr {$origin + $contact}]] $side contact]
            incr i
        }
        lappend terminals($band) [list $gate [snap [expr {$origin + $gate_x}]] $side]
        set x [expr {$origin + $right + $device_gap}]
    }
    return $x
}

# Start the top cell
load ring
box values 0 0 0 0

# Place the trim bands, left to right within each
set spine_width 12.0
set rail_columns 1.2
set x_devices [expr {$spine_width + $rail_columns + 0.6}]
set bands {trim_mirror trim_legs trim_control}

# Trim control: PMOS mirrors, enable logic, trim switches
set x_upper [place_row trim_control upper $x_devices [list \
    {pmos 2 2 1 {nu ibp vdd}} \
    {pmos 0.5 0.25 1 {pl pl vdd}} \
    {pmos 0.5 0.25 1 {nl pl vdd}} \
    {pmos 3 0.13 1 {eo gate vdd}} \
    {pmos 3 0.13 1 {enb run eo}} \
    {pmos 3 0.13 1 {en enb vdd}}]]
set x_lower [place_row trim_control lower $x_devices [list \
    {nmos 0.2 0.25 1 {nl nl vss}} \
    {nmos 1.5 0.13 1 {enb gate vss}} \
    {nmos 1.5 0.13 1 {enb run vss}} \
    {nmos 1.5 0.13 1 {en enb vss}} \
    {nmos 1 0.13 1 {tb vdd vss}} \
    {nmos 1 0.13 1 {t0 trim0 vss}} \
    {nmos 1 0.13 1 {t1 trim1 vss}} \
    {nmos 1 0.13 1 {t2 trim2 vss}} \
    {nmos 1 0.13 1 {t3 trim3 vss}} \
    {nmos 2 0.13 1 {t4 trim4 vss}} \
    {nmos 4 0.13 1 {t5 trim5 vss}}]]
set band_right(trim_control) [expr {max($x_upper, $x_lower)}]

# Trim mirror: the 38-finger diode and the base, each split over two rows
set x_upper [place_row trim_mirror upper $x_devices [list \
    {nmos 19 2 19 {nu nu vss}} \
    {nmos 10 2 10 {pl nu tb}}]]
set x_lower [place_row trim_mirror lower $x_devices [list \
    {nmos 19 2 19 {nu nu vss}} \
    {nmos 10 2 10 {pl nu tb}}]]
set band_right(trim_mirror) [expr {max($x_upper, $x_lower)}]

# Trim legs: binary weights, the 32-finger leg over two rows
set x_upper [place_row trim_legs upper $x_devices [list \
    {nmos 16 2 16 {pl nu t5}} \
    {nmos 8 2 8 {pl nu t3}} \
    {nmos 4 2 4 {pl nu t2}} \
    {nmos 2 2 2 {pl nu t1}} \
    {nmos 1 2 1 {pl nu t0}}]]
set x_lower [place_row trim_legs lower $x_devices [list \
    {nmos 16 2 16 {pl nu t5}} \
    {nmos 16 2 16 {pl nu t4}}]]
set band_right(trim_legs) [expr {max($x_upper, $x_lower)}]

# Stage positions along the row
# The stages sit in the order 0 6 1 5 2 4 3, so every link spans at most two stage pitches.
# The start-state leak on n0 takes a gap of its own between the left dummy and stage 0.
set stage_pitch 7.2
set leak_gap 2.2
set stage_order {dummy 0 6 1 5 2 4 3 dummy}
set stage_x {}
set x $x_devices
foreach k $stage_order {
    lappend stage_x $x
    set x [expr {$x + $stage_pitch + ([llength $stage_x] == 1 ? $leak_gap : 0.0)}]
}
set band_right(stages) [expr {[lindex $stage_x end] + 12.4}]
puts "ring_layout: trim devices placed"

# Line capacitors beside the trim control, {net of the top plate, of the bottom plate}
set cap_size 10.0
set cap_x [expr {$band_right(trim_control) + 3.0}]
set caps [list [list pl vdd $cap_x] [list nl vss [expr {$cap_x + $cap_size + 6.0}]]]
set block_right [expr {[lindex $caps end 2] + $cap_size + 3.0}]
foreach band [concat $bands stages] {
    set block_right [expr {max($block_right, $band_right($band) + 1.0)}]
}

# Rail taps and cross-band nets
# Each band's rails reach its own vdd or vss track through the rail columns. A net with
# terminals in several bands runs on Metal4 in the spine at the block's left edge.
set upper_rail_net {trim_control vdd trim_mirror vss trim_legs vss}
foreach band $bands {
    lappend terminals($band) [list vss [snap [expr {$spine_width + 0.3}]] lower]
    lappend terminals($band) [list [dict get $upper_rail_net $band] \
        [snap [expr {$spine_width + 0.9}]] upper]
}
foreach band $bands {
    foreach terminal $terminals($band) {
        set net [lindex $terminal 0]
        if {![info exists net_bands($net)] || $band ni $net_bands($net)} {
            lappend net_bands($net) $band
        }
    }
}
foreach net {en enb nl pl vdd vss} {
    lappend net_bands($net) stages
}

# Order the spine so that en, enb and the bias lines each sit between quiet nets
set spine_order {en vdd enb vss nl tb pl nu t0 t1 t2 t3 t4 t5}
set spine_nets {}
foreach net [lsort [array names net_bands]] {
    if {[llength $net_bands($net)] > 1} {
        lappend spine_nets $net
    }
}
set spine_nets [lsort -command [list apply {{order a b} {
    set ia [lsearch $order $a]
    set ib [lsearch $order $b]
    if {$ia < 0} {set ia 99}
    if {$ib < 0} {set ib 99}
    expr {$ia - $ib}
}} $spine_order] $spine_nets]
foreach cap $caps {
    foreach net [lrange $cap 0 1] {
        if {$net ni $spine_nets} {
            lappend spine_nets $net
            lappend net_bands($net) trim_control
        }
    }
}
set spine_x {}
set i 0
foreach net $spine_nets {
    set x [snap [expr {0.6 + 0.8 * $i}]]
    dict set spine_x $net $x
    foreach band $net_bands($net) {
        if {$band ne "stages"} {
            lappend terminals($band) [list $net $x spine]
        }
    }
    incr i
}
if {[expr {0.6 + 0.8 * $i}] > $spine_width} {
    error "spine holds [llength $spine_nets] nets, widen it"
}

# Find the nets that join neighbouring contacts of one row and nothing else
# These join on a Metal1 bridge just off the pad line and never enter the channel, which
# keeps the gated nodes between the starving devices and the inverters small.
foreach band $bands {
    set local($band) {}
    set candidates {}
    foreach terminal $terminals($band) {
        set net [lindex $terminal 0]
        if {$net ni $candidates && $net ni $spine_nets && $net ni {vdd vss}} {
            lappend candidates $net
        }
    }
    foreach net $candidates {
        set sides {}
        set kinds {}
        set xs {}
        foreach terminal $terminals($band) {
            if {[lindex $terminal 0] eq $net} {
                lappend sides [lindex $terminal 2]
                lappend kinds [lindex $terminal 3]
                lappend xs [lindex $terminal 1]
            }
        }
        if {[llength $xs] >= 2 && [llength [lsort -unique $sides]] == 1 \
                && [lsort -unique $kinds] eq "contact" && [lindex $sides 0] in {upper lower}} {
            dict set local($band) $net [list [lindex $sides 0] [tcl::mathfunc::min {*}$xs] \
                [tcl::mathfunc::max {*}$xs]]
        }
    }

    # Keep only bridges that clear each other on their row
    set kept {}
    dict for {net bridge} $local($band) {
        lassign $bridge side low high
        set clear 1
        dict for {other span} $kept {
            if {[lindex $span 0] eq $side && $low < [lindex $span 2] + 0.45 && $high > [lindex $span 1] - 0.45} {
                set clear 0
            }
        }
        if {$clear} {
            dict set kept $net $bridge
        }
    }
    set local($band) $kept
}
puts "ring_layout: [dict size $local(trim_control)] nets of the trim control join on Metal1 bridges"

# Cap plates reach the control band's tracks on Metal4
foreach cap $caps {
    lassign $cap top_net bottom_net x
    lappend terminals(trim_control) [list $bottom_net [snap [expr {$x - 0.6}]] cap]
    lappend terminals(trim_control) [list $top_net [snap [expr {$x + $cap_size + 1.6}]] cap]
}
puts "ring_layout: spine carries [join $spine_nets {, }]"

# Track ends, at least 0.75 um long for Metal3's minimum area
proc track_span {low high} {
    global pad
    set middle [expr {($low + $high) / 2.0}]
    set half [expr {max(($high - $low) / 2.0 + $pad, 0.375)}]
    return [list [snap [expr {$middle - $half}]] [snap [expr {$middle + $half}]]]
}

# Keep the bias lines off tracks beside the enable nets, and en off enb
# A gate edge on en coupled 40 mV into pl through a shared run of channel. The enable
# pair switches in opposite directions, so side by side each doubles the other's load.
proc clash {net other} {
    set bias {pl nl nu ibp}
    set switching {en enb gate run eo}
    if {[lsort [list $net $other]] eq {en enb}} {
        return 1
    }
    return [expr {($net in $bias && $other in $switching) || ($net in $switching && $other in $bias)}]
}

# Assign tracks
# Greedy, longest nets first.
proc assign_tracks {band} {
    global terminals pad local
    foreach terminal $terminals($band) {
        lassign $terminal net x
        if {[dict exists $local($band) $net]} {
            continue
        }
        if {![info exists low($net)]} {
            set low($net) $x
            set high($net) $x
        }
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    set lengths {}
    foreach net [lsort [array names low]] {
        lappend lengths [list $net [expr {$high($net) - $low($net)}]]
    }
    set nets [lmap pair [lsort -real -decreasing -index 1 $lengths] {lindex $pair 0}]

    set tracks {}
    foreach net $nets {
        lassign [track_span $low($net) $high($net)] start end
        set spans($net) [list $start $end]
        set chosen -1
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            set free 1
            foreach span [lindex $tracks $t] {
                if {$start < [lindex $span 1] + 0.3 && $end > [lindex $span 0] - 0.3} {
                    set free 0
                    break
                }
            }
            foreach neighbour [list [expr {$t - 1}] [expr {$t + 1}]] {
                foreach span [lindex $tracks $neighbour] {
                    if {[clash $net [lindex $span 2]] \
                            && $start < [lindex $span 1] && $end > [lindex $span 0]} {
                        set free 0
                    }
                }
            }
            if {$free} {
                set chosen $t
                break
            }
        }
        if {$chosen < 0} {

            # Open a new track, one further up if the top one holds a clashing net
            foreach span [lindex $tracks end] {
                if {[clash $net [lindex $span 2]] && $start < [lindex $span 1] && $end > [lindex $span 0]} {
                    lappend tracks {}
                    break
                }
            }
            lappend tracks {}
            set chosen [expr {[llength $tracks] - 1}]
        }
        lset tracks $chosen [concat [lindex $tracks $chosen] [list [list $start $end $net]]]
        set track_of($net) $chosen
    }

    set result [dict create count [llength $tracks]]
    foreach net [array names track_of] {
        dict set result track $net $track_of($net)
        dict set result span $net $spans($net)
    }
    return $result
}

# Band heights, bottom to top
# The lower row's pads sit on one line, then a via stack up to Metal4 straps. The upper
# row's pads sit on one line above the channel and reach the tracks on Metal2.
proc lower_reach {band} {
    global placed device gate_drop
    set reach 0.0
    foreach item $placed($band,lower) {
        set info $device([lindex $item 0])
        set top [expr {[dict get $info y_sd] + [dict get $info half_diff]}]
        set bottom [expr {min([dict get $info y_gate] - $gate_drop - 0.15, [lindex [dict get $info bbox] 1])}]
        set reach [expr {max($reach, $top - $bottom)}]
    }
    return $reach
}

proc upper_reach {band} {
    global placed device gate_drop
    set reach 0.0
    if {![info exists placed($band,upper)]} {
        return $reach
    }
    foreach item $placed($band,upper) {
        set info $device([lindex $item 0])
        set bottom [expr {[dict get $info y_sd] - [dict get $info half_diff]}]
        set top [expr {max([dict get $info y_gate] + $gate_drop + 0.15, [lindex [dict get $info bbox] 3])}]
        set reach [expr {max($reach, $top - $bottom)}]
    }
    return $reach
}

set y 0.0
foreach band $bands {
    set routing($band) [assign_tracks $band]
    set count [dict get $routing($band) count]
    set rail_low($band) [expr {$y + 0.4}]
    set pads_low($band) [expr {$rail_low($band) + 0.8 + [lower_reach $band] + 0.4}]
    set first_track($band) [expr {$pads_low($band) + 1.45}]
    set last_track [expr {$first_track($band) + ($count - 1) * $track_pitch}]
    set pads_high($band) [expr {$last_track + 0.55}]
    set rail_high($band) [expr {$pads_high($band) + 0.4 + [upper_reach $band] + 0.8}]
    set band_top($band) [expr {$rail_high($band) + 0.7}]
    puts "ring_layout: band $band, $count tracks, [format %.2f $y] to [format %.2f $band_top($band)] um"
    set y [expr {$band_top($band) + $band_gap}]
}

proc track_y {band net} {
    global routing first_track track_pitch stage_lines
    if {$band eq "stages"} {
        return [dict get $stage_lines $net]
    }
    return [expr {$first_track($band) + [dict get $routing($band) track $net] * $track_pitch}]
}

# Draw the devices and their local metal
proc draw_row {band side} {
    global placed device pads_low pads_high strap_gap pad gate_drop
    if {![info exists placed($band,$side)]} {
        return
    }
    foreach item $placed($band,$side) {
        lassign $item name origin
        set info $device($name)
        set contacts [dict get $info contacts]
        set half [dict get $info half_diff]
        if {$side eq "lower"} {
            set pad_y $pads_low($band)
            set y_origin [expr {$pad_y - 0.4 - $half - [dict get $info y_sd]}]
        } else {
            set pad_y $pads_high($band)
            set y_origin [expr {$pad_y + 0.4 + $half - [dict get $info y_sd]}]
        }
        set y_origin [snap $y_origin]
        lassign [dict get $info bbox] llx lly
        box values [snap [expr {$origin + $llx}]] [snap [expr {$y_origin + $lly}]] \
            [snap [expr {$origin + $llx}]] [snap [expr {$y_origin + $lly}]]
        getcell $name

        # Carry source and drain to the pad line
        set y_sd [expr {$y_origin + [dict get $info y_sd]}]
        foreach contact $contacts {
            set x [expr {$origin + $contact}]
            rect m1 [expr {$x - 0.13}] [expr {min($y_sd, $pad_y) - 0.0}] \
                [expr {$x + 0.13}] [expr {max($y_sd, $pad_y)}]
            rect m1 [expr {$x - $pad}] [expr {$pad_y - $pad}] [expr {$x + $pad}] [expr {$pad_y + $pad}]
        }

        # Carry the gate beside the device
        # The gate wire steps away from the contact row first: at the contact's own
        # height it would pass 0.145 um from the source and drain metal of a narrow device.
        set y_contact [expr {$y_origin + [dict get $info y_gate]}]
        set y_gate [expr {$side eq "lower" ? $y_contact - $gate_drop : $y_contact + $gate_drop}]
        set x_gate [expr {$origin + [dict get $info x_gate]}]
        set x_strap [expr {$origin + [lindex $contacts 0] - $strap_gap}]
        rect m1 [expr {$x_gate - 0.08}] [expr {min($y_gate, $y_contact) - 0.08}] \
            [expr {$x_gate + 0.08}] [expr {max($y_gate, $y_contact) + 0.08}]
        rect m1 [expr {$x_strap - $pad}] [expr {$y_gate - 0.08}] [expr {$x_gate + 0.08}] [expr {$y_gate + 0.08}]
        rect m1 [expr {$x_strap - $pad}] [expr {min($y_gate, $pad_y) - $pad}] \
            [expr {$x_strap + $pad}] [expr {max($y_gate, $pad_y) + $pad}]
    }
}

# Draw a band's rails and wells
proc draw_rails {band left right} {
    global rail_low rail_high pads_high upper_rail_net placed device
    set y $rail_low($band)
    rect psc $left [expr {$y - 0.08}] $right [expr {$y + 0.08}]
    rect psd [expr {$left - 0.07}] [expr {$y - 0.15}] [expr {$right + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$left - 0.05}] [expr {$y - 0.13}] [expr {$right + 0.05}] [expr {$y + 0.13}]
    set y $rail_high($band)
    set pmos_row 0
    if {[info exists placed($band,upper)]} {
        foreach item $placed($band,upper) {
            if {[dict get $device([lindex $item 0]) type] eq "pmos"} {
                set pmos_row 1
            }
        }
    }
    if {$pmos_row} {
        rect nwell [expr {$left - 0.6}] [expr {$pads_high($band) + 0.05}] \
            [expr {$right + 0.6}] [expr {$y + 0.6}]
        rect nsc $left [expr {$y - 0.08}] $right [expr {$y + 0.08}]
        rect nsd [expr {$left - 0.07}] [expr {$y - 0.15}] [expr {$right + 0.07}] [expr {$y + 0.15}]
    } else {
        rect psc $left [expr {$y - 0.08}] $right [expr {$y + 0.08}]
        rect psd [expr {$left - 0.07}] [expr {$y - 0.15}] [expr {$right + 0.07}] [expr {$y + 0.15}]
    }
    rect m1 [expr {$left - 0.05}] [expr {$y - 0.13}] [expr {$right + 0.05}] [expr {$y + 0.13}]
}

# Draw the tracks and the straps to them
proc draw_channel {band} {
    global terminals routing pads_low pads_high rail_low rail_high pad wire spine_width local
    dict for {net bridge} $local($band) {
        lassign $bridge side low high
        set y [expr {$side eq "lower" ? $pads_low($band) + 0.6 : $pads_high($band) - 0.6}]
        rect m1 [expr {$low - 0.13}] [expr {$y - $wire}] [expr {$high + 0.13}] [expr {$y + $wire}]
    }
    foreach net [dict keys [dict get $routing($band) track]] {
        lassign [dict get $routing($band) span $net] start end
        set y [track_y $band $net]
        rect m3 $start [expr {$y - $wire}] $end [expr {$y + $wire}]
    }
    foreach terminal $terminals($band) {
        lassign $terminal net x side
        if {[dict exists $local($band) $net]} {
            set base [expr {$side eq "lower" ? $pads_low($band) : $pads_high($band)}]
            set end [expr {$side eq "lower" ? $base + 0.6 : $base - 0.6}]
            rect m1 [expr {$x - 0.13}] [expr {min($base, $end) - $wire}] \
                [expr {$x + 0.13}] [expr {max($base, $end) + $wire}]
            continue
        }
        set y [track_y $band $net]
        switch $side {
            lower {
                set base $pads_low($band)
                if {$x < $spine_width + 0.6} {
                    rect m1 [expr {$x - $pad}] $rail_low($band) [expr {$x + $pad}] $base
                }
                via via1 $x $base
                rect m2 [expr {$x - $pad}] $base [expr {$x + $pad}] [expr {$base + 0.45}]
                via via2 $x [expr {$base + 0.45}]
                rect m3 [expr {$x - $pad}] [expr {$base + 0.45}] [expr {$x + $pad}] [expr {$base + 0.9}]
                via via3 $x [expr {$base + 0.9}]
                rect m4 [expr {$x - $wire}] [expr {$base + 0.9}] [expr {$x + $wire}] $y
                track_via via3 $x $y
            }
            upper {
                set base $pads_high($band)
                if {$x < $spine_width + 1.2} {
                    rect m1 [expr {$x - $pad}] $base [expr {$x + $pad}] $rail_high($band)
                }
                via via1 $x $base
                rect m2 [expr {$x - $wire}] $y [expr {$x + $wire}] $base
                track_via via2 $x $y
            }
            spine - cap {
                track_via via3 $x $y
            }
            end {}
        }
    }
}

set block_left 0.0
foreach band $bands {
    draw_row $band lower
    draw_row $band upper
    draw_rails $band $block_left $block_right
    draw_channel $band
    puts "ring_layout: band $band drawn"
}

# Stage row
# Each stage is a column of its own. The inverter chain and the buffer's first inverter sit
# in one NMOS and one PMOS row either side of a channel that carries only the ring links,
# and each keeper sits in an outer row beyond its rail. Every gate that the ring drives
# faces the channel, and the bias and enable gates face the rails, where their lines run.
set stage_columns {
    nmos {{0.2 0.25 rail} {0.3 0.13 rail} {1.5 0.13 channel} {0.15 0.5 channel} {0.5 0.13 channel}}
    pmos {{0.5 0.25 rail} {0.3 0.13 rail} {3 0.13 channel} {0.3 0.5 channel} {1 0.13 channel}}
}

# Space the columns by their widest active, 0.36 um apart
proc active_half {type width length side} {
    global device
    set name [device_cell $type $width $length 1 $side]
    set half [lindex [dict get $device($name) bbox] 2]
    return [expr {$type eq "pmos" ? $half - 0.31 : $half}]
}

set column_x {}
set x 1.0
set previous 0.0
for {set i 0} {$i < 5} {incr i} {
    set widest 0.0
    foreach type {nmos pmos} {
        lassign [lindex [dict get $stage_columns $type] $i] width length
        set widest [expr {max($widest, [active_half $type $width $length upper])}]
    }
    if {$i > 0} {
        set x [expr {$x + $previous + 0.36 + $widest}]
    }

    # Leave room for the output strap between the inverter and the buffer's input
    if {$i == 3} {
        set x [expr {max($x, [lindex $column_x 2] + 1.415)}]
    }
    lappend column_x [snap $x]
    set previous $widest
}
puts "ring_layout: stage columns at [join $column_x {, }] um"

# Vertical plan of the stage row (um)
# The NMOS gate pads facing the channel sit on y_pn, the PMOS ones on y_pp, and the three
# link tracks run between them, each between a vss and a vdd shield.
set y_pn [expr {$band_top(trim_control) + $band_gap + 4.9}]
set y_pp [expr {$y_pn + 6.0}]
set link_y [list [expr {$y_pn + 1.6}] [expr {$y_pn + 3.0}] [expr {$y_pn + 4.4}]]
set shield_y [list vss [expr {$y_pn + 0.9}] vdd [expr {$y_pn + 2.3}] vss [expr {$y_pn + 3.7}] \
    vdd [expr {$y_pn + 5.1}]]
set in_offset -0.63
set rail_n [expr {$y_pn - 2.2}]
set rail_p [expr {$y_pp + 3.75}]
set stage_lines [dict create nl [expr {$rail_n + 0.7}] vss $rail_n en [expr {$rail_n - 2.0}] \
    pl [expr {$rail_p - 0.7}] vdd $rail_p enb [expr {$rail_p + 2.0}]]
set keeper_n [expr {$rail_n - 0.85}]
set keeper_p [expr {$rail_p + 0.85}]

# Place a device cell with its origin at x, y
proc put_device {name x y} {
    global device
    lassign [dict get $device($name) bbox] llx lly
    box values [snap [expr {$x + $llx}]] [snap [expr {$y + $lly}]] \
        [snap [expr {$x + $llx}]] [snap [expr {$y + $lly}]]
    getcell $name
}

# Place a stage device and return where its contacts, strips and gate pad landed
# The device is placed by its gate pad (anchor pad) or by the end of its strips facing y
# (anchor strip), the strips running from there in the direction away (-1 down, 1 up).
proc stage_device {type width length side x y anchor away} {
    global device
    set name [device_cell $type $width $length 1 $side]
    set info $device($name)
    set half [expr {max($width / 2.0 - 0.07, 0.08)}]
    set y_sd [dict get $info y_sd]
    if {$anchor eq "pad"} {
        set origin_y [snap [expr {$y - [dict get $info y_gate]}]]
    } else {
        set origin_y [snap [expr {$y - $y_sd + $away * $half}]]
    }
    put_device $name $x $origin_y
    set contacts [lmap contact [dict get $info contacts] {expr {$x + $contact}}]
    set middle [expr {$origin_y + $y_sd}]
    return [dict create left [lindex $contacts 0] right [lindex $contacts end] \
        strip_low [expr {$middle - $half}] strip_high [expr {$middle + $half}] \
        strip_middle $middle pad_y [expr {$origin_y + [dict get $info y_gate]}] \
        pad_half [expr {max(0.13, $length / 2.0 - 0.02)}]]
}

# Join a contact strip to a level with Metal1, 0.26 um wide
proc strip_to {x strip_low strip_high y} {
    rect m1 [expr {$x - 0.13}] [expr {min($strip_low, $y - 0.13)}] \
        [expr {$x + 0.13}] [expr {max($strip_high, $y + 0.13)}]
}

proc m2_line {x1 y1 x2 y2} {
    global wire
    rect m2 [expr {min($x1, $x2) - $wire}] [expr {min($y1, $y2) - $wire}] \
        [expr {max($x1, $x2) + $wire}] [expr {max($y1, $y2) + $wire}]
}

# Draw one stage, or a dummy whose every terminal sits on its own rail
proc draw_stage {x0 dummy} {
    global stage_columns column_x y_pn y_pp rail_n rail_p stage_lines keeper_n keeper_p device pad \
        in_offset
    lassign [lmap offset $column_x {expr {$x0 + $offset}}] c1 c2 c3 c4 c5
    set columns [list $c1 $c2 $c3 $c4 $c5]

    # Place both rows
    foreach {type line away} [list nmos $y_pn -1 pmos $y_pp 1] {
        set i 1
        foreach spec [dict get $stage_columns $type] x $columns {
            lassign $spec width length gating
            if {$gating eq "channel"} {
                set side [expr {$away < 0 ? "upper" : "lower"}]
                set devices($type$i) [stage_device $type $width $length $side $x $line pad $away]
            } else {
                set side [expr {$away < 0 ? "lower" : "upper"}]
                set devices($type$i) [stage_device $type $width $length $side $x \
                    [expr {$line + $away * 0.29}] strip $away]
            }
            incr i
        }
    }

    # Place the keepers, each with its x contact under the x strap
    set x_strap [expr {$c4 + 0.47}]
    foreach {type width length side near away} [list nmos 0.15 6 lower $keeper_n -1 \
            pmos 0.15 2 upper $keeper_p 1] {
        set first [lindex [dict get $device([device_cell $type $width $length 1 $side]) contacts] 0]
        set keeper($type) [stage_device $type $width $length $side \
            [expr {$x_strap - $first}] $near strip $away]
    }

    if {$dummy} {
        foreach {type line rail} [list nmos $y_pn $rail_n pmos $y_pp $rail_p] {
            set edge [expr {$type eq "nmos" ? $line + 0.08 : $line - 0.08}]
            rect m1 [expr {$c1 - 0.55}] [expr {min($edge, $rail)}] [expr {$c5 + 0.5}] [expr {max($edge, $rail)}]
            set k $keeper($type)
            set edge [expr {[dict get $k pad_y] + ($type eq "nmos" ? -0.08 : 0.08)}]
            rect m1 [expr {[dict get $k left] - 0.13}] [expr {min($edge, $rail)}] \
                [expr {[dict get $k right] + 0.13}] [expr {max($edge, $rail)}]
        }
        return
    }

    foreach {type line away rail bias switch} [list nmos $y_pn -1 $rail_n nl en \
            pmos $y_pp 1 $rail_p pl enb] {
        lassign [lmap i {1 2 3 4 5} {set devices($type$i)}] d1 d2 d3 d4 d5
        set near_low [expr {min($line + $away * 0.29, $line + $away * 0.45)}]
        set near_high [expr {max($line + $away * 0.29, $line + $away * 0.45)}]

        # Tie the starving device's source to the rail beside its gate pad
        set x [dict get $d1 left]
        rect m1 [expr {$c1 - 0.9}] [dict get $d1 strip_low] [expr {$x + 0.13}] [dict get $d1 strip_high]
        rect m1 [expr {$c1 - 0.9}] [expr {min($near_low, $rail - 0.13)}] \
            [expr {$c1 - 0.64}] [expr {max($near_high, $rail + 0.13)}]

        # Tie the buffer's sources and the keeper's to the rail
        foreach d [list $d4 $d5] {
            strip_to [dict get $d left] [dict get $d strip_low] [dict get $d strip_high] $rail
        }
        set k $keeper($type)
        strip_to [dict get $k right] [dict get $k strip_low] [dict get $k strip_high] $rail

        # Take the bias gate down to its Metal4 line over the rail
        set pad_y [dict get $d1 pad_y]
        set via_y [expr {$pad_y + $away * 0.35}]
        set stack_y [expr {$rail - $away * 0.45}]
        rect m1 [expr {$c1 - 0.15}] [expr {min($pad_y, $via_y)}] [expr {$c1 + 0.15}] [expr {max($pad_y, $via_y)}]
        via via1 $c1 $via_y
        m2_line $c1 $via_y $c1 $stack_y
        via via2 $c1 $stack_y
        rect m3 [expr {$c1 - $pad}] [expr {min($stack_y, $rail) - $pad}] [expr {$c1 + $pad}] [expr {max($stack_y, $rail) + $pad}]
        via via3 $c1 $rail

        # Shield the bias gate from the enable gate beside it
        # Their pads and drops coupled 0.1 fF a stage, and every start and stop kicked the
        # bias line through it.
        set x [expr {($c1 + $c2) / 2.0}]
        set far [expr {$away < 0 ? [dict get $d1 strip_low] : [dict get $d1 strip_high]}]
        set top [expr {$far + $away * 0.2}]
        rect m1 [expr {$x - 0.13}] [expr {min($top, $rail)}] [expr {$x + 0.13}] [expr {max($top, $rail)}]
        set top [expr {$line + $away * 0.9}]
        via via1 $x [expr {$rail - $away * 0.2}]
        m2_line $x $top $x [expr {$rail - $away * 0.2}]

        # Take the enable gate out to its line
        # The drop steps 0.45 um off the gate, away from the bias drop, and passes under the
        # supply line, which shields the bias line above it.
        set pad_y [dict get $d2 pad_y]
        set via_y [expr {$pad_y + $away * 0.35}]
        set x [expr {$c2 + 0.45}]
        rect m1 [expr {$c2 - 0.15}] [expr {min($pad_y, $via_y)}] [expr {$c2 + 0.15}] [expr {max($pad_y, $via_y)}]
        rect m1 $c2 [expr {$via_y - 0.15}] $x [expr {$via_y + 0.15}]
        via via1 $x $via_y
        m2_line $x $via_y $x [dict get $stage_lines $switch]
        track_via via2 $x [dict get $stage_lines $switch]

        # Bridge the gated nodes on Metal1 at the channel end of their strips
        foreach {a b} [list $d1 $d2 $d2 $d3] {
            rect m1 [expr {[dict get $a right] - 0.13}] $near_low [expr {[dict get $b left] + 0.13}] $near_high
        }

        # Bring the ring input and the buffer's gates up to vias facing the channel
        # The Metal1 runs as wide as the wider of gate pad and via pad, which leaves no notch.
        foreach d [list $d3 $d4 $d5] x [list $c3 $c4 $c5] {
            set pad_y [dict get $d pad_y]
            set via_y [expr {$pad_y - $away * 0.35}]
            set half [expr {max($pad, [dict get $d pad_half])}]
            rect m1 [expr {$x - $half}] [expr {min($pad_y, $via_y)}] [expr {$x + $half}] [expr {max($pad_y, $via_y)}]
            via via1 $x $via_y
        }

        # Carry the output to its strap and the buffer's gates
        set out_y [expr {$line + $away * 0.45}]
        via via1 [dict get $d3 right] $out_y
        m2_line [dict get $d3 right] $out_y [expr {$c3 + 0.75}] $out_y
        set gate_y [expr {[dict get $d4 pad_y] - $away * 0.35}]
        m2_line [expr {$c3 + 0.75}] $gate_y $c4 $gate_y

        # Carry the buffer's inner node to its strap and the output gates
        set x_y [expr {$line + $away * 0.6}]
        strip_to [dict get $d4 right] [dict get $d4 strip_low] [dict get $d4 strip_high] \
            [expr {$line + $away * 0.62}]
        via via1 $x_strap $x_y
        set gate_y [expr {[dict get $d5 pad_y] - $away * 0.35}]
        m2_line $x_strap $gate_y $c5 $gate_y
        set near [expr {$away < 0 ? [dict get $k strip_high] : [dict get $k strip_low]}]
        strip_to [dict get $k left] [dict get $k strip_low] [dict get $k strip_high] \
            [expr {$near - $away * 0.36}]
        via via1 $x_strap [expr {$near - $away * 0.34}]

        # Carry the phase to its strap, which reaches the keepers' gates
        set ph_y [dict get $d5 strip_middle]
        via via1 [dict get $d5 right] $ph_y
        m2_line [dict get $d5 right] $ph_y [expr {$c5 + 0.75}] $ph_y
        via via1 [expr {$c5 + 0.75}] [dict get $k pad_y]

        # Tie the Metal3 supply line to the rail
        via via1 [expr {$c3 - 0.3}] $rail
        m2_line [expr {$c3 - 0.3}] $rail [expr {$c3 + 0.3}] $rail
        via via2 [expr {$c3 + 0.3}] $rail
    }

    # Cross the channel with the input, output, inner node and phase
    # The input strap runs beside the switch column, away from the output strap, because
    # the two swing in opposite directions and their coupling counts twice.
    set x_in [expr {$c3 + $in_offset}]
    foreach y [list [expr {$y_pn + 0.35}] [expr {$y_pp - 0.35}]] {
        m2_line $c3 $y $x_in $y
    }
    m2_line $x_in [expr {$y_pn + 0.35}] $x_in [expr {$y_pp - 0.35}]
    m2_line [expr {$c3 + 0.75}] [expr {$y_pn - 0.45}] [expr {$c3 + 0.75}] [expr {$y_pp + 0.45}]
    m2_line $x_strap [expr {[dict get $keeper(nmos) strip_high] + 0.34}] \
        $x_strap [expr {[dict get $keeper(pmos) strip_low] - 0.34}]
    set exit_y [expr {[dict get $keeper(pmos) pad_y] + 1.5}]
    m2_line [expr {$c5 + 0.75}] [dict get $keeper(nmos) pad_y] [expr {$c5 + 0.75}] $exit_y
    rect m2 [expr {$c5 + 0.75 - $pad}] [dict get $keeper(pmos) pad_y] [expr {$c5 + 0.75 + $pad}] $exit_y
    return [list [expr {$c5 + 0.75}] $exit_y]
}

# Draw the stages and dummies
foreach k $stage_order x0 $stage_x {
    set exit [draw_stage $x0 [expr {$k eq "dummy"}]]
    if {$k ne "dummy"} {
        set stage_at($k) $x0
        set exit_at($k) $exit
    }
}
set row_left [expr {[lindex $stage_x 0] + [lindex $column_x 0] - 1.0}]
set row_right $band_right(stages)
puts "ring_layout: stage row placed, pitch $stage_pitch um"

# Start-state leak on n0, in the gap beside stage 0
# Off-state leakage pulls n0 low while the ring is stopped. Its drain joins the output via of
# stage 0 on Metal2 above the starving devices' gate vias.
set c3 [expr {$stage_at(0) + [lindex $column_x 2]}]
set leak [stage_device nmos 0.15 1 lower [expr {$stage_at(0) - 1.25}] [expr {$y_pn - 0.29}] strip -1]
set x [dict get $leak left]
set pad_y [dict get $leak pad_y]
rect m1 [expr {$x - 0.13}] [expr {$pad_y - 0.08}] [expr {$stage_at(0) - 1.25 + [dict get $leak pad_half]}] [expr {$pad_y + 0.08}]
rect m1 [expr {$x - 0.13}] [expr {$pad_y - 0.08}] [expr {$x + 0.13}] [dict get $leak strip_high]
rect m1 [expr {$stage_at(0) - 1.25 - [dict get $leak pad_half]}] [expr {$rail_n - 0.13}] \
    [expr {$stage_at(0) - 1.25 + [dict get $leak pad_half]}] $pad_y
set x [dict get $leak right]
strip_to $x [dict get $leak strip_low] [dict get $leak strip_high] [expr {$y_pn - 0.13}]
via via1 $x [expr {$y_pn - 0.15}]
rect m2 [expr {$x - $pad}] [expr {$y_pn - 0.25}] [expr {$c3 + 0.435}] [expr {$y_pn - 0.05}]
rect m2 [expr {$c3 + 0.135}] [expr {$y_pn - 0.6}] [expr {$c3 + 0.435}] [expr {$y_pn - 0.05}]

# Link each stage's output to the next stage's input in the channel
# Greedy by start, on the first track with room. A link that runs back to the left crosses
# the output strap of the stage it enters, so three tracks are needed.
set tracks {{} {} {}}
set links {}
for {set k 0} {$k < 7} {incr k} {
    set out_x [expr {$stage_at($k) + [lindex $column_x 2] + 0.75}]
    set in_x [expr {$stage_at([expr {($k + 1) % 7}]) + [lindex $column_x 2] + $in_offset}]
    lappend links [list n$k [expr {min($out_x, $in_x) - $pad}] [expr {max($out_x, $in_x) + $pad}] $out_x $in_x]
}
foreach link [lsort -real -index 1 $links] {
    lassign $link net start end
    set chosen -1
    for {set t 0} {$t < 3} {incr t} {
        set free 1
        foreach other [lindex $tracks $t] {
            if {$start < [lindex $other 2] + 0.3 && $end > [lindex $other 1] - 0.3} {
                set free 0
            }
        }
        if {$free} {
            set chosen $t
            break
        }
    }
    if {$chosen < 0} {
        error "ring node $net does not fit on the three link tracks"
    }
    lset tracks $chosen [concat [lindex $tracks $chosen] [list $link]]
    set track_of($net) $chosen
    set span($net) [list $start $end]
}

# Stretch the shorter links toward the longest one, into free room on their track
# The two links at the ends of the row span one pitch instead of two. n0 is left as it is,
# since it already carries the leak's strap.
set longest 0.0
foreach link $links {
    set longest [expr {max($longest, [lindex $link 2] - [lindex $link 1])}]
}
set stretched {}
foreach link $links {
    set net [lindex $link 0]
    if {$net eq "n0"} {
        continue
    }
    lassign $span($net) start end
    set left_room [expr {$start - $row_left}]
    set right_room [expr {$row_right - $end}]
    foreach other [lindex $tracks $track_of($net)] {
        if {[lindex $other 0] eq $net} {
            continue
        }
        lassign $span([lindex $other 0]) other_start other_end
        if {$other_start >= $end} {
            set right_room [expr {min($right_room, $other_start - $end - 0.3)}]
        } elseif {$other_end <= $start} {
            set left_room [expr {min($left_room, $start - $other_end - 0.3)}]
        }
    }
    set stretch [expr {$longest - ($end - $start)}]
    set right [expr {max(0.0, min($stretch, $right_room))}]
    set left [expr {max(0.0, min($stretch - $right, $left_room))}]
    set span($net) [list [snap [expr {$start - $left}]] [snap [expr {$end + $right}]]]
    lappend stretched [format "%s %.1f" $net [expr {$left + $right}]]
}
puts "ring_layout: link tracks stretched by (um) [join [lsort $stretched] {, }]"

set shield_start $row_right
set shield_end $row_left
foreach link $links {
    lassign $link net start end out_x in_x
    set y [lindex $link_y $track_of($net)]
    lassign $span($net) start end
    rect m3 $start [expr {$y - $wire}] $end [expr {$y + $wire}]
    track_via via2 $out_x $y
    track_via via2 $in_x $y
    set shield_start [expr {min($shield_start, $start)}]
    set shield_end [expr {max($shield_end, $end)}]
}

# Shield the links from each other
# Coupling between ring nodes loads each stage differently, since neighbouring stages swing
# against each other and the others do not. Every link sees a shield on both sides, so all
# seven carry the same load. Each shield is tied to a dummy's plate at both ends of the row.
set shield_start [expr {min($shield_start, [lindex $stage_x 0] + [lindex $column_x 2] - 0.5)}]
set shield_end [expr {max($shield_end, [lindex $stage_x end] + [lindex $column_x 2] + 0.5)}]
foreach {net y} $shield_y {
    rect m3 $shield_start [expr {$y - $wire}] $shield_end [expr {$y + $wire}]
    set plate_y [expr {$net eq "vss" ? $y_pn - 0.3 : $y_pp + 0.3}]
    foreach x0 [list [lindex $stage_x 0] [lindex $stage_x end]] {
        set x [expr {$x0 + [lindex $column_x 2] + ($net eq "vss" ? -0.4 : 0.4)}]
        track_via via2 $x $y
        m2_line $x $y $x $plate_y
        via via1 $x $plate_y
    }
}

# Rails, wells and lines of the stage row
rect psc $row_left [expr {$rail_n - 0.08}] $row_right [expr {$rail_n + 0.08}]
rect psd [expr {$row_left - 0.07}] [expr {$rail_n - 0.15}] [expr {$row_right + 0.07}] [expr {$rail_n + 0.15}]
rect m1 [expr {$row_left - 0.05}] [expr {$rail_n - 0.13}] [expr {$row_right + 0.05}] [expr {$rail_n + 0.13}]
rect nsc $row_left [expr {$rail_p - 0.08}] $row_right [expr {$rail_p + 0.08}]
rect nsd [expr {$row_left - 0.07}] [expr {$rail_p - 0.15}] [expr {$row_right + 0.07}] [expr {$rail_p + 0.15}]
rect m1 [expr {$row_left - 0.05}] [expr {$rail_p - 0.13}] [expr {$row_right + 0.05}] [expr {$rail_p + 0.13}]
set top_edge [expr {[lindex $exit_at(0) 1] + 1.5}]
rect nwell [expr {$row_left - 0.6}] [expr {$y_pp - 0.7}] [expr {$row_right + 0.6}] [expr {$top_edge - 0.4}]
# Run each line from the spine to the last stage
# The supply lines run on Metal3 over their rails, with a gap at each bias via stack, and
# each bias line runs on Metal4 right above its supply line. Every drop that crosses a rail
# then passes under the supply line. A crossing enable drop coupled 0.09 fF straight into
# the bias line, and the kicks at each start and stop bent the phase against duty.
set line_end [expr {[lindex $stage_x end-1] + [lindex $column_x 2] + 0.6}]
set jumper_x [expr {$row_left - 0.5}]
set bias_rail {nl vss pl vdd}
dict for {net y} $stage_lines {
    set x [dict get $spine_x $net]
    track_via via3 $x $y
    if {$net in {nl pl}} {
        set rail_y [dict get $stage_lines [dict get $bias_rail $net]]
        rect m3 [expr {$x - $pad}] [expr {$y - $wire}] [expr {$jumper_x + $pad}] [expr {$y + $wire}]
        via via3 $jumper_x $y
        rect m4 [expr {$jumper_x - $wire}] [expr {min($y, $rail_y) - $wire}] \
            [expr {$jumper_x + $wire}] [expr {max($y, $rail_y) + $wire}]
        rect m4 [expr {$jumper_x - $wire}] [expr {$rail_y - $wire}] $line_end [expr {$rail_y + $wire}]
    } elseif {$net in {vss vdd}} {
        set start [expr {$x - $pad}]
        foreach k {0 6 1 5 2 4 3} {
            set gap [expr {$stage_at($k) + [lindex $column_x 0]}]
            lappend gaps $gap
        }
        foreach gap [lsort -real $gaps] {
            rect m3 $start [expr {$y - $wire}] [expr {$gap - 0.36}] [expr {$y + $wire}]
            set start [expr {$gap + 0.36}]
        }
        unset gaps
        rect m3 $start [expr {$y - $wire}] $line_end [expr {$y + $wire}]

        # Tie the stretch from the spine to the rail in the left dummy
        set x [expr {[lindex $stage_x 0] + [lindex $column_x 2]}]
        via via1 [expr {$x - 0.3}] $y
        m2_line [expr {$x - 0.3}] $y [expr {$x + 0.3}] $y
        via via2 [expr {$x + 0.3}] $y
    } else {
        rect m3 [expr {$x - $pad}] [expr {$y - $wire}] $line_end [expr {$y + $wire}]
    }
}

# Phase outputs leave the top edge on Metal4
# Each phase climbs from its strap's end to the edge, the same length in every stage.
for {set k 0} {$k < 7} {incr k} {
    lassign $exit_at($k) x y
    via via2 $x $y
    rect m3 [expr {$x - $pad}] $y [expr {$x + $pad}] [expr {$y + 0.45}]
    via via3 $x [expr {$y + 0.45}]
    rect m4 [expr {$x - $wire}] [expr {$y + 0.45}] [expr {$x + $wire}] $top_edge
    set phase_x(ph$k) $x
}
puts "ring_layout: phases at x [join [lmap k {0 1 2 3 4 5 6} {format %.2f $phase_x(ph$k)}] {, }] um"

# Spine on Metal4
dict for {net x} $spine_x {
    set ys {}
    foreach band $net_bands($net) {
        lappend ys [track_y $band $net]
    }
    set ys [lsort -real $ys]
    if {[llength $ys] > 1} {
        rect m4 [expr {$x - $wire}] [lindex $ys 0] [expr {$x + $wire}] [lindex $ys end]
    }
}

# Line capacitors
# The bottom plate on Metal5 takes a Metal4 via at its left margin. The top plate leaves
# on TopMetal1 to its own via stack at the right.
set cap_name [string map {. p} "cmim_w${cap_size}_l${cap_size}"]
load $cap_name
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
    [dict create w $cap_size l $cap_size doports 0]]
select top cell
set cap_bbox [box values]
load ring
box values 0 0 0 0
set channel_middle [expr {$first_track(trim_control) + ([dict get $routing(trim_control) count] - 1) * $track_pitch / 2.0}]
set cap_y [expr {$channel_middle - $cap_size / 2.0}]
foreach cap $caps {
    lassign $cap top_net bottom_net x
    lassign $cap_bbox llx lly urx ury
    set x_center [expr {$x + $cap_size / 2.0}]
    set y_center [expr {$cap_y + $cap_size / 2.0}]
    box values [snap [expr {$x_center + $llx}]] [snap [expr {$y_center + $lly}]] \
        [snap [expr {$x_center + $llx}]] [snap [expr {$y_center + $lly}]]
    getcell $cap_name

    set x_bottom [expr {$x - 0.6}]
    set y_bottom [track_y trim_control $bottom_net]
    via via4 [expr {$x_center + $llx + 0.3}] $y_center
    rect m5 [expr {$x_center + $llx}] [expr {$y_center - 0.3}] [expr {$x_center + $llx + 0.6}] [expr {$y_center + 0.3}]
    rect m4 [expr {$x_bottom - $pad}] [expr {$y_center - $pad}] [expr {$x_center + $llx + 0.45}] [expr {$y_center + $pad}]
    rect m4 [expr {$x_bottom - $pad}] [expr {min($y_bottom, $y_center) - $pad}] \
        [expr {$x_bottom + $pad}] [expr {max($y_bottom, $y_center) + $pad}]

    set x_top [expr {$x + $cap_size + 1.6}]
    set y_top [track_y trim_control $top_net]
    rect m6 [expr {$x_center - $cap_size / 2.0}] [expr {$y_center - $cap_size / 2.0}] \
        [expr {$x_center + $cap_size / 2.0}] [expr {$y_center + $cap_size / 2.0}]
    rect m6 [expr {$x_center}] [expr {$y_center - 1.0}] [expr {$x_top + 1.0}] [expr {$y_center + 1.0}]
    rect m5 [expr {$x_top - 0.45}] [expr {$y_center - 0.45}] [expr {$x_top + 0.45}] [expr {$y_center + 1.0}]
    rect via5 [expr {$x_top - 0.31}] [expr {$y_center + 0.04}] [expr {$x_top + 0.31}] [expr {$y_center + 0.66}]
    via via4 $x_top [expr {$y_center - 0.2}]
    rect m4 [expr {$x_top - $pad}] [expr {min($y_top, $y_center) - $pad}] \
        [expr {$x_top + $pad}] [expr {max($y_top, $y_center - 0.2) + $pad}]
}
puts "ring_layout: line capacitors drawn"

# Label the ports on metal, in the schematic's order
set port_order {vdd vss gate run trim0 trim1 trim2 trim3 trim4 trim5 ibp ibn ph0 ph1 ph2 ph3 ph4 ph5 ph6}
foreach net $port_order {
    if {[string match ph* $net]} {
        label_port $net m4 $phase_x($net) [expr {$top_edge - 0.1}]
    } elseif {$net eq "ibn"} {
        # ibn reaches no device here, so its pin sits on a stub
        set y [expr {[track_y trim_control ibp] + $track_pitch / 2.0}]
        rect m3 $block_right [expr {$y - $pad}] [expr {$block_right + 1.0}] [expr {$y + $pad}]
        label_port $net m3 [expr {$block_right + 0.5}] $y
    } else {
        if {$net in {vdd vss}} {
            label_port $net m3 [expr {[dict get $spine_x $net] + 0.4}] [track_y stages $net]
        } else {
            lassign [dict get $routing(trim_control) span $net] start end
            label_port $net m3 [expr {$start + $pad}] [track_y trim_control $net]
        }
    }
}

# Write the layout
select top cell
set size [box values]
puts [format "ring_layout: block %.1f um by %.1f um" \
    [expr {[lindex $size 2] - [lindex $size 0]}] [expr {[lindex $size 3] - [lindex $size 1]}]]
writeall force
gds write ring.gds
puts "ring_layout: wrote [file join $out_dir ring.gds]"
quit -noprompt
