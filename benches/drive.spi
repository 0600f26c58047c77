* =============================================================================
* drive.spi  Supplies, references and loads around the macro
* =============================================================================

* Logic supply, with vdda ramped by each bench
vddl    vddl    0       {vddl}

* References through the 2 kOhm source impedance of the chip's reference
vrefl   vrefl_s 0       0.80
rrefl   vrefl_s vrefl   2k
vrefh   vrefh_s 0       1.30
rrefh   vrefh_s vrefh   2k

* Macro and the counter's synchroniser input
xdut    vdda 0 vddl vrefl vrefh osc tsense
cflop   osc     0       3f
