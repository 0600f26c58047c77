# =============================================================================
# rc_unit.tcl  One resistor unit with its pads labelled
# =============================================================================

# Reference for the resistance extraction of the PTAT leaf: the kit's unit
# alone, so that what the extraction puts inside the unit's own heads can be
# told from the wiring between units.
load rc_unit
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 unit l 9.4 guard 0
select top cell

# Pads of the generated unit, whose lower left corner sits at the origin
foreach {name y0 y1} {a 11.43 13.53 b 0.03 2.13} {
    box values 0.05um ${y0}um 1.36um ${y1}um
    label $name c metal1
    port make
}

# Substrate tap for the body
box values 2.5um 5.5um 3.3um 8.0um
paint psubdiff
box values 2.7um 5.7um 3.1um 7.8um
paint psc
box values 2.6um 5.6um 3.2um 7.9um
paint li
label vssa c li
port make

select top cell
writeall force
gds write $env(LAYOUT_GDS)
quit -noprompt
