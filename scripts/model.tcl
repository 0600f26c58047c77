#!/usr/bin/env tclsh
# =============================================================================
# model.tcl  Model fit from block runs, and its agreement
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root scripts ngspice.tcl]
namespace import measure::figure

set ramp_temps   {-40 -8.75 22.5 53.75 85}
set agree_temps  {-40 27 85}
set parallel     3
set stop_time    60u

# References as benches/drive.spi drives them, and the legs at mid-swing
set vrefh        1.30
set vrefl        0.80
set source_ohm   2k
set leg_volts    1.0

set boltzmann    1.380649e-23
set charge       1.602176634e-19
set kelvin_27    300.15

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "model.tcl: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)

proc fail {message} {
    puts stderr "model.tcl: $message"
    exit 1
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc runs {decks} {
    set failures [ngspice::run_decks $::folder $decks $::parallel]
    if {[llength $failures] > 0} {
        fail [join $failures \n]
    }
}

proc header {title} {
    return "* $title
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include [file join $::root spice tsense.spice]
"
}

# -----------------------------------------------------------------------------
# Core against temperature
# -----------------------------------------------------------------------------

# The core's leaves are placed as in tsense_core, with an ammeter in the 8x
# branch, because the core current has no port of its own. The start-up
# leaf is left out. Released, it adds only leakage, and its partly-on states
# give the sweep further solutions, which it reached at most temperatures.
set core_deck [header "tsense model: core current, legs and tilt against temperature"]
append core_deck "
vdda    vdda    0       {vdd}

xmirror vdda 0 pg vbp na vbn vgn ichg tsense_mirror
xptat   0 na d8 vbn r8 e8 vrefh vhi tsense_ptat
vcore   pg      d8      0
xlegs   vdda 0 vgn vbn vbp idis vhi icmp tsense_legs

* Legs held at mid-swing, the comparator as the load of icmp
vchg    ichg    0       $leg_volts
vdis    idis    0       $leg_volts
vcmp    icmp    icmp_c  0
xcomp   vdda 0 cin cth icmp_c cout tsense_comp
vcin    cin     0       1.0
vcth    cth     0       1.05

* vrefh through its source impedance
vrefh   vrefh_s 0       $vrefh
vtilt   vrefh_s vrefh_a 0
rrefh   vrefh_a vrefh   $source_ohm

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 85 5
let icore = i(vcore)
let vr    = v(r8) - v(e8)
let ichg  = i(vchg)
let idis  = -i(vdis)
let itilt = i(vtilt)
let icmp  = -i(vcmp)
let vhi   = v(vhi)
wrdata core.txt icore vr ichg idis itilt icmp vhi
.endc
.end
"
runs [list [write_file [file join $folder core.sp] $core_deck]]

if {[catch {
    set table [measure::read_table [file join $folder core.txt]]
    set temps [dict get $table temp-sweep]
    foreach name {icore vr ichg idis itilt icmp vhi} {
        set $name [dict get $table $name]
    }
} message]} {
    fail $message
}
foreach temp $temps current $icore {
    if {$current < 0.5e-6} {
        fail "the core carries [format %.3g $current] A at $temp C, so it has not started"
    }
}

# -----------------------------------------------------------------------------
# Core fit
# -----------------------------------------------------------------------------

set dts {}
set vts {}
foreach temp $temps {
    set kelvin [expr {$temp + 273.15}]
    lappend dts [expr {$kelvin - $kelvin_27}]
    lappend vts [expr {$boltzmann * $kelvin / $charge}]
}

# R(T) from the drop across the core resistor, and ln(N) as the mean that
# makes VT ln(N) / R the measured current
set resistance {}
foreach drop $vr current $icore {
    lappend resistance [expr {$drop / $current}]
}
set r_fit [measure::polyfit $dts $resistance 2]
set sum 0.0
foreach dt $dts vt $vts current $icore {
    set sum [expr {$sum + $current * [measure::polyval $r_fit $dt] / $vt}]
}
set ln_n [expr {$sum / [llength $dts]}]

proc core_current {dt} {
    set vt [expr {$::boltzmann * ($dt + $::kelvin_27) / $::charge}]
    return [expr {$vt * $::ln_n / [measure::polyval $::r_fit $dt]}]
}

# Leg ratios against the model's core current, so that they take up what
# the core fit leaves
foreach leg {chg dis tilt} {
    set ratios {}
    foreach dt $dts current [set i$leg] {
        lappend ratios [expr {$current / [core_current $dt]}]
    }
    set k_fit($leg) [measure::polyfit $dts $ratios 2]
}

proc leg_current {leg dt} {
    return [expr {[measure::polyval $::k_fit($leg) $dt] * [core_current $dt]}]
}

# Tilt resistance with its source, against the model's tilt current
set tilt_ohms {}
foreach dt $dts high $vhi {
    lappend tilt_ohms [expr {($vrefh - $high) / [leg_current tilt $dt]}]
}
set rt_fit [measure::polyfit $dts $tilt_ohms 2]

# -----------------------------------------------------------------------------
# Ramp and comparator against temperature
# -----------------------------------------------------------------------------

# The oscillator runs on ideal copies of the fitted leg currents and
# thresholds, so that its own capacitor, delays and edge charges are seen
# alone.
set decks {}
foreach temp $ramp_temps {
    set index [lsearch $ramp_temps $temp]
    set dt [expr {$temp + 273.15 - $kelvin_27}]
    set stimulus($index,chg) [leg_current chg $dt]
    set stimulus($index,dis) [leg_current dis $dt]
    set stimulus($index,tilt) [leg_current tilt $dt]
    set stimulus($index,rt) [measure::polyval $rt_fit $dt]
    set stimulus($index,high) [expr {$vrefh - $stimulus($index,rt) * $stimulus($index,tilt)}]
    set stimulus($index,cmp) [measure::interpolate $temps $icmp $temp]
    set gap [expr {$stimulus($index,high) - $vrefl}]
    set stop [expr {5 * 2 * 6e-12 * $gap / min($stimulus($index,chg), $stimulus($index,dis))}]

    set deck [header "tsense model: ramp and comparator at $temp C"]
    append deck "
.temp $temp
vdda    vdda    0       {vdd}
vddl    vddl    0       {vddl}

ichg    vdda    ichg    dc $stimulus($index,chg)
idis    idis    0       dc $stimulus($index,dis)
icmp    icmp    0       dc $stimulus($index,cmp)
vrefh   vrefh   0       $vrefh
rtilt   vrefh   vhi     $stimulus($index,rt)
itilt   vhi     0       dc $stimulus($index,tilt)
vrefl   vrefl_s 0       $vrefl
rrefl   vrefl_s vrefl   $source_ohm

xosc    vdda 0 vddl ichg idis icmp vhi vrefl osc tsense_osc
cflop   osc     0       3f
.ic v(xosc.vcap)=[expr {$vrefl + 0.1}]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xosc.vcap xosc.sel
tran 2n $stop
let vcap = v(xosc.vcap)
let sel  = v(xosc.sel)
wrdata ramp_$index.txt vcap sel
.endc
.end
"
    lappend decks [write_file [file join $folder ramp_$index.sp] $deck]
}

# Whole macro at the agreement temperatures, in the same batch
foreach temp $agree_temps {
    set index [lsearch $agree_temps $temp]
    lappend decks [ngspice::whole_deck [file join $folder whole_$index.sp] \
        "tsense model: whole macro at $temp C" $temp $stop_time]
}
runs $decks

# -----------------------------------------------------------------------------
# Ramp fit
# -----------------------------------------------------------------------------

set ramp_dts {}
foreach name {cap rise fall qrise qfall} {
    set $name {}
}
set block_errors {}
if {[catch {
    foreach temp $ramp_temps {
        set index [lsearch $ramp_temps $temp]
        lappend ramp_dts [expr {$temp + 273.15 - $kelvin_27}]
        set table [measure::read_table [file join $folder ramp_$index.txt]]
        set edges [measure::ramp_edges $table vcap sel [expr {0.5 * $env(SIGNOFF_VDD)}] \
            $stimulus($index,high) $vrefl]
        set c [expr {0.5 * ($stimulus($index,chg) / [dict get $edges slope_up]
            + $stimulus($index,dis) / [dict get $edges slope_down])}]
        lappend cap $c
        lappend rise [dict get $edges delay_top]
        lappend fall [dict get $edges delay_bottom]
        lappend qrise [expr {$c * [dict get $edges step_top]}]
        lappend qfall [expr {$c * [dict get $edges step_bottom]}]

        # the edge terms must add up to the block's own period
        set marks [measure::crossings [dict get $table time] [dict get $table sel] \
            [expr {0.5 * $env(SIGNOFF_VDD)}] rise]
        set measured [expr {([lindex $marks end] - [lindex $marks 1]) / ([llength $marks] - 2)}]
        set predicted [measure::relaxation_period $edges [expr {$stimulus($index,high) - $vrefl}]]
        lappend block_errors [expr {100.0 * ($predicted / $measured - 1.0)}]
    }
} message]} {
    fail $message
}
set c_fit [measure::polyfit $ramp_dts $cap 1]
set rise_fit [measure::polyfit $ramp_dts $rise 2]
set fall_fit [measure::polyfit $ramp_dts $fall 2]
set qrise_fit [measure::polyfit $ramp_dts $qrise 2]
set qfall_fit [measure::polyfit $ramp_dts $qfall 2]

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

set parameters [list LN_N $ln_n]
foreach {prefix fit} [list R $r_fit K_CHG $k_fit(chg) K_DIS $k_fit(dis) K_TILT $k_fit(tilt) \
        R_T $rt_fit C $c_fit T_RISE $rise_fit T_FALL $fall_fit Q_RISE $qrise_fit Q_FALL $qfall_fit] {
    foreach coefficient $fit order {0 1 2} {
        if {$coefficient ne ""} {
            lappend parameters $prefix$order $coefficient
        }
    }
}
lappend parameters V_REF [expr {$vrefh - $vrefl}]

set text "// Model parameters fitted by the model bench at $env(SIGNOFF_CORNER)\n"
foreach {name value} $parameters {
    append text [format "defparam model.%-8s = %.10g;\n" $name $value]
}
write_file [file join $folder parameters.vh] $text

# -----------------------------------------------------------------------------
# Model in Icarus
# -----------------------------------------------------------------------------

set options [list -DMODEL_PARAMETERS -I$folder]
foreach name {TEMP_COLD TEMP_ROOM TEMP_HOT} temp $agree_temps {
    lappend options -Pmodel_tb.$name=$temp.0
}
if {[catch {
    exec iverilog -g2012 {*}$options -o [file join $folder model.vvp] \
        [file join $root benches model_tb.sv] [file join $root rtl tsense_model.sv] 2>@1
    set output [exec vvp -n [file join $folder model.vvp] 2>@1]
} message]} {
    fail "the model run failed: $message"
}
write_file [file join $folder model.log] $output
foreach temp $agree_temps {
    if {![regexp -line "^model\\s+[format %.4f $temp]\\s+(\\S+)\\s+(\\S+)\$" $output -> edges equation]
        || ![string is double -strict $edges] || ![string is double -strict $equation]} {
        fail "the model printed no frequency at $temp C"
    }
    set model_freq($temp) $edges
}

# -----------------------------------------------------------------------------
# Agreement
# -----------------------------------------------------------------------------

if {[catch {
    set errors {}
    foreach temp $agree_temps {
        set index [lsearch $agree_temps $temp]
        set table [measure::read_table [file join $folder whole_$index.txt]]
        set whole_freq($temp) [dict get [measure::osc_frequency $table] frequency]
        set error($temp) [expr {100.0 * ($model_freq($temp) / $whole_freq($temp) - 1.0)}]
        lappend errors $error($temp)
    }
    set worst [measure::largest $errors]
} message]} {
    fail $message
}

figure freq_error_pct [expr {abs($worst)}]
foreach temp $agree_temps {
    set label [string map {- m} $temp]
    figure freq_${label}_khz [expr {1e-3 * $whole_freq($temp)}]
    figure model_${label}_khz [expr {1e-3 * $model_freq($temp)}]
    figure error_${label}_pct $error($temp)
}
figure block_error_pct [expr {abs([measure::largest $block_errors])}]
figure core_ua [expr {1e6 * [core_current 0.0]}]
figure cap_pf [expr {1e12 * [lindex $c_fit 0]}]
figure gap_mv [expr {1e3 * ($vrefh - $vrefl - [leg_current tilt 0.0] * [lindex $rt_fit 0])}]
