# ==============================================================================
# kd1s_comp.tcl  Layout of the KD1S clocked comparator
# ==============================================================================

namespace eval comp {}

proc comp::size {group} {
    global comp_size
    foreach key {w_um l_um fingers} {
        if {![info exists comp_size($group,$key)]} {
            error "build/kd1s/sizes.tcl has no comp_size($group,$key)"
        }
    }
    return [list $comp_size($group,w_um) $comp_size($group,l_um) $comp_size($group,fingers)]
}

proc comp::width {size} {
    return [kd1s::width [lindex $size 1] [lindex $size 2]]
}

proc comp::fingers {size} {
    return [lindex $size 2]
}

# Room from the gate-side diffusion edge to the far end of a row: the widest
# device, or the via pads of the tracks over the row
proc comp::depth {sizes tracks} {
    set deepest [expr {0.25 + ($tracks - 1) * $kd1s::track_pitch + 0.16}]
    foreach size $sizes {
        set deepest [expr {max($deepest, [lindex $size 0])}]
    }
    return $deepest
}

proc comp::mirror {x} {
    variable centre
    return [expr {2.0 * $centre - $x}]
}

# Strip nets of the mirror image of a device in the other half
proc comp::mirrored {nets nf} {
    set other [dict create on op op on di1 di2 di2 di1]
    set nets [lmap net $nets {expr {[dict exists $other $net] ? [dict get $other $net] : $net}}]
    if {$nf % 2 == 1} {
        set nets [lreverse $nets]
    }
    return $nets
}

proc comp::draw {} {
    variable centre

    # --------------------------------------------------------------------------
    # Spacings, in um
    # --------------------------------------------------------------------------

    # Unequal neighbours stay 0.64 um apart, so that their implants keep the
    # 0.38 um spacing: Magic does not bridge implant gaps between subcells.
    # Identical input units may sit closer, their implants merge.
    set gap_upper  0.64   ;# between devices of rows A and C
    set gap_input  0.3    ;# between input units
    set gap_logic  0.64   ;# logic gap, room for one metal1 link
    set margin     0.35   ;# cell edge to anything that does not abut
    set to_bar     $kd1s::to_gate_contact
    set pitch      $kd1s::track_pitch
    set column     $kd1s::column_pitch
    set to_rail    $kd1s::rail_to_row
    set rail_edge  [expr {$kd1s::tap_height / 2.0 + 0.18}]
    set first      0.25   ;# gate-side diffusion edge to the first track

    foreach group {clock_n clock_p tail_p input_p reset_n switch_p latch_tail_n
                   latch_n latch_p nand_n nand_p} {
        set size($group)  [size $group]
        set width($group) [width $size($group)]
    }

    # Input pair in units of two fingers (one for an odd count)
    lassign $size(input_p) input_w input_l input_fingers
    if {$input_fingers % 2 == 0} {
        set unit_fingers 2
    } else {
        set unit_fingers 1
    }
    set unit_size  [list $input_w $input_l $unit_fingers]
    set unit_width [kd1s::width $input_l $unit_fingers]
    set units      [expr {2 * $input_fingers / $unit_fingers}]

    # Units in ABBA order. Where each half holds a multiple of four units,
    # the right half is the mirror image of the left with A and B exchanged
    # (ABBABAAB), which keeps a common centroid and gives di1 and di2 mirrored
    # surroundings.
    set half_units [expr {$units / 2}]
    set pattern {}
    for {set k 0} {$k < $units} {incr k} {
        lappend pattern [expr {(($k + 1) / 2) % 2 == 0 ? "A" : "B"}]
    }
    if {$half_units % 4 == 0} {
        for {set k 0} {$k < $half_units} {incr k} {
            set mirrored [lindex $pattern [expr {$half_units - 1 - $k}]]
            lset pattern [expr {$half_units + $k}] [expr {$mirrored eq "A" ? "B" : "A"}]
        }
    }

    # --------------------------------------------------------------------------
    # Horizontal plan, relative to the axis of the matched devices
    # --------------------------------------------------------------------------

    # Row A: CKP SW1 LP1 TAIL LP2 SW2
    set at(XTAIL) 0.0
    set at(XLP2)  [expr {$width(tail_p) / 2.0 + $gap_upper + $width(latch_p) / 2.0}]
    set at(XLP1)  [expr {-$at(XLP2)}]

    # Row C: CKN RST1 LN1 LTAIL LN2 RST2
    set reset_l       [lindex $size(reset_n) 1]
    set reset_fingers [fingers $size(reset_n)]
    set reset_nets  [kd1s::orient di1 VSS $reset_fingers]
    set reset_pitch [kd1s::pitch $reset_l $reset_fingers]
    set reset_first [expr {([lsearch $reset_nets di1] - $reset_fingers / 2.0) * $reset_pitch}]
    set at(XLTAIL)  0.0
    set at(XLN2)    [expr {$width(latch_tail_n) / 2.0 + $gap_upper + $width(latch_n) / 2.0}]
    set at(XLN1)    [expr {-$at(XLN2)}]

    # SW1 and the first di1 strip of RST1 share the di1 column, as far in as
    # both rows allow.
    set x_di1 [expr {min($at(XLP1) - $width(latch_p) / 2.0 - $gap_upper - $width(switch_p) / 2.0,
                         $at(XLN1) - $width(latch_n) / 2.0 - $gap_upper - $width(reset_n) / 2.0
                             + $reset_first)}]
    set at(XSW1)  $x_di1
    set at(XSW2)  [expr {-$x_di1}]
    set at(XRST1) [expr {$x_di1 - $reset_first}]
    set at(XRST2) [expr {-$at(XRST1)}]

    # Columns from the left: CK, ckb, VDD, on, di1, tail, ckb, tail, and the
    # mirror images of di1, on and VDD. The VDD column between ckb and on
    # keeps the clock from coupling into one latch output only.
    set x_ck  [expr {min($x_di1 - $width(switch_p) / 2.0 - $gap_upper - $width(clock_p) / 2.0,
                         $x_di1 - 4 * $column,
                         $at(XRST1) - $width(reset_n) / 2.0 - $gap_upper
                             - max($column, $width(clock_n) / 2.0))}]
    set x_ckb [expr {$x_ck + $column}]
    set x_vdd [expr {$x_ck + 2 * $column}]
    set x_on  [expr {$x_ck + 3 * $column}]
    set at(XCKP) $x_ck
    set at(XCKN) $x_ck

    # Row B: input units
    set input_span [expr {$units * $unit_width + ($units - 1) * $gap_input}]
    for {set k 0} {$k < $units} {incr k} {
        set unit_at($k) [expr {-$input_span / 2.0 + $unit_width / 2.0 + $k * ($unit_width + $gap_input)}]
    }

    # Rows D and E: the two NAND gates of the set-reset latch, NMOS above PMOS,
    # each device pair followed by a gap that holds links for the nets listed
    # (- for a gap without links). The latch outputs drive the outer pairs.
    set logic {
        NA3 nand on {VSS n2}  {VDD db}  -
        NA4 nand D  {n2 db}   {VDD db}  {db D}
        NA2 nand db {D n1}    {VDD D}   -
        NA1 nand op {n1 VSS}  {VDD D}   {}
    }
    set logic_span 0.0
    foreach {name kind gate nmos pmos links} $logic {
        set cell_width($name) [expr {max($width(${kind}_n), $width(${kind}_p))}]
        if {$links eq "-"} {
            set gap($name) $gap_logic
        } else {
            set gap($name) [expr {[llength $links] * $gap_logic}]
        }
        set logic_span [expr {$logic_span + $cell_width($name) + $gap($name)}]
    }
    set left [expr {-$logic_span / 2.0}]
    foreach {name kind gate nmos pmos links} $logic {
        set cell_at($name) [expr {$left + $cell_width($name) / 2.0}]
        set left [expr {$left + $cell_width($name)}]
        set link_at($name) {}
        if {$links ne "-"} {
            set k 0
            foreach net $links {
                lappend link_at($name) $net [expr {$left + ($k + 0.5) * $gap_logic}]
                incr k
            }
        }
        set left [expr {$left + $gap($name)}]
    }

    # Cell width from the widest extents
    set lowest  [expr {min($x_ck - max($width(clock_p), $width(clock_n)) / 2.0,
                           $x_ck - $kd1s::column_width / 2.0,
                           $at(XSW1) - $width(switch_p) / 2.0,
                           -$input_span / 2.0, -$logic_span / 2.0)}]
    set highest [expr {max(-$x_vdd + $kd1s::column_width / 2.0,
                           $at(XSW2) + $width(switch_p) / 2.0,
                           $at(XRST2) + $width(reset_n) / 2.0,
                           $input_span / 2.0, $logic_span / 2.0)}]
    set centre [expr {ceil(($margin - min($lowest, -$highest)) / 0.01) * 0.01}]
    set cell_w [expr {2.0 * $centre}]

    foreach name [array names at] {
        set at($name) [expr {$centre + $at($name)}]
    }
    foreach k [array names unit_at] {
        set unit_at($k) [expr {$centre + $unit_at($k)}]
    }
    foreach name [array names cell_at] {
        set cell_at($name) [expr {$centre + $cell_at($name)}]
        set shifted {}
        foreach {net x} $link_at($name) {
            lappend shifted $net [expr {$centre + $x}]
        }
        set link_at($name) $shifted
    }
    foreach name {x_ck x_ckb x_vdd x_on x_di1} {
        set $name [expr {$centre + [set $name]}]
    }

    # --------------------------------------------------------------------------
    # Vertical plan, bottom up
    # --------------------------------------------------------------------------

    # Rows E (logic PMOS) and D (logic NMOS) face each other across their gate
    # channel, C (latch NMOS) sits above the VSS rail, B (input pair) and A
    # (switches, latch PMOS, tail) share the upper well.

    set y_vdd_low  $rail_edge
    set depth_e    [depth [list $size(nand_p)] 1]
    set edge_e     [expr {$y_vdd_low + $to_rail + $depth_e}]
    kd1s::track E1 [expr {$edge_e - $first}]
    set bar_e      [expr {$edge_e + $to_bar}]
    kd1s::track T3 [expr {$bar_e + $pitch}]
    kd1s::track T2 [expr {$bar_e + 2 * $pitch}]
    kd1s::track T1 [expr {$bar_e + 3 * $pitch}]
    set bar_d      [expr {$bar_e + 4 * $pitch}]
    set edge_d     [expr {$bar_d + $to_bar}]
    kd1s::track D1 [expr {$edge_d + $first}]
    kd1s::track D2 [expr {$edge_d + $first + $pitch}]
    set depth_d    [depth [list $size(nand_n)] 2]
    set y_vss      [expr {$edge_d + $depth_d + $to_rail}]

    set depth_c    [depth [list $size(clock_n) $size(reset_n) $size(latch_n) $size(latch_tail_n)] 2]
    set edge_c     [expr {$y_vss + $to_rail + $depth_c}]
    kd1s::track C1 [expr {$edge_c - $first}]
    kd1s::track C2 [expr {$edge_c - $first - $pitch}]
    set bar_c      [expr {$edge_c + $to_bar}]

    # The latch crossings sit between two VDD shields, away from the clock.
    kd1s::track BC_low    [expr {$bar_c + $pitch}]
    kd1s::track BC_opx    [expr {$bar_c + 2 * $pitch}]
    kd1s::track BC_onx    [expr {$bar_c + 3 * $pitch}]
    kd1s::track BC_high   [expr {$bar_c + 4 * $pitch}]
    kd1s::track BC_ckb    [expr {$bar_c + 5 * $pitch}]
    kd1s::track BC_ck     [expr {$bar_c + 6 * $pitch}]

    # A tall input pair gets a well tap of its own below it, to keep every
    # PMOS within the latch-up distance of an N tap.
    set depth_a    [depth [list $size(clock_p) $size(switch_p) $size(latch_p) $size(tail_p)] 2]
    set tap_reach  [expr {$input_w + 2 * $to_bar + 6 * $pitch + 0.06 + $depth_a + $to_rail
                          - $kd1s::tap_height / 2.0}]
    if {$tap_reach > 14.0} {
        set y_tap    [expr {$bar_c + 6 * $pitch + 0.56}]
        set bottom_b [expr {$y_tap + $to_rail}]
        set well_b   [expr {$y_tap - $rail_edge}]
    } else {
        set y_tap    {}
        set bottom_b [expr {$bar_c + 6 * $pitch + 0.45}]
        set well_b   [expr {$bottom_b - 0.5}]
    }

    # di1 and di2 run between two tail tracks, which screen them alike.
    set depth_b    [depth [list $unit_size] 4]
    set edge_b     [expr {$bottom_b + $depth_b}]
    kd1s::track B1 [expr {$edge_b - $first}]
    kd1s::track B2 [expr {$edge_b - $first - $pitch}]
    kd1s::track B3 [expr {$edge_b - $first - 2 * $pitch}]
    kd1s::track B4 [expr {$edge_b - $first - 3 * $pitch}]
    set bar_b      [expr {$edge_b + $to_bar}]

    # The latch crossings lie between VINT and a VDD shield. The input stubs
    # end at VINT and the latch PMOS stubs start above it, with a little more
    # than a pitch between the groups so that their metal1 never meets.
    kd1s::track VCM       [expr {$bar_b + $pitch}]
    kd1s::track VINT      [expr {$bar_b + 2 * $pitch}]
    kd1s::track AB_opx    [expr {$bar_b + 3 * $pitch + 0.06}]
    kd1s::track AB_onx    [expr {$bar_b + 4 * $pitch + 0.06}]
    kd1s::track AB_shield [expr {$bar_b + 5 * $pitch + 0.06}]
    set bar_a      [expr {$bar_b + 6 * $pitch + 0.06}]
    set edge_a     [expr {$bar_a + $to_bar}]
    kd1s::track A2 [expr {$edge_a + $first}]
    kd1s::track A1 [expr {$edge_a + $first + $pitch}]
    set cell_h     [expr {ceil(($edge_a + $depth_a + $to_rail + $rail_edge) / 0.01) * 0.01}]
    set y_vdd_high [expr {$cell_h - $rail_edge}]

    # --------------------------------------------------------------------------
    # Wells and rails
    # --------------------------------------------------------------------------

    kd1s::rect nwell 0 $well_b $cell_w $cell_h
    kd1s::rect nwell 0 0 $cell_w [expr {$bar_e + 0.4}]
    set vdd_rails [list $y_vdd_high $y_vdd_low]
    kd1s::rail n $y_vdd_high 0 $cell_w
    kd1s::rail p $y_vss      0 $cell_w
    kd1s::rail n $y_vdd_low  0 $cell_w
    if {$y_tap ne {}} {
        kd1s::rail n $y_tap 0 $cell_w
        lappend vdd_rails $y_tap
    }

    # --------------------------------------------------------------------------
    # Columns
    # --------------------------------------------------------------------------

    kd1s::column CK      CK   $x_ck
    kd1s::column ckb     ckb  $x_ckb
    kd1s::column VDDa    VDD  $x_vdd
    kd1s::column on      on   $x_on
    kd1s::column di1     di1  $x_di1
    kd1s::column tail_l  tail [expr {$centre - $column}]
    kd1s::column ckb_c   ckb  $centre
    kd1s::column tail_r  tail [expr {$centre + $column}]
    kd1s::column di2     di2  [mirror $x_di1]
    kd1s::column op      op   [mirror $x_on]
    kd1s::column VDDb    VDD  [mirror $x_vdd]

    # --------------------------------------------------------------------------
    # Row A: clock PMOS, switches, latch PMOS and tail
    # --------------------------------------------------------------------------

    set switch_nets [kd1s::orient VDD on [fingers $size(switch_p)]]
    set latch_nets  [kd1s::orient on VDD [fingers $size(latch_p)]]
    kd1s::device XCKP  p $size(clock_p)  CK  [kd1s::orient VDD ckb [fingers $size(clock_p)]] down $at(XCKP)  $edge_a
    kd1s::device XSW1  p $size(switch_p) di1 $switch_nets                                     down $at(XSW1)  $edge_a
    kd1s::device XLP1  p $size(latch_p)  op  $latch_nets                                      down $at(XLP1)  $edge_a
    kd1s::device XTAIL p $size(tail_p)   ckb [kd1s::orient VDD tail [fingers $size(tail_p)]] down $at(XTAIL) $edge_a
    kd1s::device XLP2  p $size(latch_p)  on  [mirrored $latch_nets [fingers $size(latch_p)]]   down $at(XLP2)  $edge_a
    kd1s::device XSW2  p $size(switch_p) di2 [mirrored $switch_nets [fingers $size(switch_p)]] down $at(XSW2)  $edge_a

    set routes [dict create VDD [list rail $y_vdd_high] on {track A1} op {track A1} \
        tail {track A1} ckb {track A2}]
    foreach name {XCKP XSW1 XLP1 XTAIL XLP2 XSW2} {
        kd1s::wire_device $name $routes
    }

    # ckb runs under both latch outputs alike
    set ckb_drain [lindex [kd1s::get XCKP strips] [lindex [kd1s::strip_indices XCKP ckb] 0]]
    kd1s::hook A2 ckb [mirror $ckb_drain]

    kd1s::gate_to_column XCKP  CK
    kd1s::gate_to_column XSW1  di1
    kd1s::gate_to_column XTAIL ckb_c
    kd1s::gate_to_column XSW2  di2
    kd1s::gate_to_track  XLP1  AB_opx
    kd1s::gate_to_track  XLP2  AB_onx

    kd1s::drop ckb    A2
    kd1s::drop ckb_c  A2
    kd1s::drop on     A1
    kd1s::drop tail_l A1
    kd1s::drop tail_r A1
    kd1s::drop op     A1
    kd1s::drop on     AB_onx
    kd1s::drop op     AB_opx

    # --------------------------------------------------------------------------
    # Row B: input pair
    # --------------------------------------------------------------------------

    set counts [dict create A 0 B 0]
    set ends {}
    for {set k 0} {$k < $units} {incr k} {
        if {[lindex $pattern $k] eq "A"} {
            set half  A
            set drain di1
            set gate  VINT
            set name  XINP_[dict get $counts A]
        } else {
            set half  B
            set drain di2
            set gate  VCM
            set name  XINN_[dict get $counts B]
        }
        dict incr counts $half
        # tail on the outer strips, or the single drain towards the middle
        if {$unit_fingers % 2 == 0 || $k < $half_units} {
            set nets [list tail $drain]
        } else {
            set nets [list $drain tail]
        }
        kd1s::device $name p $unit_size $gate $nets up $unit_at($k) $edge_b
        kd1s::wire_device $name {tail {track B1} di1 {track B2} di2 {track B3}}
        foreach j [kd1s::strip_indices $name tail] {
            kd1s::strip_to_track $name $j B4
        }
        kd1s::gate_to_track $name $gate
        lappend ends {*}[kd1s::get $name strips]
    }

    # di1 and di2 both run the full row
    foreach {net track} {di1 B2 di2 B3} {
        kd1s::hook $track $net [tcl::mathfunc::min {*}$ends]
        kd1s::hook $track $net [tcl::mathfunc::max {*}$ends]
    }
    foreach net {VINT VCM} {
        set y [kd1s::track_y $net]
        kd1s::rect m2 0 [expr {$y - $kd1s::track_width / 2.0}] $cell_w [expr {$y + $kd1s::track_width / 2.0}]
    }

    kd1s::drop di1    B2
    kd1s::drop di2    B3
    foreach name {tail_l tail_r} {
        kd1s::drop $name B1
        kd1s::drop $name B4
    }

    # --------------------------------------------------------------------------
    # Row C: clock NMOS, reset, latch NMOS and latch tail
    # --------------------------------------------------------------------------

    set pair_nets [kd1s::orient on ltail [fingers $size(latch_n)]]
    kd1s::device XCKN   n $size(clock_n)      CK  [kd1s::orient VSS ckb [fingers $size(clock_n)]]        up $at(XCKN)   $edge_c
    kd1s::device XRST1  n $size(reset_n)      ckb $reset_nets                                            up $at(XRST1)  $edge_c
    kd1s::device XLN1   n $size(latch_n)      op  $pair_nets                                             up $at(XLN1)   $edge_c
    kd1s::device XLTAIL n $size(latch_tail_n) CK  [kd1s::orient ltail VSS [fingers $size(latch_tail_n)]] up $at(XLTAIL) $edge_c
    kd1s::device XLN2   n $size(latch_n)      on  [mirrored $pair_nets [fingers $size(latch_n)]]        up $at(XLN2)   $edge_c
    kd1s::device XRST2  n $size(reset_n)      ckb [mirrored $reset_nets $reset_fingers]                 up $at(XRST2)  $edge_c

    set routes [dict create VSS [list rail $y_vss] ckb {track C1} di1 {track C1} \
        di2 {track C1} ltail {track C1} on {track C2} op {track C2}]
    foreach name {XCKN XRST1 XLN1 XLTAIL XLN2 XRST2} {
        kd1s::wire_device $name $routes
    }

    kd1s::gate_to_column XCKN   CK
    kd1s::gate_to_track  XRST1  BC_ckb
    kd1s::gate_to_track  XLN1   BC_opx
    kd1s::gate_to_track  XLTAIL BC_ck
    kd1s::gate_to_track  XLN2   BC_onx
    kd1s::gate_to_track  XRST2  BC_ckb

    kd1s::drop CK    BC_ck
    kd1s::drop ckb_c BC_ckb
    kd1s::drop on    BC_onx
    kd1s::drop op    BC_opx
    kd1s::drop ckb   C1
    kd1s::drop di1   C1
    kd1s::drop di2   C1
    kd1s::drop on    C2
    kd1s::drop op    C2
    kd1s::column_reach CK [expr {$cell_h - $kd1s::column_width / 2.0}]

    # --------------------------------------------------------------------------
    # Rows D and E: set-reset latch
    # --------------------------------------------------------------------------

    set n_routes [dict create VSS [list rail $y_vss]]
    set p_routes [dict create VDD [list rail $y_vdd_low]]
    foreach net {db D} {
        dict set n_routes $net {track D1}
        dict set p_routes $net {track E1}
    }
    foreach net {n1 n2} {
        dict set n_routes $net {track D2}
    }
    set gate_track [dict create on T3 op T3 D T1 db T2]

    foreach {name kind gate nmos pmos links} $logic {
        set x $cell_at($name)
        kd1s::device X${name}N n $size(${kind}_n) $gate \
            [kd1s::orient {*}$nmos [fingers $size(${kind}_n)]] down $x $edge_d
        kd1s::device X${name}P p $size(${kind}_p) $gate \
            [kd1s::orient {*}$pmos [fingers $size(${kind}_p)]] up $x $edge_e
        kd1s::wire_device X${name}N $n_routes
        kd1s::wire_device X${name}P $p_routes

        # Gate link from the NMOS bar down to the PMOS bar
        set track [dict get $gate_track $gate]
        kd1s::stub $x $bar_d $bar_e
        kd1s::via1 $x [kd1s::track_y $track]
        kd1s::hook $track $gate $x

        # Output links in the gap after the cell
        foreach {net link_x} $link_at($name) {
            kd1s::stub $link_x [kd1s::track_y D1] [kd1s::track_y E1]
            set tracks {D1 E1}
            if {[dict exists $gate_track $net]} {
                lappend tracks [dict get $gate_track $net]
            }
            foreach track $tracks {
                kd1s::via1 $link_x [kd1s::track_y $track]
                kd1s::hook $track $net $link_x
            }
            if {$net eq "D"} {
                set x_d $link_x
            }
        }
    }
    kd1s::drop on T3
    kd1s::drop op T3

    # D leaves through the bottom rail on metal2
    kd1s::rect m2 [expr {$x_d - 0.15}] 0 [expr {$x_d + 0.15}] [kd1s::track_y E1]

    # --------------------------------------------------------------------------
    # Supply straps, tracks, columns and pins
    # --------------------------------------------------------------------------

    foreach name {VDDa VDDb} {
        foreach y $vdd_rails {
            kd1s::stack [kd1s::column_x $name] $y
            kd1s::column_reach $name $y
        }
    }

    kd1s::draw_tracks
    kd1s::draw_columns

    # Rail labels sit beside the contact row, on plain metal1.
    set beside [expr {$kd1s::rail_width / 2.0 - 0.07}]
    kd1s::pin VDD  m1 $centre [expr {$y_vdd_high + $beside}]
    kd1s::pin VDD  m1 $centre [expr {$y_vdd_low + $beside}]
    kd1s::pin VSS  m1 $centre [expr {$y_vss + $beside}]
    kd1s::pin VINT m2 $centre [kd1s::track_y VINT]
    kd1s::pin VCM  m2 $centre [kd1s::track_y VCM]
    kd1s::pin CK   m3 $x_ck [expr {$cell_h - 0.1}]
    kd1s::pin D    m2 $x_d 0.1

    puts [format "kd1s_comp: %.2f um x %.2f um = %.1f um2" $cell_w $cell_h [expr {$cell_w * $cell_h}]]
}

# ------------------------------------------------------------------------------
# Run from the project root
# ------------------------------------------------------------------------------

if {[catch {
    source cells/kd1s_lib.tcl
    source build/kd1s/sizes.tcl
    if {[file exists kd1s_comp.mag]} {
        error "a kd1s_comp.mag in [pwd] would be loaded instead of a new cell"
    }
    file delete build/gds/kd1s_comp.gds
    drc off
    load kd1s_comp -silent
    comp::draw
    file mkdir build/gds
    select top cell
    gds write build/gds/kd1s_comp.gds
} message]} {
    puts stderr "kd1s_comp.tcl: $::errorInfo"
    exit 1
}
quit -noprompt
