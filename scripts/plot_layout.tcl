# =============================================================================
# plot_layout.tcl  PNG picture of the drawn core leaves
# =============================================================================

# Run by Magic. The leaves are read from GDS and placed in one row, the row
# is written as CIF, and gnuplot draws the CIF boxes of the main layers. Magic's
# own PNM plot takes its colours from the display styles, which batch mode
# does not load, so it draws almost nothing.

set leaves  $env(PLOT_GDS)
set output  $env(PLOT_PNG)
set work    [file rootname [file tail $output]]
set gap     10.0

# Layers drawn, bottom first, with their fill colour and opacity
set layers {
    NWELL  #c8c8ff  0.35
    DIFF   #30a030  0.55
    TAP    #207020  0.55
    POLY   #d03030  0.55
    LI     #8060c0  0.45
    MET1   #3070e0  0.40
    MET2   #d040d0  0.40
    MET3   #d0a020  0.40
}

# -----------------------------------------------------------------------------
# Place the leaves in one row and write CIF
# -----------------------------------------------------------------------------

gds readonly true
foreach gds $leaves {
    gds read $gds
}

# Each leaf is placed so that its bounding box starts at x.
set x 0.0
set names {}
set um [cif scale out]
foreach gds $leaves {
    set leaf [file rootname [file tail $gds]]
    load $leaf
    select top cell
    lassign [box values] left bottom right top
    load tsense_core_plot
    set origin [expr {$x - $left * $um}]
    box values ${origin}um [expr {-$bottom * $um}]um ${origin}um [expr {-$bottom * $um}]um
    getcell $leaf child 0 0
    lappend names $leaf [expr {$x + ($right - $left) * $um / 2}] [expr {($top - $bottom) * $um}]
    set x [expr {$x + ($right - $left) * $um + $gap}]
}
select top cell
flatten tsense_core_flat
load tsense_core_flat
cif write $work

# -----------------------------------------------------------------------------
# Read the CIF boxes and polygons
# -----------------------------------------------------------------------------

# A line that is neither a box, a polygon, a layer, a label nor a comment
# stops the plot, because the picture would silently lose it.
set channel [open $work.cif]
set text [read $channel]
close $channel

set scale ""
set layer ""
set symbols 0
array set shapes {}
foreach command [split [string map {"\n" " "} $text] ";"] {
    set command [string trim $command]
    switch -regexp -matchvar match -- $command {
        {^$} - {^\(.*\)$} - {^9 } - {^94 } - {^DF$} - {^E(nd)?$} {}
        {^C \d+$} {}
        {^DS \d+ (\d+) (\d+)$} {
            incr symbols
            set scale [expr {double([lindex $match 1]) / [lindex $match 2] / 100.0}]
        }
        {^L (\S+)$} {
            set layer [lindex $match 1]
        }
        {^B (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
            lassign [lrange $match 1 4] length width cx cy
            set x1 [expr {($cx - $length / 2.0) * $scale}]
            set y1 [expr {($cy - $width / 2.0) * $scale}]
            set x2 [expr {($cx + $length / 2.0) * $scale}]
            set y2 [expr {($cy + $width / 2.0) * $scale}]
            lappend shapes($layer) "rect from $x1,$y1 to $x2,$y2"
        }
        {^P( -?\d+ -?\d+)+$} {
            set points {}
            foreach {px py} [lrange $command 1 end] {
                lappend points "[expr {$px * $scale}],[expr {$py * $scale}]"
            }
            lappend shapes($layer) "polygon from [join $points { to }] to [lindex $points 0]"
        }
        default {
            error "plot_layout: unread CIF command '$command'"
        }
    }
}
if {$symbols != 1 || [array size shapes] == 0} {
    error "plot_layout: $work.cif is not one flat cell with shapes"
}

# -----------------------------------------------------------------------------
# Draw with gnuplot
# -----------------------------------------------------------------------------

set xmin 1e9; set xmax -1e9; set ymin 1e9; set ymax -1e9
set objects {}
set number 0
foreach {name colour opacity} $layers {
    if {![info exists shapes($name)]} continue
    foreach shape $shapes($name) {
        incr number
        lappend objects "set object $number $shape fc rgb '$colour' fs transparent solid $opacity noborder"
        foreach point [regexp -all -inline {\-?[0-9.e+-]+,-?[0-9.e+-]+} $shape] {
            lassign [split $point ,] px py
            set xmin [expr {min($xmin, $px)}]; set xmax [expr {max($xmax, $px)}]
            set ymin [expr {min($ymin, $py)}]; set ymax [expr {max($ymax, $py)}]
        }
    }
}
set ymax [expr {$ymax + 6}]

# picture height follows the aspect of the row, plus room for the axes
set height [expr {int(1100 * ($ymax - $ymin) / ($xmax - $xmin)) + 120}]

set plot [open $work.gp w]
puts $plot "set terminal pngcairo size 1200,$height background rgb 'white'"
puts $plot "set output '$output'"
puts $plot "set size ratio -1"
puts $plot "set xlabel 'x (um)'"
puts $plot "set ylabel 'y (um)'"
puts $plot "unset key"
puts $plot [join $objects \n]
foreach {leaf middle top} $names {
    puts $plot "set label '$leaf' at $middle,[expr {$top + 3}] center noenhanced"
}
puts $plot "set xrange \[$xmin:$xmax\]"
puts $plot "set yrange \[$ymin:$ymax\]"
puts $plot "plot NaN"
close $plot
exec gnuplot $work.gp
quit -noprompt
