# =============================================================================
# pemcas_core.tcl  Magic layout of the telescopic core and its boosters
# =============================================================================

# -----------------------------------------------------------------------------
# Device sizes
# -----------------------------------------------------------------------------
# finger width and length of each family, in um
array set finger {
    pair,w     3.5     pair,l     0.5
    ncas,w     10.0    ncas,l     0.5
    pcas,w     10.0    pcas,l     0.5
    load,w     10.0    load,l     1.0
    bsink,w    6.0     bsink,l    0.5
    bfold,w    4.0     bfold,l    0.25
    binput,w   8.0     binput,l   0.5
    btail,w    12.0    btail,l    0.5
    bmirror,w  4.0     bmirror,l  0.5
    rsource,w  12.0    rsource,l  0.5
    rdiode,w   2.0     rdiode,l   0.25
    rsink,w    8.0     rsink,l    0.5
}

# fingers of each device
set pair_fingers     20
set ncas_fingers     14
set pcas_fingers     24
set fixed_fingers    32
set cmfb_fingers     16
set load_rows        4
set bsink_fingers    4
set bfold_fingers    2
set binput_fingers   4
set btail_fingers    4
set bmirror_fingers  2

# booster compensation, side of the square MIM in um
set cap_side 4.47

# schematic device of each instance: drain, gate, source
array set device {
    xmin1   {dinp    INP     TAIL}
    xmin2   {dinn    INN     TAIL}
    xmcn1   {OUTN    CASCP   dinp}
    xmcn2   {OUTP    CASCN   dinn}
    xmcp1   {OUTN    VCP     dlp}
    xmcp2   {OUTP    VCP     dln}
    xmlf1   {dlp     VBP     VDD}
    xmlf2   {dln     VBP     VDD}
    xmlc1   {dlp     VCMFB   VDD}
    xmlc2   {dln     VCMFB   VDD}
    xbtp    {bsp     VBB     VDD}
    xbip1   {fip1    dinp    bsp}
    xbip2   {fip2    VDN     bsp}
    xbsp1   {fip1    VBF     VSS}
    xbsp2   {fip2    VBF     VSS}
    xbcp1   {BOOSTP  vbfc    fip1}
    xbcp2   {mirp    vbfc    fip2}
    xbmp1   {BOOSTP  mirp    VDD}
    xbmp2   {mirp    mirp    VDD}
    xbtn    {bsn     VBB     VDD}
    xbin1   {fin1    dinn    bsn}
    xbin2   {fin2    VDN     bsn}
    xbsn1   {fin1    VBF     VSS}
    xbsn2   {fin2    VBF     VSS}
    xbcn1   {BOOSTN  vbfc    fin1}
    xbcn2   {mirn    vbfc    fin2}
    xbmn1   {BOOSTN  mirn    VDD}
    xbmn2   {mirn    mirn    VDD}
    xbfs    {vbfc    VBB     VDD}
    xbfd    {vbfc    vbfc    vbfm}
    xbfm    {vbfm    vbfm    VSS}
}

# MIM capacitors: top plate, bottom plate
array set capacitor {
    xccp    {BOOSTP  VSS}
    xccn    {BOOSTN  VSS}
}

# Magic's flat extraction gives a device with source and drain on one net
# the diffusion area of that whole net once more. Dummies therefore share a
# strip only with a supply, or with TAIL at the ends of the input pair,
# where the extra area lands on a common-mode node.
set dummy_nets {VDD VSS TAIL}

# -----------------------------------------------------------------------------
# Trunk channels and buses
# -----------------------------------------------------------------------------
# Metal4 trunks of each channel, from the left
array set channel {
    outerp  {VDN VBF VBB vbfc VSS VDD BOOSTP mirp fip2 fip1 bsp}
    innerp  {dinp VDD VSS VCMFB VBP VCP TAIL INP CASCP dlp OUTN}
    innern  {OUTP dln CASCN INN TAIL VCP VBP VCMFB VSS VDD dinn}
    outern  {bsn fin1 fin2 mirn BOOSTN VDD VSS vbfm vbfc VBB VBF VDN}
}
set channels {outerp innerp innern outern}

# columns from the left, with the channel on each side and the nets that
# reach it; the boosters reach the inner channels with their input only
set columns {
    boostp  {outerp *}      {innerp dinp}
    main    {innerp *}      {innern *}
    boostn  {innern dinn}   {outern *}
}

# Metal3 lines joining the trunks of a net across all channels
set bottom_buses {VSS VBB VBF VDN vbfc}
set top_buses    {VDD}

# nets of the two sides of the main path
set sides_of_path {dinp dinn OUTN OUTP dlp dln}

set ports {VDD VSS INP INN OUTP OUTN TAIL VDN VCP VCMFB VBP VBB VBF
           BOOSTP BOOSTN CASCP CASCN}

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
set bus_pitch      1.0
set bus_width      0.5
set metal3_space   0.21
set pad_area       0.15

# -----------------------------------------------------------------------------
# Row patterns
# -----------------------------------------------------------------------------
proc repeat {key count} {
    return [lrepeat $count $key]
}

proc ends {keys} {
    return [list - {*}$keys -]
}

# keys spread as evenly as their counts allow
proc spread {counts} {
    set total 0
    foreach {key count} $counts {incr total $count}
    set placed [dict create]
    foreach {key count} $counts {dict set placed $key 0}
    set order {}
    for {set i 1} {$i <= $total} {incr i} {
        set best ""
        foreach {key count} $counts {
            set lag [expr {double($count) * $i / $total - [dict get $placed $key]}]
            if {$best eq "" || $lag > $most + 1e-9} {
                set best $key
                set most $lag
            }
        }
        dict incr placed $best
        lappend order $best
    }
    return $order
}

# Rows of devices that share a source, each row a palindrome of groups so
# that every device has its centroid at the row centre. Devices come in
# pairs that swap places from row to row.
proc centroid_rows {fingers rows size} {
    set half {}
    foreach {key count} $fingers {
        set groups [expr {$count / $size}]
        if {$groups * $size != $count || $groups % (2 * $rows) != 0} {
            error "$key: $count fingers do not fill $rows palindromic rows of groups of $size"
        }
        lappend half $key [expr {$groups / $rows / 2}]
    }
    set swap [dict create]
    foreach {a count b other} $fingers {
        dict set swap $a $b
        dict set swap $b $a
    }
    set line [spread $half]
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set keys {}
        foreach key [concat $line [lreverse $line]] {
            if {$r % 2} {set key [dict get $swap $key]}
            lappend keys {*}[repeat $key $size]
        }
        lappend result $keys
    }
    return $result
}

# Two devices with no node in common take two rows of two diffusions each,
# crossed so that both share the centroid.
proc quad_rows {a b count} {
    set half [expr {$count / 2}]
    if {2 * $half != $count} {error "$a: $count fingers do not split in two"}
    return [list [list [repeat $a $half] [repeat $b $half]] \
                 [list [repeat $b $half] [repeat $a $half]]]
}

# -----------------------------------------------------------------------------
# Rows of each column, from the bottom: kind, family, diffusions
# -----------------------------------------------------------------------------
set rows {}
proc row {column kind family args} {
    lappend ::rows [list $column $kind $family $args]
}

foreach keys [centroid_rows [list xmin1 $pair_fingers xmin2 $pair_fingers] 1 2] {
    row main nmos pair [ends $keys]
}
foreach segments [quad_rows xmcn1 xmcn2 $ncas_fingers] {
    row main nmos ncas {*}$segments
}
foreach segments [quad_rows xmcp1 xmcp2 $pcas_fingers] {
    row main pmos pcas {*}$segments
}
set loads [list xmlf1 $fixed_fingers xmlf2 $fixed_fingers xmlc1 $cmfb_fingers xmlc2 $cmfb_fingers]
foreach keys [centroid_rows $loads $load_rows 2] {
    row main pmos load [ends $keys]
}

foreach side {p n} {
    set column boost$side
    set sinks [list xbs${side}1 $bsink_fingers xbs${side}2 $bsink_fingers]
    set inputs [list xbi${side}1 $binput_fingers xbi${side}2 $binput_fingers]
    set mirror [list xbm${side}2 $bmirror_fingers xbm${side}1 $bmirror_fingers]
    row $column nmos bsink [ends [lindex [centroid_rows $sinks 1 2] 0]]
    row $column nmos bfold [repeat xbc${side}1 $bfold_fingers] [repeat xbc${side}2 $bfold_fingers]
    row $column pmos binput [lindex [centroid_rows $inputs 1 2] 0]
    row $column pmos btail [ends [repeat xbt$side $btail_fingers]]
    row $column pmos bmirror [lindex [centroid_rows $mirror 1 1] 0]
    row $column cap cap xcc$side
}
row boostp pmos rsource xbfs
row boostn nmos rdiode xbfd
row boostn nmos rsink xbfm

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

# nets of a diffusion's strips, whose end dummies must sit on a dummy net
proc diffusion_nets {keys lead_first} {
    global dummy_nets
    set nets [strip_nets $keys $lead_first {0 2}]
    foreach index {0 end} {
        if {[lindex $keys $index] eq "-" && [lindex $nets $index] ni $dummy_nets} {
            error "diffusion $keys puts a dummy on [lindex $nets $index]"
        }
    }
    return $nets
}

# Tracks from the bottom. Where a row carries both sides of the main path,
# each side's nets mirror the other's about the middle, so that both see the
# same neighbours, and the supply goes to both edges when it cannot sit in
# the middle.
proc track_order {nets supply} {
    global sides_of_path
    set low {}
    set high {}
    foreach {p n} $sides_of_path {
        if {$p in $nets && $n in $nets} {
            set low [linsert $low 0 $p]
            lappend high $n
        }
    }
    if {$low eq ""} {return [lsort -unique [concat $supply $nets]]}
    set middle {}
    foreach net $nets {
        if {$net ni $low && $net ni $high && $net ne $supply} {lappend middle $net}
    }
    if {[llength $middle] % 2 == 0} {
        return [concat $low $middle [list $supply] $high]
    }
    return [concat [list $supply] $low $middle $high [list $supply]]
}

proc gate_nets {keys} {
    global device
    set nets {}
    foreach key $keys {
        if {$key ne "-"} {lappend nets [lindex $device($key) 1]}
    }
    return [lsort -unique $nets]
}

proc channel_x {name net} {
    global trunkx
    if {[dict exists $trunkx $name $net]} {return [dict get $trunkx $name $net]}
    return ""
}

# -----------------------------------------------------------------------------
# Start
# -----------------------------------------------------------------------------
# A stale .mag in the folder would be loaded in place of the new cell, so
# the cells are written to an emptied folder. The fixed seed keeps the
# generated cell names the same from run to run.
file delete -force build/mag/pemcas_core
file mkdir build/mag/pemcas_core build/gds
cd build/mag/pemcas_core
random seed 1
load pemcas_core
units microns

# -----------------------------------------------------------------------------
# Devices, stacked in each column from y = 0
# -----------------------------------------------------------------------------
set placed {}
set number 0
array set stack {}
array set last_kind {}
set column_names {}
foreach {column left right} $columns {
    lappend column_names $column
    set stack($column) 0.0
    set last_kind($column) ""
}

foreach row $rows {
    lassign $row column kind family segments
    set bottom $stack($column)
    if {$last_kind($column) ne "" && $last_kind($column) ne $kind} {
        set bottom [expr {$bottom + $well_gap}]
    }

    # Magic refuses a cell on top of an equal one, so each column starts
    # apart from the others until it is moved into place.
    set left [expr {1000.0 * [lsearch $column_names $column]}]

    # MIM capacitor, its plates wired later
    if {$kind eq "cap"} {
        set name [lindex $segments 0]
        box [snap $left]um [snap $bottom]um [snap $left]um [snap $bottom]um
        magic::gencell sg13g2::cap_cmim $name w $cap_side l $cap_side doports 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        select clear
        lappend placed [dict create column $column kind cap name $name \
            parts [list [dict create name $name keys {} left $x1 xc [expr {($x1 + $x2) / 2.0}]]] \
            bottom $y1 top $y2 base $y2 gates {} lower $x1 upper $x2]
        set stack($column) [expr {$y2 + $row_gap}]
        set last_kind($column) $kind
        incr number
        continue
    }

    # one generated device for each diffusion, the next sharing its ring
    set w $finger($family,w)
    set l $finger($family,l)
    set parts {}
    set lower ""
    set upper ""
    set s 0
    foreach keys $segments {
        set name r${number}d$s
        box [snap $left]um [snap $bottom]um [snap $left]um [snap $bottom]um
        magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf [llength $keys] \
            guard 1 viagl 100 viagr 100 viasrc 0 viadrn 0 doports 0
        select cell $name
        lassign [box values] x1 y1 x2 y2
        select clear
        set xc [expr {($x1 + $x2) / 2.0}]
        set yc [expr {($y1 + $y2) / 2.0}]
        lappend parts [dict create name $name keys $keys left $left xc $xc]
        if {$lower eq ""} {set lower $x1}
        set upper $x2
        set left [expr {2.0 * $xc - $left}]
        incr s
    }

    set top [expr {2.0 * $yc - $bottom}]
    set gates [gate_nets [concat {*}$segments]]
    set base [expr {$top + 0.15 + $row_gap + $gate_width / 2.0}]
    lappend placed [dict create column $column kind $kind family $family \
        parts $parts bottom $bottom top $top yc $yc base $base gates $gates \
        lower $lower upper $upper]
    set stack($column) [expr {$base + [llength $gates] * $gate_pitch + $row_gap}]
    set last_kind($column) $kind
    incr number
}

# -----------------------------------------------------------------------------
# Columns and channels from the left
# -----------------------------------------------------------------------------
# The main column is centred on x = 0 and every other column or channel
# is put against it.
proc column_width {column} {
    global placed
    set width 0.0
    foreach row $placed {
        if {[dict get $row column] ne $column} continue
        set width [expr {max($width, [dict get $row upper] - [dict get $row lower])}]
    }
    return $width
}

set edge(main,left)  [expr {-[column_width main] / 2.0}]
set edge(main,right) [expr {[column_width main] / 2.0}]
set trunkx [dict create]

proc lay_channel {name right} {
    global channel trunkx trunk_pitch trunk_gap
    set nets $channel($name)
    set x [expr {$right - $trunk_gap - [llength $nets] * $trunk_pitch}]
    set start $x
    foreach net $nets {
        dict set trunkx $name $net [expr {$x + $trunk_pitch / 2.0}]
        set x [expr {$x + $trunk_pitch}]
    }
    return [expr {$start - $trunk_gap}]
}

set edge(boostp,right) [lay_channel innerp $edge(main,left)]
set edge(boostp,left)  [expr {$edge(boostp,right) - [column_width boostp]}]
lay_channel outerp $edge(boostp,left)

set inner_width [expr {[llength $channel(innern)] * $trunk_pitch + 2 * $trunk_gap}]
lay_channel innern [expr {$edge(main,right) + $inner_width}]
set edge(boostn,left)  [expr {$edge(main,right) + $inner_width}]
set edge(boostn,right) [expr {$edge(boostn,left) + [column_width boostn]}]
set outer_width [expr {[llength $channel(outern)] * $trunk_pitch + 2 * $trunk_gap}]
lay_channel outern [expr {$edge(boostn,right) + $outer_width}]

# rows centred in the main column, against the main column in the others
set moved {}
foreach row $placed {
    set column [dict get $row column]
    set lower [dict get $row lower]
    set upper [dict get $row upper]
    # capacitors against their outer channel
    switch $column,[expr {[dict get $row kind] eq "cap"}] {
        main,0    {set dx [expr {-($lower + $upper) / 2.0}]}
        boostp,0  {set dx [expr {$edge(boostp,right) - $upper}]}
        boostn,0  {set dx [expr {$edge(boostn,left) - $lower}]}
        boostp,1  {set dx [expr {$edge(boostp,left) - $lower}]}
        boostn,1  {set dx [expr {$edge(boostn,right) - $upper}]}
    }
    set dx [snap $dx]
    set parts {}
    foreach part [dict get $row parts] {
        select cell [dict get $part name]
        move e ${dx}um
        select clear
        dict set part left [expr {[dict get $part left] + $dx}]
        dict set part xc [expr {[dict get $part xc] + $dx}]
        lappend parts $part
    }
    dict set row parts $parts
    dict set row lower [expr {$lower + $dx}]
    dict set row upper [expr {$upper + $dx}]
    lappend moved $row
}
set placed $moved

# -----------------------------------------------------------------------------
# Tracks over and above every row
# -----------------------------------------------------------------------------
set track {}
foreach row $placed {
    if {[dict get $row kind] eq "cap"} continue
    dict with row {}
    set w $finger($family,w)
    set l $finger($family,l)
    set supply [expr {$kind eq "nmos" ? "VSS" : "VDD"}]
    set pitch [expr {$l + 0.38}]
    set centre [expr {($lower + $upper) / 2.0}]

    # fingers and strips, at the generator's pitch of L plus two gate to
    # contact spacings
    set strips {}
    set fingers {}
    set rings {}
    foreach part $parts {
        set keys [dict get $part keys]
        set xc [dict get $part xc]
        set count [llength $keys]
        set lead [expr {$xc > $centre + 0.01 ? $count % 2 : 0}]
        set nets [diffusion_nets $keys $lead]
        for {set k 0} {$k <= $count} {incr k} {
            lappend strips [expr {$xc + ($k - $count / 2.0) * $pitch}] [lindex $nets $k]
        }
        for {set i 0} {$i < $count} {incr i} {
            lappend fingers [expr {$xc + ($i - ($count - 1) / 2.0) * $pitch}] [lindex $keys $i]
        }
        lappend rings [dict get $part left] [expr {2.0 * $xc - [dict get $part left]}]
    }
    set rings [lsort -real -unique $rings]

    # source and drain tracks over the fingers
    # The strips stay on Metal1, which halves their coupling to each other,
    # and reach each track through a stack of Via1 and Via2 on a Metal2 pad
    # that keeps its spacing to the gate pads and to the ring.
    set band [expr {$w / 2.0 - 0.395}]
    set sd {}
    foreach {x net} $strips {
        if {$net ne ""} {lappend sd $net}
    }
    set sd [track_order [lsort -unique $sd] $supply]
    set n [llength $sd]
    set step [expr {$n > 1 ? 2.0 * $band / ($n - 1) : 2.0 * $band}]
    set width [expr {min($step - 0.3, 0.6)}]
    if {$width < 0.3} {error "row at $bottom has no room for $n tracks"}
    set i 0
    foreach net $sd {
        set y [expr {$n > 1 ? $yc - $band + $i * $step : $yc}]
        set xs {}
        foreach {x strip} $strips {
            if {$strip eq $net} {
                strap $x $y
                lappend xs $x
            }
        }
        # A supply that no strip carries reaches its ring from the row ends
        # alone, so that no supply line runs over the fingers beside the
        # main path.
        if {$net eq $supply && $xs eq ""} {
            lappend track [list $net $y $width [lindex $rings 0] [lindex $rings 0] $column left]
            lappend track [list $net $y $width [lindex $rings end] [lindex $rings end] $column right]
            incr i
            continue
        }
        if {$net eq $supply} {
            foreach x $rings {
                via via2 $x $y
                lappend xs $x
            }
        }
        lappend track [list $net $y $width [::tcl::mathfunc::min {*}$xs] \
            [::tcl::mathfunc::max {*}$xs] $column {left right}]
        incr i
    }

    # gate pads: stubs up to the gate tracks, area patches on the others
    set pady [expr {$w / 2.0 + 0.22}]
    set padw [expr {max($l - 0.22, 0.2)}]
    set grow [expr {max(0.0, $pad_area / $padw - 0.29)}]
    set stub [expr {min($padw, 0.3)}]
    set gatey [dict create]
    set i 0
    foreach net $gates {
        dict set gatey $net [expr {$base + $i * $gate_pitch}]
        incr i
    }
    set xs [dict create]
    foreach {x key} $fingers {
        rect m2 [expr {$x - $padw / 2}] [expr {$yc - $pady - 0.145 - $grow}] \
                [expr {$x + $padw / 2}] [expr {$yc - $pady + 0.145}]
        if {$key eq "-"} {
            rect m2 [expr {$x - $padw / 2}] [expr {$yc + $pady - 0.145}] \
                    [expr {$x + $padw / 2}] [expr {$yc + $pady + 0.145 + $grow}]
            continue
        }
        set net [lindex $device($key) 1]
        set y [dict get $gatey $net]
        rect m2 [expr {$x - $stub / 2}] [expr {$yc + $pady - 0.145}] \
                [expr {$x + $stub / 2}] [expr {$y + 0.145}]
        via via2 $x $y
        dict lappend xs $net $x
    }
    dict for {net y} $gatey {
        set list [dict get $xs $net]
        lappend track [list $net $y $gate_width [::tcl::mathfunc::min {*}$list] \
            [::tcl::mathfunc::max {*}$list] $column {left right}]
    }

    # dummy gates tied to their outer strip on metal 1
    set high [expr {$yc + $w / 2.0 - 0.2}]
    set padtop [expr {$yc + $pady + 0.105}]
    foreach part $parts {
        set keys [dict get $part keys]
        set xc [dict get $part xc]
        set count [llength $keys]
        set first [expr {$xc - ($count - 1) / 2.0 * $pitch}]
        set last [expr {$xc + ($count - 1) / 2.0 * $pitch}]
        if {[lindex $keys 0] eq "-"} {
            set x [expr {$first - $pitch / 2.0}]
            rect m1 [expr {$x - 0.15}] $high [expr {$first - $l / 2.0 + 0.16}] $padtop
        }
        if {[lindex $keys end] eq "-"} {
            set x [expr {$last + $pitch / 2.0}]
            rect m1 [expr {$last + $l / 2.0 - 0.16}] $high [expr {$x + 0.15}] $padtop
        }
    }
}

# -----------------------------------------------------------------------------
# Tracks out to the trunks
# -----------------------------------------------------------------------------
array set reach {}
set metal3 {}
array set sides {}
foreach {column left right} $columns {
    set sides($column) [list $left $right]
}

foreach line $track {
    lassign $line net y width xmin xmax column ends
    lassign $sides($column) left right
    set x1 [expr {$xmin - 0.145}]
    set x2 [expr {$xmax + 0.145}]
    set reached 0
    foreach side [list $left $right] end {left right} {
        lassign $side name allowed
        if {$end ni $ends} continue
        if {$allowed ne "*" && $net ni $allowed} continue
        set x [channel_x $name $net]
        if {$x eq ""} continue
        if {$end eq "left"} {set x1 [expr {$x - 0.2}]} else {set x2 [expr {$x + 0.2}]}
        via via3 $x $y
        lappend reach($name,$net) $y
        set reached 1
    }
    # a ring stub on a side with no trunk of its net is left out
    if {!$reached && [llength $ends] == 1} continue
    if {!$reached} {error "the $net track at $y in $column reaches no trunk"}
    if {[llength $ends] == 1} {via via2 $xmin $y}
    rect m3 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
    lappend metal3 [list $net $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]]
}

# -----------------------------------------------------------------------------
# Buses below and above the columns
# -----------------------------------------------------------------------------
set floor 0.0
set ceiling 0.0
foreach row $placed {
    set ceiling [expr {max($ceiling, [dict get $row base] + [llength [dict get $row gates]] * $gate_pitch)}]
}

proc bus {net y} {
    global channels trunkx reach metal3 bus_width
    set xs {}
    foreach name $channels {
        set x [channel_x $name $net]
        if {$x eq ""} continue
        via via3 $x $y
        lappend reach($name,$net) $y
        lappend xs $x
    }
    set x1 [expr {[::tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[::tcl::mathfunc::max {*}$xs] + 0.2}]
    rect m3 $x1 [expr {$y - $bus_width / 2}] $x2 [expr {$y + $bus_width / 2}]
    lappend metal3 [list $net $x1 [expr {$y - $bus_width / 2}] $x2 [expr {$y + $bus_width / 2}]]
}

set y [expr {$floor - 1.0}]
foreach net $bottom_buses {
    bus $net $y
    set y [expr {$y - $bus_pitch}]
}

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------
# The bottom plate reaches the VSS trunk through a Metal5 tab, and the top
# plate reaches its booster's trunk on TopMetal1, which is 1.64 um wide at
# least, down through TopVia1 and Via4.
foreach row $placed {
    if {[dict get $row kind] ne "cap"} continue
    set column [dict get $row column]
    set name [dict get $row name]
    lassign $capacitor($name) plate_top plate_bottom
    set x1 [dict get $row lower]
    set x2 [dict get $row upper]
    set y1 [dict get $row bottom]
    set y2 [dict get $row top]
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    if {$column eq "boostp"} {
        set outer outerp
        set plate_edge $x1
    } else {
        set outer outern
        set plate_edge $x2
    }

    # bottom plate
    set xv [channel_x $outer $plate_bottom]
    set yv [expr {$y1 + 0.8}]
    rect m5 [expr {min($xv - 0.3, $plate_edge)}] [expr {$yv - 0.5}] \
            [expr {max($xv + 0.3, $plate_edge)}] [expr {$yv + 0.5}]
    via via4 $xv $yv
    lappend reach($outer,$plate_bottom) $yv

    # top plate
    set xv [channel_x $outer $plate_top]
    set yv [expr {$cy + 1.02}]
    rect m6 [expr {min($xv - 0.82, $cx)}] [expr {$yv - 0.82}] \
            [expr {max($xv + 0.82, $cx)}] [expr {$yv + 0.82}]
    rect m5 [expr {$xv - 0.5}] [expr {$yv - 0.5}] [expr {$xv + 0.5}] [expr {$yv + 0.5}]
    rect via5 [expr {$xv - 0.31}] [expr {$yv - 0.31}] [expr {$xv + 0.31}] [expr {$yv + 0.31}]
    via via4 $xv $yv
    lappend reach($outer,$plate_top) $yv
}

set y [expr {$ceiling + 1.0}]
foreach net $top_buses {
    bus $net $y
    set y [expr {$y + $bus_pitch}]
}

# -----------------------------------------------------------------------------
# Trunks and ports
# -----------------------------------------------------------------------------
set labelled {}
foreach name {innerp innern outerp outern} {
    foreach net $channel($name) {
        if {![info exists reach($name,$net)]} {error "nothing reaches the $net trunk in $name"}
        set x [channel_x $name $net]
        set ys $reach($name,$net)
        set y1 [expr {[::tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[::tcl::mathfunc::max {*}$ys] + 0.3}]
        rect m4 [expr {$x - $trunk_width / 2}] $y1 [expr {$x + $trunk_width / 2}] $y2
        if {$net in $ports && $net ni $labelled} {
            pin $net metal4 $x [expr {($y1 + $y2) / 2}]
            lappend labelled $net
        }
    }
}
foreach net $ports {
    if {$net ni $labelled} {error "port $net has no trunk"}
}

# -----------------------------------------------------------------------------
# Metal3 of different nets apart, of one net closed up
# -----------------------------------------------------------------------------
# Two lines of one net that end up closer than the spacing, as a booster
# input track beside a main track at its trunk, are filled across the gap.
set count [llength $metal3]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $metal3 $i] net ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $metal3 $j] other bx1 by1 bx2 by2
        if {!($ax1 < $bx2 + $metal3_space && $bx1 < $ax2 + $metal3_space &&
              $ay1 < $by2 + $metal3_space && $by1 < $ay2 + $metal3_space)} continue
        if {$net ne $other} {
            error "Metal3 of $net and $other meet near ([snap $ax1], [snap $ay1])"
        }
        set x1 [expr {max($ax1, $bx1)}]
        set x2 [expr {min($ax2, $bx2)}]
        set y1 [expr {max($ay1, $by1)}]
        set y2 [expr {min($ay2, $by2)}]
        if {$x1 < $x2 && $y1 > $y2} {rect m3 $x1 $y2 $x2 $y1}
        if {$y1 < $y2 && $x1 > $x2} {rect m3 $x2 $y1 $x1 $y2}
    }
}

# -----------------------------------------------------------------------------
# Write
# -----------------------------------------------------------------------------
select top cell
writeall force
gds write ../../gds/pemcas_core.gds
quit -noprompt
