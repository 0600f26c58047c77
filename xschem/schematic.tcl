#!/usr/bin/env tclsh
# =============================================================================
# schematic.tcl  Types out an xschem leaf schematic from a device list
# =============================================================================
#
# Usage: tclsh xschem/schematic.tcl cells/CELL.tcl xschem/CELL.sch ?NET KEEP?
#
# The device list is a Tcl script of port and device lines. Each device is
# placed on a grid and every pin gets a net label, so the schematic connects
# by name. The reason for each size is placed as text beside the device.
# With NET given, every MOS gate on NET moves to a new port NET_open, but for
# devices whose names match the glob KEEP, and NET becomes a port too. This
# opens a feedback loop there for the loop bench.

set grid_x     360
set grid_y     240
set per_row    6
set devices    {}
set ports      {}
set open_net   ""
set open_keep  ""

# -----------------------------------------------------------------------------
# Device list commands
# -----------------------------------------------------------------------------

proc port {name direction} {
    lappend ::ports [list $name $direction]
}

proc mos_areas {w nf} {
    # Diffusion of 0.29 um beyond the gate, the rule for a contacted
    # thick-oxide source or drain.
    set ext 0.29
    set area [format %.4g [expr {$w * $ext}]]
    set perim [format %.4g [expr {2.0 * ($w / $nf + $ext)}]]
    return [list $area $perim]
}

proc mos {kind name d g s b w l nf why} {
    if {$g eq $::open_net && ![string match $::open_keep $name]} {
        set g ${g}_open
    }
    lassign [mos_areas $w $nf] area perim
    set attrs "name=$name L=$l W=$w nf=$nf mult=1 ad=$area as=$area pd=$perim ps=$perim nrd=0 nrs=0 sa=0 sb=0 sd=0 model=${kind}_g5v0d10v5 spiceprefix=X"
    lappend ::devices [list sky130_fd_pr/${kind}_g5v0d10v5.sym $attrs \
        [mos_pins $kind $d $g $s $b] $why]
}

proc mos_pins {kind d g s b} {
    if {$kind eq "nfet"} {
        return [list [list 20 -30 $d] [list -20 0 $g] [list 20 30 $s] [list 20 0 $b]]
    }
    return [list [list 20 30 $d] [list -20 0 $g] [list 20 -30 $s] [list 20 0 $b]]
}

proc nfet {name d g s b args} {
    lassign [mos_args $args] w l nf why
    mos nfet $name $d $g $s $b $w $l $nf $why
}

proc pfet {name d g s b args} {
    lassign [mos_args $args] w l nf why
    mos pfet $name $d $g $s $b $w $l $nf $why
}

proc mos_args {words} {
    set nf 1
    set why ""
    foreach {key value} $words {
        switch -- $key {
            W   {set w $value}
            L   {set l $value}
            nf  {set nf $value}
            why {set why $value}
            default {error "unknown device key $key"}
        }
    }
    return [list $w $l $nf $why]
}

proc pnp {name c b e why} {
    lappend ::devices [list sky130_fd_pr/pnp_05v5.sym \
        "name=$name model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X" \
        [list [list 20 30 $c] [list -20 0 $b] [list 20 -30 $e]] $why]
}

# Estimated wire loads are no devices of the schematic. xschem/wires.tcl
# adds them to a second netlist, which LVS never sees.
proc wire {net cap why} {}

proc rhigh {name p m b w l why} {
    lappend ::devices [list sky130_fd_pr/res_high_po.sym \
        "name=$name W=$w L=$l model=res_high_po spiceprefix=X mult=1" \
        [list [list 0 -30 $p] [list 0 30 $m] [list -20 0 $b]] $why]
}

proc rgeneric {name p m w l why} {
    lappend ::devices [list sky130_fd_pr/res_generic_po.sym \
        "name=$name W=$w L=$l model=res_generic_po spiceprefix=X mult=1" \
        [list [list 0 -30 $p] [list 0 30 $m]] $why]
}

proc mim {name top bottom w l why} {
    lappend ::devices [list sky130_fd_pr/cap_mim_m3_1.sym \
        "name=$name W=$w L=$l MF=1 model=cap_mim_m3_1 spiceprefix=X" \
        [list [list 0 -30 $top] [list 0 30 $bottom]] $why]
}

# -----------------------------------------------------------------------------
# Writer
# -----------------------------------------------------------------------------

proc quote {text} {
    return [string map [list "\\" "\\\\" "\{" "\\\{" "\}" "\\\}"] $text]
}

proc write_schematic {source path} {
    set out [open $path w]
    puts $out "v {xschem version=3.4.5 file_version=1.2}"
    puts $out "G {}"
    puts $out "K {}"
    puts $out "V {}"
    puts $out "S {}"
    puts $out "E {}"
    puts $out "T {[quote "Typed out by xschem/schematic.tcl from $source. Edit the device list, not this file."]} -200 -400 0 0 0.3 0.3 {}"

    set y -300
    set index 0
    foreach entry $::ports {
        lassign $entry name direction
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        puts $out "C {$symbol} -200 $y 0 0 {name=p[incr index] lab=$name}"
        incr y 30
    }

    set label 0
    set count 0
    foreach device $::devices {
        lassign $device symbol attrs pins why
        set x [expr {($count % $::per_row) * $::grid_x}]
        set y [expr {($count / $::per_row) * $::grid_y}]
        incr count
        puts $out "C {$symbol} $x $y 0 0 {$attrs}"
        foreach pin $pins {
            lassign $pin dx dy net
            set flip [expr {$dx < 0 ? 0 : 1}]
            puts $out "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] 0 $flip {name=l[incr label] lab=$net}"
        }
        if {$why ne ""} {
            puts $out "T {[quote $why]} [expr {$x + 60}] [expr {$y + 40}] 0 0 0.15 0.15 {}"
        }
    }
    close $out
}

lassign $argv source path open_net open_keep
source $source
if {$open_net ne ""} {
    port $open_net inout
    port ${open_net}_open in
}
write_schematic $source $path
