# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ring.tcl

# DEVICE SIZES
# Copied from xschem/vco_stage.sch and xschem/vco_bias.sch: total width and length in um, fingers.
# Every device is drawn finger by finger from this table, so a new size needs no new wiring.
set sizes {
    MSPP pmos 12   0.26 12
    MWPP pmos 6    0.13 4
    MWPN nmos 3    0.13 2
    MSPN nmos 3    0.26 3
    MSNP pmos 12   0.26 12
    MWNP pmos 6    0.13 4
    MWNN nmos 3    0.13 2
    MSNN nmos 3    0.26 3
    MLSP pmos 0.5  0.26 1
    MLPP pmos 0.3  0.13 1
    MLPN nmos 0.15 0.13 1
    MLSN nmos 0.38 0.26 1
    MLNP pmos 0.3  0.13 1
    MLNN nmos 0.15 0.13 1
    MRP  pmos 2    0.13 2
    MRN  nmos 1    0.13 1

    MCTL nmos 8    1    4
    MCM  nmos 12   1    6
    MCQ  nmos 2    1    1
    MKA  nmos 3    2    6
    MKM  nmos 4    2    8
    MKB  nmos 3    2    6
    MKC  nmos 3    2    6
    MPK  pmos 2    0.5  2
    MPC  pmos 7    0.5  7
    MPX  pmos 2    0.2  2
    MPS  pmos 12   0.2  12
    MPD  pmos 4    0.26 4
    MPM  pmos 4    0.26 4
    MND  nmos 1    0.26 1
    MI1P pmos 1    0.13 1
    MI1N nmos 0.5  0.13 1
    MI2P pmos 2    0.13 1
    MI2N nmos 1    0.13 1
}

# DEVICE WIRING
# gate drain source, as in the schematics
set wiring {
    MSPP {VBP VPP VDD}   MWPP {INP OUTP VPP}   MWPN {INP OUTP VNP}   MSPN {VBN VNP VSS}
    MSNP {VBP VPN VDD}   MWNP {INN OUTN VPN}   MWNN {INN OUTN VNN}   MSNN {VBN VNN VSS}
    MLSP {VBP VPL VDD}   MLPP {OUTN OUTP VPL}  MLPN {OUTN OUTP VNL}  MLSN {VBN VNL VSS}
    MLNP {OUTP OUTN VPL} MLNN {OUTP OUTN VNL}  MRP {PREB OUTP VDD}   MRN {PRE OUTN VSS}

    MCTL {CTL CTL VSS}   MCM {CTL VBP VSS}     MCQ {CTL CLP VSS}     MND {VBN VBN VSS}
    MKA {KA KA VSS}      MKM {KA VBP VSS}      MKB {KA CTL VSS}      MKC {KA VKP VSS}
    MPK {VKP VKP VDD}    MPC {VKP CLP VDD}     MPX {CLP CLP VDD}     MPS {CLP VBP VDD}
    MPD {VBP VBP VDD}    MPM {VBP VBN VDD}
    MI1P {EN PRE VDD}    MI1N {EN PRE VSS}     MI2P {PRE PREB VDD}   MI2N {PRE PREB VSS}
}

# PLACEMENT
# Rows from bottom to top: NMOS facing up into the ring channel, then three PMOS rows,
# the first facing down into the ring channel and the other two into the starve channel
# between them. Devices run left to right in each row. A list in braces is a
# common-centroid array of single fingers with a dummy at each end.
set rows {
    nmos  up    ring_lower
    pmos  down  ring_upper
    pmos  up    starve_lower
    pmos  down  starve_upper
}
set stage_rows {
    {MSPN MLSN MWNN MWPN MLPN MLNN MRN MSNN}
    {MWNP MLNP MLPP MRP MWPP}
    {MSPP MLSP}
    {MSNP}
}
set bias_rows {
    {{MCTL MCM MCQ MND} MKA MKM MKB MKC MI1N MI2N}
    {{MPD MPM MPS} MPK MPC MPX MI1P MI2P}
    {}
    {}
}

# Channel tracks, from the device row inwards, "-" for a free one. The ring nodes sit
# nearest the rows to keep their stubs short, and the two outputs of a stage, which swing in
# opposite directions, are kept apart. Tracks named in shared_tracks run through every cell,
# so the bias and the stages share them by abutment, and they must sit at the same index
# in both cells.
set stage_tracks {
    ring_lower   {INN OUTP VNP INP OUTN VNN VNL VSS VBN PRE}
    ring_upper   {INN OUTP VPP INP OUTN VPN VPL VDD PREB}
    starve_lower {VPP VPL VDD VBP}
    starve_upper {VPN VDD VBP}
}
set bias_tracks {
    ring_lower   {CTL VBP CLP KA VKP EN PREB VSS VBN PRE}
    ring_upper   {VBN CLP VKP EN PRE VBP - VDD PREB}
    starve_lower {- - - VBP}
    starve_upper {- - -}
}
set shared_tracks {
    ring_lower   {VSS VBN PRE}
    ring_upper   {VDD PREB}
    starve_lower {VBP}
    starve_upper {}
}

# FLOORPLAN, in um
set nmos_bottom 1.2
set pitch 0.6
set margin 2.0
set column_pitch 0.51
set device_space 0.4
set row_gap 0.6

units microns
snap internal
drc off

# DRAWING PRIMITIVES
proc snap_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc coord {value} {
    return [format %.3fum [snap_grid $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [coord $x1] [coord $y1] [coord $x2] [coord $y2]
    paint $layer
}

# A cut with its lower and upper metal. The lower metal runs along x and the upper along y,
# so each keeps its end-of-line enclosure.
proc via {name lower upper x y} {
    if {$lower eq "m1"} {set half 0.105} else {set half 0.1}
    rect $lower [expr {$x - 0.145}] [expr {$y - $half}] [expr {$x + 0.145}] [expr {$y + $half}]
    rect $upper [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect $name [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc vertical {layer x y1 y2} {
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - 0.1}] [expr {$y1 - 0.145}] [expr {$x + 0.1}] [expr {$y2 + 0.145}]
}

proc horizontal {layer y x1 x2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer [expr {$x1 - 0.145}] [expr {$y - 0.1}] [expr {$x2 + 0.145}] [expr {$y + 0.1}]
}

proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [coord $x] [coord $y] [coord $x] [coord $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# KIT DEVICES
# Vias and gate straps are drawn here rather than by the generator, whose small Metal2
# pads on gate vias break the Metal2 minimum area. The gate contacts face the channel.
proc device_cell {type finger_width length fingers facing} {
    global device_cache
    set key "$type $finger_width $length $fingers $facing"
    if {[info exists device_cache($key)]} {return $device_cache($key)}
    if {$facing eq "down"} {set contacts {topc 0 botc 1}} else {set contacts {topc 1 botc 0}}
    set name [magic::gencell_makecell sg13g2::sg13_lv_$type w $finger_width l $length \
        nf $fingers guard 0 viasrc 0 viadrn 0 viagate 0 {*}$contacts]
    load $name
    select top cell
    set bbox [box values]
    if {$fingers == 1} {set labels {D S G}} else {set labels {D0 S1 G0}}
    set points {}
    foreach label $labels {
        findlabel $label
        lassign [box values] x1 y1 x2 y2
        lappend points $x1 $y1
    }
    lassign $points strip_x strip_y next_x - gate_x gate_y
    set geometry [dict create name $name bbox $bbox strip_x $strip_x strip_y $strip_y \
        strip_pitch [expr {$next_x - $strip_x}] gate_x $gate_x gate_y $gate_y \
        fingers $fingers]
    set device_cache($key) $geometry
    return $geometry
}

# Units of a common-centroid array: half of each device's fingers in turn on the left,
# the mirror image on the right, and odd fingers in the middle.
proc centroid_order {devices} {
    global size_of
    set left {}
    set middle {}
    set remaining {}
    foreach device $devices {
        set fingers [lindex $size_of($device) 3]
        lappend remaining [expr {$fingers / 2}]
        if {$fingers % 2} {lappend middle $device}
    }
    set placed 1
    while {$placed} {
        set placed 0
        foreach device $devices count $remaining index [lsearch -all $devices *] {
            if {$count > 0} {
                lappend left $device
                lset remaining $index [expr {$count - 1}]
                set placed 1
            }
        }
    }
    return [concat $left $middle [lreverse $left]]
}

# Devices of one row as drawn: {name width length fingers nets}, arrays split into
# single-finger units with their dummies.
proc row_units {type row} {
    global size_of wiring_of
    set result {}
    foreach entry $row {
        if {[llength $entry] > 1} {
            set units [centroid_order $entry]
            set units [concat [list [lindex $units 0]] $units [list [lindex $units end]]]
            set last [expr {[llength $units] - 1}]
        } else {
            set units [list $entry]
            set last -1
        }
        foreach unit $units index [lsearch -all $units *] {
            lassign $size_of($unit) - width length fingers
            set nets $wiring_of($unit)
            if {$last >= 0} {
                set width [expr {double($width) / $fingers}]
                set fingers 1
            }
            if {$last > 0 && ($index == 0 || $index == $last)} {
                if {$type eq "nmos"} {set nets {VSS VSS VSS}} else {set nets {VDD VDD VDD}}
            }
            lappend result [list $unit $width $length $fingers $nets]
        }
    }
    return $result
}

proc unit_advance {type facing unit} {
    lassign $unit - width length fingers
    set geometry [device_cell $type [expr {double($width) / $fingers}] $length $fingers $facing]
    return [expr {2 * $::column_pitch + $fingers * [dict get $geometry strip_pitch]}]
}

# Place one device with its gate column at the cursor. Returns the next free column and
# the terminal stubs, {net x y} for the gate column and every source or drain strip.
# A row facing up is aligned on its top edge at base, one facing down on its bottom edge.
proc place_device {type finger_width length fingers nets cursor base facing} {
    set geometry [device_cell $type $finger_width $length $fingers $facing]
    load $::current_cell
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    set left [snap_grid [expr {$cursor + $::column_pitch - ([dict get $geometry strip_x] - $bx1)}]]
    if {$facing eq "up"} {set bottom [snap_grid [expr {$base - ($by2 - $by1)}]]} else {set bottom $base}
    box values [coord $left] [coord $bottom] [coord $left] [coord $bottom]
    getcell [dict get $geometry name]
    set dx [expr {$left - $bx1}]
    set dy [expr {$bottom - $by1}]
    lassign $nets gate drain source

    # gate strap and gate column
    set gate_y [expr {[dict get $geometry gate_y] + $dy}]
    set first_strip [expr {[dict get $geometry strip_x] + $dx}]
    set pitch [dict get $geometry strip_pitch]
    set column [expr {$first_strip - $::column_pitch}]
    set last_gate [expr {[dict get $geometry gate_x] + $dx + ($fingers - 1) * $pitch}]
    rect m1 [expr {$column - 0.145}] [expr {$gate_y - 0.08}] [expr {$last_gate + 0.1}] [expr {$gate_y + 0.08}]
    via via1 m1 m2 $column $gate_y
    set stubs [list [list $gate $column $gate_y]]

    # source and drain strips
    # The source takes the strip beside the gate column, which keeps gate and drain stubs apart.
    # Each strip pad grows away from the gate to meet the Metal1 minimum area on narrow fingers.
    if {$facing eq "down"} {set away 1} else {set away -1}
    set strip_y [expr {[dict get $geometry strip_y] + $dy}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {$first_strip + $strip * $pitch}]
        via via1 m1 m2 $x $strip_y
        rect m1 [expr {$x - 0.145}] [expr {$strip_y - 0.105 * $away}] [expr {$x + 0.145}] \
            [expr {$strip_y + 0.255 * $away}]
        if {$strip % 2} {set net $drain} else {set net $source}
        lappend stubs [list $net $x $strip_y]
    }
    return [list [expr {$x + $::column_pitch}] $stubs]
}

proc track_y {region index} {
    return [expr {$::first_track($region) + $index * $::track_step($region)}]
}

# First stub column of a net, nearest its centre, that keeps clear of the Metal4 joins
# already drawn.
proc free_column {columns candidates y1 y2} {
    set centre [expr {[tcl::mathop::+ {*}$candidates] / double([llength $candidates])}]
    set order {}
    foreach x $candidates {lappend order [list [expr {abs($x - $centre)}] $x]}
    foreach candidate [lsort -real -index 0 $order] {
        set x [lindex $candidate 1]
        set clear 1
        foreach column $columns {
            lassign $column other_x other_y1 other_y2
            if {abs($x - $other_x) < 0.6 && $y1 < $other_y2 + 0.6 && $y2 > $other_y1 - 0.6} {
                set clear 0
                break
            }
        }
        if {$clear} {return $x}
    }
    error "no free Metal4 column from $y1 to $y2"
}

# CELL
# Device rows with channels of Metal3 tracks between them, reached by Metal2 stubs. A net
# on tracks of several channel halves is joined by one Metal4 column. Every row is
# centred on the widest.
proc draw_cell {cell cell_rows tracks extend_left extend_right extra_width} {
    global rows row_base margin device_space shared_tracks track rail_top nwell_bottom
    set ::current_cell $cell
    load $cell

    # row widths
    set widest 0
    foreach {type facing region} $rows row $cell_rows {
        set units($region) [row_units $type $row]
        set length($region) 0
        foreach unit $units($region) {
            set length($region) [expr {$length($region) + [unit_advance $type $facing $unit]}]
        }
        if {$length($region) > $widest} {set widest $length($region)}
    }
    set width [expr {$margin + $widest + $device_space + $extra_width}]

    # devices
    foreach {type facing region} $rows {
        set stubs($region) {}
        set cursor [expr {$margin + ($widest - $length($region)) / 2.0}]
        foreach unit $units($region) {
            lassign $unit - device_width device_length fingers nets
            set finger_width [expr {double($device_width) / $fingers}]
            lassign [place_device $type $finger_width $device_length $fingers $nets $cursor \
                $row_base($region) $facing] cursor placed
            foreach stub $placed {lappend stubs($region) $stub}
        }
    }

    # stubs to their tracks
    array unset span
    array unset stub_x
    foreach {region names} $tracks {
        foreach stub $stubs($region) {
            lassign $stub net x y
            set index [lsearch -exact $names $net]
            if {$index < 0} {error "$cell: $net has no $region track"}
            set track_y [track_y $region $index]
            vertical m2 $x $y $track_y
            via via2 m2 m3 $x $track_y
            lappend span($region,$net) $x
            lappend stub_x($net) $x
        }
    }

    # joins between channel halves
    set columns {}
    foreach net [lsort -unique [concat {*}[dict values $tracks]]] {
        if {![info exists stub_x($net)]} continue
        set levels {}
        foreach {region names} $tracks {
            set index [lsearch -exact $names $net]
            if {$index < 0} continue
            if {[info exists span($region,$net)] || $net in [dict get $shared_tracks $region]} {
                lappend levels $region [track_y $region $index]
            }
        }
        if {[llength $levels] < 4} continue
        set ys [dict values $levels]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set x [free_column $columns $stub_x($net) $y1 $y2]
        lappend columns [list $x $y1 $y2]
        foreach {region y} $levels {
            via via3 m3 m4 $x $y
            lappend span($region,$net) $x
        }
        vertical m4 $x $y1 $y2
    }

    # tracks
    foreach {region names} $tracks {
        foreach net $names index [lsearch -all $names *] {
            if {$net eq "-"} continue
            set y [track_y $region $index]
            set track($cell,$region,$net) $y
            if {$net in [dict get $shared_tracks $region]} {
                rect m3 0 [expr {$y - 0.1}] $width [expr {$y + 0.1}]
                continue
            }
            if {![info exists span($region,$net)]} continue
            set xs $span($region,$net)
            # supply tracks reach the rail column at 1.5 um (see below)
            if {$net in {VDD VSS}} {lappend xs 1.5}
            set xs [lsort -real $xs]
            set x1 [lindex $xs 0]
            set x2 [lindex $xs end]
            # Metal3 minimum area is 0.144 um2, 0.72 um of a 0.2 um track
            if {$x2 - $x1 < 0.8} {set x2 [expr {$x1 + 0.8}]}
            if {[dict exists $extend_left $region,$net]} {set x1 [dict get $extend_left $region,$net]}
            if {[dict exists $extend_right $region,$net]} {
                set x2 [expr {$width + [dict get $extend_right $region,$net]}]
            }
            horizontal m3 $y $x1 $x2
            set track($cell,$region,$net,x) [expr {($x1 + $x2) / 2.0}]
        }
    }

    # supply rails with substrate and well ties
    rect m1 0 0 $width 0.6
    rect psd 0 0 $width 0.5
    rect psc 0.3 0.18 [expr {$width - 0.3}] 0.42
    rect nwell 0 $nwell_bottom $width [expr {$rail_top + 1.0}]
    rect m1 0 $rail_top $width [expr {$rail_top + 0.6}]
    rect nsd 0.3 [expr {$rail_top + 0.1}] [expr {$width - 0.3}] [expr {$rail_top + 0.5}]
    rect nsc 0.4 [expr {$rail_top + 0.18}] [expr {$width - 0.4}] [expr {$rail_top + 0.42}]

    # rail columns down to every supply track
    set column 1.5
    foreach {net rail_y} [list VSS 0.3 VDD [expr {$rail_top + 0.3}]] {
        set far $rail_y
        foreach {region names} $tracks {
            set index [lsearch -exact $names $net]
            if {$index < 0} continue
            # a supply track with no device on it in this cell is not drawn
            if {![info exists span($region,$net)] && $net ni [dict get $shared_tracks $region]} continue
            set y [track_y $region $index]
            via via2 m2 m3 $column $y
            if {abs($y - $rail_y) > abs($far - $rail_y)} {set far $y}
        }
        via via1 m1 m2 $column $rail_y
        vertical m2 $column $rail_y $far
    }
    return $width
}

# TABLES
foreach {name type width length fingers} $sizes {
    set size_of($name) [list $type $width $length $fingers]
}
foreach {name nets} $wiring {
    set wiring_of($name) $nets
}

# ROW HEIGHTS
# Each channel half holds as many tracks as the longer list of the two cells, and each row
# is as tall as its tallest device.
foreach {region names} $stage_tracks {
    set count($region) [expr {max([llength $names], [llength [dict get $bias_tracks $region]])}]
}
set cursor $nmos_bottom
foreach {type facing region} $rows stage_row $stage_rows bias_row $bias_rows {
    set tallest 0
    foreach unit [concat [row_units $type $stage_row] [row_units $type $bias_row]] {
        lassign $unit - width length fingers
        lassign [dict get [device_cell $type [expr {double($width) / $fingers}] $length $fingers \
            $facing] bbox] x1 y1 x2 y2
        if {$y2 - $y1 > $tallest} {set tallest [expr {$y2 - $y1}]}
    }
    if {$facing eq "up"} {
        set row_base($region) [snap_grid [expr {$cursor + $tallest}]]
        set first_track($region) [expr {$row_base($region) + 0.6}]
        set track_step($region) $pitch
        set below $region
    } else {
        set first_track($region) [expr {$first_track($below) + \
            ($count($below) + $count($region) - 1) * $pitch}]
        set track_step($region) [expr {-$pitch}]
        set row_base($region) [expr {$first_track($region) + 0.6}]
        set cursor [snap_grid [expr {$row_base($region) + $tallest + $row_gap}]]
    }
}
set rail_top [expr {$cursor - $row_gap + 0.6}]
set nwell_bottom [expr {$first_track(ring_upper) + 0.3}]

# STAGE
# INP and INN reach the left margin, where Metal4 links bring in the previous stage's
# outputs. OUTN and OUTP run 0.5 and 1.0 um past the right edge to meet those links.
set stage_width [draw_cell vco_stage $stage_rows $stage_tracks \
    {ring_upper,INP 0.5 ring_upper,INN 1.0} {ring_upper,OUTN 0.5 ring_upper,OUTP 1.0} 0]
load vco_stage
set link_a 0.5
set link_b 1.0
foreach {output input x} [list OUTN INP $link_a OUTP INN $link_b] {
    set y1 $track(vco_stage,ring_upper,$output)
    set y2 $track(vco_stage,ring_upper,$input)
    via via3 m3 m4 $x $y1
    via via3 m3 m4 $x $y2
    vertical m4 $x $y1 $y2
}

# BIAS
# The right margin carries the crossed wrap and the supplies and bias rails of the lower row.
set bias_width [draw_cell vco_bias $bias_rows $bias_tracks {} {} 4.0]

# RING
# Stages 0 to 7 run left to right beside the bias. Stages 8 to 15 run back below them, turned
# by 180 degrees so that the two rows share the VSS rail.
load vco_stage
select top cell
lassign [box values] stage_x1 stage_y1 stage_x2 stage_y2
load ring
box values 0 0 0 0
getcell vco_bias
for {set stage 0} {$stage < 16} {incr stage} {
    if {$stage < 8} {
        set origin($stage) [expr {$bias_width + $stage * $stage_width}]
        box values [coord $origin($stage)] 0 [coord $origin($stage)] 0
        getcell vco_stage
    } else {
        set origin($stage) [expr {$bias_width + (16 - $stage) * $stage_width}]
        set x [expr {$origin($stage) - $stage_x2}]
        box values [coord $x] [coord [expr {-$stage_y2}]] [coord $x] [coord [expr {-$stage_y2}]]
        getcell vco_stage 180
    }
}
set y_outn $track(vco_stage,ring_upper,OUTN)
set y_outp $track(vco_stage,ring_upper,OUTP)

# turn from stage 7 into stage 8
set turn [expr {$bias_width + 8 * $stage_width}]
foreach {y offset} [list $y_outn $link_a $y_outp $link_b] {
    set x [expr {$turn + $offset}]
    via via3 m3 m4 $x $y
    vertical m4 $x $y [expr {-$y}]
    via via3 m3 m4 $x [expr {-$y}]
    horizontal m3 [expr {-$y}] [expr {$turn - $offset}] $x
}

# crossed wrap: the last OUTP feeds the first INP, the last OUTN the first INN
foreach {y_from offset_from y_to offset_to} [list \
        $y_outp $link_b $y_outn $link_a \
        $y_outn $link_a $y_outp $link_b] {
    set x [expr {$bias_width - $offset_from}]
    via via3 m3 m4 $x [expr {-$y_from}]
    vertical m4 $x [expr {-$y_from}] $y_to
    via via3 m3 m4 $x $y_to
    horizontal m3 $y_to $x [expr {$bias_width + $offset_to}]
}

# supplies and bias rails of the lower row
set column [expr {$bias_width - 1.5}]
foreach {net region} {VDD ring_upper VBP starve_lower PREB ring_upper VBN ring_lower PRE ring_lower} {
    set y $track(vco_stage,$region,$net)
    via via3 m3 m4 $column $y
    vertical m4 $column $y [expr {-$y}]
    via via3 m3 m4 $column [expr {-$y}]
    horizontal m3 [expr {-$y}] $column $bias_width
    set column [expr {$column - 0.5}]
}

# PORTS
port_label VSS m1 [expr {$bias_width / 2.0}] 0.3
port_label VDD m1 [expr {$bias_width / 2.0}] [expr {$rail_top + 0.3}]
foreach net {CTL KA EN} {
    port_label $net m3 $track(vco_bias,ring_lower,$net,x) $track(vco_bias,ring_lower,$net)
}
for {set stage 0} {$stage < 16} {incr stage} {
    if {$stage % 2} {set names [list N$stage P$stage]} else {set names [list P$stage N$stage]}
    foreach name $names net {OUTP OUTN} {
        set x $track(vco_stage,ring_upper,$net,x)
        set y $track(vco_stage,ring_upper,$net)
        if {$stage < 8} {
            port_label $name m3 [expr {$origin($stage) + $x}] $y
        } else {
            port_label $name m3 [expr {$origin($stage) - $x}] [expr {-$y}]
        }
    }
}

file mkdir build/gds
gds write build/gds/ring.gds
quit -noprompt
