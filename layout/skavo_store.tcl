# Skavo storage row: 32 cells, the reset dummy, read bus and input lines, dummy capacitors at both ends.
# Run from the project root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/skavo_store.tcl
#
# Every block is one row of devices (pfets in one well, then nfets) above a channel of metal1 tracks,
# one track per net. Each device terminal drops on its own metal2 column to its net's track, so no two
# wires can meet by accident. The storage capacitors sit under the channel and reach their tracks
# through a spine of four columns between the wells.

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

# Channel

# Global tracks run through every block. Each amplifier input lies between op and on, which are drawn
# twice each, so its coupling to the two outputs is equal and a differential read sees none of it. Any
# coupling left from an input to its own output adds to the cell's 100 fF and costs gain (1 fF is 1%).
# vss brackets each half of the bus, and vcm the input lines.
set local_slots 14
set global_tracks {vss op xp on vss on xn op vss vcm inp inn vcm vdd}
set track_top -5.8
set track_pitch 0.46
set track_height 0.32

# The global tracks come first, right under the devices, so that the bus drops are short, and they are
# spaced wider, because their coupling to each other loads the bus most.
set global_pitch 1.2

proc track_y {index} {
    global track_top track_pitch global_pitch local_slots global_tracks
    if {$index >= $local_slots} { return [expr {$track_top - ($index - $local_slots) * $global_pitch}] }
    return [expr {$track_top - ([llength $global_tracks] - 1) * $global_pitch - 0.8 - $index * $track_pitch}]
}

proc global_index {net} {
    global global_tracks local_slots
    set found [lsearch -all $global_tracks $net]
    return [lmap index $found {expr {$index + $local_slots}}]
}

set channel_bottom [expr {[track_y [expr {$local_slots - 1}]] - 0.16}]

# Blocks

# devices: {name model W L nf drain gate source [flags]}, pfets first. The flag flip puts the drain on
# the left, and gap leaves an extra 2 um before the device. caps: {top_plate bottom_plate} nets of the
# P and N capacitors and their side in um, or empty.
proc draw_block {block devices cap_nets cap_side} {
    global local_slots global_tracks track_height channel_bottom

    set placed {}
    set taps {}
    foreach device $devices {
        lassign $device name model w l nf drain gate source
        # The generator staggers the gate contacts of short fingers top and bottom, so those fingers
        # are drawn as separate devices in parallel.
        if {$nf > 1 && $l < 0.26} {
            set finger [expr {$w / double($nf)}]
            for {set k 0} {$k < $nf} {incr k} {
                set copy [list $name$k $model $finger $l 1 $drain $gate $source]
                lappend placed [list $copy [device_cell $model $finger $l 1]]
            }
        } else {
            lappend placed [list $device [device_cell $model $w $l $nf]]
        }
    }
    if {$cap_side > 0} { set cap [cap_cell $cap_side] }

    # local tracks in order of first use
    set locals {}
    foreach entry $placed {
        lassign [lindex $entry 0] name model w l nf drain gate source
        foreach net [list $gate $source $drain] {
            if {[llength [global_index $net]] == 0 && [lsearch $locals $net] < 0} { lappend locals $net }
        }
    }
    foreach net $cap_nets {
        if {[llength [global_index $net]] == 0 && [lsearch $locals $net] < 0} { lappend locals $net }
    }
    if {[llength $locals] > $local_slots} { error "$block needs [llength $locals] local tracks" }

    # The plates' tracks come first, in the order ptop, pbot, nbot, ntop, so that each bottom plate has
    # the same neighbours. A select line beside one of them injects a differential charge into the read.
    set plates [lmap net {ptop pbot nbot ntop} {expr {$net in $locals ? $net : [continue]}}]
    set locals [concat $plates [lmap net $locals {expr {$net in $plates ? [continue] : $net}}]]

    # columns: {x net y_from}, placed left to right
    set pfet_width 0
    foreach entry $placed {
        set info [lindex $entry 1]
        if {[dict get $info type] eq "p"} {
            set nf [lindex [lindex $entry 0] 4]
            set pfet_width [expr {$pfet_width + 1.0 + $nf * [dict get $info pitch]}]
        }
    }
    set x 0.3
    if {$cap_side > 0} {
        lassign [dict get $cap plate] px1 py1 px2 py2
        set x [expr {max(0.3, ($px2 - $px1) + 1.5 - $pfet_width)}]
    }

    load $block -silent
    set columns {}
    set tap_y 1.0
    set well_start $x
    lappend columns [list $x vdd $tap_y]
    set x [expr {$x + 0.5}]
    set in_well 1
    set lowest 0
    foreach entry $placed {
        lassign [lindex $entry 0] name model w l nf drain gate source
        set info [lindex $entry 1]
        if {$in_well && [dict get $info type] eq "n"} {
            # spine between the wells
            set well_end [expr {$x - 0.5 + 0.145}]
            set spine [expr {$x + 1.5}]
            if {$cap_side > 0} {
                foreach net $cap_nets index {0 1 2 3} {
                    lappend columns [list [expr {$spine + 0.5 * $index}] $net cap$index]
                }
            }
            set x [expr {$spine + 2.0}]
            set nfet_start [expr {$x - 0.3}]
            set in_well 0
        }
        set flags [lindex [lindex $entry 0] 8]
        if {"gap" in $flags} { set x [expr {$x + 2.0}] }
        set gate_x $x
        set first [expr {$x + 0.5}]
        set origin_x [expr {$first - [dict get $info first]}]
        set origin_y [expr {-[dict get $info top]}]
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
    lappend columns [list $x vss $tap_y]
    set x [expr {$x + 0.5}]

    # a net on two tracks is tied at the right end
    set ties {}
    foreach net [lsort -unique $global_tracks] {
        if {[llength [global_index $net]] > 1} {
            lappend ties [list $x $net tie]
            set x [expr {$x + 0.5}]
        }
    }
    set width [expr {$x + 0.3}]

    # capacitors under the channel, one each side of the spine
    if {$cap_side > 0} {
        lassign [dict get $cap capm] cx1 cy1 cx2 cy2
        set cap_y [expr {$channel_bottom - 3.5 - $cy2}]
        set p_x [expr {$spine - 1.0 - $px2}]
        set n_x [expr {$spine + 1.5 + 1.0 - $px1}]
        set width [expr {max($width, $n_x + $px2 + 0.5)}]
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
    set well_top [expr {$tap_y + 0.25}]
    rect nwell [expr {$well_start - 0.4}] [expr {$lowest - 0.4}] [expr {$well_end + 0.2}] [expr {$well_top + 0.3}]
    foreach {x1 x2 diff contact} [list $well_start $well_end nsubdiff nsc $nfet_start [expr {$device_end + 0.5}] psubdiff psc] {
        rect $diff [expr {$x1 - 0.2}] [expr {$tap_y - 0.25}] [expr {$x2}] [expr {$tap_y + 0.25}]
        rect $contact [expr {$x1 - 0.05}] [expr {$tap_y - 0.085}] [expr {$x2 - 0.15}] [expr {$tap_y + 0.085}]
        rect locali [expr {$x1 - 0.15}] [expr {$tap_y - 0.15}] [expr {$x2 - 0.05}] [expr {$tap_y + 0.15}]
        rect mcon [expr {$x1 + 0.05}] [expr {$tap_y - 0.085}] [expr {$x2 - 0.25}] [expr {$tap_y + 0.085}]
        rect metal1 [expr {$x1 - 0.15}] [expr {$tap_y - 0.15}] [expr {$x2 - 0.05}] [expr {$tap_y + 0.15}]
    }

    # tracks
    set extent {}
    foreach column [concat $columns $ties] {
        lassign $column cx net
        if {[llength [global_index $net]] == 0} {
            set index [lsearch $locals $net]
            if {[dict exists $extent $net]} {
                lassign [dict get $extent $net] low high
                dict set extent $net [list [expr {min($low, $cx)}] [expr {max($high, $cx)}]]
            } else {
                dict set extent $net [list $cx $cx]
            }
        }
    }
    foreach net $locals index [lsearch -all $locals *] {
        set y [track_y $index]
        lassign [dict get $extent $net] low high
        rect metal1 [expr {$low - 0.13}] [expr {$y - $track_height / 2}] [expr {$high + 0.13}] [expr {$y + $track_height / 2}]
    }
    foreach net $global_tracks index [lsearch -all $global_tracks *] {
        set y [track_y [expr {$index + $local_slots}]]
        rect metal1 0 [expr {$y - $track_height / 2}] $width [expr {$y + $track_height / 2}]
    }

    # drops
    set partners {pbot nbot nbot pbot ptop ntop ntop ptop}
    set ports {}
    foreach column $columns {
        lassign $column cx net from
        set global [global_index $net]
        set index [expr {[llength $global] ? [lindex $global 0] : [lsearch $locals $net]}]
        set ty [track_y $index]
        if {[string match cap* $from]} {
            lassign [dict get $taps $net] tx level
            column $cx $ty $level
            rect metal2 [expr {min($cx, $tx) - 0.13}] [expr {$level - 0.15}] [expr {max($cx, $tx) + 0.13}] [expr {$level + 0.15}]
        } elseif {$net in {op xp xn on}} {
            # every bus drop runs down to the lowest bus track, so each line of a pair is crossed
            # by the same wires and carries the same length of them
            column $cx $from [track_y [lindex [global_index op] end]]
            via1 $cx $from
        } elseif {[dict exists $partners $net] && [lsearch $locals [dict get $partners $net]] >= 0} {
            # the plates' drops sit beside the bus drops, so each pair runs to the same depth
            column $cx $from [expr {min($ty, [track_y [lsearch $locals [dict get $partners $net]]])}]
            via1 $cx $from
        } else {
            column $cx $from $ty
            via1 $cx $from
        }
        via1 $cx $ty
        if {![llength $global] && ![dict exists $ports $net]} { dict set ports $net [list $cx $ty] }
    }
    foreach column $ties {
        lassign $column cx net
        set indices [global_index $net]
        column $cx [track_y [lindex $indices 0]] [track_y [lindex $indices end]]
        foreach index $indices { via1 $cx [track_y $index] }
    }

    save $block
    return [dict create width $width ports $ports]
}

# End dummies: the capacitor pair alone, every plate on vss
proc draw_end {block cap_side} {
    global global_tracks local_slots track_height channel_bottom
    set cap [cap_cell $cap_side]
    lassign [dict get $cap plate] px1 py1 px2 py2
    lassign [dict get $cap capm] cx1 cy1 cx2 cy2
    load $block -silent
    set spine [expr {($px2 - $px1) + 1.5}]
    set width [expr {$spine + 1.5 + 1.0 + ($px2 - $px1) + 1.0}]
    foreach net $global_tracks index [lsearch -all $global_tracks *] {
        set y [track_y [expr {$index + $local_slots}]]
        rect metal1 0 [expr {$y - $track_height / 2}] $width [expr {$y + $track_height / 2}]
    }
    set cap_y [expr {$channel_bottom - 3.5 - $cy2}]
    set vss [track_y [lindex [global_index vss] end]]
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

# Storage cell, as xschem/skavo_cell.sch. The read switches stand apart from each other, from the write
# switches and from the spine, and each puts its bus terminal next to its gate. Their columns run op,
# xp, xn, on on the pfet side and on, xp, xn, op on the nfet side, so that what each input couples to
# its own output on one side it couples to the other output on the other side, and both bottom plates
# have a select gate as their next neighbour.
set cell_devices {
    {MP1   sky130_fd_pr__pfet_01v8     1    0.15 1 wrb  wr   vdd}
    {MP2   sky130_fd_pr__pfet_01v8     4    0.15 1 bp   wrb  vdd}
    {MP3   sky130_fd_pr__pfet_01v8     3    0.15 1 tgp  bp   vdd}
    {MP4   sky130_fd_pr__pfet_01v8     8    0.15 2 tgn  tgp  vdd}
    {MPT1  sky130_fd_pr__pfet_01v8     2    0.15 1 tie1 bp   vdd}
    {MPT2  sky130_fd_pr__pfet_01v8     2    0.15 1 tie2 tgn  tie1}
    {MPT3  sky130_fd_pr__pfet_01v8     2    0.15 1 tie  sel  tie2}
    {MWPP  sky130_fd_pr__pfet_01v8     4    0.15 1 ptop tgp  inp}
    {MWPN  sky130_fd_pr__pfet_01v8     4    0.15 1 ntop tgp  inn}
    {MRPP  sky130_fd_pr__pfet_01v8     3    0.15 1 ptop selb op   gap}
    {MXPP  sky130_fd_pr__pfet_01v8     0.42 0.15 1 pbot selb xp   gap}
    {MXPN  sky130_fd_pr__pfet_01v8     0.42 0.15 1 nbot selb xn   gap}
    {MRPN  sky130_fd_pr__pfet_01v8     3    0.15 1 ntop selb on   gap}
    {MN1   sky130_fd_pr__nfet_01v8     0.5  0.15 1 wrb  wr   vss}
    {MN2   sky130_fd_pr__nfet_01v8     2    0.15 1 bp   wrb  vss}
    {MN3   sky130_fd_pr__nfet_01v8     1.5  0.15 1 tgp  bp   vss}
    {MN4   sky130_fd_pr__nfet_01v8     4    0.15 2 tgn  tgp  vss}
    {MNT1  sky130_fd_pr__nfet_01v8     0.5  0.15 1 tie  bp   vss}
    {MNT2  sky130_fd_pr__nfet_01v8     0.5  0.15 1 tie  tgn  vss}
    {MNT3  sky130_fd_pr__nfet_01v8     0.5  0.15 1 tie  sel  vss}
    {MTP   sky130_fd_pr__nfet_01v8     1    0.15 1 ptop tie  vcm}
    {MTN   sky130_fd_pr__nfet_01v8     1    0.15 1 ntop tie  vcm}
    {MBP   sky130_fd_pr__nfet_01v8     8    0.15 2 pbot bp   vcm}
    {MBN   sky130_fd_pr__nfet_01v8     8    0.15 2 nbot bp   vcm}
    {MWNP  sky130_fd_pr__nfet_01v8_lvt 12   0.35 4 inp  tgn  ptop}
    {MWNN  sky130_fd_pr__nfet_01v8_lvt 12   0.35 4 inn  tgn  ntop}
    {MRNN  sky130_fd_pr__nfet_01v8_lvt 3    0.35 1 on   sel  ntop {flip gap}}
    {MXNP  sky130_fd_pr__nfet_01v8     1    0.15 1 xp   sel  pbot {flip gap}}
    {MXNN  sky130_fd_pr__nfet_01v8     1    0.15 1 xn   sel  nbot {flip gap}}
    {MRNP  sky130_fd_pr__nfet_01v8_lvt 3    0.35 1 op   sel  ptop {flip gap}}
}

# Reset dummy, as xschem/skavo_dummy.sch, with its read switches placed as the cell's
set dummy_devices {
    {MSP   sky130_fd_pr__pfet_01v8     20   0.15 4 on   shortb op}
    {MXPP  sky130_fd_pr__pfet_01v8     0.42 0.15 1 pbot rstb   xp   gap}
    {MRPP  sky130_fd_pr__pfet_01v8     3    0.15 1 ptop rstb   op   gap}
    {MRPN  sky130_fd_pr__pfet_01v8     3    0.15 1 ntop rstb   on   gap}
    {MXPN  sky130_fd_pr__pfet_01v8     0.42 0.15 1 nbot rstb   xn   gap}
    {MSN   sky130_fd_pr__nfet_01v8_lvt 20   0.15 4 op   short  on}
    {MBUSP sky130_fd_pr__nfet_01v8     1    0.15 1 xp   short  vcm}
    {MBUSN sky130_fd_pr__nfet_01v8     1    0.15 1 xn   short  vcm}
    {MTPT  sky130_fd_pr__nfet_01v8     1    0.15 1 ptop rstb   vcm}
    {MTPB  sky130_fd_pr__nfet_01v8     1    0.15 1 pbot rstb   vcm}
    {MTNT  sky130_fd_pr__nfet_01v8     1    0.15 1 ntop rstb   vcm}
    {MTNB  sky130_fd_pr__nfet_01v8     1    0.15 1 nbot rstb   vcm}
    {MXNP  sky130_fd_pr__nfet_01v8     1    0.15 1 xp   rst    pbot   {flip gap}}
    {MRNN  sky130_fd_pr__nfet_01v8_lvt 3    0.35 1 on   rst    ntop   {flip gap}}
    {MRNP  sky130_fd_pr__nfet_01v8_lvt 3    0.35 1 op   rst    ptop   {flip gap}}
    {MXNN  sky130_fd_pr__nfet_01v8     1    0.15 1 xn   rst    nbot   {flip gap}}
}

set cell [draw_block skavo_store_cell $cell_devices {pbot ptop ntop nbot} 6.92]
set dummy [draw_block skavo_store_dummy $dummy_devices {pbot ptop ntop nbot} 9.79]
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
                lappend labels $port [expr {$x + $px}] $py
            }
        } elseif {$block eq "skavo_store_dummy"} {
            foreach net {rst rstb short shortb} {
                lassign [dict get [dict get $info ports] $net] px py
                lappend labels $net [expr {$x + $px}] $py
            }
        }
        set x [expr {$x + [dict get $info width]}]
    }
}

# ports on metal1 in the top cell; the globals at the row's left end
foreach net {inp inn vcm xp xn op on vdd vss} {
    lappend labels $net 1.0 [track_y [lindex [global_index $net] 0]]
}
foreach {port px py} $labels {
    rect metal1 [expr {$px - 0.13}] [expr {$py - 0.16}] [expr {$px + 0.13}] [expr {$py + 0.16}]
    box [u $px] [u $py] [u $px] [u $py]
    label $port c metal1
    port make
}

select top cell
save skavo_store
gds write skavo_store.gds
puts "skavo_store: [expr {$x}] um wide, cell pitch [dict get $cell width] um"
quit -noprompt
