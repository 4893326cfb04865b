# warpnotch core layout

# Schematic device behind each drawn size
set sources [dict create \
    gmin_pair gm_in.XM1     gmin_casc gm_in.XM3     gmin_tail gm_in.XM5     gmin_steer gm_in.XM7 \
    gmin_park gm_in.XM9     gmin_invn gm_in.XM11    gmin_invp gm_in.XM12    gmin_degen gm_in.XR1 \
    gres_pair gm_res.XM1    gres_casc gm_res.XM3    gres_tail gm_res.XM5    gres_degen gm_res.XR1 \
    gres_shunt gm_res.XC1   neg_pair negres.XM1     neg_degen negres.XR1    neg_switch negres.XMS01 \
    neg_source negres.XMU01 cmfb_sense cmfb.XM1     cmfb_degen cmfb.XR1     cmfb_tail cmfb.XM5 \
    cmfb_load cmfb.XM7      cmfb_mirror cmfb.XM9    cmfb_source cmfb.XM13 \
]

set netlist build/core.spice
set outdir build/layout

# Wiring pitches
set track_pitch 0.6
set spine_pitch 0.8
set unit_gap 0.7

proc fail {message} {
    puts stderr "error: $message"
    quit -noprompt
    exit 1
}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Read the bank from the schematic
proc spice_value {text key} {
    if {![regexp -nocase "(?:^| )${key}=(\[0-9.eE+-\]+)(\[munp\]?)" $text -> number scale]} {
        fail "no $key in '$text'"
    }
    set factor [dict get {"" 1 u 1 m 1e3 n 1e-3 p 1e-6} [string tolower $scale]]
    return [expr {$number * $factor}]
}

proc read_bank {path} {
    if {![file readable $path]} { fail "$path is missing; run make build/core.spice" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "\n.subckt capbank " [string tolower $text]]
    set end [string first "\n.ends" [string tolower $text] [expr {$start + 1}]]
    if {$start < 0 || $end < 0} { fail "$path has no subcircuit capbank" }
    set body [string range $text $start $end]
    set bank [dict create]
    foreach line [split $body \n] {
        set words [split [string trim $line]]
        set name [string toupper [lindex $words 0]]
        if {$name eq "XCF1"} {
            dict set bank fixed [list [spice_value $line w] [spice_value $line l]]
        } elseif {[regexp {^XC([0-4])1$} $name -> bit]} {
            dict set bank unit$bit [list [spice_value $line w] [spice_value $line l] [spice_value $line m]]
        } elseif {[regexp {^XM([0-4])1$} $name -> bit]} {
            dict set bank switch$bit [list [spice_value $line w] [spice_value $line l] [spice_value $line ng]]
        }
    }
    foreach key {fixed unit0 unit1 unit2 unit3 unit4 switch0 switch1 switch2 switch3 switch4} {
        if {![dict exists $bank $key]} { fail "capbank in $path has no $key device" }
    }
    set unit [lrange [dict get $bank unit0] 0 1]
    for {set bit 0} {$bit < 5} {incr bit} {
        lassign [dict get $bank unit$bit] w l m
        if {[list $w $l] ne $unit || $m != (1 << $bit)} {
            fail "capbank bit $bit is not [expr {1 << $bit}] units of $unit"
        }
    }
    return $bank
}

# Read every other drawn size from the schematic
proc tidy {value} {
    if {$value == round($value)} { return [expr {int(round($value))}] }
    return [format %g $value]
}

proc read_sizes {path sources} {
    if {![file readable $path]} { fail "$path is missing; run make build/core.spice" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lower [string tolower $text]
    set size [dict create]
    dict for {key source} $sources {
        lassign [split $source .] cell device
        set start [string first "\n.subckt $cell " $lower]
        set end [string first "\n.ends" $lower [expr {$start + 1}]]
        if {$start < 0 || $end < 0} { fail "$path has no subcircuit $cell" }
        set found ""
        foreach line [split [string range $text $start $end] \n] {
            if {[string toupper [lindex [split [string trim $line]] 0]] eq $device} { set found $line }
        }
        if {$found eq ""} { fail "$cell in $path has no $device" }
        set w [tidy [spice_value $found w]]
        set l [tidy [spice_value $found l]]
        if {[string match "* sg13_lv_nmos *" $found]} {
            dict set size $key [list nmos $w $l [tidy [spice_value $found ng]]]
        } elseif {[string match "* sg13_lv_pmos *" $found]} {
            dict set size $key [list pmos $w $l [tidy [spice_value $found ng]]]
        } elseif {[string match "* rppd *" $found]} {
            dict set size $key [list rppd $w $l]
        } elseif {[string match "* cap_cmim *" $found]} {
            dict set size $key [list cmim $w $l]
        } else {
            fail "$device of $cell in $path is no device that this script draws"
        }
    }
    return $size
}

# Build device cells from the kit generators
set cells [dict create]
proc device_cell {kind params} {
    global cells
    set name [string map {. p} "${kind}_[join [dict values $params] _]"]
    if {[dict exists $cells $name]} { return $name }
    set generator [dict get {nmos sg13_lv_nmos pmos sg13_lv_pmos rppd rppd cmim cap_cmim} $kind]
    set merged [dict merge [sg13g2::${generator}_defaults] $params]
    cellname create $name
    pushstack $name
    sg13g2::${generator}_draw $merged
    popstack
    dict set cells $name 1
    return $name
}

proc place {cell x y {flip 0}} {
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [snap $x] [snap $y]
    } else {
        getcell $cell child 0 0 parent [snap $x] [snap $y]
    }
}

# Mirror pairs, swapped between the two halves
set mirror [dict create]
proc pair {a b} {
    global mirror
    dict set mirror $a $b
    dict set mirror $b $a
}
proc swapped {net} {
    global mirror
    if {[dict exists $mirror $net]} { return [dict get $mirror $net] }
    return $net
}
foreach {a b} {inp inn ap an bp bn sap san sbp sbn} { pair $a $b }

# Rows of units, listed for the left half from the outside in
set rowdefs [dict create]
proc row {name type units {centre {}}} {
    global rowdefs
    if {[dict exists $rowdefs $name]} { fail "row $name is defined twice" }
    dict set rowdefs $name [dict create name $name type $type units $units centre $centre]
}

proc local {prefix map nets} {
    set result {}
    foreach net $nets {
        if {[dict exists $map $net]} {
            lappend result [dict get $map $net]
        } else {
            lappend result ${prefix}_$net
        }
    }
    return $result
}

proc unit {prefix map key args} {
    return [list $key [local $prefix $map $args]]
}

proc pairs {prefix map args} {
    foreach {a b} $args {
        pair {*}[local $prefix $map [list $a $b]]
    }
}

# Input transconductor
proc gm_in_rows {prefix map} {
    pairs $prefix $map inp inn outp outn x1 x2 s1 s2 t1 t2
    set casc1 [unit $prefix $map gmin_casc outn vcas x1]
    set casc2 [unit $prefix $map gmin_casc outp vcas x2]
    row ${prefix}_casc n [list $casc1 $casc2 $casc1 $casc2]
    set pair1 [unit $prefix $map gmin_pair x1 inp s1]
    set pair2 [unit $prefix $map gmin_pair x2 inn s2]
    row ${prefix}_pair n [list $pair1 $pair2 $pair1 $pair2]
    row ${prefix}_steer n [list [unit $prefix $map gmin_park x1 test t1] [unit $prefix $map gmin_steer s1 testb t1]] \
        [unit $prefix $map gmin_degen s1 s2]
    set tail1 [unit $prefix $map gmin_tail t1 vbn vss]
    set tail2 [unit $prefix $map gmin_tail t2 vbn vss]
    row ${prefix}_tail n [list $tail1 $tail2] [unit $prefix $map gmin_invn testb test vss]
}

# Resonator transconductor
proc gm_res_rows {prefix map} {
    pairs $prefix $map inp inn outp outn x1 x2 s1 s2
    set casc1 [unit $prefix $map gres_casc outn vcas x1]
    set casc2 [unit $prefix $map gres_casc outp vcas x2]
    row ${prefix}_casc n [list $casc1 $casc2 $casc1 $casc2]
    set pair1 [unit $prefix $map gres_pair x1 inp s1]
    set pair2 [unit $prefix $map gres_pair x2 inn s2]
    row ${prefix}_pair n [list $pair1 $pair2 $pair1 $pair2] [unit $prefix $map gres_degen s1 s2]
    set tail1 [unit $prefix $map gres_tail s1 vbn vss]
    set tail2 [unit $prefix $map gres_tail s2 vbn vss]
    row ${prefix}_tail n [list $tail1 $tail2] [unit $prefix $map gres_shunt s1 s2]
}

# Negative conductance with its Q trim
proc negres_rows {prefix map} {
    pairs $prefix $map p n s1 s2 y01 y02 y11 y12 y21 y22 y31 y32 y41 y42
    set pair1 [unit $prefix $map neg_pair p n s1]
    set pair2 [unit $prefix $map neg_pair n p s2]
    row ${prefix}_pair n [list $pair1 $pair2]
    row ${prefix}_degen n {} [unit $prefix $map neg_degen s1 s2]
    set units {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend units [unit $prefix $map neg_source*[expr {1 << $bit}] y${bit}1 vbn vss]
        lappend units [unit $prefix $map neg_switch s1 q$bit y${bit}1]
    }
    row ${prefix}_trim n $units
}

# Common-mode feedback, n side
proc cmfb_rows {prefix map} {
    pairs $prefix $map p n sp sn a1 a3 a2 a4
    set sense [unit $prefix $map cmfb_sense dump sp a1]
    set ref [unit $prefix $map cmfb_sense vctl vcm a2]
    row ${prefix}_sense n [list $sense $ref $ref $sense]
    row ${prefix}_tail n [list [unit $prefix $map cmfb_degen a1 a2] [unit $prefix $map cmfb_tail a1 vbn vss] \
        [unit $prefix $map cmfb_tail a2 vbn vss]]
}

# Common-mode feedback, p side
proc cmfb_prows {prefix map} {
    row ${prefix}_load p [list [unit $prefix $map cmfb_mirror p vctl vdd] [unit $prefix $map cmfb_load dump dump vdd] \
        [unit $prefix $map cmfb_load vctl vctl vdd]]
    row ${prefix}_source p [list [unit $prefix $map cmfb_source p vbp vdd]]
}

# Device sizes from the schematic: kind, total width, length, fingers (rppd and cmim: width, length)
set size [read_sizes $netlist $sources]

# Bank switches, read from the schematic
set bank [read_bank $netlist]
for {set bit 0} {$bit < 5} {incr bit} {
    lassign [dict get $bank switch$bit] w l ng
    dict set size bank_switch$bit [list nmos $w $l [expr {int($ng)}]]
}
proc bank_rows {prefix} {
    pairs $prefix {} bp0 bn0 bp1 bn1 bp2 bn2 bp3 bn3 bp4 bn4
    set units {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend units [list bank_switch$bit [list ${prefix}_bp$bit c$bit vss]]
    }
    row ${prefix}_switch n $units
}

# Define the rows of every block
set ports {inp inn ap an bp bn sap san sbp sbn c0 c1 c2 c3 c4 q0 q1 q2 q3 q4 test vcm vbn vbp vcas vdd vss}
bank_rows capa
bank_rows capb
gm_res_rows gm1 {inp ap inn an outp bp outn bn vbn vbn vcas vcas vdd vdd vss vss}
gm_res_rows gm2 {inp bp inn bn outp an outn ap vbn vbn vcas vcas vdd vdd vss vss}
gm_in_rows gmin {inp inp inn inn outp ap outn an test test vbn vbn vcas vcas vdd vdd vss vss}
negres_rows nega {p ap n an q0 q0 q1 q1 q2 q2 q3 q3 q4 q4 vbn vbn vdd vdd vss vss}
negres_rows negb {p bp n bn q0 q0 q1 q1 q2 q2 q3 q3 q4 q4 vbn vbn vdd vdd vss vss}
cmfb_rows cmfa {p ap n an sp sap sn san vcm vcm vbn vbn vbp vbp vdd vdd vss vss}
cmfb_rows cmfb {p bp n bn sp sbp sn sbn vcm vcm vbn vbn vbp vbp vdd vdd vss vss}
cmfb_prows cmfa {p ap n an vcm vcm vbp vbp vdd vdd vss vss}
cmfb_prows cmfb {p bp n bn vcm vcm vbp vbp vdd vdd vss vss}
row gmin_inverter p {} [list gmin_invp {gmin_testb test vdd}]

# Floor plan, bottom to top
# Node A's blocks sit below the bank and node B's above it, each with its tank rows nearest the bank. A
# transconductor's input pair sits with the node that drives it and its cascodes with the node that it drives, so
# only its cascode nodes cross the bank, on side spines, and node B's spine stops at its own blocks.
set order {
    cmfa_tail cmfa_sense nega_trim nega_degen gmin_tail gmin_steer gmin_pair gm1_tail
    gmin_inverter cmfa_source cmfa_load
    nega_pair gmin_casc gm2_casc gm1_pair
    fixed:a capa_switch
    array
    capb_switch fixed:b
    gm2_pair gm1_casc negb_pair
    cmfb_load cmfb_source
    gm2_tail negb_degen negb_trim cmfb_sense cmfb_tail
}
set sections {fixed:a array fixed:b}

set rows {}
foreach name $order {
    if {$name in $sections} { continue }
    if {![dict exists $rowdefs $name]} { fail "floor plan names row $name, which no block defines" }
    lappend rows [dict get $rowdefs $name]
}
if {[llength $rows] != [dict size $rowdefs]} { fail "floor plan places [llength $rows] of [dict size $rowdefs] rows" }

# Count the units of each device over both halves
set count [dict create]
foreach row $rows {
    foreach unit [dict get $row units] {
        lassign $unit key nets
        dict incr count [list $key $nets]
        dict incr count [list $key [lmap net $nets {swapped $net}]]
    }
    if {[dict get $row centre] ne ""} {
        dict incr count [dict get $row centre]
    }
}

# Cell, taps and extent of one unit
proc unit_shape {key nets} {
    global size count
    set copies [dict get $count [list $key $nets]]
    set scale 1
    regexp {^(\w+)\*(\d+)$} $key -> key scale
    if {![dict exists $size $key]} { fail "no size for $key" }
    set entry [dict get $size $key]
    set kind [lindex $entry 0]
    switch $kind {
        nmos - pmos {
            lassign $entry kind total length fingers
            if {$fingers % $copies} { fail "$key on $nets: $fingers fingers do not split into $copies units" }
            set nf [expr {$fingers / $copies}]
            set w [snap [expr {double($total) * $scale / $fingers}]]
            set params [dict create w $w l $length nf $nf topc 1 botc 0 conn_gates [expr {$nf > 1 && $length < 0.3}]]
            # Take a narrow gate up on metal1 first; its metal2 pad sits too close to the drain's.
            set narrow [expr {$w < 1.0}]
            if {$narrow} { dict set params viagate 0 }
            set cell [device_cell $kind $params]
            set pitch [expr {$length + 0.38}]
            set top {}
            set bottom {}
            # Put sources on the outer stripes where the count allows, to keep drain junctions off the tank
            for {set i 0} {$i <= $nf} {incr i} {
                set role [expr {($i + $nf) % 2 ? 0 : 2}]
                lappend bottom [list [expr {($i - $nf / 2.0) * $pitch}] [lindex $nets $role] [expr {-$w / 2.0 + 0.1}]]
            }
            for {set i 0} {$i < $nf} {incr i} {
                set gate [list [expr {($i + 0.5 - $nf / 2.0) * $pitch}] [lindex $nets 1] [expr {$w / 2.0 + 0.1}]]
                if {$narrow} { set gate [list [lindex $gate 0] [lindex $nets 1] [expr {$w / 2.0 + 0.6}] [expr {$w / 2.0 + 0.1}]] }
                lappend top $gate
            }
            set half [expr {$nf * $pitch / 2.0 + ($kind eq "pmos" ? 0.5 : 0.2)}]
            return [list $cell $half [expr {$w / 2.0 + ($narrow ? 0.9 : 0.35)}] [expr {$w / 2.0 + 0.45}] $top $bottom]
        }
        rppd {
            lassign $entry kind w l
            set cell [device_cell rppd [dict create w $w l $l guard 0 bar 0]]
            set head [expr {$l / 2.0 + 0.24}]
            return [list $cell [expr {$w / 2.0 + 0.2}] [expr {$l / 2.0 + 0.65}] [expr {$l / 2.0 + 0.65}] \
                [list [list 0 [lindex $nets 0] $head]] [list [list 0 [lindex $nets 1] [expr {-$head}]]]]
        }
        cmim {
            lassign $entry kind w l
            set cell [device_cell cmim [dict create w $w l $l]]
            set plate [expr {$l / 2.0 + 0.6}]
            return [list $cell [expr {$w / 2.0 + 0.6}] [expr {$plate + 2.0}] [expr {$plate + 2.6}] \
                [list [list 0 [lindex $nets 0] [expr {$plate + 1.6}]]] [list [list 0 [lindex $nets 1] [expr {-$plate - 1.6}]]]]
        }
    }
}

# Draw the cap stacks of a MIM unit in a row; its plates reach metal2 at the tap points
proc mim_stacks {x y key} {
    global size
    lassign [dict get $size $key] kind w l
    set plate [expr {$l / 2.0 + 0.6}]
    set top [expr {$y + $plate + 0.6}]
    rect metal6 [expr {$x - 0.82}] [expr {$y + $l / 2.0 - 0.5}] [expr {$x + 0.82}] [expr {$top + 0.82}]
    square via5 $x $top 0.31
    square via4 $x $top 0.15
    rect metal4 [expr {$x - 0.15}] $top [expr {$x + 0.15}] [expr {$top + 1.0}]
    square via3 $x [expr {$top + 1.0}] 0.15
    square via2 $x [expr {$top + 1.0}] 0.15
    rect metal3 [expr {$x - 0.15}] [expr {$top + 0.55}] [expr {$x + 0.15}] [expr {$top + 1.15}]
    set bottom [expr {$y - $plate - 0.6}]
    rect metal5 [expr {$x - 0.5}] [expr {$y - $plate + 0.1}] [expr {$x + 0.5}] [expr {$bottom - 0.3}]
    square via4 $x $bottom 0.15
    square via3 $x $bottom 0.15
    rect metal4 [expr {$x - 0.15}] [expr {$bottom - 0.15}] [expr {$x + 0.15}] [expr {$bottom + 0.4}]
    rect metal3 [expr {$x - 0.15}] [expr {$bottom - 1.0}] [expr {$x + 0.15}] $bottom
    square via2 $x [expr {$bottom - 1.0}] 0.15
}

# Size the capacitor array
lassign [dict get $bank unit0] unit_w unit_l
lassign [dict get $bank fixed] fixed_w fixed_l
set cap_half_x [expr {$unit_w / 2.0 + 0.6}]
set cap_half_y [expr {$unit_l / 2.0 + 0.6}]
set cap_pitch_x [snap [expr {2 * $cap_half_x + 0.6}]]
set cap_pitch_y [snap [expr {2 * $cap_half_y + 0.6}]]
set columns 8
set array_rows {{} {capb p bp 0 0} {capb p bp 0 1} {capb n bn 0 0} {capb n bn 0 1} {}
    {capa p ap 0 0} {capa p ap 0 1} {capa n an 0 0} {capa n an 0 1} {}
    {capa n an 1 0} {capa n an 1 1} {capa p ap 1 0} {capa p ap 1 1} {}
    {capb n bn 1 0} {capb n bn 1 1} {capb p bp 1 0} {capb p bp 1 1} {}}
set array_half [expr {($columns + 2) * $cap_pitch_x / 2.0}]
set fixed_half_x [expr {$fixed_w / 2.0 + 0.6}]
set fixed_half_y [expr {$fixed_l / 2.0 + 0.6}]

# Bits by column in a p net's first block of two rows, lower row first
# The second block is this one turned through 180 degrees about the array centre, with the spare in place of bit 0,
# so every bit of a net has its centroid at the centre. An n block is the mirror image of its p block.
set pattern {{0 4 3 4 4 3 4 2} {2 4 3 4 4 3 4 1}}
foreach rowbits $pattern {
    if {[llength $rowbits] != $columns} { fail "bank pattern row '$rowbits' is not $columns columns" }
}
proc column_bit {column copy level side} {
    global pattern columns
    if {$side eq "n"} { set column [expr {$columns + 1 - $column}] }
    if {$copy} {
        set bit [lindex $pattern [expr {1 - $level}] [expr {$columns - $column}]]
        return [expr {$bit == 0 ? "s" : $bit}]
    }
    return [lindex $pattern $level [expr {$column - 1}]]
}

# Place the tank spines on TopMetal2 over column gaps of the bank, node A one gap out from the centre and node B
# three. Over a gap the spine crosses other nets' strips but never their unit plates.
set tank_x [dict create ap [expr {-$cap_pitch_x}] an $cap_pitch_x bp [expr {-3 * $cap_pitch_x}] bn [expr {3 * $cap_pitch_x}]]
proc tank_spine {net} {
    global tank_x
    if {[dict exists $tank_x $net]} { return [dict get $tank_x $net] }
    return ""
}

# Centre of a fixed capacitor: under its tank spine, or just clear of the centre line
proc fixed_x {net} {
    global fixed_half_x
    set sx [tank_spine $net]
    set side [expr {$sx < 0 ? -1 : 1}]
    return [expr {$side * max(abs($sx), $fixed_half_x + 0.8)}]
}

# Order a channel's tracks from the devices out, tank nets first and a free slot before the rest
# A differential pair of tank tracks that do not overlap shares one slot, so that the two stay mirror images.
proc channel_slots {taps} {
    set nets [lsort -dictionary -unique [lmap tap $taps {lindex $tap 1}]]
    set tanks {}
    set others {}
    foreach net $nets {
        if {[tank_spine $net] eq ""} { lappend others [list $net]; continue }
        set xs [concat [tank_spine $net] [lmap tap $taps {expr {[lindex $tap 1] eq $net ? [lindex $tap 0] : [continue]}}]]
        dict set extent $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        lappend tanks $net
    }
    set slots {}
    foreach net $tanks {
        set twin [swapped $net]
        if {[lsearch -exact [concat {*}$slots] $net] >= 0} { continue }
        if {$twin eq $net || [lsearch -exact $tanks $twin] < 0} {
            lappend slots [list $net]
            continue
        }
        lassign [dict get $extent $net] low high
        lassign [dict get $extent $twin] twin_low twin_high
        if {$high + 1.0 < $twin_low || $twin_high + 1.0 < $low} {
            lappend slots [list $net $twin]
        } else {
            lappend slots [list $net] [list $twin]
        }
    }
    if {[llength $slots] && [llength $others]} { lappend slots {} }
    return [concat $slots $others]
}

# Lay out each row: units, taps and extents
set plans [dict create]
foreach row $rows {
    set placed {}
    set top {}
    set bottom {}
    set high 0
    set low 0
    set cursor [expr {-$unit_gap / 2.0}]
    set mims {}
    if {[dict get $row centre] ne ""} {
        lassign [dict get $row centre] key nets
        lassign [unit_shape $key $nets] cell half up down tops bottoms
        lappend placed [list $cell 0 0]
        if {[string match *shunt* $key]} { lappend mims $key }
        foreach tap $tops { lappend top $tap }
        foreach tap $bottoms { lappend bottom $tap }
        set high $up
        set low $down
        set cursor [expr {-$half - $unit_gap}]
    }
    foreach unit [lreverse [dict get $row units]] {
        lassign $unit key nets
        lassign [unit_shape $key $nets] cell half up down tops bottoms
        set x [expr {$cursor - $half}]
        set cursor [expr {$x - $half - $unit_gap}]
        lappend placed [list $cell $x 0] [list $cell [expr {-$x}] 1]
        foreach tap $tops {
            set dx [lindex $tap 0]
            set net [lindex $tap 1]
            lappend top [lreplace $tap 0 1 [expr {$x + $dx}] $net] [lreplace $tap 0 1 [expr {-$x - $dx}] [swapped $net]]
        }
        foreach tap $bottoms {
            lassign $tap dx net dy
            lappend bottom [list [expr {$x + $dx}] $net $dy] [list [expr {-$x - $dx}] [swapped $net] $dy]
        }
        set high [expr {max($high, $up)}]
        set low [expr {max($low, $down)}]
    }
    dict set plans [dict get $row name] [dict merge $row [dict create placed $placed top $top bottom $bottom \
        high $high low $low width [expr {-$cursor}] topnets [channel_slots $top] bottomnets [channel_slots $bottom] mims $mims]]
}

# Stack rows and sections bottom to top
set y 0.0
set ties {}
set wells {}
set previous ""
set well_low ""
set rowy [dict create]
set section_y [dict create]
proc tie {kind} {
    global y ties
    lappend ties [list $kind $y]
}
proc close_rows {} {
    global y previous wells well_low
    if {$previous eq "n"} {
        tie ptap
        set y [expr {$y + 2.0}]
    } elseif {$previous eq "p"} {
        tie ntap
        lappend wells [list $well_low [expr {$y + 1.0}]]
        set y [expr {$y + 2.0}]
    }
    set previous ""
}
foreach name $order {
    if {$name eq "array"} {
        close_rows
        dict set section_y $name $y
        set y [expr {$y + ([llength $array_rows] - 1) * $cap_pitch_y + 2 * $cap_half_y + 3.0}]
        continue
    }
    if {[string match fixed:* $name]} {
        close_rows
        dict set section_y $name $y
        set y [expr {$y + 2 * $fixed_half_y + 6.0}]
        continue
    }
    set plan [dict get $plans $name]
    set type [dict get $plan type]
    if {$type ne $previous} {
        close_rows
        if {$type eq "p"} { set well_low [expr {$y - 1.0}] }
    }
    tie [expr {$type eq "p" ? "ntap" : "ptap"}]
    set previous $type
    set y [expr {$y + 1.0}]
    set sdtop [expr {$y + [llength [dict get $plan bottomnets]] * $track_pitch + 0.2}]
    set centre [expr {$sdtop + 0.4 + [dict get $plan low]}]
    set gatebottom [expr {$centre + [dict get $plan high] + 0.4}]
    set y [expr {$gatebottom + [llength [dict get $plan topnets]] * $track_pitch + 0.8}]
    dict set rowy $name [list [snap $sdtop] [snap $centre] [snap $gatebottom]]
}
set last_kind [lindex $ties end 0]
close_rows
set last_tie [lindex $ties end 1]

# Allocate spines beside the rows, left nets on the left and their twins mirrored
set uses [dict create]
dict for {name plan} $plans {
    foreach net [concat {*}[dict get $plan topnets] {*}[dict get $plan bottomnets]] { dict incr uses $net }
}
set wanted [concat $ports vss vdd]
set banknets {capa_bp4 capb_bp4 capa_bp3 capb_bp3 capa_bp2 capb_bp2 capa_bp1 capb_bp1 capa_bp0 capb_bp0}
foreach prefix {capa capb} {
    for {set bit 0} {$bit < 5} {incr bit} { lappend wanted ${prefix}_bp$bit ${prefix}_bn$bit }
}
dict for {net n} $uses {
    if {$n > 1} { lappend wanted $net }
}
set lefts {}
foreach net [concat vss vdd $banknets [lsort -dictionary -unique $wanted]] {
    set twin [swapped $net]
    if {[tank_spine $net] ne ""} { continue }
    if {[lsearch -exact $lefts $net] >= 0 || [lsearch -exact $lefts $twin] >= 0} { continue }
    if {$twin ne $net && [lsearch -exact $banknets $net] < 0} {
        set left [lsearch -exact [dict keys $mirror] $net]
        set right [lsearch -exact [dict keys $mirror] $twin]
        if {$right < $left} { set net $twin }
    }
    lappend lefts $net
}
set edge [expr {max($array_half, [fixed_x ap] + $fixed_half_x, [fixed_x bn] + $fixed_half_x)}]
dict for {name plan} $plans { set edge [expr {max($edge, [dict get $plan width])}] }
set edge [snap [expr {$edge + 3.0}]]
set spines [dict create]
set slot 0
foreach net $lefts {
    set x [snap [expr {$edge + $slot * $spine_pitch}]]
    dict lappend spines $net [expr {-$x}]
    dict lappend spines [swapped $net] $x
    incr slot
}
set zone [snap [expr {$edge + $slot * $spine_pitch + 0.5}]]
set ring [snap [expr {$zone + 2.0}]]
puts "core: [llength $rows] rows, $slot spine slots a side, half width $ring, height [snap $last_tie]"

# Record where each spine is tapped
set taps [dict create]
proc tap {net x y} {
    global taps
    dict lappend taps [list $net $x] $y
}
proc spine_xs {net} {
    global spines
    if {![dict exists $spines $net]} { return {} }
    return [dict get $spines $net]
}

# Record where a tank spine comes down to metal3, or lands on a strip of TopMetal1
set risers [dict create]
set landings [dict create]
proc riser {net y} {
    global risers
    dict lappend risers $net $y
}
proc landing {net y} {
    global landings
    dict lappend landings $net $y
}

# Draw one channel of tracks, with straps from the taps
proc channel {plantaps slots start step centre} {
    global track_pitch
    set index -1
    foreach slot $slots {
      incr index
      foreach net $slot {
        set ty [snap [expr {$start + $step * $index * $track_pitch}]]
        set xs [lmap tap $plantaps {expr {[lindex $tap 1] eq $net ? [lindex $tap 0] : [continue]}}]
        foreach x [spine_xs $net] {
            lappend xs $x
            square via3 $x $ty 0.15
            tap $net $x $ty
        }
        set sx [tank_spine $net]
        if {$sx ne ""} {
            lappend xs $sx
            riser $net $ty
        }
        if {[llength $xs] < 2} { fail "net $net has one tap in its channel and no spine" }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$ty - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$ty + 0.15}]
        foreach tap $plantaps {
            lassign $tap x tapnet dy pad
            if {$tapnet ne $net} { continue }
            set ys [expr {$centre + $dy}]
            if {$pad ne ""} {
                rect metal1 [expr {$x - 0.13}] [expr {$centre + $pad}] [expr {$x + 0.13}] [expr {$ys + 0.18}]
                rect via1 [expr {$x - 0.13}] [expr {$ys - 0.18}] [expr {$x + 0.13}] [expr {$ys + 0.18}]
            }
            rect metal2 [expr {$x - 0.1}] [expr {min($ys, $ty - 0.15)}] [expr {$x + 0.1}] [expr {max($ys, $ty + 0.15)}]
            rect via2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
        }
      }
    }
}

# Start the top cell
cellname create core
load core
box values 0 0 0 0

# Draw the rows
foreach name $order {
    if {$name in $sections} { continue }
    set plan [dict get $plans $name]
    lassign [dict get $rowy $name] sdtop centre gatebottom
    foreach item [dict get $plan placed] {
        lassign $item cell x flip
        place $cell $x $centre $flip
    }
    foreach key [dict get $plan mims] { mim_stacks 0 $centre $key }
    channel [dict get $plan bottom] [dict get $plan bottomnets] [expr {$sdtop - 0.35}] -1 $centre
    channel [dict get $plan top] [dict get $plan topnets] [expr {$gatebottom + 0.35}] 1 $centre
}

# Draw the ties, each tied to its supply's spines
foreach tie $ties {
    lassign $tie kind ty
    if {$kind eq "ptap"} {
        rect psd [expr {-$ring - 0.3}] [expr {$ty - 0.3}] [expr {$ring + 0.3}] [expr {$ty + 0.3}]
        rect psc [expr {-$ring - 0.18}] [expr {$ty - 0.18}] [expr {$ring + 0.18}] [expr {$ty + 0.18}]
        set supply vss
    } else {
        rect nsd [expr {-$zone - 0.3}] [expr {$ty - 0.5}] [expr {$zone + 0.3}] [expr {$ty + 0.5}]
        rect nsc [expr {-$zone - 0.18}] [expr {$ty - 0.18}] [expr {$zone + 0.18}] [expr {$ty + 0.18}]
        set supply vdd
    }
    foreach x [spine_xs $supply] {
        square via1 $x $ty 0.15
        rect metal2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.75}]
        square via2 $x [expr {$ty + 0.6}] 0.15
        square via3 $x [expr {$ty + 0.6}] 0.15
        rect metal3 [expr {$x - 0.15}] [expr {$ty + 0.15}] [expr {$x + 0.15}] [expr {$ty + 0.75}]
        tap $supply $x [expr {$ty + 0.6}]
    }
}
foreach well $wells {
    lassign $well low high
    rect nwell [expr {-$zone - 0.8}] $low [expr {$zone + 0.8}] $high
}

# Draw the guard ring round the whole tank
set ring_low [expr {[lindex $ties 0 0] eq "ptap" ? -1.0 : -2.5}]
set ring_high [expr {$last_tie + ($last_kind eq "ptap" ? 1.0 : 2.5)}]
foreach side {-1 1} {
    set x [expr {$side * $ring}]
    rect psd [expr {$x - 0.3}] [expr {$ring_low - 0.3}] [expr {$x + 0.3}] [expr {$ring_high + 0.3}]
    rect psc [expr {$x - 0.18}] [expr {$ring_low - 0.18}] [expr {$x + 0.18}] [expr {$ring_high + 0.18}]
}
foreach ty [list $ring_low $ring_high] {
    rect psd [expr {-$ring - 0.3}] [expr {$ty - 0.3}] [expr {$ring + 0.3}] [expr {$ty + 0.3}]
    rect psc [expr {-$ring - 0.18}] [expr {$ty - 0.18}] [expr {$ring + 0.18}] [expr {$ty + 0.18}]
}

# Drop a top-plate strip onto a spine
proc plate_stack {x y} {
    square via5 $x $y 0.31
    square via4 $x $y 0.15
}

# Draw the fixed capacitors of each node, tank plate up to its spine and ground plate out to vss
set fixed_cell [device_cell cmim [dict create w $fixed_w l $fixed_l]]
foreach node {a b} {
    set fy [expr {[dict get $section_y fixed:$node] + 1.0 + $fixed_half_y}]
    foreach net [list ${node}p ${node}n] {
        set fx [fixed_x $net]
        set sx [tank_spine $net]
        set side [expr {$sx < 0 ? -1 : 1}]
        place $fixed_cell $fx $fy
        set via [expr {$fy + $fixed_half_y + 2.2}]
        rect metal6 [expr {min($fx, $sx) - 0.82}] [expr {$fy - 0.82}] [expr {max($fx, $sx) + 0.82}] [expr {$fy + 0.82}]
        rect metal6 [expr {$sx - 0.82}] $fy [expr {$sx + 0.82}] $via
        landing $net $via
        set ground [expr {$fy - $fixed_l / 4.0}]
        set gx [lindex [spine_xs vss] [expr {$side < 0 ? 0 : 1}]]
        rect metal5 $fx [expr {$ground - 0.5}] [expr {$gx + $side * 0.5}] [expr {$ground + 0.5}]
        square via4 $gx $ground 0.15
        tap vss $gx $ground
    }
}

# Draw the bank array, a ring of dummy units round the blocks and a dummy row between the nodes' blocks
set unit_cell [device_cell cmim [dict create w $unit_w l $unit_l]]
set array_y0 [expr {[dict get $section_y array] + 1.5 + $cap_half_y}]
set top_row [expr {[llength $array_rows] - 1}]

# Widen each landing pad across the whole column gap; a pad that stops short of the plates leaves slivers under TM1.b
set landing_half [expr {max(1.0, ($cap_pitch_x - $unit_w + 0.4) / 2.0 + 0.1)}]
set last_column [expr {$columns + 1}]
set ri -1
foreach spec $array_rows {
    incr ri
    set ry [expr {$array_y0 + $ri * $cap_pitch_y}]
    for {set column 0} {$column <= $last_column} {incr column} {
        place $unit_cell [expr {($column - $last_column / 2.0) * $cap_pitch_x}] $ry
    }
    set xl [expr {-$last_column / 2.0 * $cap_pitch_x}]
    set xr [expr {-$xl}]
    if {$spec eq ""} {
        set gl [lindex [spine_xs vss] 0]
        set gr [lindex [spine_xs vss] 1]
        rect metal6 [expr {$gl - 0.82}] [expr {$ry - 0.82}] [expr {$gr + 0.82}] [expr {$ry + 0.82}]
        rect metal5 [expr {$gl - 0.5}] [expr {$ry - 0.5}] [expr {$gr + 0.5}] [expr {$ry + 0.5}]
        foreach gx [list $gl $gr] {
            plate_stack $gx $ry
            tap vss $gx $ry
        }
        continue
    }
    lassign $spec prefix side tank copy level
    set active {}
    set plates [dict create]
    for {set column 1} {$column <= $columns} {incr column} {
        set x [expr {($column - $last_column / 2.0) * $cap_pitch_x}]
        set bit [column_bit $column $copy $level $side]
        if {$bit eq "s"} {
            set edge_x [expr {$column == 1 ? $xl : $xr}]
            rect metal6 $x [expr {$ry - 0.82}] $edge_x [expr {$ry + 0.82}]
            rect metal5 $x [expr {$ry - 0.5}] $edge_x [expr {$ry + 0.5}]
            continue
        }
        lappend active $x
        set net ${prefix}_b${side}$bit
        set track [expr {$ry + 1.2 - 0.6 * $bit}]
        set via [expr {$ry - $cap_half_y + 0.2}]
        square via4 $x $via 0.15
        rect metal4 [expr {$x - 0.15}] $via [expr {$x + 0.15}] $track
        square via3 $x $track 0.15
        dict lappend plates $net $x
    }
    foreach net [dict keys $plates] {
        set bit [string index $net end]
        set track [expr {$ry + 1.2 - 0.6 * $bit}]
        set sx [lindex [spine_xs $net] 0]
        set xs [lsort -real [concat [dict get $plates $net] $sx]]
        rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$track - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$track + 0.15}]
        square via3 $sx $track 0.15
        tap $net $sx $track
    }
    set active [lsort -real $active]
    set sx [tank_spine $tank]
    if {$sx < [lindex $active 0] || $sx > [lindex $active end]} { fail "the $tank spine misses its strip in bank row $ri" }
    rect metal6 [lindex $active 0] [expr {$ry - 0.82}] [lindex $active end] [expr {$ry + 0.82}]
    rect metal6 [expr {$sx - $landing_half}] [expr {$ry - 1.0}] [expr {$sx + $landing_half}] [expr {$ry + 1.0}]
    landing $tank $ry
}

# Join the dummy columns from the bottom dummy row to the top one
foreach x [list [expr {-$last_column / 2.0 * $cap_pitch_x}] [expr {$last_column / 2.0 * $cap_pitch_x}]] {
    rect metal6 [expr {$x - 0.82}] $array_y0 [expr {$x + 0.82}] [expr {$array_y0 + $top_row * $cap_pitch_y}]
    rect metal5 [expr {$x - 0.5}] $array_y0 [expr {$x + 0.5}] [expr {$array_y0 + $top_row * $cap_pitch_y}]
}

# Draw the tank spines, their risers and their landings
# Risers of one net closer than a pad and a TopMetal1 space share one pad, since separate pads would break TM1.b.
set spine_top [dict create]
dict for {net sx} $tank_x {
    if {![dict exists $risers $net] || ![dict exists $landings $net]} { fail "tank net $net has no riser or no landing" }
    set ys [lsort -real [concat [dict get $risers $net] [dict get $landings $net]]]
    rect metal7 [expr {$sx - 1.0}] [expr {[lindex $ys 0] - 1.0}] [expr {$sx + 1.0}] [expr {[lindex $ys end] + 1.0}]
    dict set spine_top $net $sx [lindex $ys end]
    set groups {}
    foreach ry [lsort -real [dict get $risers $net]] {
        if {[llength $groups] && $ry - [lindex $groups end end] < 4.6} {
            lset groups end end+1 $ry
        } else {
            lappend groups [list $ry]
        }
    }
    foreach group $groups {
        rect metal6 [expr {$sx - 1.0}] [expr {[lindex $group 0] - 1.0}] [expr {$sx + 1.0}] [expr {[lindex $group end] + 1.0}]
        foreach ry $group {
            rect metal4 [expr {$sx - 0.2}] [expr {$ry - 0.2}] [expr {$sx + 0.2}] [expr {$ry + 0.2}]
        }
    }
    foreach ry [dict get $risers $net] {
        square via3 $sx $ry 0.15
        square via4 $sx $ry 0.15
        square via5 $sx $ry 0.31
        square via6 $sx $ry 1.0
    }
    foreach ry [dict get $landings $net] {
        square via6 $sx $ry 1.0
    }
    puts "core: $net spine at x $sx, [llength [dict get $risers $net]] risers, [llength [dict get $landings $net]] landings"
}

# Draw the side spines and label the ports
dict for {key ys} $taps {
    lassign $key net x
    set ys [lsort -real $ys]
    set low [lindex $ys 0]
    set high [expr {max([lindex $ys end], $low + 1.0)}]
    rect metal4 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    dict set spine_top $net $x $high
}
foreach port $ports {
    if {![dict exists $spine_top $port]} { fail "port $port has no spine" }
    set x [lindex [dict keys [dict get $spine_top $port]] 0]
    set high [dict get $spine_top $port $x]
    if {[tank_spine $port] ne ""} {
        rect metal7 [expr {$x - 1.0}] [expr {$high - 1.0}] [expr {$x + 1.0}] [expr {$high + 1.0}]
        label $port c metal7
    } else {
        rect metal4 [expr {$x - 0.15}] [expr {$high - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
        label $port c metal4
    }
}

# Write the layout
file mkdir $outdir
select top cell
puts "core: bounding box [box values]"
cd $outdir
gds write core_drawn.gds
puts "core: wrote $outdir/core_drawn.gds"
quit -noprompt
