# Layout of the high-q biquad's core (netlist/hiq_core.spice), drawn by Magic in batch from the
# unit counts of design/units.json and the devices of the netlists:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hiq_core.tcl
# (make layout).  Writes build/layout/{hiq_caps,ota,hiq_core}.mag and .gds and their subcells:
# the capacitor array hiq_caps, the OTA alone (ota, as build/xschem/ota.spice), and the core
# hiq_core: both OTAs, every switch and the array.
#
# hiq_caps (netlist/hiq_core.spice): every hiq capacitor in one common-centroid array of
# cap_mim_m3_1 units from the kit's generator, with a ring of dummy units.
#  - The interior is R x C places.  The upper half is filled capacitor by capacitor in reading
#    order; a place (r, c) holds the p half when r is even and the n half when odd, and its
#    point mirror about the array's centre (an odd row for an even one, as R is even) holds the
#    same capacitor's other half.  Each capacitor thus has k units a half, interdigitated row by
#    row, and both halves' centroids lie on the array's centre: a linear gradient of the MIM's
#    thickness moves neither half nor any ratio.  Spare places and the ring are dummies with
#    both plates on vss.  A unit's neighbours in its row are of its own half: in a checkerboard
#    each unit's top plate lay beside the other half's bottom plates, which took 13% from h7.
#  - Under each row a channel holds one metal-2 track for each net of that row (all of the
#    row's half) and a last vss track the row's whole width, which shields the next row, of the
#    other half.  Each unit drops its top plate on metal 4 (via 3, then a metal-3 jog to via 2)
#    and its bottom plate on metal 3 (via 2) to its net's track: the same two stubs in every
#    unit, so both halves are routed alike.  The tracks' order (track_order) keeps the nets
#    whose charge goes straight into an integrator apart from the driven ones.  Vertical
#    metal-3 spines beside the array join each net's tracks, the p half's nets on the left, the
#    n half's on the right, and carry the port labels; they reach the array's top edge, where
#    the core's wiring takes them.
#  - In the core the same nets keep to the middle of each channel, and their vertical spines
#    lie together between two vss shield spines (draw_block's quiet nets).  With the
#    couplings this removes (1.5 pF in all onto those nets, 0.4 pF left, measured on the
#    extraction) every capacitor's extracted value is its units plus 5.2 to 5.7%.

set root [file normalize [file join [file dirname [info script]] ..]]

# ---------------------------------------------------------------- unit counts
proc read_units {path} {
    set f [open $path]
    set text [read $f]
    close $f
    set counts [dict create]
    foreach node {int2 int3} {
        if {![regexp "\"$node\": (\[0-9\]+)" $text -> n]} { error "no count for $node in $path" }
        dict set counts cf_$node $n
    }
    foreach {-> name n} [regexp -all -inline {"name": "(\w+)",[^\}]*?"units": (\d+)} $text] {
        dict set counts $name $n
    }
    foreach key {w_um l_um} {
        if {![regexp "\"$key\": (\[0-9.\]+)" $text -> v]} { error "no $key in $path" }
        dict set counts $key $v
    }
    return $counts
}
set counts [read_units $root/design/units.json]

# capacitors of hiq: name, then the p half's top and bottom plate nets, then the n half's
set caps {
    {cf_int2  vg2p  o2p     vg2n  o2n}
    {pcc_int2 o2p   pcc2_fp o2n   pcc2_fn}
    {h5       h5_tp h5_bp   h5_tn h5_bn}
    {h1       h1_tp h1_bp   h1_tn h1_bn}
    {h7       h7_tp h7_bp   h7_tn h7_bn}
    {h2       h2_tp h2_bp   h2_tn h2_bn}
    {h3       vg3n  h3_bp   vg3p  h3_bn}
    {h6       h6_tp h6_bp   h6_tn h6_bn}
    {cf_int3  vg3p  o3p     vg3n  o3n}
}
set total 0
foreach cap $caps {
    set name [lindex $cap 0]
    if {![dict exists $counts $name]} { error "no unit count for $name" }
    incr total [dict get $counts $name]
}

# interior columns (even) and rows (even) for 2 * total units
set C 30
set R [expr {2 * int(ceil($total / double($C)))}]

# ---------------------------------------------------------------- geometry (um)
# unit cell as the generator draws it about its origin (w = l = 7): metal-3 bottom plate
# x -4.43..4.43, y -3.7..3.7; metal-4 top plate x -4.035..2.575, y -3.305..3.305
set px 10.4            ;# column pitch: a MIM 1.34 um or more from its neighbour's bottom plate (capm.11)
set plate_y 3.7        ;# half height of the bottom plate
set row_gap 1.4        ;# bottom plate to the first track and the last track to the next plate, so
                       ;# that the channel's metal-3 pads keep 1.34 um from either row's MIM (capm.11)
set tw 0.4             ;# track width (metal 2)
set tp 0.8             ;# track pitch
set xt -3.0            ;# x of the top-plate stub (metal 4)
set xj -1.8            ;# x of its via 2, after a metal-3 jog
set xb 3.0             ;# x of the bottom-plate stub (metal 3)
set sw 0.4             ;# stub width
set spine_w 0.6
set spine_p 1.2

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# a via: its two metals as 0.6 um pads round a 0.32 um contact
proc via {layer x y} {
    set metals [dict get {via2 {m2 m3} via3 {m3 m4}} $layer]
    foreach m $metals {
        rect $m [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    rect $layer [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# ---------------------------------------------------------------- placement
# place (r, c) over the whole array, ring included: r = 0 is the top row
set NR [expr {$R + 2}]
set NC [expr {$C + 2}]
for {set r 0} {$r < $NR} {incr r} {
    for {set c 0} {$c < $NC} {incr c} {
        set place($r,$c) {vss vss dummy}
    }
}
set slot 0
set half_slots [expr {$R * $C / 2}]
foreach cap $caps {
    lassign $cap name tpn bpn tnn bnn
    set k [dict get $counts $name]
    for {set i 0} {$i < $k} {incr i} {
        set r [expr {$slot / $C}]
        set c [expr {$slot % $C}]
        set mr [expr {$R - 1 - $r}]
        set mc [expr {$C - 1 - $c}]
        if {$r % 2 == 0} {
            set place([expr {$r + 1}],[expr {$c + 1}]) [list $tpn $bpn $name]
            set place([expr {$mr + 1}],[expr {$mc + 1}]) [list $tnn $bnn $name]
        } else {
            set place([expr {$r + 1}],[expr {$c + 1}]) [list $tnn $bnn $name]
            set place([expr {$mr + 1}],[expr {$mc + 1}]) [list $tpn $bpn $name]
        }
        incr slot
    }
}
if {$slot > $half_slots} { error "array too small" }

# order of a channel's tracks and of the spines: top-plate nets first, then vss, then the
# bottom-plate nets, so that no capacitor's two plates run side by side
set top_nets {}
foreach cap $caps { lappend top_nets [lindex $cap 1] [lindex $cap 3] }
proc plate_order {nets} {
    global top_nets
    set tops {}
    set others {}
    foreach n [lsort $nets] {
        if {[lsearch -exact $top_nets $n] >= 0} { lappend tops $n } elseif {$n eq "vss"} { set v $n } else { lappend others $n }
    }
    if {[info exists v]} { lappend tops $v }
    return [concat $tops $others]
}

# order of a channel's tracks.  The nets whose charge goes straight into an integrator (the
# virtual grounds and the branches' top plates, which are on a virtual ground or on vcm, and
# h3's bottom plates, which float while h3 holds) come first; then vss; then the nets that the
# amplifiers and switches drive (the outputs and the other bottom plates).  The first group is
# the p half's nets in name order, then the n half's reversed, with h3's bottom plates in the
# middle beside their own top plates (int3's virtual grounds, crossed); the second group is the
# n half's in name order, then the p half's reversed.  A channel of the array holds one half;
# the core's channels hold both (channel_side).
proc half_lists {nets} {
    set ps {}
    set ns {}
    foreach n [lsort $nets] {
        if {[string match *p $n]} { lappend ps $n } elseif {[string match *n $n]} { lappend ns $n } else {
            error "array net $n is in neither half"
        }
    }
    return [list $ps $ns]
}
# the quiet nets: the top plates but the outputs (o2p, o2n: PCC's top plate), and h3's bottom plates
proc is_quiet {n} {
    global top_nets
    return [expr {[string match h3_b* $n] || ([lsearch -exact $top_nets $n] >= 0 && ![string match o* $n])}]
}
# the quiet nets of a list in track_order's order; h3's n half's bottom plate beside vg3p, its p
# half's beside vg3n
proc quiet_order {nets} {
    set held {}
    set rest {}
    foreach n $nets { if {[string match h3_b* $n]} { lappend held $n } else { lappend rest $n } }
    lassign [half_lists $rest] qp qn
    return [concat $qp [lsort $held] [lreverse $qn]]
}
proc track_order {nets} {
    set quiet {}
    set driven {}
    set v {}
    foreach n $nets {
        if {$n eq "vss"} { set v $n } elseif {[is_quiet $n]} { lappend quiet $n } else { lappend driven $n }
    }
    lassign [half_lists $driven] dp dn
    return [concat [quiet_order $quiet] $v $dn [lreverse $dp]]
}

# tracks of each row's channel, and the channel height from the fullest row
set maxt 0
for {set r 0} {$r < $NR} {incr r} {
    set nets {}
    for {set c 0} {$c < $NC} {incr c} {
        foreach n [lrange $place($r,$c) 0 1] {
            if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
        }
    }
    # a last vss track, the row's whole width, shields the next row's units (the other half)
    set tracks($r) [concat [track_order $nets] vss]
    set maxt [expr {max($maxt, [llength $tracks($r)])}]
}
set py [expr {2 * $plate_y + 2 * $row_gap + $maxt * $tp}]

# ---------------------------------------------------------------- unit cell
cd $root
file mkdir build/layout
cd build/layout
# draw from nothing: a cell left from an earlier run would be painted over
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
load hiq_mimunit
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w [dict get $counts w_um] l [dict get $counts l_um] nx 1 ny 1]]
save hiq_mimunit

# ---------------------------------------------------------------- array
load hiq_caps
box 0 0 0 0
set spines_l {}
set spines_r {}
for {set r 0} {$r < $NR} {incr r} {
    set yc [expr {-$r * $py}]
    set ch_top [expr {$yc - $plate_y - $row_gap}]
    for {set c 0} {$c < $NC} {incr c} {
        set xc [expr {$c * $px}]
        box [g $xc]um [g $yc]um [g $xc]um [g $yc]um
        getcell hiq_mimunit child 0 0
        lassign $place($r,$c) topnet botnet
        set tt [lsearch -exact $tracks($r) $topnet]
        set tb [lsearch -exact $tracks($r) $botnet]
        set ytt [expr {$ch_top - $tw / 2 - $tt * $tp}]
        set ytb [expr {$ch_top - $tw / 2 - $tb * $tp}]
        # top plate: metal 4 down to via 3, metal-3 jog to via 2 on the track
        set x [expr {$xc + $xt}]
        lappend xs($r,$topnet) [expr {$xc + $xj}]
        rect m4 [expr {$x - $sw / 2}] [expr {$ytt - $sw / 2}] [expr {$x + $sw / 2}] [expr {$yc - 3.0}]
        via via3 $x $ytt
        rect m3 [expr {$x - $sw / 2}] [expr {$ytt - $sw / 2}] [expr {$xc + $xj + $sw / 2}] [expr {$ytt + $sw / 2}]
        via via2 [expr {$xc + $xj}] $ytt
        # bottom plate: metal 3 down to via 2 on the track
        set x [expr {$xc + $xb}]
        lappend xs($r,$botnet) $x
        rect m3 [expr {$x - $sw / 2}] [expr {$ytb - $sw / 2}] [expr {$x + $sw / 2}] [expr {$yc - $plate_y + 0.2}]
        via via2 $x $ytb
    }
    set i 0
    foreach net $tracks($r) {
        lappend ys($net) [expr {$ch_top - $tw / 2 - $i * $tp}]
        incr i
    }
}

# spines: p half and vss on the left, n half on the right
set nets [lsort [array names ys]]
foreach net [plate_order $nets] {
    if {[string match *n $net]} { lappend spines_r $net } else { lappend spines_l $net }
}
set x_left [expr {-$px / 2 - 1.5}]
set x_right [expr {($NC - 1) * $px + $px / 2 + 1.5}]
set y_top [expr {$plate_y + 1.2}]
set xl_end [expr {$x_left - [llength $spines_l] * $spine_p}]
set xr_end [expr {$x_right + [llength $spines_r] * $spine_p}]
foreach {side list} [list l $spines_l r $spines_r] {
    set i 0
    foreach net $list {
        if {$side eq "l"} {
            set x [expr {$x_left - $spine_p / 2 - $i * $spine_p}]
        } else {
            set x [expr {$x_right + $spine_p / 2 + $i * $spine_p}]
        }
        set lo [tcl::mathfunc::min {*}$ys($net)]
        set hi [tcl::mathfunc::max {*}$ys($net)]
        # up to the array's top edge, where the core's wiring takes the net
        rect m3 [expr {$x - $spine_w / 2}] [expr {$lo - 0.3}] [expr {$x + $spine_w / 2}] $y_top
        set spine_top($net) $y_top
        foreach y $ys($net) {
            via via2 $x $y
        }
        set spine_x($net) $x
        incr i
    }
}
# tracks: from the net's spine to its farthest via in the row, no farther, which keeps the
# coupling of neighbouring tracks and their load on the substrate small
for {set r 0} {$r < $NR} {incr r} {
    set ch_top [expr {-$r * $py - $plate_y - $row_gap}]
    set i 0
    foreach net $tracks($r) {
        set y [expr {$ch_top - $tw / 2 - $i * $tp}]
        if {$i == [llength $tracks($r)] - 1} {
            # the shield
            rect m2 [expr {$spine_x($net) - 0.3}] [expr {$y - $tw / 2}] [expr {($NC - 1) * $px + $px / 2}] [expr {$y + $tw / 2}]
        } elseif {$spine_x($net) < 0} {
            set x2 [expr {[tcl::mathfunc::max {*}$xs($r,$net)] + 0.3}]
            rect m2 [expr {$spine_x($net) - 0.3}] [expr {$y - $tw / 2}] $x2 [expr {$y + $tw / 2}]
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$xs($r,$net)] - 0.3}]
            rect m2 $x1 [expr {$y - $tw / 2}] [expr {$spine_x($net) + 0.3}] [expr {$y + $tw / 2}]
        }
        incr i
    }
}

# ports: a label on each spine's top end, on metal 3, in the order of netlist/hiq_core.spice
set order {vg2p vg2n o2p o2n vg3p vg3n o3p o3n h1_tp h1_tn h1_bp h1_bn h5_tp h5_tn h5_bp h5_bn
    h6_tp h6_tn h6_bp h6_bn h2_tp h2_tn h2_bp h2_bn h3_bp h3_bn h7_tp h7_tn h7_bp h7_bn
    pcc2_fp pcc2_fn vss}
if {[lsort $order] ne $nets} { error "array nets $nets are not the ports $order" }
set idx 1
foreach net $order {
    set x $spine_x($net)
    set y $spine_top($net)
    box [g [expr {$x - $spine_w / 2}]]um [g [expr {$y - 0.6}]]um [g [expr {$x + $spine_w / 2}]]um [g $y]um
    label $net c m3
    port make $idx
    incr idx
}

select top cell
puts "hiq_caps: $R x $C places and the ring, $total units a half, [expr {$R * $C / 2 - $total}] spare a half, $maxt tracks a channel"
puts "hiq_caps bbox (internal units of 5 nm): [box values]"
# for the core: the array's outline and each port's point on its spine's top, in um
set arr_bb {}
foreach v [box values] { lappend arr_bb [expr {$v / 200.0}] }
set arr_terms {}
foreach net $order { lappend arr_terms [list $net $spine_x($net) [expr {$y_top - 0.3}]] }
set arr_ports $order
save hiq_caps
gds write hiq_caps.gds

# ================================================================ transistor blocks
# A block is rows of devices from the kit's generators, each device its own subcell: MOS with
# nf = 1 (as the schematics draw them), a tap ring of its own (guard ring: p taps round an nfet,
# n taps and its well round a pfet) with metal 1 on the ring's lower side, the gate contact on
# top; MIM units as in the array.  Each terminal leaves on a vertical metal-2 stub: drain,
# source and ring down to the channel under the row, gate up to the channel over it.  A channel
# holds one metal-3 track a net and direction (the downward stubs' tracks over the upward ones,
# so the two never cross), and each track runs left to its net's metal-4 spine beside the block,
# which carries the port label.  Each OTA's devices take rows of their own inside a substrate
# guard ring of p taps; the switches share rows; the capacitor array is the last row, its ports
# entering the channel over it.  An OTA is drawn in mirror image (draw_block's mirrored groups):
# its common devices in rows of their own, each p-half device at its n twin's mirror place about
# the row's centre with the twin flipped, and the channels' tracks and the spines in mirror order
# (channel_side, pair_groups), so that every coupling between its halves has its mirror.

# a SPICE file's subcircuits: name -> {ports defaults lines}
proc read_spice {path subs_var} {
    upvar $subs_var subs
    set f [open $path]
    set text [read $f]
    close $f
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cur ""
    foreach line $lines {
        # quoted expressions (junction areas and perimeters) are not needed here
        regsub -all {'[^']*'} [string tolower $line] 0 line
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt"} {
            set cur [lindex $words 1]
            set ports {}
            set defaults {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] > 0} {
                    lassign [split $w =] k v
                    dict set defaults $k $v
                } else {
                    lappend ports $w
                }
            }
            dict set subs $cur [list $ports $defaults {}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string index [lindex $words 0] 0] eq "x"} {
            set entry [dict get $subs $cur]
            lset entry 2 [concat [lindex $entry 2] [list $words]]
            dict set subs $cur $entry
        }
    }
}

proc param_value {expr params} {
    set e [string trim $expr "{}'"]
    if {[dict exists $params $e]} { return [dict get $params $e] }
    if {[string is double -strict $e]} { return $e }
    error "can't evaluate $expr"
}

# the devices of subcircuit sub, flattened: {name model net... w l}; nets of the instance that
# are ports of sub take the caller's names, the others the instance path
proc flatten {subs sub prefix netmap params keep} {
    lassign [dict get $subs $sub] ports defaults lines
    set params [dict merge $defaults $params]
    set devices {}
    foreach words $lines {
        set name [lindex $words 0]
        set nets {}
        set kv {}
        set model ""
        foreach w [lrange $words 1 end] {
            if {[string first = $w] > 0} {
                lassign [split $w =] k v
                dict set kv $k $v
            } else {
                lappend nets $w
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach n $nets {
            if {[dict exists $netmap $n]} {
                lappend mapped [dict get $netmap $n]
            } elseif {$prefix eq ""} {
                lappend mapped $n
            } else {
                lappend mapped "${prefix}/$n"
            }
        }
        set path [expr {$prefix eq "" ? $name : "$prefix/$name"}]
        if {[string match sky130_fd_pr__* $model]} {
            lappend devices [list $path $model $mapped [param_value [dict get $kv w] $params] \
                [param_value [dict get $kv l] $params]]
        } elseif {[lsearch -exact $keep $model] >= 0} {
            lappend devices [list $path $model $mapped 0 0]
        } else {
            set sports [lindex [dict get $subs $model] 0]
            set map {}
            foreach p $sports n $mapped { dict set map $p $n }
            set sp {}
            dict for {k v} $kv { dict set sp $k [param_value $v $params] }
            set devices [concat $devices [flatten $subs $model $path $map $sp $keep]]
        }
    }
    return $devices
}

# connected metal-1 shapes of a saved cell, as bounding boxes in um
proc m1_groups {magfile} {
    set f [open $magfile]
    set on 0
    set rects {}
    foreach line [split [read $f] "\n"] {
        if {[string match "<< *" $line]} { set on [string equal $line "<< metal1 >>"]; continue }
        if {$on && [lindex $line 0] eq "rect"} { lappend rects [lrange $line 1 4] }
    }
    close $f
    set groups {}
    foreach r $rects {
        set merged [list $r]
        set rest {}
        foreach gr $groups {
            set touch 0
            foreach a $gr {
                foreach b $merged {
                    if {[lindex $a 0] <= [lindex $b 2] && [lindex $b 0] <= [lindex $a 2] &&
                        [lindex $a 1] <= [lindex $b 3] && [lindex $b 1] <= [lindex $a 3]} { set touch 1 }
                }
            }
            if {$touch} { set merged [concat $merged $gr] } else { lappend rest $gr }
        }
        set groups [concat $rest [list $merged]]
    }
    set boxes {}
    foreach gr $groups {
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        foreach r $gr {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
        lappend boxes [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
    return $boxes
}

# a MOS subcell from the generator, once per model and size; its outline and the points where
# its terminals leave, relative to its origin: {bbox {d x y} {g x y} {s x y} {b x y}}
proc mos_cell {model w l} {
    global mos_cells
    set name [string map {. p} "hiq_[string range $model 14 end]_w${w}_l${l}"]
    if {[info exists mos_cells($name)]} { return [list $name $mos_cells($name)] }
    load $name
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf 1 guard 1 topc 1 botc 0 viagb 100]]
    select top cell
    set bb {}
    foreach v [box values] { lappend bb [expr {$v / 200.0}] }
    save $name
    set groups [lsort -real -index 1 [m1_groups $name.mag]]
    if {[llength $groups] != 4} { error "$name: [llength $groups] metal-1 shapes, not 4" }
    # lowest: the ring's bar; highest top: the gate contact; the other two: the diffusions
    set ring [lindex $groups 0]
    set rest [lsort -real -index 3 [lrange $groups 1 end]]
    set gate [lindex $rest end]
    set sd [lsort -real -index 0 [lrange $rest 0 1]]
    set pts {}
    # the two vias 0.16 um or more apart (short channels put the strips closer)
    foreach b $sd sign {-1 1} {
        set x [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
        if {abs($x) < 0.24} { set x [expr {$sign * 0.24}] }
        lappend pts [list $x [expr {[lindex $b 1] + 0.2}]]
    }
    # the gate's via sits over its contact, clear of the diffusions' metal
    set gpt [list [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}] [expr {[lindex $gate 3] + 0.1}]]
    set bpt [list [expr {[lindex $ring 0] + 0.065}] [expr {([lindex $ring 1] + [lindex $ring 3]) / 2}]]
    set mos_cells($name) [list $bb [lindex $pts 1] $gpt [lindex $pts 0] $bpt]
    return [list $name $mos_cells($name)]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2s {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# the other half's name of a differential net (a name ending in p or n whose mirror is in nets),
# or "" for a net common to both halves
proc mirror_net {n nets} {
    set last [string index $n end]
    if {$last ni {p n}} { return "" }
    set m "[string range $n 0 end-1][expr {$last eq "p" ? "n" : "p"}]"
    return [expr {[lsearch -exact $nets $m] >= 0 ? $m : ""}]
}
# nets split into the common ones, in their order, and groups of a differential pair (p half
# first) or a lone half, in the order of their first net
proc pair_groups {nets} {
    set common {}
    set groups {}
    set done {}
    foreach n $nets {
        if {[lsearch -exact $done $n] >= 0} continue
        set half [string index $n end]
        if {$half ni {p n}} { lappend common $n; continue }
        set m [mirror_net $n $nets]
        if {$m eq ""} {
            set other "[string range $n 0 end-1][expr {$half eq "p" ? "n" : "p"}]"
            # a half whose mirror is not here stands alone between shields; a net with no
            # mirror anywhere (vbp) is common
            if {[info exists ::all_nets] && [lsearch -exact $::all_nets $other] >= 0} {
                lappend groups [list $n]
            } else {
                lappend common $n
            }
            lappend done $n
            continue
        }
        lappend groups [expr {$half eq "p" ? [list $n $m] : [list $m $n]}]
        lappend done $n $m
    }
    return [list $common $groups]
}

# the clock and reset nets that switch rail to rail (the last part of a flattened name)
set clock_nets {p1 p1b p2 p2b p1e p1eb p2e p2eb rst rstb}
proc is_clock {n} { return [expr {[lindex [split $n /] end] in $::clock_nets}] }

# one side of a channel's tracks: the other nets, vss, the quiet nets (quiet_first: the reverse).
# Where the other nets hold differential ones or clocks, they are drawn as a mirror image: the p
# halves first, then the common nets, then the n halves in reverse order, so that each track's
# neighbours at every distance are the mirrors of its twin's and each coupling between two
# tracks has its mirror; the common nets' analog ones and their clocks lie apart, and vss shield
# tracks (=vss) part each group from the next, so that no clock runs beside an analog net
# (doc/failures.md, The drawn OTA's common-mode feedback reads the differential signal).
proc channel_side {nets quiet quiet_first} {
    set q {}
    set o {}
    set v {}
    foreach n $nets {
        if {[lsearch -exact $quiet $n] >= 0} { lappend q $n } elseif {$n eq "vss"} { set v $n } else { lappend o $n }
    }
    set q [quiet_order $q]
    lassign [pair_groups $o] common groups
    set clocks {}
    set analog {}
    foreach n $common { if {[is_clock $n]} { lappend clocks $n } else { lappend analog $n } }
    if {$groups eq {} && ($clocks eq {} || $analog eq {})} {
        if {$quiet_first} { return [concat $q $v $o] }
        return [concat $o $v $q]
    }
    set ps {}
    set ns {}
    foreach grp $groups {
        foreach n $grp {
            if {[string index $n end] eq "p"} { lappend ps $n } else { set ns [linsert $ns 0 $n] }
        }
    }
    set mid {}
    foreach part [list $ps $analog $clocks $ns] {
        if {$part eq {}} continue
        if {$mid ne {}} { lappend mid =vss }
        set mid [concat $mid $part]
    }
    if {$v eq ""} { set v =vss }
    if {$quiet_first} { return [concat $q $v $mid] }
    return [concat $mid $v $q]
}

# devices in rows of at most row_w um, in their order, as many to a row as fit; widths: each
# device's width in a row, by name
proc pack_rows {devices widths row_w} {
    set rows {}
    set row {}
    set width 0
    foreach d $devices {
        set cw [dict get $widths [lindex $d 0]]
        if {$width + $cw > $row_w && $row ne {}} { lappend rows $row; set row {}; set width 0 }
        lappend row $d
        set width [expr {$width + $cw}]
    }
    if {$row ne {}} { lappend rows $row }
    return $rows
}

# draw a block: devices {name model nets w l} in rows of at most row_w um, nfets, pfets and
# MIM units in rows of their own; the nets in ports are labelled as ports, in that order.
# mirrored: the groups (an OTA: "top" for the OTA alone, its instance name in the core) drawn in
# mirror image.
# quiet: the nets whose charge goes straight into an integrator (track_order's first group); in
# the channels they keep to the middle and their spines lie together, in mirror order, between
# two vss shield spines
proc draw_block {cell devices ports row_w rings mirrored {quiet {}}} {
    global px mos_cells arr_bb arr_terms arr_ports
    # rows of {device subcell bbox gap}, each group of devices (the first part of their
    # instance path: an OTA) in rows of its own
    set rows {}
    set row_group {}
    set array {}
    set groups {}
    foreach d $devices {
        if {[lindex $d 1] eq "hiq_caps"} { set array $d; continue }
        set grp [expr {[string first / [lindex $d 0]] > 0 ? [lindex [split [lindex $d 0] /] 0] : "top"}]
        if {![string match xota* $grp]} { set grp top }
        if {[lsearch -exact $groups $grp] < 0} { lappend groups $grp }
        lappend members($grp) $d
    }
    set ::all_nets {}
    foreach d $devices { foreach n [lindex $d 2] { if {$n ni $::all_nets} { lappend ::all_nets $n } } }
    # each device's subcell, outline and the gap after it, and the width it takes in a row
    set widths [dict create]
    foreach d $devices {
        lassign $d name model nets w l
        if {$model eq "hiq_caps"} continue
        if {[string match sky130_fd_pr__*cap* $model]} {
            set cellof($name) [list hiq_mimunit [list [expr {-$px / 2}] -6.0 [expr {$px / 2}] 5.2] 0.0]
        } else {
            set c [lindex [mos_cell $model $w $l] 0]
            set cellof($name) [list $c [lindex $mos_cells($c) 0] [expr {[string match *pfet* $model] ? 1.4 : 0.6}]]
        }
        lassign $cellof($name) c bb gap
        dict set widths $name [expr {[lindex $bb 2] - [lindex $bb 0] + $gap}]
    }
    foreach grp $groups {
        foreach kind {nfet pfet cap} {
            set kd {}
            foreach d $members($grp) {
                if {[string match sky130_fd_pr__*${kind}* [lindex $d 1]]} { lappend kd $d }
            }
            # rows of devices: in order, as many as fit; in a mirrored group (an OTA) the
            # devices common to both halves first, then rows that hold p-half devices from the
            # left and, at each one's mirror place about the row's centre, its n-half twin drawn
            # mirrored (flipped), so that every coupling between neighbours, their stubs and
            # the tracks mirrors too
            set seq {}
            if {[lsearch -exact $mirrored $grp] >= 0} {
                set kn {}
                foreach d $kd { foreach n [lindex $d 2] { lappend kn $n } }
                set mid {}
                set pairs {}
                set used {}
                foreach d $kd {
                    set m {}
                    foreach n [lindex $d 2] {
                        set mn [mirror_net $n $kn]
                        lappend m [expr {$mn eq "" ? $n : $mn}]
                    }
                    if {$m eq [lindex $d 2]} { lappend mid $d; continue }
                    set first ""
                    foreach n [lindex $d 2] mn $m { if {$n ne $mn} { set first $n; break } }
                    if {[string index $first end] ne "p"} continue
                    set partner {}
                    foreach e $kd {
                        if {[lindex $e 0] ni $used && [lindex $e 2] eq $m && [lrange $e 3 4] eq [lrange $d 3 4] &&
                            [lindex $e 1] eq [lindex $d 1]} {
                            set partner $e
                            break
                        }
                    }
                    if {$partner eq ""} { error "$cell: [lindex $d 0] has no mirror device" }
                    lappend pairs [list $d $partner]
                    lappend used [lindex $partner 0]
                    set flip([lindex $partner 0]) 1
                }
                if {[llength $pairs] * 2 + [llength $mid] != [llength $kd]} { error "$cell: the $kind devices of $grp do not pair" }
                set seq [pack_rows $mid $widths $row_w]
                set lrow {}
                set rrow {}
                set width 0
                foreach pr $pairs {
                    set cw [expr {2 * [dict get $widths [lindex $pr 0 0]]}]
                    if {$width + $cw > $row_w && $lrow ne {}} {
                        lappend seq [concat $lrow $rrow]
                        set lrow {}
                        set rrow {}
                        set width 0
                    }
                    lappend lrow [lindex $pr 0]
                    set rrow [linsert $rrow 0 [lindex $pr 1]]
                    set width [expr {$width + $cw}]
                }
                if {$lrow ne {}} { lappend seq [concat $lrow $rrow] }
            } else {
                set seq [pack_rows $kd $widths $row_w]
            }
            foreach r $seq {
                set row {}
                foreach d $r {
                    lassign $cellof([lindex $d 0]) c bb gap
                    lappend row [list $d $c $bb $gap]
                }
                lappend rows [list $kind $row]
                lappend row_group $grp
            }
        }
    }
    # the capacitor array last, its ports reached from the channel over it
    if {$array ne {}} {
        lappend rows [list array [list [list $array hiq_caps $arr_bb 0.0]]]
        lappend row_group array
    }
    set nrows [llength $rows]
    # a ringed group keeps 2 um clear over its first row and under its last for the ring
    for {set i 0} {$i < $nrows} {incr i} {
        set grp [lindex $row_group $i]
        set ringed [expr {[lsearch -exact $rings $grp] >= 0}]
        set ring_top($i) [expr {$ringed && ($i == 0 || [lindex $row_group [expr {$i - 1}]] ne $grp)}]
        set ring_bot($i) [expr {$ringed && [lindex $row_group [expr {$i + 1}]] ne $grp}]
    }
    # each channel's tracks: those of the stubs coming down from the row over it, then those
    # of the gates coming up from the row under it
    for {set i 0} {$i <= $nrows} {incr i} { set down($i) {}; set up($i) {} }
    set i 0
    foreach rw $rows {
        lassign $rw kind row
        foreach it $row {
            set nets [lindex $it 0 2]
            if {$kind eq "array"} {
                set dn {}
                set up($i) [concat $up($i) $nets]
            } elseif {$kind eq "cap"} {
                set dn $nets
            } else {
                set dn [list [lindex $nets 0] [lindex $nets 2] [lindex $nets 3]]
                lappend up($i) [lindex $nets 1]
            }
            set down([expr {$i + 1}]) [concat $down([expr {$i + 1}]) $dn]
        }
        incr i
    }
    set tp 1.0
    set margin 0.8
    set nshield 0
    set y 0.0
    for {set i 0} {$i <= $nrows} {incr i} {
        # the quiet nets of both lists meet in the channel's middle, vss between them and the rest
        set down($i) [channel_side [lsort -unique $down($i)] $quiet 0]
        set up($i) [channel_side [lsort -unique $up($i)] $quiet 1]
        # each vss shield track its own name (=vss#k), on the vss spine
        foreach dir {down up} {
            set named {}
            foreach n [set ${dir}($i)] {
                if {$n eq "=vss"} { set n "=vss#[incr nshield]" }
                lappend named $n
            }
            set ${dir}($i) $named
        }
        if {[info exists ::env(HIQ_TRACE)]} { puts "CHANNEL $cell $i down $down($i) up $up($i)" }
        set k 0
        foreach n $down($i) { set ty($i,d,$n) [expr {$y - $margin - $k * $tp}]; incr k }
        foreach n $up($i) { set ty($i,u,$n) [expr {$y - $margin - $k * $tp}]; incr k }
        set y [expr {$y - 2 * $margin - max(0, $k - 1) * $tp}]
        if {$i < $nrows} {
            lassign [lindex $rows $i] kind row
            set h 0
            foreach it $row { set h [expr {max($h, [lindex $it 2 3] - [lindex $it 2 1])}] }
            if {$ring_top($i)} { set y [expr {$y - 2.0}] }
            set rtop($i) $y
            set rbot($i) [expr {$y - $h}]
            set y [expr {$y - $h}]
            if {$ring_bot($i)} { set y [expr {$y - 2.0}] }
        }
    }
    load $cell
    # cells and stubs
    array set xmax {}
    set i 0
    foreach rw $rows {
        lassign $rw kind row
        set x 0.0
        foreach it $row {
            lassign $it d c bb gap
            lassign $d name model nets
            # a flipped cell's outline is its own mirrored about its origin
            set fl [expr {[info exists flip($name)] ? -1 : 1}]
            set ox [expr {$fl > 0 ? $x - [lindex $bb 0] : $x + [lindex $bb 2]}]
            set oy [expr {$rbot($i) - [lindex $bb 1]}]
            box [g $ox]um [g $oy]um [g $ox]um [g $oy]um
            if {$fl < 0} { getcell $c h child 0 0 } else { getcell $c child 0 0 }
            if {[info exists ::env(HIQ_TRACE)]} { puts "PLACE $cell $name $c $ox $oy $bb" }
            set ends {}
            if {$kind eq "array"} {
                # each port of the array: via 2 on its spine's top, metal 2 up
                foreach term $arr_terms n $nets {
                    lassign $term pn tx tyy
                    set sx [expr {$ox + $tx}]
                    set sy [expr {$oy + $tyy}]
                    via2s $sx $sy
                    lappend ends [list u $n $sx $sy]
                }
            } elseif {$kind eq "cap"} {
                lassign $nets tn bn
                # top plate: metal 4 down past the bottom plate, via 3, metal-3 jog, via 2 (a
                # flipped unit's stubs mirrored, fl = -1)
                set sx [expr {$ox - $fl * 3.0}]
                set sy [expr {$oy - 5.5}]
                rect m4 [expr {$sx - 0.2}] [expr {$sy - 0.3}] [expr {$sx + 0.2}] [expr {$oy - 3.0}]
                via via3 $sx $sy
                set jx [expr {$ox - $fl * 1.6}]
                rect m3 [expr {min($sx - 0.3 * $fl, $jx)}] [expr {$sy - 0.2}] [expr {max($sx - 0.3 * $fl, $jx)}] [expr {$sy + 0.2}]
                via2s [expr {$ox - $fl * 1.8}] $sy
                lappend ends [list d $tn [expr {$ox - $fl * 1.8}] $sy]
                # bottom plate: metal 3 down, via 2
                set bx [expr {$ox + $fl * 3.0}]
                set by [expr {$oy - 4.6}]
                rect m3 [expr {$bx - 0.2}] [expr {$by - 0.2}] [expr {$bx + 0.2}] [expr {$oy - 3.5}]
                via2s $bx $by
                lappend ends [list d $bn $bx $by]
            } else {
                lassign $mos_cells($c) bbx dpt gpt spt bpt
                lassign $nets dn gn sn bn
                foreach pt [list $dpt $gpt $spt $bpt] n [list $dn $gn $sn $bn] dir {d u d d} {
                    set sx [expr {$ox + $fl * [lindex $pt 0]}]
                    set sy [expr {$oy + [lindex $pt 1]}]
                    via1 $sx $sy
                    lappend ends [list $dir $n $sx $sy]
                }
            }
            # each stub on metal 2 to its track, via 2 there
            foreach e $ends {
                lassign $e dir n sx sy
                set ch [expr {$dir eq "d" ? $i + 1 : $i}]
                set yt $ty($ch,$dir,$n)
                if {$dir eq "d"} {
                    rect m2 [expr {$sx - 0.14}] [expr {$yt - 0.2}] [expr {$sx + 0.14}] [expr {$sy + 0.1}]
                } else {
                    rect m2 [expr {$sx - 0.14}] [expr {$sy - 0.1}] [expr {$sx + 0.14}] [expr {$yt + 0.2}]
                }
                via2s $sx $yt
                set key $ch,$dir,$n
                if {![info exists xmax($key)] || $sx > $xmax($key)} { set xmax($key) $sx }
            }
            set x [expr {$x + [lindex $bb 2] - [lindex $bb 0] + $gap}]
        }
        set rwidth($i) $x
        incr i
    }
    # the shields and the tracks of the differential nets run as far as their channel's
    # farthest track: a stub then crosses the same tracks wherever it stands, so a p stub and
    # its n twin cross mirror sets of tracks
    for {set i 0} {$i <= $nrows} {incr i} {
        foreach dir {d u} lst [list $down($i) $up($i)] {
            set far -1e9
            foreach n $lst {
                if {[info exists xmax($i,$dir,$n)]} { set far [expr {max($far, $xmax($i,$dir,$n))}] }
            }
            lassign [pair_groups $lst] common
            foreach n $lst {
                if {[info exists xmax($i,$dir,$n)] && $n ni $common && $n ne "vss" && $n ni $quiet} { set xmax($i,$dir,$n) $far }
                if {[string match =vss#* $n]} { set xmax($i,$dir,$n) $far }
            }
        }
    }
    # a substrate guard ring of p taps (the generator's) round each ringed group, 1 um clear of
    # its rows; the stubs and tracks cross it on metal 2 and 3
    foreach grp $rings {
        set first -1
        set last -1
        set wmax 0
        for {set i 0} {$i < $nrows} {incr i} {
            if {[lindex $row_group $i] ne $grp} continue
            if {$first < 0} { set first $i }
            set last $i
            set wmax [expr {max($wmax, $rwidth($i))}]
        }
        if {$first < 0} continue
        box [g -1.0]um [g [expr {$rbot($last) - 1.0}]]um [g [expr {$wmax + 0.9}]]um [g [expr {$rtop($first) + 1.0}]]um
        sky130::subconn_guard_draw
    }
    # spines left of the block, one a net; tracks run to them.  The common nets' spines come
    # first, then each differential pair's two spines side by side between vss shield spines,
    # two between pairs, then the quiet nets' spines, in mirror order, between two vss shield
    # spines: the spines run the block's whole height, and a driven neighbour's would couple
    # onto them.  The ports are labelled in their order
    set nets $ports
    foreach key [lsort [array names xmax]] {
        set n [join [lrange [split $key ,] 2 end] ,]
        if {[string match =vss#* $n]} continue
        if {[lsearch -exact $nets $n] < 0} { lappend nets $n }
    }
    set order {}
    set q {}
    foreach n $nets {
        if {[lsearch -exact $quiet $n] >= 0} { lappend q $n } else { lappend order $n }
    }
    lassign [pair_groups $order] common pgroups
    set order $common
    foreach grp $pgroups { set order [concat $order =shield $grp =shield] }
    if {$q ne {}} {
        if {[lindex $order end] ne "=shield"} { lappend order =shield }
        set order [concat $order [quiet_order $q] =shield]
    }
    if {[info exists ::env(HIQ_TRACE)]} { puts "SPINES $cell $order" }
    set k 0
    set shields {}
    foreach n $order {
        if {$n eq "=shield"} {
            lappend shields [expr {-2.0 - $k * 1.2}]
        } else {
            set spx($n) [expr {-2.0 - $k * 1.2}]
            set slo($n) 1e9
            set shi($n) -1e9
        }
        incr k
    }
    set ylo 1e9
    foreach key [array names xmax] {
        lassign [split $key ,] ch dir
        set n [join [lrange [split $key ,] 2 end] ,]
        if {[string match =vss#* $n]} { set n vss }
        set yt $ty($key)
        rect m3 [expr {$spx($n) - 0.3}] [expr {$yt - 0.2}] [expr {$xmax($key) + 0.2}] [expr {$yt + 0.2}]
        via via3 $spx($n) $yt
        set slo($n) [expr {min($slo($n), $yt)}]
        set shi($n) [expr {max($shi($n), $yt)}]
        set ylo [expr {min($ylo, $yt)}]
    }
    if {$shields ne {}} {
        if {[lsearch -exact $nets vss] < 0} { error "$cell: shield spines need a vss spine" }
        # the shields and the vss spine meet on a metal-3 strap over every other spine's top
        set ystrap -1e9
        foreach n $nets { set ystrap [expr {max($ystrap, $shi($n) + 3.0)}] }
        set xs [concat $shields [list $spx(vss)]]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ystrap - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ystrap + 0.2}]
        foreach x $xs {
            via via3 $x $ystrap
            rect m4 [expr {$x - 0.3}] [expr {$ylo - 1.0}] [expr {$x + 0.3}] [expr {$ystrap + 0.3}]
        }
    }
    set idx 1
    foreach n $nets {
        if {$slo($n) > $shi($n)} { error "$cell: port $n has no terminal" }
        rect m4 [expr {$spx($n) - 0.3}] [expr {$slo($n) - 0.3}] [expr {$spx($n) + 0.3}] [expr {$shi($n) + 1.0}]
        if {$idx <= [llength $ports]} {
            box [g [expr {$spx($n) - 0.3}]]um [g [expr {$shi($n) + 0.4}]]um [g [expr {$spx($n) + 0.3}]]um [g [expr {$shi($n) + 1.0}]]um
            label $n c m4
            port make $idx
        }
        incr idx
    }
    select top cell
    puts "$cell: [llength $devices] devices in $nrows rows, [llength $nets] nets, bbox [box values]"
    save $cell
    gds write $cell.gds
}

# ---------------------------------------------------------------- the OTA alone
read_spice $root/build/xschem/ota.spice subs
set ota_devices [flatten $subs ota "" {} {} {}]
draw_block ota $ota_devices [lindex [dict get $subs ota] 0] 90.0 {top} {top}

# ---------------------------------------------------------------- the core
# every device of hiq_core but the array, flattened from its netlist, in rows as wide as the array
foreach f {build/xschem/tg.spice build/xschem/tgv.spice netlist/branches.spice netlist/hiq_core.spice} {
    read_spice $root/$f subs
}
set core_devices [flatten $subs hiq_core "" {} {} {hiq_caps}]
set inst [lsearch -index 1 -inline $core_devices hiq_caps]
if {[llength [lindex $inst 2]] != [llength $arr_ports]} { error "hiq_caps has [llength $arr_ports] ports, the core wires [llength [lindex $inst 2]]" }
# the quiet nets are the array's, as track_order classifies them
set core_quiet {}
foreach n $arr_ports { if {[is_quiet $n]} { lappend core_quiet $n } }
draw_block hiq_core $core_devices [lindex [dict get $subs hiq_core] 0] [expr {[lindex $arr_bb 2] - [lindex $arr_bb 0]}] {xota2 xota3} \
    {xota2 xota3} $core_quiet

quit -noprompt
