# =============================================================================
# common.tcl  Drawing primitives shared by the Magic scripts
# =============================================================================

# -----------------------------------------------------------------------------
# Grid and shapes
# -----------------------------------------------------------------------------
proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pin {net layer x y} {
    box [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c $layer
}

# -----------------------------------------------------------------------------
# Vias
# -----------------------------------------------------------------------------

# A 0.2 um via with end caps, the metal below vertical and the one above
# horizontal, as the kit's via procedures draw them. The centre is snapped
# first, so that the cut keeps its full 0.2 um.
proc via {kind x y} {
    set x [snap $x]
    set y [snap $y]
    set below [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $kind]
    set above [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $kind]
    rect $kind  [expr {$x - 0.1}]   [expr {$y - 0.1}]   [expr {$x + 0.1}]   [expr {$y + 0.1}]
    rect $below [expr {$x - 0.1}]   [expr {$y - 0.145}] [expr {$x + 0.1}]   [expr {$y + 0.145}]
    rect $above [expr {$x - 0.145}] [expr {$y - 0.1}]   [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# strip to track: Via1 and Via2 stacked on a Metal2 pad of the minimum area
proc strap {x y} {
    via via1 $x $y
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.26}] [expr {$x + 0.14}] [expr {$y + 0.26}]
    via via2 $x $y
}

# Via2 to Via4 stacked, with Metal3 and Metal4 pads of the minimum area
proc stack {x y} {
    via via2 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via3 $x $y
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via4 $x $y
}

# TopVia1 from Metal5 to TopMetal1, with the Metal5 pad for a Via4 below
proc topvia {x y} {
    rect m5   [expr {$x - 0.5}]  [expr {$y - 0.5}]  [expr {$x + 0.5}]  [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# -----------------------------------------------------------------------------
# Diffusion strips
# -----------------------------------------------------------------------------

# Net of every strip between the fingers of one diffusion, trying both
# drain-source phases from lead_first. Each key names an entry of the
# global array device, whose list holds the drain and source nets at the
# indices in roles; "-" is an end dummy, which takes the net of its strip.
proc strip_nets {keys lead_first roles} {
    global device
    lassign $roles drain source
    set count [llength $keys]
    if {"-" in [lrange $keys 1 end-1]} {error "diffusion $keys has a dummy inside"}
    foreach lead [list $lead_first [expr {1 - $lead_first}]] {
        set nets {}
        set clash 0
        for {set k 0} {$k <= $count} {incr k} {
            set role [expr {($k + $lead) % 2 == 0 ? $drain : $source}]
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
    if {$clash ne "0"} {error "diffusion $keys shares a strip between $clash"}

    if {[lindex $keys 0] eq "-"} {lset nets 0 [lindex $nets 1]}
    if {[lindex $keys end] eq "-"} {lset nets end [lindex $nets end-1]}
    return $nets
}
