# =============================================================================
# pemcas_cmfb.tcl  Magic layout of the CMFB amplifier
# =============================================================================

# -----------------------------------------------------------------------------
# Sizes and rows
# -----------------------------------------------------------------------------
# finger width and length of each device family, in um
array set finger {
    tail,w  4.0     tail,l  4.0
    pair,w  3.0     pair,l  0.5
    load,w  10.4    load,l  1.0
}

# schematic device of each key: instance, drain, gate, source
array set device {
    A  {xmta  sa     VBCM   VSS}
    B  {xmtb  sb     VBCM   VSS}
    1  {xma1  nout   OUTP   sa}
    2  {xma2  VCMFB  VOCM   sa}
    3  {xmb1  nout   OUTN   sb}
    4  {xmb2  VCMFB  VOCM   sb}
    D  {xmd   VCMFB  VCMFB  VDD}
    O  {xmo   nout   nout   VDD}
}

# rows from the bottom, one key a finger, - a dummy at a row end
# Both families have odd finger counts, 31 and 9, so no arrangement is an
# exact common centroid. The tails meet in x and miss by 1/31 of a row pitch
# in y, and the two diodes miss by 1/9 of a finger pitch.
set rows {
    {nmos  tail  {- A A B B B B A A A A B B B B A A -}}
    {nmos  tail  {- A B B A A B B A A B B A A B B -}}
    {nmos  tail  {- B A A B B A A B B A A B B A A -}}
    {nmos  tail  {- A A B B B B A A A A B B B B A A -}}
    {nmos  pair  {- 1 2 4 3 3 4 2 1 -}}
    {pmos  load  {- D O O D D O O D D O O D D O O D D O -}}
}

# Metal4 trunks left of the rows, from the left
set trunks {VSS VDD VBCM OUTP OUTN VOCM VCMFB sa sb nout}
set ports  {VDD VSS OUTP OUTN VOCM VBCM VCMFB}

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

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a 0.2 um via with end caps: the metal below vertical, the one above
# horizontal, as the kit's via procedures draw them
proc via {kind x y} {
    set below [dict get {via1 m1 via2 m2 via3 m3} $kind]
    set above [dict get {via1 m2 via2 m3 via3 m4} $kind]
    rect $kind  [expr {$x - 0.1}]   [expr {$y - 0.1}]   [expr {$x + 0.1}]   [expr {$y + 0.1}]
    rect $below [expr {$x - 0.1}]   [expr {$y - 0.145}] [expr {$x + 0.1}]   [expr {$y + 0.145}]
    rect $above [expr {$x - 0.145}] [expr {$y - 0.1}]   [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# net of every strip between fingers, trying both drain-source phases
proc strip_nets {keys} {
    global device
    set count [llength $keys]
    if {"-" in [lrange $keys 1 end-1]} {error "row $keys has a dummy inside"}
    foreach lead {0 1} {
        set nets {}
        set clash 0
        for {set k 0} {$k <= $count} {incr k} {
            set role [expr {($k + $lead) % 2 == 0 ? 1 : 3}]
            set net ""
            foreach index [list [expr {$k - 1}] $k] {
                set key [lindex $keys $index]
                if {$index < 0 || $index >= $count || $key eq "-"} continue
                set own [lindex $device($key) $role]
                if {$net ne "" && $net ne $own} {set clash "$net and $own"}
                set net $own
            }
            lappend nets $net
        }
        if {$clash eq "0"} break
    }
    if {$clash ne "0"} {error "row $keys shares a strip between $clash"}

    # a dummy takes the net of the strip that it shares
    if {[lindex $keys 0] eq "-"} {lset nets 0 [lindex $nets 1]}
    if {[lindex $keys end] eq "-"} {lset nets end [lindex $nets end-1]}
    return $nets
}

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

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
set number 0
foreach row $rows {
    lassign $row kind family keys
    set w $finger($family,w)
    set l $finger($family,l)
    set count [llength $keys]
    set nets [strip_nets $keys]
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
    set sd [lsort -unique [concat $supply [lsearch -all -inline -not $nets ""]]]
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
        lappend track [list $net $y $width [::tcl::mathfunc::max {*}$xs]]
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
        lappend track [list $net $y $gate_width \
            [::tcl::mathfunc::max {*}[dict get $xs $net]]]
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
# Trunks
# -----------------------------------------------------------------------------
set x [expr {$left - $trunk_gap - [llength $trunks] * $trunk_pitch}]
set trunkx [dict create]
foreach net $trunks {
    dict set trunkx $net [expr {$x + $trunk_pitch / 2.0}]
    set x [expr {$x + $trunk_pitch}]
}
foreach line $track {
    lassign $line net y width right
    set x [dict get $trunkx $net]
    rect m3 [expr {$x - 0.2}] [expr {$y - $width / 2}] \
            [expr {$right + 0.145}] [expr {$y + $width / 2}]
    via via3 $x $y
    dict lappend reach $net $y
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
