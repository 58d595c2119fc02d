# Lubiq transconductor lubiq_gm, drawn with the kit's device generators

# Device sizes: model, W and L in um, as in xschem/lubiq_gm.sch. Devices drawn
# alike share a line: quad is M1A to M4B, replica MR1 to MR4, follower MFA and
# MFB, cmfb_pair MC1 to MC4, load MLP and MLN, tail MT1 and MT2, mirror MPB,
# MPFA and MPFB, off_n MXNB MXFA MXFB, off_p MXIB MXCO MXCI, mim CCA1, CCA2,
# CCB and CLA. MPFL (2/4) is drawn as two fingers of the mirror line.
set sizes {
    quad             nfet_01v8_lvt  17    12
    replica          nfet_01v8_lvt  4.1   12
    follower         nfet_01v8      8     2
    MSA              nfet_01v8      88    1
    MSB              nfet_01v8      4     1
    cmfb_pair        nfet_01v8_lvt  2     4
    tail             nfet_01v8      2     2
    MNB              nfet_01v8      2     2
    MLA              nfet_01v8      1.6   2
    off_n            nfet_01v8      0.42  0.5
    load             pfet_01v8_lvt  120   3
    MD1              pfet_01v8_lvt  28.6  3
    MD2              pfet_01v8_lvt  4.6   2
    MD3              pfet_01v8_lvt  3.8   2
    mirror           pfet_01v8_lvt  4     4
    MPN              pfet_01v8_lvt  2.5   4
    off_p            pfet_01v8      0.42  0.5
    RLA              res_high_po_0p35 0.35 39.24
    mim              cap_mim_m3_1   30    30
}

# Rows from the bottom. Each device: instance, size line, fingers that one
# schematic device takes, nets of the diffusion columns from the left, and
# nets of the gates. A multi-finger instance can hold several schematic
# devices. An end finger whose gate and both columns are on one net is a
# dummy of the device's own size. Its gate is strapped to its outer column,
# so it needs no track, and LVS drops it.
#
# Each quad row is two diffusions, one either side of the array's centre,
# with a dummy at every end, so that no finger has a diffusion edge nearer
# than one finger's pitch. The lower row holds M1A M4B M3A M2B and M3B M2A
# M1B M4A, and the upper row the same turned about the centre. So every quad
# device has one finger in each row at mirrored places, one finger of either
# source side, and the array's centroid, and the outp devices sit where the
# outn devices are mirrored. From the outside in, the fingers are M1A and
# M4A, M1B and M4B, M2A and M3A, M2B and M3B, which gives each quad's va pair
# and vb pair equal moments about the centre. In one diffusion a row's two
# innermost fingers would share a column, and no such order puts two fingers
# with a common net there, so each row is split at the centre.
#
# Four quad dummies sit on va, about 0.15 pF each, and each takes about a
# degree of the A follower loop's phase margin at fast on the 1 MHz range.
# Dummies on vb cost far less.
#
# MFA and MFB share no net, so they cannot share a diffusion. Each finger
# has a diffusion of its own, so every finger has the same ends, and the
# four sit A B B A. The CMFB pairs are MC1 MC2 MC4 MC3 MC3 MC4 MC2 MC1
# between dummies, so all four share a centroid. In every matched pair each
# device has as many fingers of either source side, or both have the same
# drain side (the replica pairs, MD2 and MD3).
set nmos_rows {
    quad_lower {
        {quad_lower_left  quad    2 {va va outn vb outn va va} {va v1p v2p v1n v2n va}}
        {quad_lower_right quad    2 {vb vb outp va outp vb vb} {vb v2n v1n v2p v1p vb}}
        {replica_p        replica 1 {va cmi vb} {v2p v2p}}
    }
    quad_upper {
        {quad_upper_left  quad    2 {vb vb outp va outp vb vb} {vb v1p v2p v1n v2n vb}}
        {quad_upper_right quad    2 {va va outn vb outn va va} {va v2n v1n v2p v1p va}}
        {replica_n        replica 1 {va cmi vb} {v2n v2n}}
    }
    follower_cmfb {
        {msa        MSA       8 {va vss va vss va vss va vss va} {fas fas fas fas fas fas fas fas}}
        {mfa_l      follower  2 {va fay} {vra}}
        {mfb_l      follower  2 {vb fby} {vrb}}
        {mfb_r      follower  2 {fby vb} {vrb}}
        {mfa_r      follower  2 {fay va} {vra}}
        {msb        MSB       1 {vss vb} {fbg}}
        {cmfb       cmfb_pair 2 {sense sense tailp cmo tailn sense tailn cmo tailp sense sense}
                              {sense outp vcm vcm outn outn vcm vcm outp sense}}
        {tails      tail      2 {vss tailp vss tailn vss} {nbias nbias nbias nbias}}
        {mnb        MNB       1 {nbias vss} {nbias}}
        {mla        MLA       1 {vss fas} {nbias}}
        {mxnb       off_n     1 {nbias vss} {enb}}
        {mxfa       off_n     1 {fas vss} {enb}}
        {mxfb       off_n     1 {fbg vss} {enb}}
    }
}

# Load fingers in pairs P N N P P N N P between dummies, so both sides
# share one centroid. MPB and its copies MPFA, MPFB and MPFL are one array
# of like fingers, A A B B P P L L P P B B A A between dummies, so the mirror
# ratio holds finger for finger and all four share the centroid. fby gets two
# drain columns and fay three, the middle one MPFL's. MPFL takes the middle
# rather than the two ends, because at an end its drain column would have to
# be shared with the dummy.
set pmos_rows {
    pmos {
        {loads      load      8 {vdd vdd outp vdd outn vdd outn vdd outp vdd outp vdd outn vdd outn vdd outp vdd vdd}
                              {vdd cmi cmi cmi cmi cmi cmi cmi cmi cmi cmi cmi cmi cmi cmi cmi cmi vdd}}
        {md1        MD1       2 {cmi vdd cmi} {cmi cmi}}
        {mirror     mirror          4 {vdd vdd fay vdd fby vdd ib vdd fay vdd ib vdd fby vdd fay vdd vdd}
                                      {vdd ib ib ib ib ib ib ib ib ib ib ib ib ib ib vdd}}
        {mpn        MPN             1 {nbias vdd} {ib}}
        {mxib       off_p           1 {ib vdd} {en}}
        {mxco       off_p           1 {cmo vdd} {en}}
        {mxci       off_p           1 {cmi vdd} {en}}
        {md2        MD2             1 {sense vdd} {sense}}
        {md3        MD3             1 {cmo vdd} {sense}}
    }
}

# Vertical metal3 trunks, from the left; vss is next to the MIM bottom plates.
# Each later vss is a shield, a metal3 line tied to every vss track it
# crosses, which keeps the inputs and outputs of the pairs apart. A track runs
# right from its trunk and passes under every trunk further right that spans
# its height. With the v1 trunks left of the v2 trunks and the quad channel
# orders below, no v1 track passes under a v2 trunk and no v2 track under a
# v1 trunk. The outputs pass under the v1 and v2 trunks once each.
set trunks {vss fay vss fby vss va vss outp vss outn vss v1p vss v1n vss v2p vss v2n vss vb cmi cmo sense nbias vss fas vss fbg vss ib vdd}

# Order of the tracks in every channel. The two sides of a node never run
# side by side, since their coupling counts twice in the differential mode.
# G2 and G3 join v1p with v2n and v1n with v2p, so those may.
set track_order {fay fby outp va v1p v2n vss cmi vdd v1n v2p vb outn ib nbias cmo sense fas fbg vra vrb vcm tailp tailn en enb}

# Channels with an order of their own: row, side, tracks from the bottom. A
# vss with no pins is a shield; vss pins go to the first vss listed. In G1 v1
# is the filter input and v2 the lowpass output, so no v1 track runs beside a
# v2 track, nor one side of a pair beside the other. A shield is the track
# next to each quad row on both sides, because the gate ends of every finger
# couple to the nearest track, and without it the v1 gates see an output
# there. Over the upper row the order is that of the lower turned over, so
# that each net sees both ends of a channel once. The v1 tracks are nearest
# the lower row, so its v1 jogs cross no v2 track, and every v2 jog there
# crosses v1p and v1n alike. Under the quad rows each output runs beside va
# in one row and beside vb in the other, so both outputs have the same
# neighbours.
#
# fay, fby, fas, fbg, vra and vrb run between shields, which keeps the A and
# B loops apart, and the two tails run together between a pair of shields.
set channel_order {
    quad_lower under {outp va cmi vb outn vss}
    quad_lower over  {vss v1p vss v1n vss v2p vss v2n vss}
    quad_upper under {outn va cmi vb outp vss}
    quad_upper over  {vss v2n vss v2p vss v1n vss v1p vss}
    follower_cmfb under {vss fay vss fby vss va vb nbias cmo sense vss fas vss fbg vss tailp tailn vss}
    follower_cmfb over {vss outp vss outn vss nbias vss fas vss fbg vss vra vss vrb vss vcm enb}
    pmos under {vss fay vss fby vss ib nbias cmo sense vdd vss outp vss cmi vss outn vss}
}

# The two sides of each pair start at the same x, and run equally far in
# every channel that holds both. Their trunks span the same height.
set pairs {v1p v1n v2p v2n outp outn tailp tailn vra vrb fay fby}

# Ports in the order of the schematic's subcircuit line; va, vb and fas are
# named too
set ports {v1p v1n v2p v2n outp outn vra vrb vcm cmo cmi fay fag fby fbg ib en enb vdd vss}
set named {va vb fas}

# Pitches and clearances (um)
set track_pitch 0.5
set track_width 0.3
set trunk_pitch 0.8
set trunk_width 0.4
set device_gap 0.5
set ring_width 0.5

# Geometry helpers

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    pad m1 $x $y 0.18
    pad m2 $x $y 0.18
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.19
    pad m3 $x $y 0.19
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.22
    pad m4 $x $y 0.22
    pad via3 $x $y 0.16
}

# Tap bar between two points on one axis, contacted up to metal1
proc tap_bar {x1 y1 x2 y2 tap contact} {
    global ring_width
    set half [expr {$ring_width / 2.0}]
    foreach {layer width} [list $tap $ring_width $contact 0.17 li $ring_width mcon 0.17 m1 $ring_width] {
        set h [expr {$width / 2.0}]
        if {$y1 == $y2} {
            rect $layer [expr {$x1 - $half}] [expr {$y1 - $h}] [expr {$x2 + $half}] [expr {$y1 + $h}]
        } else {
            rect $layer [expr {$x1 - $h}] [expr {$y1 - $half}] [expr {$x1 + $h}] [expr {$y2 + $half}]
        }
    }
}

proc tap_ring {x1 y1 x2 y2 tap contact} {
    tap_bar $x1 $y1 $x2 $y1 $tap $contact
    tap_bar $x1 $y2 $x2 $y2 $tap $contact
    tap_bar $x1 $y1 $x1 $y2 $tap $contact
    tap_bar $x2 $y1 $x2 $y2 $tap $contact
}

# Kit devices, one generated cell for each distinct set of parameters.
# Transistors and resistors get no guard ring of their own, and transistors
# gate contacts on top only.
proc device_cell {model width length fingers} {
    global cells
    set key "$model $width $length $fingers"
    if {![info exists cells($key)]} {
        set parameters [sky130::sky130_fd_pr__${model}_defaults]
        dict set parameters w $width
        dict set parameters l $length
        if {[string match res_* $model]} {
            dict set parameters guard 0
        } elseif {$model ne "cap_mim_m3_1"} {
            dict set parameters nf $fingers
            dict set parameters guard 0
            dict set parameters botc 0
        }
        set parameters [sky130::sky130_fd_pr__${model}_check $parameters]
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model {*}$parameters]
    }
    return $cells($key)
}

proc place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# Size of one finger of a device line, its gate contact offset, and the
# offset of the generated cell's origin above the diffusion centre. With
# only top gate contacts the generator centres the bounding box, not the
# diffusion.
proc finger {key per_device} {
    global size
    lassign $size($key) model width length
    set gate_contact [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set shift [expr {($gate_contact + 0.035) / 2.0}]
    return [list $model [grid [expr {double($width) / $per_device}]] $length $gate_contact $shift]
}

drc off
load lubiq_gm -silent
box values 0 0 0 0

foreach {key model width length} $sizes {
    set size($key) [list $model $width $length]
}

# Outer column of a dummy finger, or -1 for a finger in use
proc dummy_column {columns gates index} {
    set last [expr {[llength $gates] - 1}]
    set net [lindex $gates $index]
    if {($index == 0 || $index == $last) && [lindex $columns $index] eq $net && [lindex $columns $index+1] eq $net} {
        return [expr {$index == 0 ? 0 : $index + 1}]
    }
    return -1
}

# Tracks of one row: diffusion nets under it, gate nets over it
proc row_tracks {row devices} {
    global track_order channel_order
    set under {}
    set over {}
    foreach device $devices {
        lassign $device name key per columns gates
        foreach net $columns {if {$net ni $under} {lappend under $net}}
        for {set index 0} {$index < [llength $gates]} {incr index} {
            set net [lindex $gates $index]
            if {[dummy_column $columns $gates $index] < 0 && $net ni $over} {lappend over $net}
        }
    }
    set tracks {}
    foreach side {under over} nets [list $under $over] {
        set ordered {}
        set own [lsearch -all -inline -exact -index 0 [lmap {r s o} $channel_order {list $r $s $o}] $row]
        set own [lsearch -inline -exact -index 1 $own $side]
        if {$own ne ""} {
            set ordered [lindex $own 2]
            set named [lsort -unique $ordered]
            foreach net $nets {
                if {$net ni $named} {error "$row $side: net $net is missing from its channel order"}
            }
            foreach net $named {
                if {$net ni $nets && $net ne "vss"} {error "$row $side: net $net of its channel order has no pin"}
            }
        } else {
            foreach net $track_order {
                if {$net in $nets} {lappend ordered $net}
            }
            if {[llength $ordered] != [llength $nets]} {
                error "a net of [list $nets] is missing from the track order"
            }
        }
        lappend tracks $ordered
    }
    return $tracks
}

# Rows stacked in y inside one tap ring, with a tap bar between rows so
# that no diffusion is far from a tap
proc stack_region {rows y} {
    global track_pitch ring_width
    upvar 1 placed placed slots slots
    set ring_bottom [expr {$y + $ring_width / 2.0}]
    set bars {}
    set y [expr {$ring_bottom + $ring_width / 2.0 + 0.6}]
    foreach {row devices} $rows {
        if {$row ne [lindex $rows 0]} {
            set bar [expr {$y - $track_pitch + 0.6 + $ring_width / 2.0}]
            lappend bars $bar
            set y [expr {$bar + $ring_width / 2.0 + 0.6}]
        }
        lassign [row_tracks $row $devices] under over
        foreach net $under {
            lappend slots [list $net $y under $row]
            set y [expr {$y + $track_pitch}]
        }
        set row_y [expr {$y - $track_pitch + 0.6}]
        set top 0
        foreach device $devices {
            lassign $device name key per
            lassign [finger $key $per] model width length gate_contact
            set top [expr {max($top, $width + $gate_contact + 0.165)}]
        }
        set placed($row) $row_y
        set y [expr {$row_y + $top + 0.5}]
        foreach net $over {
            lappend slots [list $net $y over $row]
            set y [expr {$y + $track_pitch}]
        }
    }
    set ring_top [expr {$y - $track_pitch + 0.6 + $ring_width / 2.0}]
    return [list $ring_bottom $ring_top $bars]
}

# Band of trunks left of the rings, MIMs left of the band
lassign [finger mim 1] model mim_width mim_length
set mim_cell [device_cell cap_mim_m3_1 $mim_width $mim_length 1]
set mim_half_width [expr {$mim_width / 2.0 + 1.0}]
set mim_half_length [expr {$mim_length / 2.0 + 0.2}]
set band_left [expr {2.0 * $mim_half_width + 1.5}]

# The MIM bottom plates join the vss trunk on metal3. Other metal3 must keep
# 1.34 um from the MIM and 0.4 um from that wide plate, hence the gap after vss.
set trunk_x {}
set shield_x {}
set x $band_left
foreach net $trunks {
    if {[dict exists $trunk_x $net]} {
        if {$net ne "vss"} {error "trunk $net is listed twice"}
        lappend shield_x $x
        set x [expr {$x + $trunk_pitch}]
    } else {
        dict set trunk_x $net $x
        set x [expr {$x + ($net eq "vss" ? 2.0 * $trunk_pitch : $trunk_pitch)}]
    }
}
set ring_left [expr {$x + 1.0}]
set rows_left [expr {$ring_left + $ring_width / 2.0 + $device_gap}]

set slots {}
lassign [stack_region $nmos_rows 0] nmos_bottom nmos_top nmos_bars
lassign [stack_region $pmos_rows [expr {$nmos_top + $ring_width / 2.0 + 3.0}]] pmos_bottom pmos_top pmos_bars

# Devices, left to right in each row, diffusion bottoms on the row line.
# Each pin is a jog to the channel: columns go down, gates go up. A dummy's
# gate contact is strapped across to its outer column on metal1 instead.
set pins {}
set straps {}
set track_span {}
set right_edge $rows_left
foreach {row devices} [concat $nmos_rows $pmos_rows] {
    set x $rows_left
    set row_y $placed($row)
    foreach device $devices {
        lassign $device name key per columns gates
        lassign [finger $key $per] model width length gate_contact shift
        set fingers [llength $gates]
        if {[llength $columns] != $fingers + 1} {
            error "$name: [llength $columns] columns for $fingers gates"
        }
        set pitch [expr {$length + 0.29}]
        set extent [expr {$fingers * $pitch + 0.29}]
        set center [expr {$x + $extent / 2.0}]
        place [device_cell $model $width $length $fingers] $name $center [expr {$row_y + $width / 2.0 + $shift}]
        for {set column 0} {$column <= $fingers} {incr column} {
            set column_x [expr {$center + ($column - $fingers / 2.0) * $pitch}]
            lappend pins [list [lindex $columns $column] $column_x $row_y under $row 0.115]
        }
        for {set gate 0} {$gate < $fingers} {incr gate} {
            set gate_x [expr {$center + ($gate - ($fingers - 1) / 2.0) * $pitch}]
            set gate_y [expr {$row_y + $width + $gate_contact}]
            set outer [dummy_column $columns $gates $gate]
            if {$outer < 0} {
                lappend pins [list [lindex $gates $gate] $gate_x $gate_y over $row 0.15]
                continue
            }
            set column_x [expr {$center + ($outer - $fingers / 2.0) * $pitch}]
            set left [expr {min($gate_x, $column_x) - 0.115}]
            set right [expr {max($gate_x, $column_x) + 0.115}]
            # A little taller than the gate pad, which can sit a grid step off
            # after rounding, so that no notch is left between the two
            rect m1 $left [expr {$gate_y - 0.13}] $right [expr {$gate_y + 0.13}]
            rect m1 [expr {$column_x - 0.115}] [expr {$row_y + $width - 0.3}] [expr {$column_x + 0.115}] [expr {$gate_y + 0.13}]
            lappend straps [list [lindex $gates $gate] $left [expr {$row_y + $width - 0.3}] $right [expr {$gate_y + 0.13}]]
        }
        set x [expr {$x + $extent + $device_gap}]
    }
    set row_end($row) $x
    set right_edge [expr {max($right_edge, $x)}]
}
set ring_right [expr {$right_edge + $ring_width / 2.0}]

# Va shunt level shift in the free end of the follower row
#
# RLA lies on the line of the row's lower fas track, so its fas end drops
# onto that track with a via only. CLA floats over RLA. Its bottom plate
# reaches the same track on metal3 left of the MIM, and its top plate reaches
# RLA's fag end on metal4, where fag is labelled. The MIM stays between the
# row's tap bars because a fas plate over the quad or mirror tracks would
# load one side of a pair.
set fas_y [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 3 [lsearch -all -inline -index 2 $slots under] follower_cmfb] fas] 1]
lassign $size(RLA) model width length

# The generated resistor reaches l/2 + 2.28 um either side of its middle,
# and the metal1 of each end is centred l/2 + 1 um from it
set resistor_x [expr {$row_end(follower_cmfb) + 1.0 + $length / 2.0 + 2.28}]
place [device_cell $model $width $length 1] rla $resistor_x $fas_y 90
set fas_end [expr {$resistor_x - $length / 2.0 - 1.0}]
set fag_end [expr {$resistor_x + $length / 2.0 + 1.0}]
lappend pins [list fas $fas_end $fas_y under follower_cmfb 0.125]

# CLA, bottom plate onto the fas track
set plate_via [expr {$fas_end - 0.6}]
set cla_x [expr {$plate_via + 0.5 + $mim_half_width}]
set cla_y [expr {([lindex $nmos_bars end] + $nmos_top) / 2.0}]
if {$nmos_top - [lindex $nmos_bars end] < 2.0 * $mim_half_length} {
    error "CLA does not fit between the follower row's tap bars"
}
place $mim_cell cla $cla_x $cla_y 180
via2 $plate_via $fas_y
rect m3 [expr {$plate_via - 0.19}] [expr {$fas_y - 0.5}] [expr {$cla_x - $mim_half_width + 1.0}] [expr {$fas_y + 0.5}]

# RLA's fag end up to the top plate
via1 $fag_end $fas_y
via2 [expr {$fag_end + 0.7}] $fas_y
via3 [expr {$fag_end + 1.4}] $fas_y
rect m3 [expr {$fag_end + 0.7}] [expr {$fas_y - 0.19}] [expr {$fag_end + 1.4}] [expr {$fas_y + 0.19}]
rect m4 $cla_x [expr {$fas_y - 1.0}] [expr {$fag_end + 1.62}] [expr {$fas_y + 1.0}]
dict set track_span "fag $fas_y" [list $fag_end [expr {$fag_end + 0.7}]]

# Jogs onto the tracks, each track spanning its pins and its trunk
set jogs $straps
foreach pin $pins {
    lassign $pin net x y side row half
    set slot [lsearch -inline -index 0 [lsearch -all -inline -index 3 [lsearch -all -inline -index 2 $slots $side] $row] $net]
    set track_y [lindex $slot 1]
    rect m1 [expr {$x - $half}] [expr {min($y, $track_y)}] [expr {$x + $half}] [expr {max($y, $track_y)}]
    via1 $x $track_y
    lappend jogs [list $net [expr {$x - 0.18}] [expr {min($y, $track_y - 0.18)}] [expr {$x + 0.18}] [expr {max($y, $track_y + 0.18)}]]
    set key "$net $track_y"
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] low high
        dict set track_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

foreach {first second} $pairs {
    foreach slot [lsearch -all -inline -index 0 $slots $first] {
        lassign $slot net y side row
        set other [lsearch -inline -index 0 [lsearch -all -inline -index 3 [lsearch -all -inline -index 2 $slots $side] $row] $second]
        if {$other eq ""} continue
        set keys [list "$first $y" "$second [lindex $other 1]"]
        lassign [dict get $track_span [lindex $keys 0]] a1 b1
        lassign [dict get $track_span [lindex $keys 1]] a2 b2
        foreach key $keys {dict set track_span $key [list [expr {min($a1, $a2)}] [expr {max($b1, $b2)}]]}
    }
}

# Shield tracks have no pins: each spans the widest track of its channel
foreach slot $slots {
    lassign $slot net y side row
    if {[dict exists $track_span "$net $y"]} continue
    if {$net ne "vss"} {error "track $net of $row $side has no pin"}
    set low {}
    set high {}
    foreach other [lsearch -all -inline -index 3 [lsearch -all -inline -index 2 $slots $side] $row] {
        set key "[lindex $other 0] [lindex $other 1]"
        if {![dict exists $track_span $key]} continue
        lassign [dict get $track_span $key] a b
        set low [expr {$low eq "" ? $a : min($low, $a)}]
        set high [expr {$high eq "" ? $b : max($high, $b)}]
    }
    dict set track_span "$net $y" [list $low $high]
}

# Jogs of different nets must keep metal1 spacing
set count [llength $jogs]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $jogs $i] net ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $jogs $j] other bx1 by1 bx2 by2
        if {$net ne $other && $ax1 < $bx2 + 0.14 && $bx1 < $ax2 + 0.14 && $ay1 < $by2 + 0.14 && $by1 < $ay2 + 0.14} {
            error "jogs of $net and $other collide near [grid $ax1] [grid $ay1]"
        }
    }
}

set trunk_span {}
dict for {key span} $track_span {
    lassign $key net y
    lassign $span low high
    if {[dict exists $trunk_x $net]} {
        set low [dict get $trunk_x $net]
        via2 $low $y
        # Both sides of a pair start at the trunk further left
        set at [lsearch -exact $pairs $net]
        if {$at >= 0} {
            set other [lindex $pairs [expr {$at ^ 1}]]
            set low [expr {min($low, [dict get $trunk_x $other])}]
        }
        if {[dict exists $trunk_span $net]} {
            lassign [dict get $trunk_span $net] bottom top
            dict set trunk_span $net [list [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
        } else {
            dict set trunk_span $net [list $y $y]
        }
    }
    set half [expr {$track_width / 2.0}]
    rect m2 [expr {$low - $half}] [expr {$y - $half}] [expr {$high + $half}] [expr {$y + $half}]
    if {$net eq "vss" && $y < $nmos_top} {via1 $ring_left $y}
    if {$net eq "vdd" && $y > $pmos_bottom} {via1 $ring_left $y}
}

# A net that reaches more than one track must have a trunk
dict for {key span} $track_span {
    set net [lindex $key 0]
    if {[llength [dict keys $track_span "$net *"]] > 1 && ![dict exists $trunk_x $net]} {
        error "net $net has several tracks and no trunk"
    }
}

# MIMs stacked left of the band, turned so that their bottom-plate contacts
# face away from it. Each top plate reaches its trunk on metal4.
set mim_y [expr {$nmos_bottom + $mim_half_length}]
foreach {name net} {cca1 fay cca2 fay ccb fby} {
    place $mim_cell $name $mim_half_width $mim_y 180
    set x [dict get $trunk_x $net]
    rect m4 [expr {$mim_half_width}] [expr {$mim_y - 1.0}] [expr {$x + 0.22}] [expr {$mim_y + 1.0}]
    via3 $x [expr {$mim_y - 0.6}]
    via3 $x [expr {$mim_y + 0.6}]
    lassign [dict get $trunk_span $net] bottom top
    dict set trunk_span $net [list [expr {min($bottom, $mim_y - 0.6)}] [expr {max($top, $mim_y + 0.6)}]]
    rect m3 [expr {2.0 * $mim_half_width - 1.0}] [expr {$mim_y - $mim_half_length + 1.0}] \
        [dict get $trunk_x vss] [expr {$mim_y + $mim_half_length - 1.0}]
    lassign [dict get $trunk_span vss] bottom top
    dict set trunk_span vss [list [expr {min($bottom, $mim_y - $mim_half_length + 1.0)}] [expr {max($top, $mim_y + $mim_half_length - 1.0)}]]
    set mim_y [expr {$mim_y + 2.0 * $mim_half_length + 2.0}]
}

# Both trunks of a pair span the same height
foreach {first second} $pairs {
    if {![dict exists $trunk_span $first] || ![dict exists $trunk_span $second]} continue
    lassign [dict get $trunk_span $first] a1 b1
    lassign [dict get $trunk_span $second] a2 b2
    foreach net [list $first $second] {dict set trunk_span $net [list [expr {min($a1, $a2)}] [expr {max($b1, $b2)}]]}
}

# A trunk that reaches one track only still needs metal3's least area
dict for {net span} $trunk_span {
    lassign $span bottom top
    set top [expr {max($top, $bottom + 0.3)}]
    set x [dict get $trunk_x $net]
    set half [expr {$trunk_width / 2.0}]
    rect m3 [expr {$x - $half}] [expr {$bottom - 0.2}] [expr {$x + $half}] [expr {$top + 0.2}]
}

# Shield trunks span their two neighbours and join every vss track they cross
set vss_tracks {}
foreach key [dict keys $track_span "vss *"] {lappend vss_tracks [lindex $key 1]}
set vss_tracks [lsort -real $vss_tracks]
set index 0
set shield_spans {}
foreach net $trunks {
    if {$net eq "vss" && $index > 0} {
        set bottom {}
        set top {}
        foreach neighbour [list [lindex $trunks [expr {$index - 1}]] [lindex $trunks [expr {$index + 1}]]] {
            if {$neighbour eq "vss" || ![dict exists $trunk_span $neighbour]} continue
            lassign [dict get $trunk_span $neighbour] a b
            set bottom [expr {$bottom eq "" ? $a : min($bottom, $a)}]
            set top [expr {$top eq "" ? $b : max($top, $b)}]
        }
        if {$bottom eq ""} {error "shield trunk $index has no neighbour"}
        set x [lindex $shield_x [llength $shield_spans]]
        set joined [lmap y $vss_tracks {expr {$y >= $bottom && $y <= $top ? $y : [continue]}}]
        if {$joined eq ""} {
            # None crosses the span: reach the nearest vss track
            set nearest [lindex [lsort -real -command [list apply {{c a b} {
                expr {abs($a - $c) < abs($b - $c) ? -1 : 1}}} [expr {($bottom + $top) / 2.0}]] $vss_tracks] 0]
            set joined [list $nearest]
            set bottom [expr {min($bottom, $nearest)}]
            set top [expr {max($top, $nearest)}]
        }
        foreach y $joined {via2 $x $y}
        set half [expr {$trunk_width / 2.0}]
        rect m3 [expr {$x - $half}] [expr {$bottom - 0.2}] [expr {$x + $half}] [expr {$top + 0.2}]
        lappend shield_spans [list $x $bottom $top]
    }
    incr index
}

# Guard rings and the PMOS well
tap_ring $ring_left $nmos_bottom $ring_right $nmos_top psd psc
tap_ring $ring_left $pmos_bottom $ring_right $pmos_top nsd nsc
foreach y $nmos_bars {tap_bar $ring_left $y $ring_right $y psd psc}
foreach y $pmos_bars {tap_bar $ring_left $y $ring_right $y nsd nsc}
set well [expr {$ring_width / 2.0 + 0.4}]
rect nwell [expr {$ring_left - $well}] [expr {$pmos_bottom - $well}] [expr {$ring_right + $well}] [expr {$pmos_top + $well}]

# Labels: on the trunk top where there is one, else on the track
set index 0
foreach net [concat $ports $named] {
    if {[dict exists $trunk_span $net]} {
        set x [dict get $trunk_x $net]
        set y [expr {[lindex [dict get $trunk_span $net] 1] - 0.1}]
        set layer m3
    } else {
        set key [lindex [dict keys $track_span "$net *"] 0]
        set x [lindex [dict get $track_span $key] 0]
        set y [lindex $key 1]
        set layer m2
    }
    pad $layer $x $y 0.1
    label $net c $layer
    if {$net in $ports} {
        incr index
        port make $index
    }
}

select top cell
file mkdir build/layout
gds write build/layout/lubiq_gm.gds
quit -noprompt
