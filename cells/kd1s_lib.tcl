# ==============================================================================
# kd1s_lib.tcl  Shared Magic drawing procedures for KD1S cells
# ==============================================================================

namespace eval kd1s {

    # --------------------------------------------------------------------------
    # Rules and conventions, in um
    # --------------------------------------------------------------------------

    variable grid            0.005
    variable to_contact      0.145   ;# gate edge to diffusion contact centre
    variable to_gate_contact 0.325   ;# diffusion edge to poly contact centre
    variable gate_extension  0.13    ;# poly past the diffusion on the side without contacts
    variable poly_pad_half   0.165   ;# poly around a poly contact
    variable min_effl        0.25    ;# stretched finger length for one row of poly pads
    variable contact_overlap 0.145   ;# diffusion beyond a contact centre
    variable strip_half      0.115   ;# metal1 over a diffusion contact
    variable gate_pad_half   0.115   ;# metal1 over a poly contact, across
    variable metal1_width    0.26
    variable track_width     0.28
    variable track_pitch     0.42
    variable track_end       0.185
    variable column_width    0.33
    variable column_pitch    0.66
    variable rail_width      0.48
    variable tap_height      0.41
    variable tap_inset       0.33    ;# implant kept 0.19 um inside the cell edge
    variable contact_inset   0.45
    variable rail_to_row     0.505   ;# rail centre to the nearest diffusion

    variable models [dict create \
        n sky130_fd_pr__nfet_01v8_lvt \
        p sky130_fd_pr__pfet_01v8_lvt]
    variable power_nets {VDD VSS}

    variable devices [dict create]
    variable tracks  [dict create]
    variable hooks   [dict create]
    variable columns [dict create]
    variable stubs   {}
}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc kd1s::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc kd1s::rect {layer x1 y1 x2 y2} {
    set left   [snap [expr {min($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set right  [snap [expr {max($x1, $x2)}]]
    set top    [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc kd1s::centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Via pads are longer along the wire that meets them, which is vertical on
# metal1 and horizontal on metal2 unless told otherwise.
proc kd1s::via1 {x y {metal1 vertical}} {
    if {$metal1 eq "vertical"} {
        centred m1 $x $y 0.26 0.32
    } else {
        centred m1 $x $y 0.32 0.26
    }
    centred m2   $x $y 0.32 0.26
    centred via1 $x $y 0.26 0.26
}

proc kd1s::via2 {x y} {
    centred m2   $x $y 0.37 0.28
    centred m3   $x $y 0.33 0.33
    centred via2 $x $y 0.28 0.28
}

proc kd1s::stack {x y {metal1 horizontal}} {
    via1 $x $y $metal1
    via2 $x $y
}

proc kd1s::pin {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Devices from the PDK generator
# ------------------------------------------------------------------------------

# Same as magic::gencell_makecell, except that a failing draw stops the
# script instead of leaving an empty cell behind.
proc kd1s::generate {model args} {
    set parameters [magic::gencell_defaults $model sky130 [dict create {*}$args]]
    set name ${model}_[magic::get_gencell_hash $parameters]
    if {[cellname list exists $name] ne "0"} {
        return $name
    }
    suspendall
    cellname create $name
    pushstack $name
    set failed [catch {sky130::${model}_draw $parameters} message]
    property library sky130
    property gencell $model
    property parameters $parameters
    popstack
    resumeall
    if {$failed} {
        error "drawing $model ($args): $message"
    }
    return $name
}

proc kd1s::pitch {l nf} {
    variable min_effl
    variable to_contact
    set half [expr {$l / 2.0}]
    if {$nf > 1 && $min_effl / 2.0 > $half} {
        set half [expr {$min_effl / 2.0}]
    }
    return [snap [expr {2.0 * ($half + $to_contact)}]]
}

proc kd1s::width {l nf} {
    variable contact_overlap
    return [snap [expr {$nf * [pitch $l $nf] + 2.0 * $contact_overlap}]]
}

# Nets of the even and the odd strips, counted from the left, for a device
# with left and right wanted at its ends. With an even finger count both ends
# get the same net, the power net where there is one.
proc kd1s::orient {left right nf} {
    variable power_nets
    if {$nf % 2 == 0 && [lsearch $power_nets $right] >= 0} {
        return [list $right $left]
    }
    return [list $left $right]
}

# Places a device with its gate contacts on side (up or down) and the
# diffusion edge on that side at y = edge. The gate contacts are joined by a
# metal1 bar.
#
# The generator centres the outline of poly and contacts on the cell origin,
# not the diffusion, so the diffusion sits half the difference between the
# contact side and the bare side away from it.
proc kd1s::device {name type size gate nets side x edge} {
    variable models
    variable devices
    variable to_gate_contact
    variable gate_extension
    variable poly_pad_half
    variable gate_pad_half
    variable min_effl
    variable grid
    lassign $size w l nf
    set x [snap $x]
    set shift [expr {($to_gate_contact + $poly_pad_half - $gate_extension) / 2.0}]

    if {$side eq "up"} {
        set contacts [list topc 1 botc 0]
        set y      [expr {$edge - $w / 2.0}]
        set origin [expr {$y + $shift}]
        set bar_y  [expr {$edge + $to_gate_contact}]
        set far    [expr {$edge - $w}]
    } else {
        set contacts [list topc 0 botc 1]
        set y      [expr {$edge + $w / 2.0}]
        set origin [expr {$y - $shift}]
        set bar_y  [expr {$edge - $to_gate_contact}]
        set far    [expr {$edge + $w}]
    }
    set cell [generate [dict get $models $type] w $w l $l nf $nf m 1 guard 0 \
        {*}$contacts min_allc 0 min_effl $min_effl \
        gate_to_polycont $to_gate_contact]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um [snap $origin]um
    identify $name

    # An NMOS outline is exactly poly and contacts, which checks the shift.
    if {$type eq "n"} {
        set bottom [expr {[lindex [box values] 1] * $grid}]
        set top    [expr {[lindex [box values] 3] * $grid}]
        set expected [expr {$w + $gate_extension + $to_gate_contact + $poly_pad_half}]
        if {abs($top - $bottom - $expected) > 0.006 || abs(($top + $bottom) / 2.0 - $origin) > 0.006} {
            error "$name: the generator drew an outline other than expected"
        }
    }

    set pitch  [pitch $l $nf]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [snap [expr {$x + ($j - $nf / 2.0) * $pitch}]]
    }
    set pad_half [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]
    set bar_left  [expr {[lindex $strips 0] + $pitch / 2.0 - $pad_half}]
    set bar_right [expr {[lindex $strips end] - $pitch / 2.0 + $pad_half}]
    rect m1 $bar_left [expr {$bar_y - $gate_pad_half}] \
        $bar_right [expr {$bar_y + $gate_pad_half}]

    dict set devices $name [dict create x $x edge $edge far $far gate $gate \
        nets $nets strips $strips bar_y $bar_y]
}

proc kd1s::get {name key} {
    variable devices
    return [dict get $devices $name $key]
}

proc kd1s::strip_net {name j} {
    return [lindex [get $name nets] [expr {$j % 2}]]
}

proc kd1s::strip_indices {name net} {
    set found {}
    set count [llength [get $name strips]]
    for {set j 0} {$j < $count} {incr j} {
        if {[strip_net $name $j] eq $net} {
            lappend found $j
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Horizontal metal2 tracks
# ------------------------------------------------------------------------------

proc kd1s::track {name y} {
    variable tracks
    dict set tracks $name [snap $y]
}

proc kd1s::track_y {name} {
    variable tracks
    return [dict get $tracks $name]
}

proc kd1s::hook {track net x} {
    variable hooks
    set xs {}
    if {[dict exists $hooks $track $net]} {
        set xs [dict get $hooks $track $net]
    }
    lappend xs [snap $x]
    dict set hooks $track $net $xs
}

# Each net on a track is painted from its first hook to its last. Spans of
# different nets on one track must keep metal2 spacing.
proc kd1s::draw_tracks {} {
    variable hooks
    variable track_width
    variable track_end
    dict for {track nets} $hooks {
        set spans {}
        dict for {net xs} $nets {
            set left  [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
            lappend spans [list $left $right $net]
        }
        set spans [lsort -real -index 0 $spans]
        for {set i 1} {$i < [llength $spans]} {incr i} {
            set previous [lindex $spans [expr {$i - 1}]]
            set next     [lindex $spans $i]
            if {[lindex $next 0] - [lindex $previous 1] < 0.14 - 1e-6} {
                error "track $track: [lindex $previous 2] and [lindex $next 2] overlap"
            }
        }
        set y [track_y $track]
        foreach span $spans {
            lassign $span left right
            rect m2 $left [expr {$y - $track_width / 2.0}] \
                $right [expr {$y + $track_width / 2.0}]
        }
    }
}

# ------------------------------------------------------------------------------
# Vertical metal3 columns and metal1 stubs
# ------------------------------------------------------------------------------

proc kd1s::column {name net x} {
    variable columns
    dict set columns $name [dict create net $net x [snap $x] ys {}]
}

proc kd1s::column_x {name} {
    variable columns
    return [dict get $columns $name x]
}

proc kd1s::column_reach {name y} {
    variable columns
    dict with columns $name {
        lappend ys $y
    }
}

# Drops a column onto a track, which then carries the column's net there.
proc kd1s::drop {name track} {
    variable columns
    set x [column_x $name]
    set y [track_y $track]
    via2 $x $y
    hook $track [dict get $columns $name net] $x
    column_reach $name $y
}

proc kd1s::draw_columns {} {
    variable columns
    variable column_width
    set drawn {}
    dict for {name column} $columns {
        set ys [dict get $column ys]
        set x  [dict get $column x]
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - $column_width / 2.0}]
        set top    [expr {[tcl::mathfunc::max {*}$ys] + $column_width / 2.0}]
        foreach other $drawn {
            lassign $other other_name other_x other_bottom other_top
            if {abs($x - $other_x) < $column_width + 0.3 - 1e-6
                    && $bottom < $other_top + 0.3 && $other_bottom < $top + 0.3} {
                error "columns $other_name and $name are too close"
            }
        }
        lappend drawn [list $name $x $bottom $top]
        rect m3 [expr {$x - $column_width / 2.0}] $bottom \
            [expr {$x + $column_width / 2.0}] $top
    }
}

# A vertical metal1 wire with via pads, checked against those before it
proc kd1s::stub {x y1 y2} {
    variable stubs
    variable metal1_width
    set low  [expr {min($y1, $y2) - 0.16}]
    set high [expr {max($y1, $y2) + 0.16}]
    foreach other $stubs {
        lassign $other other_x other_low other_high
        if {abs($x - $other_x) < $metal1_width + 0.14 - 1e-6
                && $low < $other_high + 0.14 && $other_low < $high + 0.14} {
            error "metal1 stubs at x = $other_x and x = $x are too close"
        }
    }
    lappend stubs [list $x $low $high]
    rect m1 [expr {$x - $metal1_width / 2.0}] $y1 [expr {$x + $metal1_width / 2.0}] $y2
}

# ------------------------------------------------------------------------------
# Device terminals
# ------------------------------------------------------------------------------

# A via on strip j at the height of a track; the strip is lengthened when
# the track lies past the diffusion.
proc kd1s::strip_to_track {name j track} {
    variable strip_half
    set x [lindex [get $name strips] $j]
    set y [track_y $track]
    set inner [get $name edge]
    set outer [get $name far]
    set depth [expr {($y - $inner) / ($outer - $inner)}]
    if {$depth < 0} {
        error "track $track lies on the gate side of $name"
    }
    if {$depth > 1} {
        rect m1 [expr {$x - $strip_half}] $outer [expr {$x + $strip_half}] $y
    }
    via1 $x $y
    hook $track [strip_net $name $j] $x
}

proc kd1s::strip_to_rail {name j rail_y} {
    variable strip_half
    set x [lindex [get $name strips] $j]
    rect m1 [expr {$x - $strip_half}] [get $name far] \
        [expr {$x + $strip_half}] $rail_y
}

# Every strip of a device goes to the track given for its net, or to the
# rail given for a power net.
proc kd1s::wire_device {name routes} {
    set count [llength [get $name strips]]
    for {set j 0} {$j < $count} {incr j} {
        set net [strip_net $name $j]
        if {![dict exists $routes $net]} {
            error "$name: no route for $net"
        }
        lassign [dict get $routes $net] kind where
        if {$kind eq "rail"} {
            strip_to_rail $name $j $where
        } else {
            strip_to_track $name $j $where
        }
    }
}

# A metal1 stub from the middle of the gate bar to a track
proc kd1s::gate_to_track {name track} {
    set x [get $name x]
    set y [track_y $track]
    stub $x [get $name bar_y] $y
    via1 $x $y
    hook $track [get $name gate] $x
}

# A column lands on the gate bar.
proc kd1s::gate_to_column {name column} {
    variable columns
    if {[dict get $columns $column net] ne [get $name gate]} {
        error "column $column does not carry the gate net of $name"
    }
    set x [column_x $column]
    set y [get $name bar_y]
    stack $x $y
    column_reach $column $y
}

# ------------------------------------------------------------------------------
# Rails with substrate or well taps
# ------------------------------------------------------------------------------

proc kd1s::rail {kind y left right} {
    variable rail_width
    variable tap_height
    variable tap_inset
    variable contact_inset
    if {$kind eq "n"} {
        set diffusion nsd
        set contact   nsc
    } else {
        set diffusion psd
        set contact   psc
    }
    rect m1 $left [expr {$y - $rail_width / 2.0}] $right [expr {$y + $rail_width / 2.0}]
    rect $diffusion [expr {$left + $tap_inset}] [expr {$y - $tap_height / 2.0}] \
        [expr {$right - $tap_inset}] [expr {$y + $tap_height / 2.0}]
    set contact_left  [expr {$left + $contact_inset}]
    set contact_right [expr {$right - $contact_inset}]
    rect li [expr {$contact_left - 0.08}] [expr {$y - 0.085}] \
        [expr {$contact_right + 0.08}] [expr {$y + 0.085}]
    rect $contact $contact_left [expr {$y - 0.085}] $contact_right [expr {$y + 0.085}]
    rect mcon $contact_left [expr {$y - 0.085}] $contact_right [expr {$y + 0.085}]
}
