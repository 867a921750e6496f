# =============================================================================
# pemcas_cmfb.tcl  Magic layout of the CMFB amplifier
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes and rows
# -----------------------------------------------------------------------------
# finger width and length of each device family, in um
array set finger {
    tail,w      2.0     tail,l      2.0
    pair,w      4.5     pair,l      0.5
    replica,w   3.75    replica,l   0.5
    follower,w  4.0     follower,l  1.0
    rdiode,w    2.5     rdiode,l    4.0
    rsink,w     1.0     rsink,l     4.0
    rload,w     8.0     rload,l     4.0
    load,w      10.0    load,l      1.0
}

# rppd chain and MIM units
set resistor_w     1.0
set resistor_l     60.0
set resistor_count 4
set cap_side       22.35
set cap_columns    2
set cap_rows       2

# schematic device of each key: instance, drain, gate, source
array set device {
    A  {xmta   sa     VBCM   VSS}
    B  {xmtb   sb     VBCM   VSS}
    C  {xmrt   cr     VBCM   VSS}
    V  {dummy  VSS    VSS    VSS}
    1  {xma1   nout   OUTP   sa}
    2  {xma2   VCMFB  VOCM   sa}
    3  {xmb1   nout   OUTN   sb}
    4  {xmb2   VCMFB  VOCM   sb}
    R  {xmrr   rp     VOCM   cr}
    F  {xmrf   VDD    ICM    VBCM}
    N  {xmrn   rn     rn     VSS}
    K  {xmrk   ICM    rn     VSS}
    P  {xmrp   rp     rp     VDD}
    Q  {xmrq   rn     rp     VDD}
    D  {xmd    VCMFB  VCMFB  VDD}
    O  {xmo    nout   nout   VDD}
}

# tail array from the bottom, one key a pair of fingers about its drain
# The units of each tail sum to the middle unit, which is a dummy, so the
# three tails share one centroid in x and y. Three units of xmta about the
# middle are mirrored by three of xmtb, because 37 is odd.
set tail_units {
    {A B C A B C A B C A B}
    {B A B C A B C A B C A}
    {A B C A B A B C A B C}
    {B A B C A A B A B C A}
    {B C A B B V A B A C B}
    {A C B A A B A C B A B}
    {C B A C B A B A C B A}
    {A C B A C B A C B A B}
    {B A C B A C B A C B A}
}

# further rows above the tails, one key a finger, - a dummy at a row end
set upper_rows {
    {nmos  pair      {- 1 3 4 2 2 4 3 1 -}}
    {nmos  replica   {R R R}}
    {nmos  follower  {F}}
    {nmos  rdiode    {N}}
    {nmos  rsink     {K}}
    {pmos  rload     {- Q P P P P -}}
    {pmos  load      {- D D O O O O D D D D O O O O D D -}}
}

# Metal4 trunks left of the rows, from the left
set trunks {VSS VDD VBCM ICM VOCM OUTP OUTN VCMFB nout sa sb cr rp rn}
set ports  {VDD VSS OUTP OUTN VOCM ICM VCMFB}

# source and drain tracks of a row, from the bottom, the supply first
# The replica's tail cr runs between the two pair tails, which then couple
# alike to it and not to each other. Every other row turns the order round
# above the supply, so that both pair tails lie as often beside it.
set track_order {VSS VDD sa cr sb nout VCMFB rp rn ICM VBCM}

# -----------------------------------------------------------------------------
# Spacings in um, pad area in um2
# -----------------------------------------------------------------------------
set row_gap        0.6
set well_gap       1.5
set gate_pitch     0.8
set gate_width     0.4
set trunk_pitch    1.0
set trunk_width    0.5
set trunk_gap      1.0
set pad_area       0.15
set metal3_space   0.21
set resistor_gap   1.5
set strap_width    2.0
set plate_space    1.65

# generator geometry: the selection box beyond a ring's centre line, the
# rppd bodies' spacing, head pad centre beyond the body and pad height, and
# the MIM gap, TopMetal1 tab width and plate edges inside the tab ends
set overreach      0.46
set resistor_space 0.48
set head_centre    0.24
set pad_height     0.37
set cap_gap        1.8
set tab_width      1.64
set top_inset      1.1
set bottom_inset   0.3

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# -----------------------------------------------------------------------------
# Start
# -----------------------------------------------------------------------------
# A stale .mag in the folder would be loaded in place of the new cell, so
# the cells are written to an emptied folder. The fixed seed keeps the
# generated cell names, and so the GDS, the same from run to run.
file delete -force build/mag/pemcas_cmfb
file mkdir build/mag/pemcas_cmfb build/gds
cd build/mag/pemcas_cmfb
random seed 1
load pemcas_cmfb
units microns

set left 0.0
set bottom 0.0
set track {}
set reach [dict create]

# tail rows first, each unit doubled and a dummy at both ends
set rows {}
foreach units $tail_units {
    set keys {-}
    foreach key $units {lappend keys $key $key}
    lappend keys -
    lappend rows [list nmos tail $keys]
}
set rows [concat $rows $upper_rows]

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
set number 0
foreach row $rows {
    lassign $row kind family keys
    set w $finger($family,w)
    set l $finger($family,l)
    set count [llength $keys]
    set nets [strip_nets $keys 0 {1 3}]
    set supply [expr {$kind eq "nmos" ? "VSS" : "VDD"}]

    # device, placed by the lower left corner of its ring
    set name row$number
    box [snap $left]um [snap $bottom]um [snap $left]um [snap $bottom]um
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $count \
        guard 1 viagl 100 viagr 100 doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]

    # centre lines of the guard ring, which the selection box overreaches
    set x1 $left
    set y1 $bottom
    set x2 [expr {2.0 * $xc - $left}]
    set y2 [expr {2.0 * $yc - $bottom}]
    set ring($number) [list $family $x1 $y1 $x2 $y2]

    # fingers and strips, at the generator's pitch of L plus two gate to
    # contact spacings
    set pitch [expr {$l + 0.38}]
    set fingerx {}
    for {set i 0} {$i < $count} {incr i} {
        lappend fingerx [expr {$xc + ($i - ($count - 1) / 2.0) * $pitch}]
    }
    set stripx {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend stripx [expr {$xc + ($k - $count / 2.0) * $pitch}]
    }

    # source and drain tracks over the fingers
    # Via2 centres stay 0.175 um inside the strip ends, so that the strip's
    # Metal2 caps each via by 0.05 um.
    set sd {}
    foreach net $track_order {
        if {$net eq $supply || $net in $nets} {lappend sd $net}
    }
    foreach net $nets {
        if {$net ne "" && $net ni $sd} {error "$net has no place in the track order"}
    }
    if {$number % 2} {set sd [concat [lindex $sd 0] [lreverse [lrange $sd 1 end]]]}
    set band [expr {$w / 2.0 - 0.175}]
    set n [llength $sd]
    if {$n > 1} {
        set step [expr {2.0 * $band / ($n - 1)}]
    } else {
        set step [expr {2.0 * $band}]
    }
    set width [expr {min($step - 0.3, 0.6)}]
    if {$width < 0.2} {error "$name has no room for $n tracks"}
    set i 0
    foreach net $sd {
        set y [expr {$n > 1 ? $yc - $band + $i * $step : $yc}]
        set xs {}
        foreach x $stripx strip $nets {
            if {$strip eq $net} {
                via via2 $x $y
                lappend xs $x
            }
        }
        if {$net eq $supply} {
            via via2 $x1 $y
            via via2 $x2 $y
            lappend xs $x1 $x2
        }
        lappend track [list $net $y $width $xs]
        incr i
    }

    # gate pads: stubs up to the gate tracks, area patches on the others
    set pady [expr {$w / 2.0 + 0.22}]
    set padw [expr {$l - 0.22}]
    set grow [expr {max(0.0, $pad_area / $padw - 0.29)}]
    foreach x $fingerx {
        rect m2 [expr {$x - $padw / 2}] [expr {$yc - $pady - 0.145 - $grow}] \
                [expr {$x + $padw / 2}] [expr {$yc - $pady + 0.145}]
    }
    set gates {}
    foreach key $keys {
        if {$key ne "-"} {lappend gates [lindex $device($key) 2]}
    }
    set gates [lsort -unique $gates]
    set base [expr {$y2 + 0.15 + $row_gap + $gate_width / 2.0}]
    set gatey [dict create]
    set i 0
    foreach net $gates {
        dict set gatey $net [expr {$base + $i * $gate_pitch}]
        incr i
    }
    set gate_tracks($number) $gatey
    set stub [expr {min($padw, 0.3)}]
    foreach x $fingerx key $keys {
        if {$key eq "-"} {
            rect m2 [expr {$x - $padw / 2}] [expr {$yc + $pady - 0.145}] \
                    [expr {$x + $padw / 2}] [expr {$yc + $pady + 0.145 + $grow}]
            continue
        }
        set y [dict get $gatey [lindex $device($key) 2]]
        rect m2 [expr {$x - $stub / 2}] [expr {$yc + $pady - 0.145}] \
                [expr {$x + $stub / 2}] [expr {$y + 0.145}]
        via via2 $x $y
    }
    set xs [dict create]
    foreach x $fingerx key $keys {
        if {$key ne "-"} {dict lappend xs [lindex $device($key) 2] $x}
    }
    dict for {net y} $gatey {
        lappend track [list $net $y $gate_width [dict get $xs $net]]
    }

    # dummy gates tied to their outer strip on metal 1
    set top [expr {$yc + $w / 2.0 - 0.2}]
    set padtop [expr {$yc + $pady + 0.105}]
    if {[lindex $keys 0] eq "-"} {
        set x [lindex $stripx 0]
        set edge [expr {[lindex $fingerx 0] - $l / 2.0 + 0.16}]
        rect m1 [expr {$x - 0.15}] $top $edge $padtop
    }
    if {[lindex $keys end] eq "-"} {
        set x [lindex $stripx end]
        set edge [expr {[lindex $fingerx end] + $l / 2.0 - 0.16}]
        rect m1 $edge $top [expr {$x + 0.15}] $padtop
    }

    # next row above this one's gate tracks, further past a well edge
    set bottom [expr {$base + [llength $gates] * $gate_pitch + $row_gap}]
    set next [lindex $rows [expr {$number + 1}] 0]
    if {$next ne "" && $next ne $kind} {
        set bottom [expr {$bottom + $well_gap}]
    }
    incr number
}

# -----------------------------------------------------------------------------
# Trunk positions
# -----------------------------------------------------------------------------
set x [expr {$left - $trunk_gap - [llength $trunks] * $trunk_pitch}]
set trunkx [dict create]
foreach net $trunks {
    dict set trunkx $net [expr {$x + $trunk_pitch / 2.0}]
    set x [expr {$x + $trunk_pitch}]
}

# extent of the tail array, between the centre lines of its outer rings
set tails {}
foreach index [lsort -integer [array names ring]] {
    if {[lindex $ring($index) 0] eq "tail"} {lappend tails $index}
}
lassign [lrange $ring([lindex $tails 0]) 1 end] tail_x1 tail_y1 tail_x2
set tail_y2 [lindex $ring([lindex $tails end]) 4]

# -----------------------------------------------------------------------------
# MIM capacitor over the tail array
# -----------------------------------------------------------------------------
# The units sit on Metal5 and TopMetal1, above the tails' Metal3 tracks.
# Each generated column joins its own units only, so a Metal5 strap along
# the bottom joins the bottom plates and runs to the VSS trunk, and a
# TopMetal1 strap above the top tabs joins the top plates and runs to the
# ICM trunk. The TopMetal1 strap keeps 1.64 um from the plates, which are
# one net with it through the tabs.
set xc [expr {($tail_x1 + $tail_x2) / 2.0}]
set yc [expr {($tail_y1 + $tail_y2) / 2.0}]
box [snap $xc]um [snap $yc]um [snap $xc]um [snap $yc]um
magic::gencell sg13g2::cap_cmim capacitor w $cap_side l $cap_side \
    nx $cap_columns ny $cap_rows doports 0
select cell capacitor
lassign [box values] x1 y1 x2 y2
select clear
set xc [expr {($x1 + $x2) / 2.0}]

# bottom plates, the strap overlapping them as far as they reach past the tabs
set vss_x [dict get $trunkx VSS]
set y [expr {$y1 + 2.0 * $bottom_inset - $strap_width / 2.0}]
rect m5 [expr {$vss_x - 0.3}] [expr {$y - $strap_width / 2.0}] $x2 [expr {$y + $strap_width / 2.0}]
via via4 $vss_x $y
dict lappend reach VSS $y

# top plates, through tabs of the generator's width
set icm_x [dict get $trunkx ICM]
set y [expr {$y2 + $plate_space - $top_inset + $strap_width / 2.0}]
set pitch [expr {$cap_side + $cap_gap}]
set tab [expr {$tab_width / 2.0}]
for {set k 0} {$k < $cap_columns} {incr k} {
    set x [expr {$xc + ($k - ($cap_columns - 1) / 2.0) * $pitch}]
    rect m6 [expr {$x - $tab}] [expr {$y2 - $top_inset}] [expr {$x + $tab}] $y
}
rect m6 [expr {$icm_x - 0.7}] [expr {$y - $strap_width / 2.0}] \
        [expr {$x + $tab}] [expr {$y + $strap_width / 2.0}]
topvia $icm_x $y
via via4 $icm_x $y
dict lappend reach ICM $y
set strap_top [expr {$y + $strap_width / 2.0}]

# -----------------------------------------------------------------------------
# Resistor column
# -----------------------------------------------------------------------------
# The rppd chain stands in its own ring right of the rows above the tails,
# clear of the TopMetal1 strap, its ends joined in turn at the top and at
# the bottom. Its two free ends reach the VBCM and VSS trunks on Metal5,
# which passes over the rows.
set upper_x2 $tail_x1
foreach index [array names ring] {
    if {$index in $tails} continue
    set upper_x2 [expr {max($upper_x2, [lindex $ring($index) 3])}]
}
set upper_y1 [lindex $ring([expr {[lindex $tails end] + 1}]) 2]
set x [expr {$upper_x2 + $resistor_gap}]
set y [expr {max($upper_y1, $strap_top + $resistor_gap)}]
box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
magic::gencell sg13g2::rppd chain w $resistor_w l $resistor_l nx $resistor_count \
    bar 0 guard 1 viagl 100 viagr 100 doports 0
select cell chain
lassign [box values] x1 y1 x2 y2
select clear
set xc [expr {($x1 + $x2) / 2.0}]
set yc [expr {($y1 + $y2) / 2.0}]

# terminal pads, from the left, and the centre lines of the ring's sides
set resistor_pitch [expr {$resistor_w + $resistor_space}]
set padx {}
for {set k 0} {$k < $resistor_count} {incr k} {
    lappend padx [expr {$xc + ($k - ($resistor_count - 1) / 2.0) * $resistor_pitch}]
}
set top_pad [expr {$yc + $resistor_l / 2.0 + $head_centre}]
set low_pad [expr {$yc - $resistor_l / 2.0 - $head_centre}]
set ring_left  [expr {$x1 + $overreach}]
set ring_right [expr {$x2 - $overreach}]
set half [expr {$resistor_w / 2.0 - 0.07}]

# series joints, alternating between the top and bottom ends
for {set k 0} {$k < $resistor_count - 1} {incr k} {
    set y [expr {$k % 2 == 0 ? $top_pad : $low_pad}]
    rect m2 [expr {[lindex $padx $k] - $half}] [expr {$y - $pad_height / 2.0}] \
            [expr {[lindex $padx [expr {$k + 1}]] + $half}] [expr {$y + $pad_height / 2.0}]
}

# VBCM end
set x [lindex $padx 0]
set vbcm_x [dict get $trunkx VBCM]
stack $x $low_pad
rect m5 [expr {$vbcm_x - 0.3}] [expr {$low_pad - 0.3}] [expr {$x + 0.3}] [expr {$low_pad + 0.3}]
via via4 $vbcm_x $low_pad
dict lappend reach VBCM $low_pad

# VSS end tied to the ring on Metal1, the ring's left side to the VSS trunk
set x [lindex $padx end]
rect m1 [expr {$x + $half}] [expr {$low_pad - 0.145}] [expr {$ring_right + 0.08}] [expr {$low_pad + 0.145}]
stack $ring_left $yc
rect m5 [expr {$vss_x - 0.3}] [expr {$yc - 0.3}] [expr {$ring_left + 0.3}] [expr {$yc + 0.3}]
via via4 $vss_x $yc
dict lappend reach VSS $yc

# -----------------------------------------------------------------------------
# Tracks and trunks
# -----------------------------------------------------------------------------
set metal3 {}
foreach line $track {
    lassign $line net y width xs
    set x [dict get $trunkx $net]
    set from [expr {min($x - 0.2, [::tcl::mathfunc::min {*}$xs] - 0.145)}]
    set to   [expr {max($x + 0.2, [::tcl::mathfunc::max {*}$xs] + 0.145)}]
    rect m3 $from [expr {$y - $width / 2}] $to [expr {$y + $width / 2}]
    lappend metal3 [list $net $from [expr {$y - $width / 2}] $to [expr {$y + $width / 2}]]
    via via3 $x $y
    dict lappend reach $net $y
}

# Tracks of two nets that overlap or come too close would short or break
# the spacing rule, which Magic would not report before the GDS is checked.
set count [llength $metal3]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $metal3 $i] net ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $metal3 $j] other bx1 by1 bx2 by2
        if {$net eq $other} continue
        if {$ax1 < $bx2 + $metal3_space && $bx1 < $ax2 + $metal3_space &&
            $ay1 < $by2 + $metal3_space && $by1 < $ay2 + $metal3_space} {
            error "Metal3 tracks of $net and $other meet near x $ax1 to $ax2, y $ay1 to $ay2"
        }
    }
}

dict for {net x} $trunkx {
    if {![dict exists $reach $net]} {error "no track reaches the $net trunk"}
    set ys [dict get $reach $net]
    set y1 [expr {[::tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[::tcl::mathfunc::max {*}$ys] + 0.3}]
    rect m4 [expr {$x - $trunk_width / 2}] $y1 [expr {$x + $trunk_width / 2}] $y2
    if {$net in $ports} {
        box [snap [expr {$x - 0.1}]]um [snap [expr {($y1 + $y2) / 2 - 0.1}]]um \
            [snap [expr {$x + 0.1}]]um [snap [expr {($y1 + $y2) / 2 + 0.1}]]um
        label $net c metal4
    }
}

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------
select top cell
writeall force
gds write ../../gds/pemcas_cmfb.gds
quit -noprompt
