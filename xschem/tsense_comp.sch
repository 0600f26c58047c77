v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/schematic.tcl from cells/tsense_comp.tcl. Edit the device list, not this file.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=inn}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=icmp}
C {opin.sym} -200 -150 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=mb0a L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=icmp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=icmp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {first of two diode units for the 1 uA PTAT leg, the unit of every mirror} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 0 0 0 {name=mb0b L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=icmp}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=icmp}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdda}
T {second diode unit} 420 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=mt1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=icmp}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdda}
T {tail unit, twelve units give 6 uA} 780 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 0 0 0 {name=mt2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=icmp}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdda}
T {tail unit, twelve units give 6 uA} 1140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=mt3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=icmp}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdda}
T {tail unit, twelve units give 6 uA} 1500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=mt4 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=icmp}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdda}
T {tail unit, twelve units give 6 uA} 1860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=mt5 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=icmp}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=vdda}
T {tail unit, twelve units give 6 uA} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 240 0 0 {name=mt6 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 340 240 0 0 {name=l30 lab=icmp}
C {lab_pin.sym} 380 210 0 1 {name=l31 lab=vdda}
C {lab_pin.sym} 380 240 0 1 {name=l32 lab=vdda}
T {tail unit, twelve units give 6 uA} 420 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 240 0 0 {name=mt7 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 700 240 0 0 {name=l34 lab=icmp}
C {lab_pin.sym} 740 210 0 1 {name=l35 lab=vdda}
C {lab_pin.sym} 740 240 0 1 {name=l36 lab=vdda}
T {tail unit, twelve units give 6 uA} 780 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 240 0 0 {name=mt8 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 1060 240 0 0 {name=l38 lab=icmp}
C {lab_pin.sym} 1100 210 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 1100 240 0 1 {name=l40 lab=vdda}
T {tail unit, twelve units give 6 uA} 1140 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 240 0 0 {name=mt9 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 1420 240 0 0 {name=l42 lab=icmp}
C {lab_pin.sym} 1460 210 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 1460 240 0 1 {name=l44 lab=vdda}
T {tail unit, twelve units give 6 uA} 1500 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 240 0 0 {name=mt10 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1780 240 0 0 {name=l46 lab=icmp}
C {lab_pin.sym} 1820 210 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 1820 240 0 1 {name=l48 lab=vdda}
T {tail unit, twelve units give 6 uA} 1860 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=mt11 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=tail}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=icmp}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vdda}
T {tail unit, twelve units give 6 uA} 60 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 480 0 0 {name=mt12 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 340 480 0 0 {name=l54 lab=icmp}
C {lab_pin.sym} 380 450 0 1 {name=l55 lab=vdda}
C {lab_pin.sym} 380 480 0 1 {name=l56 lab=vdda}
T {tail unit, twelve units give 6 uA} 420 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 480 0 0 {name=mb1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l57 lab=vcn}
C {lab_pin.sym} 700 480 0 0 {name=l58 lab=icmp}
C {lab_pin.sym} 740 450 0 1 {name=l59 lab=vdda}
C {lab_pin.sym} 740 480 0 1 {name=l60 lab=vdda}
T {0.5 uA into the NMOS cascode bias} 780 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 480 0 0 {name=mbn1 L=5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l61 lab=vcn}
C {lab_pin.sym} 1060 480 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 1100 510 0 1 {name=l63 lab=bn1}
C {lab_pin.sym} 1100 480 0 1 {name=l64 lab=vssa}
T {replica of the cascodes, narrow to lift vcn} 1140 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 480 0 0 {name=mbn2 L=20 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l65 lab=bn1}
C {lab_pin.sym} 1420 480 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 1460 510 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 1460 480 0 1 {name=l68 lab=vssa}
T {long, its drop in triode sets the legs' drain margin} 1500 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 480 0 0 {name=mb2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l69 lab=vbn}
C {lab_pin.sym} 1780 480 0 0 {name=l70 lab=icmp}
C {lab_pin.sym} 1820 450 0 1 {name=l71 lab=vdda}
C {lab_pin.sym} 1820 480 0 1 {name=l72 lab=vdda}
T {0.5 uA into the sink diode} 1860 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=mbd L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l73 lab=vbn}
C {lab_pin.sym} -20 720 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 20 750 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 20 720 0 1 {name=l76 lab=vssa}
T {diode of the sinks, wide for a low saturation voltage} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 720 0 0 {name=mb3 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l77 lab=vcp}
C {lab_pin.sym} 340 720 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 380 750 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 380 720 0 1 {name=l80 lab=vssa}
T {copy of mbd, 0.5 uA} 420 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 720 0 0 {name=mbp1 L=10 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l81 lab=bp1}
C {lab_pin.sym} 700 720 0 0 {name=l82 lab=vcp}
C {lab_pin.sym} 740 690 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 740 720 0 1 {name=l84 lab=vdda}
T {long, its drop in triode sets the mirror's drain margin} 780 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 720 0 0 {name=mbp2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 750 0 1 {name=l85 lab=vcp}
C {lab_pin.sym} 1060 720 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 1100 690 0 1 {name=l87 lab=bp1}
C {lab_pin.sym} 1100 720 0 1 {name=l88 lab=bp1}
T {replica of m7c} 1140 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 720 0 0 {name=mbg2 L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 750 0 1 {name=l89 lab=bg}
C {lab_pin.sym} 1420 720 0 0 {name=l90 lab=vcg}
C {lab_pin.sym} 1460 690 0 1 {name=l91 lab=tail}
C {lab_pin.sym} 1460 720 0 1 {name=l92 lab=tail}
T {long, its drop in triode sets the pair's drain margin} 1500 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 720 0 0 {name=mbg1 L=1.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l93 lab=vcg}
C {lab_pin.sym} 1780 720 0 0 {name=l94 lab=vcg}
C {lab_pin.sym} 1820 690 0 1 {name=l95 lab=bg}
C {lab_pin.sym} 1820 720 0 1 {name=l96 lab=bg}
T {replica of mc1 at its current density} 1860 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=mg L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=vcg}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 20 990 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=vssa}
T {half copy of mbd, 0.25 uA, saturated with vcg down to 0.2 V} 60 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 960 0 0 {name=mp1 L=1 W=24 nf=4 mult=1 ad=6.96 as=6.96 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l101 lab=dp}
C {lab_pin.sym} 340 960 0 0 {name=l102 lab=inp}
C {lab_pin.sym} 380 930 0 1 {name=l103 lab=tail}
C {lab_pin.sym} 380 960 0 1 {name=l104 lab=vdda}
T {24 um2 for a 3.5 mV pair offset sigma, weak inversion for gm} 420 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 960 0 0 {name=mp2 L=1 W=24 nf=4 mult=1 ad=6.96 as=6.96 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 990 0 1 {name=l105 lab=dn}
C {lab_pin.sym} 700 960 0 0 {name=l106 lab=inn}
C {lab_pin.sym} 740 930 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 740 960 0 1 {name=l108 lab=vdda}
T {matched to mp1} 780 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 960 0 0 {name=mc1 L=0.8 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 990 0 1 {name=l109 lab=xp}
C {lab_pin.sym} 1060 960 0 0 {name=l110 lab=vcg}
C {lab_pin.sym} 1100 930 0 1 {name=l111 lab=dp}
C {lab_pin.sym} 1100 960 0 1 {name=l112 lab=dp}
T {keeps the pair drain capacitance off xp} 1140 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 960 0 0 {name=mc2 L=0.8 W=2.3 nf=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 990 0 1 {name=l113 lab=xn}
C {lab_pin.sym} 1420 960 0 0 {name=l114 lab=vcg}
C {lab_pin.sym} 1460 930 0 1 {name=l115 lab=dn}
C {lab_pin.sym} 1460 960 0 1 {name=l116 lab=dn}
T {matched to mc1} 1500 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 960 0 0 {name=ml1 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l117 lab=xp}
C {lab_pin.sym} 1780 960 0 0 {name=l118 lab=xp}
C {lab_pin.sym} 1820 990 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 1820 960 0 1 {name=l120 lab=vssa}
T {diode load, limits the swing of xp} 1860 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=ml2 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l121 lab=xn}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=xn}
C {lab_pin.sym} 20 1230 0 1 {name=l123 lab=vssa}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=vssa}
T {matched to ml1} 60 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1200 0 0 {name=mx1 L=0.9 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l125 lab=xp}
C {lab_pin.sym} 340 1200 0 0 {name=l126 lab=xn}
C {lab_pin.sym} 380 1230 0 1 {name=l127 lab=vssa}
C {lab_pin.sym} 380 1200 0 1 {name=l128 lab=vssa}
T {0.9 of the diode current by length alone, so the ratio holds at sf and fs} 420 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1200 0 0 {name=mx2 L=0.9 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l129 lab=xn}
C {lab_pin.sym} 700 1200 0 0 {name=l130 lab=xp}
C {lab_pin.sym} 740 1230 0 1 {name=l131 lab=vssa}
C {lab_pin.sym} 740 1200 0 1 {name=l132 lab=vssa}
T {matched to mx1} 780 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1200 0 0 {name=m5 L=0.8 W=0.67 nf=1 mult=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l133 lab=mc}
C {lab_pin.sym} 1060 1200 0 0 {name=l134 lab=xn}
C {lab_pin.sym} 1100 1230 0 1 {name=l135 lab=vssa}
C {lab_pin.sym} 1100 1200 0 1 {name=l136 lab=vssa}
T {pull-up leg, 1.6 times the diode W/L at its length} 1140 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 1200 0 0 {name=m5c L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l137 lab=mirc}
C {lab_pin.sym} 1420 1200 0 0 {name=l138 lab=vcn}
C {lab_pin.sym} 1460 1230 0 1 {name=l139 lab=mc}
C {lab_pin.sym} 1460 1200 0 1 {name=l140 lab=vssa}
T {cascode, narrow for a light drain} 1500 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=m6 L=0.8 W=0.67 nf=1 mult=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l141 lab=oc}
C {lab_pin.sym} 1780 1200 0 0 {name=l142 lab=xp}
C {lab_pin.sym} 1820 1230 0 1 {name=l143 lab=vssa}
C {lab_pin.sym} 1820 1200 0 1 {name=l144 lab=vssa}
T {pull-down leg, matched to m5} 1860 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1440 0 0 {name=m6c L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l145 lab=int}
C {lab_pin.sym} -20 1440 0 0 {name=l146 lab=vcn}
C {lab_pin.sym} 20 1470 0 1 {name=l147 lab=oc}
C {lab_pin.sym} 20 1440 0 1 {name=l148 lab=vssa}
T {matched to m5c} 60 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1440 0 0 {name=m7 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1470 0 1 {name=l149 lab=am}
C {lab_pin.sym} 340 1440 0 0 {name=l150 lab=mirc}
C {lab_pin.sym} 380 1410 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 380 1440 0 1 {name=l152 lab=vdda}
T {mirror diode through its cascode, short for a fast pole at mirc} 420 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 1440 0 0 {name=m7c L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1470 0 1 {name=l153 lab=mirc}
C {lab_pin.sym} 700 1440 0 0 {name=l154 lab=vcp}
C {lab_pin.sym} 740 1410 0 1 {name=l155 lab=am}
C {lab_pin.sym} 740 1440 0 1 {name=l156 lab=am}
T {low-voltage cascode, holds the m7 drain at that of m8} 780 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 1440 0 0 {name=m8 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 1 {name=l157 lab=ap}
C {lab_pin.sym} 1060 1440 0 0 {name=l158 lab=mirc}
C {lab_pin.sym} 1100 1410 0 1 {name=l159 lab=vdda}
C {lab_pin.sym} 1100 1440 0 1 {name=l160 lab=vdda}
T {pull-up, matched to m7} 1140 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1440 0 0 {name=m8c L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1470 0 1 {name=l161 lab=int}
C {lab_pin.sym} 1420 1440 0 0 {name=l162 lab=vcp}
C {lab_pin.sym} 1460 1410 0 1 {name=l163 lab=ap}
C {lab_pin.sym} 1460 1440 0 1 {name=l164 lab=ap}
T {matched to m7c} 1500 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1440 0 0 {name=mcl L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 1 {name=l165 lab=int}
C {lab_pin.sym} 1780 1440 0 0 {name=l166 lab=int}
C {lab_pin.sym} 1820 1470 0 1 {name=l167 lab=vssa}
C {lab_pin.sym} 1820 1440 0 1 {name=l168 lab=vssa}
T {clamp, so the falling edge starts from a level tied to vssa} 1860 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1680 0 0 {name=mk1 L=4 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l169 lab=mirc}
C {lab_pin.sym} -20 1680 0 0 {name=l170 lab=vbn}
C {lab_pin.sym} 20 1710 0 1 {name=l171 lab=vssa}
C {lab_pin.sym} 20 1680 0 1 {name=l172 lab=vssa}
T {0.31 uA, five eighths of mbd, which pays back the rising edge that the keeper slows} 60 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1680 0 0 {name=m9 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1650 0 1 {name=l173 lab=bc}
C {lab_pin.sym} 340 1680 0 0 {name=l174 lab=xp}
C {lab_pin.sym} 380 1710 0 1 {name=l175 lab=vssa}
C {lab_pin.sym} 380 1680 0 1 {name=l176 lab=vssa}
T {one diode unit, light on xp} 420 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1680 0 0 {name=m9c L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1650 0 1 {name=l177 lab=bs}
C {lab_pin.sym} 700 1680 0 0 {name=l178 lab=vcn}
C {lab_pin.sym} 740 1710 0 1 {name=l179 lab=bc}
C {lab_pin.sym} 740 1680 0 1 {name=l180 lab=vssa}
T {cascode, as m5c} 780 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1680 0 0 {name=m9s L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1650 0 1 {name=l181 lab=boost}
C {lab_pin.sym} 1060 1680 0 0 {name=l182 lab=out}
C {lab_pin.sym} 1100 1710 0 1 {name=l183 lab=bs}
C {lab_pin.sym} 1100 1680 0 1 {name=l184 lab=vssa}
T {switch, boost on only while out is high} 1140 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 1680 0 0 {name=m10 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1710 0 1 {name=l185 lab=boost}
C {lab_pin.sym} 1420 1680 0 0 {name=l186 lab=boost}
C {lab_pin.sym} 1460 1650 0 1 {name=l187 lab=vdda}
C {lab_pin.sym} 1460 1680 0 1 {name=l188 lab=vdda}
T {diode of the boost mirror} 1500 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1680 0 0 {name=mi1p L=0.5 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1710 0 1 {name=l189 lab=outb}
C {lab_pin.sym} 1780 1680 0 0 {name=l190 lab=boost}
C {lab_pin.sym} 1820 1650 0 1 {name=l191 lab=vdda}
C {lab_pin.sym} 1820 1680 0 1 {name=l192 lab=vdda}
T {pull-up grows with the pull-down of int, so outb rises fast} 1860 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1920 0 0 {name=mkp L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l193 lab=outb}
C {lab_pin.sym} -20 1920 0 0 {name=l194 lab=out}
C {lab_pin.sym} 20 1890 0 1 {name=l195 lab=vdda}
C {lab_pin.sym} 20 1920 0 1 {name=l196 lab=vdda}
T {keeper, on while out is low, so outb snaps high and holds against the threshold step} 60 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1920 0 0 {name=mi1n L=0.5 W=0.9 nf=1 mult=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1890 0 1 {name=l197 lab=outb}
C {lab_pin.sym} 340 1920 0 0 {name=l198 lab=int}
C {lab_pin.sym} 380 1950 0 1 {name=l199 lab=vssa}
C {lab_pin.sym} 380 1920 0 1 {name=l200 lab=vssa}
T {trip a threshold above vssa, not tied to vdda} 420 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1920 0 0 {name=mo1 L=0.5 W=0.9 nf=1 mult=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1890 0 1 {name=l201 lab=out}
C {lab_pin.sym} 700 1920 0 0 {name=l202 lab=outb}
C {lab_pin.sym} 740 1950 0 1 {name=l203 lab=vssa}
C {lab_pin.sym} 740 1920 0 1 {name=l204 lab=vssa}
T {edges of a few ns into 50 fF and the tsense_shift input} 780 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 1920 0 0 {name=mo2 L=0.5 W=1.25 nf=1 mult=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1950 0 1 {name=l205 lab=out}
C {lab_pin.sym} 1060 1920 0 0 {name=l206 lab=outb}
C {lab_pin.sym} 1100 1890 0 1 {name=l207 lab=vdda}
C {lab_pin.sym} 1100 1920 0 1 {name=l208 lab=vdda}
T {about equal rise and fall on that load} 1140 1960 0 0 0.15 0.15 {}
