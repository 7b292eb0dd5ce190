# Skavo storage row: 32 cells, the reset dummy, read bus and input lines, dummy capacitors at both ends.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/skavo_store.tcl
#
# Each device terminal drops on its own metal2 column to its net's metal1 track, so no two wires can
# meet by accident. The storage capacitors sit under the read tier and reach its plate tracks through
# a spine of four columns between the wells.

set out build/layout
file mkdir $out
cd $out
snap internal

# lengths in um, drawn in Magic's internal units of 5 nm
proc u {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal2 column from y1 down or up to y2
proc column {x y1 y2} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

proc bbox_of {cell layer} {
    load $cell
    select top cell
    set whole [box values]
    select clear
    box {*}$whole
    select area $layer
    set found [select bbox]
    select clear
    return [lmap value $found {expr {$value / 200.0}}]
}

# Kit generators

set generated {}

proc device_cell {model w l nf} {
    global generated
    set name [string map {. p} "skavo_[string map {sky130_fd_pr__ {}} $model]_w[format %g $w]_l[format %g $l]_nf$nf"]
    if {[dict exists $generated $name]} { return [dict get $generated $name] }
    load $name -silent
    box 0 0 0 0
    set finger [expr {$w / double($nf)}]
    set params [dict merge [sky130::${model}_defaults] [list w $finger l $l nf $nf guard 0 topc 1 botc 0]]
    sky130::${model}_draw $params
    save $name
    set type [expr {[string match *pfet* $model] ? "p" : "n"}]
    set diff [bbox_of $name ${type}diff]
    set contacts [bbox_of $name ${type}diffc]
    set gates [bbox_of $name polycont]
    set pitch [expr {([lindex $contacts 2] - [lindex $contacts 0] - 0.17) / $nf}]
    set info [dict create name $name type $type top [lindex $diff 3] bottom [lindex $diff 1] \
        first [expr {[lindex $contacts 0] + 0.085}] pitch $pitch \
        gate_y [expr {([lindex $gates 1] + [lindex $gates 3]) / 2.0}] \
        gate_right [expr {[lindex $gates 2] + 0.07}]]
    dict set generated $name $info
    return $info
}

proc cap_cell {side} {
    global generated
    set name [string map {. p} "skavo_cap_mim_m3_1_$side"]
    if {[dict exists $generated $name]} { return [dict get $generated $name] }
    load $name -silent
    box 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $side l $side]]
    save $name
    set info [dict create name $name capm [bbox_of $name mimcap] plate [bbox_of $name metal3]]
    dict set generated $name $info
    return $info
}

# Tiers and tracks

# A block is four tiers stacked down the page, each a row of devices above its own channel of metal1
# tracks: read switches, then the capacitors, write switches, hold tie, write driver. Nets used in
# more than one tier meet on metal2 links at the block's right end, past every device.
set tier_globals {{vdd vss vcm} {inp inn vdd vss} {vdd vss} {vsw park vdd vss}}
set local_slots 10
set global_pitch 1.2
set local_pitch 0.46
set track_height 0.32
set local_height 0.2
set device_depth 6.2
set cap_band 16.0
set tap_y 1.0

# The read bus runs on metal3 above the read tier, where only the read switches' own drops reach it.
# The inputs lie next to each other between vss tracks, nearest the devices, and the outputs above
# them. Every output drop crosses both inputs, so what an output couples into xp it couples into xn.
set bus_tracks {vss xp xn vss op on vss}
set bus_base 3.0
set bus_pitch 1.6
set bus_nets {op xp on xn}

proc tier_origin {tier} {
    global cap_band
    if {$tier == 0} { return 0.0 }
    set above [channel_bottom [expr {$tier - 1}]]
    return [expr {$tier == 1 ? $above - $cap_band : $above - 1.8}]
}

proc track_y {tier index} {
    global tier_globals global_pitch local_pitch device_depth
    set count [llength [lindex $tier_globals $tier]]
    set top [expr {[tier_origin $tier] - $device_depth}]
    if {$index < $count} { return [expr {$top - $index * $global_pitch}] }
    return [expr {$top - ($count - 1) * $global_pitch - 0.8 - ($index - $count) * $local_pitch}]
}

proc channel_bottom {tier} {
    global tier_globals local_slots
    return [expr {[track_y $tier [expr {[llength [lindex $tier_globals $tier]] + $local_slots - 1}]] - 0.16}]
}

proc bus_y {index} {
    global bus_base bus_pitch
    return [expr {$bus_base + $index * $bus_pitch}]
}

proc bus_via {x y} {
    via2 $x $y
    rect metal3 [expr {$x - 0.21}] [expr {$y - 0.15}] [expr {$x + 0.21}] [expr {$y + 0.15}]
}

proc draw_tracks {width} {
    global tier_globals bus_tracks track_height
    foreach globals $tier_globals tier {0 1 2 3} {
        foreach net $globals index [lsearch -all $globals *] {
            set y [track_y $tier $index]
            rect metal1 0 [expr {$y - $track_height / 2}] $width [expr {$y + $track_height / 2}]
        }
    }
    foreach net $bus_tracks index [lsearch -all $bus_tracks *] {
        rect metal3 0 [expr {[bus_y $index] - 0.15}] $width [expr {[bus_y $index] + 0.15}]
    }
}

# Blocks

# Kit cells for a tier's devices, generated before the block is opened
proc place_devices {devices} {
    set placed {}
    foreach device $devices {
        lassign $device name model w l nf drain gate source flags
        # The generator staggers the gate contacts of short fingers top and bottom, so those fingers
        # are drawn as separate devices in parallel.
        if {$nf > 1 && $l < 0.26} {
            set finger [expr {$w / double($nf)}]
            for {set k 0} {$k < $nf} {incr k} {
                set copy [list $name$k $model $finger $l 1 $drain $gate $source $flags]
                lappend placed [list $copy [device_cell $model $finger $l 1]]
            }
        } else {
            lappend placed [list $device [device_cell $model $w $l $nf]]
        }
    }
    return $placed
}

# devices: {name model W L nf drain gate source [flags]}, pfets first. The flag flip puts the drain on
# the left, and gap leaves a little room before the device. caps: {top_plate bottom_plate} nets of
# the P and N capacitors and their side in um, or empty.
proc draw_tier {tier placed cap_nets cap_side} {
    global tier_globals local_slots bus_nets bus_tracks tap_y

    set origin [tier_origin $tier]
    set globals [lindex $tier_globals $tier]
    if {![llength $placed]} { return [dict create end 0 columns {} tracks $globals locals {} ports {}] }
    if {$cap_side > 0} { set cap [cap_cell $cap_side] }

    # Local tracks in order of first use, the selects' first, then the plates' in the order ptop, pbot,
    # nbot, ntop, then vcm. Every plate drop crosses both lines of a select pair, whose edges are
    # opposite, and the plates have only each other and quiet tracks beside them, because an edge
    # coupled into one top plate as its bottom plate opens is sampled with it.
    set locals {}
    foreach entry $placed {
        lassign [lindex $entry 0] name model w l nf drain gate source
        foreach net [list $gate $source $drain] {
            if {$net ni $globals && $net ni $bus_nets && $net ni $locals} { lappend locals $net }
        }
    }
    if {[llength $locals] > $local_slots} { error "tier $tier needs [llength $locals] local tracks" }
    set plates [lmap net {selb sel rstb rst ptop pbot nbot ntop vcm} {expr {$net in $locals ? $net : [continue]}}]
    set locals [concat $plates [lmap net $locals {expr {$net in $plates ? [continue] : $net}}]]

    # Empty slots (-) go beside the write driver's nets, tgp first. tgp swings against bp and tgn, so
    # a neighbour on 0.14 um spacing loads its driver twice over.
    set spaced {}
    foreach net $locals {
        set previous [lindex $spaced end]
        if {$previous ne "" && "tgp" in [list $net $previous]} { lappend spaced - }
        lappend spaced $net
    }
    set spare [expr {$local_slots - [llength $spaced]}]
    set locals {}
    foreach net $spaced {
        set previous [lindex $locals end]
        if {$spare > 0 && $previous in {wr wrb bp tgn} && $net in {wr wrb bp tgn}} {
            lappend locals -
            incr spare -1
        }
        lappend locals $net
    }
    if {[llength $locals] > $local_slots} { error "tier $tier needs [llength $locals] local tracks" }
    set tracks [concat $globals $locals]

    # columns: {x net y_from}, placed left to right
    set x 0.3
    if {$cap_side > 0} {
        # the P capacitor's left edge lands at the block's edge
        set pfet_width 0.5
        foreach entry $placed {
            set info [lindex $entry 1]
            lassign [lindex $entry 0] name model w l nf drain gate source flags
            if {[dict get $info type] eq "p"} {
                set pfet_width [expr {$pfet_width + ("gap" in $flags ? 0.6 : 0) + 1.0 + $nf * [dict get $info pitch]}]
            }
        }
        lassign [dict get $cap plate] px1 py1 px2 py2
        set x [expr {max(0.3, 0.3 + ($px2 - $px1) + 1.0 - 1.5 - $pfet_width)}]
    }
    set columns {}
    set well_start $x
    set well_end {}
    lappend columns [list $x vdd [expr {$origin + $tap_y}]]
    set x [expr {$x + 0.5}]
    set lowest $origin
    set spine {}
    foreach entry $placed {
        lassign [lindex $entry 0] name model w l nf drain gate source flags
        set info [lindex $entry 1]
        if {$well_end eq "" && [dict get $info type] eq "n"} {
            set well_end [expr {$x - 0.5 + 0.145}]
            if {$cap_side > 0} {
                # spine of plate columns between the wells, down to the capacitors
                set spine [expr {$x + 1.5}]
                foreach net $cap_nets index {0 1 2 3} {
                    lappend columns [list [expr {$spine + 0.5 * $index}] $net cap$index]
                }
                set x [expr {$spine + 2.0}]
            } else {
                set x [expr {$x + 1.2}]
            }
            set nfet_start [expr {$x - 0.3}]
        }
        if {"gap" in $flags} { set x [expr {$x + 0.6}] }
        set gate_x $x
        set first [expr {$x + 0.5}]
        set origin_x [expr {$first - [dict get $info first]}]
        set origin_y [expr {$origin - [dict get $info top]}]
        box [u $origin_x] [u $origin_y] [u $origin_x] [u $origin_y]
        getcell [dict get $info name] child 0 0
        set gate_y [expr {$origin_y + [dict get $info gate_y]}]
        set bottom [expr {$origin_y + [dict get $info bottom]}]
        set lowest [expr {min($lowest, $bottom)}]

        # gate strap to its own column
        rect metal1 [expr {$gate_x - 0.13}] [expr {$gate_y - 0.13}] [expr {$origin_x + [dict get $info gate_right]}] [expr {$gate_y + 0.13}]
        lappend columns [list $gate_x $gate $gate_y]

        set flipped [expr {"flip" in $flags}]
        for {set finger 0} {$finger <= $nf} {incr finger} {
            set net [expr {($finger + $flipped) % 2 ? $drain : $source}]
            lappend columns [list [expr {$first + $finger * [dict get $info pitch]}] $net [expr {$bottom + 0.16}]]
        }
        set x [expr {$first + $nf * [dict get $info pitch] + 0.5}]
    }
    set device_end [expr {$x - 0.5 + 0.145}]
    lappend columns [list $x vss [expr {$origin + $tap_y}]]
    set end [expr {$x + 0.5}]

    # capacitors under the read tier's channel, one each side of the spine
    set taps {}
    if {$cap_side > 0} {
        lassign [dict get $cap capm] cx1 cy1 cx2 cy2
        set cap_y [expr {[channel_bottom $tier] - 3.5 - $cy2}]
        set p_x [expr {$spine - 1.0 - $px2}]
        set n_x [expr {$spine + 1.5 + 1.0 - $px1}]
        set end [expr {max($end, $n_x + $px2 + 0.5)}]
        foreach cap_x [list $p_x $n_x] top_net [list [lindex $cap_nets 0] [lindex $cap_nets 3]] bottom_net [list [lindex $cap_nets 1] [lindex $cap_nets 2]] {
            box [u $cap_x] [u $cap_y] [u $cap_x] [u $cap_y]
            getcell [dict get $cap name] child 0 0
            set edge [expr {$cap_y + $cy2}]
            set level_bottom [expr {$edge + 1.8}]
            set level_top [expr {$edge + 2.7}]

            # bottom plate up on metal3
            set bx [expr {$cap_x + $cx2 - 1.4}]
            rect metal3 [expr {$bx - 0.3}] [expr {$edge + 0.05}] [expr {$bx + 0.3}] [expr {$level_bottom + 0.25}]
            via2 $bx $level_bottom
            dict set taps $bottom_net [list $bx $level_bottom]

            # top plate out on metal4, down to a metal3 island
            set tx [expr {$cap_x + $cx1 + 1.7}]
            rect metal4 [expr {$tx - 0.3}] [expr {$edge - 0.45}] [expr {$tx + 0.3}] [expr {$level_bottom + 0.25}]
            via3 $tx $level_bottom
            rect metal3 [expr {$tx - 0.3}] [expr {$level_bottom - 0.3}] [expr {$tx + 0.3}] [expr {$level_top + 0.3}]
            via2 $tx $level_top
            dict set taps $top_net [list $tx $level_top]
        }
    }

    # wells and ties
    set well_top [expr {$origin + $tap_y + 0.25}]
    rect nwell [expr {$well_start - 0.4}] [expr {$lowest - 0.4}] [expr {$well_end + 0.2}] [expr {$well_top + 0.3}]
    foreach {x1 x2 diff contact} [list $well_start $well_end nsubdiff nsc $nfet_start [expr {$device_end + 0.5}] psubdiff psc] {
        set y [expr {$origin + $tap_y}]
        rect $diff [expr {$x1 - 0.2}] [expr {$y - 0.25}] [expr {$x2}] [expr {$y + 0.25}]
        rect $contact [expr {$x1 - 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
        rect locali [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
        rect mcon [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
        rect metal1 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
    }

    # drops
    set partners {pbot nbot nbot pbot ptop ntop ntop ptop}
    set ports {}
    foreach column $columns {
        lassign $column cx net from
        if {$net in $bus_nets} {
            # each drop runs up to the upper track of its pair, so both lines of a pair cross each
            # other's drops alike and carry the same length of them
            set pair [expr {$net in {xp xn} ? {xp xn} : {op on}}]
            column $cx $from [bus_y [tcl::mathfunc::max {*}[lmap other $pair {lsearch $bus_tracks $other}]]]
            via1 $cx $from
            bus_via $cx [bus_y [lsearch $bus_tracks $net]]
            continue
        }
        set ty [track_y $tier [lsearch $tracks $net]]
        if {[string match cap* $from]} {
            lassign [dict get $taps $net] tx level
            column $cx $ty $level
            rect metal2 [expr {min($cx, $tx) - 0.13}] [expr {$level - 0.15}] [expr {max($cx, $tx) + 0.13}] [expr {$level + 0.15}]
        } elseif {[dict exists $partners $net] && [dict get $partners $net] in $locals} {
            # the plates' drops sit beside the bus drops, so each pair runs to the same depth
            column $cx $from [expr {min($ty, [track_y $tier [lsearch $tracks [dict get $partners $net]]])}]
            via1 $cx $from
        } else {
            column $cx $from $ty
            via1 $cx $from
        }
        via1 $cx $ty
        if {$net ni $globals && ![dict exists $ports $net]} { dict set ports $net [list $cx $ty] }
    }
    return [dict create end $end columns $columns tracks $tracks locals $locals ports $ports]
}

# Links: each net on more than one tier, and vss up to the bus, on its own column past the devices
# tgp's link is the last, beside sel, which is quiet through a write.
set link_order {ptop pbot vss nbot ntop vdd vcm bp tgn sel tgp}

proc draw_block {block tiers cap_nets cap_side} {
    global link_order bus_tracks local_height
    set partners {pbot nbot nbot pbot ptop ntop ntop ptop}
    set placed [lmap devices $tiers {place_devices $devices}]
    cap_cell $cap_side
    load $block -silent
    set drawn {}
    set width 0
    foreach devices $placed tier {0 1 2 3} {
        set result [draw_tier $tier $devices [expr {$tier == 0 ? $cap_nets : {}}] [expr {$tier == 0 ? $cap_side : 0}]]
        lappend drawn $result
        set width [expr {max($width, [dict get $result end])}]
    }

    set x $width
    foreach net $link_order {
        set ys {}
        foreach result $drawn tier {0 1 2 3} {
            set index [lsearch [dict get $result tracks] $net]
            if {$index >= 0} { lappend ys [track_y $tier $index] }
        }
        if {$net eq "vss"} {
            foreach index [lsearch -all $bus_tracks vss] { lappend ys [bus_y $index] }
        }
        if {[llength $ys] < 2} { continue }
        column $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
        foreach y $ys {
            if {$y > 0} { bus_via $x $y } else { via1 $x $y }
        }
        # Local tracks reach out to their link. A plate's track starts where its partner's does, so
        # both cross the same gate columns.
        set pair [expr {[dict exists $partners $net] ? [list $net [dict get $partners $net]] : [list $net]}]
        foreach result $drawn tier {0 1 2 3} {
            if {$net in [dict get $result locals]} {
                set y [track_y $tier [lsearch [dict get $result tracks] $net]]
                set first [tcl::mathfunc::min {*}[lmap column [dict get $result columns] {expr {[lindex $column 1] in $pair ? [lindex $column 0] : [continue]}}]]
                rect metal1 [expr {$first - 0.13}] [expr {$y - $local_height / 2}] [expr {$x + 0.13}] [expr {$y + $local_height / 2}]
            }
        }
        set x [expr {$x + 0.5}]
    }

    # local tracks that have no link span their own columns
    foreach result $drawn tier {0 1 2 3} {
        foreach net [dict get $result locals] {
            if {$net eq "-"} { continue }
            set xs [lmap column [dict get $result columns] {expr {[lindex $column 1] eq $net ? [lindex $column 0] : [continue]}}]
            set y [track_y $tier [lsearch [dict get $result tracks] $net]]
            rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - $local_height / 2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + $local_height / 2}]
        }
    }

    set width [expr {$x + 0.3}]
    draw_tracks $width
    save $block
    set ports [dict merge {*}[lmap result $drawn {dict get $result ports}]]
    return [dict create width $width ports $ports]
}

# End dummies: the capacitor pair alone, every plate on vss
proc draw_end {block cap_side} {
    set cap [cap_cell $cap_side]
    lassign [dict get $cap plate] px1 py1 px2 py2
    lassign [dict get $cap capm] cx1 cy1 cx2 cy2
    load $block -silent
    set spine [expr {($px2 - $px1) + 1.5}]
    set width [expr {$spine + 1.5 + 1.0 + ($px2 - $px1) + 1.0}]
    draw_tracks $width
    set cap_y [expr {[channel_bottom 0] - 3.5 - $cy2}]
    set vss [track_y 0 1]
    foreach cap_x [list [expr {$spine - 1.0 - $px2}] [expr {$spine + 2.5 - $px1}]] column [list $spine [expr {$spine + 1.5}]] {
        box [u $cap_x] [u $cap_y] [u $cap_x] [u $cap_y]
        getcell [dict get $cap name] child 0 0
        set edge [expr {$cap_y + $cy2}]
        set level [expr {$edge + 1.8}]
        set bx [expr {$cap_x + $cx2 - 1.4}]
        set tx [expr {$cap_x + $cx1 + 1.7}]
        rect metal3 [expr {$bx - 0.3}] [expr {$edge + 0.05}] [expr {$bx + 0.3}] [expr {$level + 0.25}]
        via2 $bx $level
        rect metal4 [expr {$tx - 0.3}] [expr {$edge - 0.45}] [expr {$tx + 0.3}] [expr {$level + 0.25}]
        via3 $tx $level
        via2 [expr {$tx + 0.9}] $level
        rect metal3 [expr {$tx - 0.3}] [expr {$level - 0.3}] [expr {$tx + 1.2}] [expr {$level + 0.3}]
        rect metal2 [expr {min($column, $tx + 0.9, $bx) - 0.13}] [expr {$level - 0.15}] [expr {max($column, $tx + 0.9, $bx) + 0.13}] [expr {$level + 0.15}]
        column $column $vss $level
        via1 $column $vss
    }
    save $block
    return [dict create width $width]
}

# Storage cell, as xschem/skavo_cell.sch. The read switches' columns run op, xp, xn, on on the pfet
# side and on, xp, xn, op on the nfet side, so that what each input couples to its own output on one
# side it couples to the other output on the other side, and both bottom plates have a select gate as
# their next neighbour.
set cell_tiers {
    {
        {MRPP  sky130_fd_pr__pfet_01v8     3    0.15 1 ptop selb op   gap}
        {MXPP  sky130_fd_pr__pfet_01v8     0.42 0.15 1 pbot selb xp   gap}
        {MXPN  sky130_fd_pr__pfet_01v8     0.42 0.15 1 nbot selb xn   gap}
        {MRPN  sky130_fd_pr__pfet_01v8     3    0.15 1 ntop selb on   gap}
        {MRNN  sky130_fd_pr__nfet_01v8_lvt 3    0.35 1 on   sel  ntop {flip gap}}
        {MXNP  sky130_fd_pr__nfet_01v8     1    0.15 1 xp   sel  pbot {flip gap}}
        {MXNN  sky130_fd_pr__nfet_01v8     1    0.15 1 xn   sel  nbot {flip gap}}
        {MRNP  sky130_fd_pr__nfet_01v8_lvt 3    0.35 1 op   sel  ptop {flip gap}}
    }
    {
        {MWPP  sky130_fd_pr__pfet_01v8     4    0.15 1 ptop tgp  inp}
        {MWPN  sky130_fd_pr__pfet_01v8     4    0.15 1 ntop tgp  inn}
        {MWNP  sky130_fd_pr__nfet_01v8_lvt 12   0.35 4 inp  tgn  ptop}
        {MBP   sky130_fd_pr__nfet_01v8     8    0.15 2 pbot bp   vcm  flip}
        {MWNN  sky130_fd_pr__nfet_01v8_lvt 12   0.35 4 inn  tgn  ntop}
        {MBN   sky130_fd_pr__nfet_01v8     8    0.15 2 nbot bp   vcm  flip}
    }
    {
        {MPT1  sky130_fd_pr__pfet_01v8     2    0.15 1 tie1 bp   vdd}
        {MPT2  sky130_fd_pr__pfet_01v8     2    0.15 1 tie2 tgn  tie1}
        {MPT3  sky130_fd_pr__pfet_01v8     2    0.15 1 tie  sel  tie2}
        {MNT1  sky130_fd_pr__nfet_01v8     0.5  0.15 1 tie  bp   vss}
        {MNT2  sky130_fd_pr__nfet_01v8     0.5  0.15 1 tie  tgn  vss}
        {MNT3  sky130_fd_pr__nfet_01v8     0.5  0.15 1 tie  sel  vss}
        {MTP   sky130_fd_pr__nfet_01v8     1    0.15 1 ptop tie  vcm}
        {MTN   sky130_fd_pr__nfet_01v8     1    0.15 1 ntop tie  vcm}
    }
    {
        {MP1   sky130_fd_pr__pfet_01v8     1    0.15 1 wrb  wr   vsw}
        {MP2   sky130_fd_pr__pfet_01v8     4    0.15 1 bp   wrb  vsw}
        {MP3   sky130_fd_pr__pfet_01v8     3    0.15 1 tgp  bp   vdd}
        {MP4   sky130_fd_pr__pfet_01v8     8    0.15 2 tgn  tgp  vsw}
        {MN1   sky130_fd_pr__nfet_01v8     0.5  0.15 1 wrb  wr   vss}
        {MN2   sky130_fd_pr__nfet_01v8     2    0.15 1 bp   wrb  vss}
        {MN3   sky130_fd_pr__nfet_01v8     1.5  0.15 1 tgp  bp   vss}
        {MN4   sky130_fd_pr__nfet_01v8     4    0.15 2 tgn  tgp  vss}
        {MCBP  sky130_fd_pr__nfet_01v8     0.42 0.15 1 bp   park vss}
        {MCTGN sky130_fd_pr__nfet_01v8     0.42 0.15 1 tgn  park vss}
    }
}

# Reset dummy, as xschem/skavo_dummy.sch, all in the read tier, with MSN drawn as four fingers
set dummy_tiers {
    {
        {MSP   sky130_fd_pr__pfet_01v8     20   0.15 4 on   shortb op}
        {MXPP  sky130_fd_pr__pfet_01v8     0.42 0.15 1 pbot rstb   xp   gap}
        {MRPP  sky130_fd_pr__pfet_01v8     3    0.15 1 ptop rstb   op   gap}
        {MRPN  sky130_fd_pr__pfet_01v8     3    0.15 1 ntop rstb   on   gap}
        {MXPN  sky130_fd_pr__pfet_01v8     0.42 0.15 1 nbot rstb   xn   gap}
        {MSN0  sky130_fd_pr__nfet_01v8_lvt 5    0.15 1 op   short  on}
        {MSN1  sky130_fd_pr__nfet_01v8_lvt 5    0.15 1 op   short  on}
        {MSN2  sky130_fd_pr__nfet_01v8_lvt 5    0.15 1 op   short  on}
        {MSN3  sky130_fd_pr__nfet_01v8_lvt 5    0.15 1 op   short  on}
        {MTPT  sky130_fd_pr__nfet_01v8     1    0.15 1 ptop rstb   vcm}
        {MTPB  sky130_fd_pr__nfet_01v8     1    0.15 1 pbot rstb   vcm}
        {MTNT  sky130_fd_pr__nfet_01v8     1    0.15 1 ntop rstb   vcm}
        {MTNB  sky130_fd_pr__nfet_01v8     1    0.15 1 nbot rstb   vcm}
        {MXNP  sky130_fd_pr__nfet_01v8     1    0.15 1 xp   rst    pbot   {flip gap}}
        {MRNN  sky130_fd_pr__nfet_01v8_lvt 3    0.35 1 on   rst    ntop   {flip gap}}
        {MRNP  sky130_fd_pr__nfet_01v8_lvt 3    0.35 1 op   rst    ptop   {flip gap}}
        {MXNN  sky130_fd_pr__nfet_01v8     1    0.15 1 xn   rst    nbot   {flip gap}}
    }
    {} {} {}
}

set cell [draw_block skavo_store_cell $cell_tiers {pbot ptop ntop nbot} 6.92]
set dummy [draw_block skavo_store_dummy $dummy_tiers {pbot ptop ntop nbot} 9.79]
set end [draw_end skavo_store_end 6.92]

# Row: end dummy, reset dummy at the amplifier end, the 32 cells at one pitch, end dummy
load skavo_store -silent
set x 0
set labels {}
foreach {block count} [list skavo_store_end 1 skavo_store_dummy 1 skavo_store_cell 32 skavo_store_end 1] {
    set info [expr {$block eq "skavo_store_cell" ? $cell : $block eq "skavo_store_dummy" ? $dummy : $end}]
    for {set k 1} {$k <= $count} {incr k} {
        box [u $x] 0 [u $x] 0
        getcell $block child 0 0
        if {$block eq "skavo_store_cell"} {
            foreach {net port} [list wr wr$k sel read$k selb read${k}b] {
                lassign [dict get [dict get $info ports] $net] px py
                lappend labels $port [expr {$x + $px}] $py metal1
            }
        } elseif {$block eq "skavo_store_dummy"} {
            foreach net {rst rstb short shortb} {
                lassign [dict get [dict get $info ports] $net] px py
                lappend labels $net [expr {$x + $px}] $py metal1
            }
        }
        set x [expr {$x + [dict get $info width]}]
    }
}

# ports in the top cell, the globals at the row's left end
foreach {net tier} {vdd 0 vss 0 vcm 0 inp 1 inn 1 vsw 3 park 3} {
    lappend labels $net 1.0 [track_y $tier [lsearch [lindex $tier_globals $tier] $net]] metal1
}
foreach net $bus_nets {
    lappend labels $net 1.0 [bus_y [lsearch $bus_tracks $net]] metal3
}
foreach {port px py layer} $labels {
    rect $layer [expr {$px - 0.13}] [expr {$py - 0.15}] [expr {$px + 0.13}] [expr {$py + 0.15}]
    box [u $px] [u $py] [u $px] [u $py]
    label $port c $layer
    port make
}

select top cell
save skavo_store
gds write skavo_store.gds
puts "skavo_store: [format %.1f $x] um wide, cell pitch [format %.2f [dict get $cell width]] um"
quit -noprompt
