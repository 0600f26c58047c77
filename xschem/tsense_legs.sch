v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/schematic.tcl from cells/tsense_legs.tcl. Edit the device list, not this file.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vssa}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=vgn}
C {opin.sym} -200 -210 0 0 {name=p4 lab=vbn}
C {opin.sym} -200 -180 0 0 {name=p5 lab=vbp}
C {ipin.sym} -200 -150 0 0 {name=p6 lab=idis}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=vhi}
C {ipin.sym} -200 -90 0 0 {name=p8 lab=icmp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=mbn L=9 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vbe}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {on qbn, vbn is 2.20 V at ss_cold and 1.94 V at ss, 85 C, passives low} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 360 0 0 0 {name=qbn model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=vssa}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vssa}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=vbe}
T {sets the slope of vbn, outside the matched array} 420 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=mbp L=20 W=0.88 nf=1 mult=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l8 lab=vbp}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 740 0 0 1 {name=l11 lab=vdda}
T {vbp splits the headroom between mp*2 and mpc3} 780 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 0 0 0 {name=mbs L=9 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l12 lab=vbp}
C {lab_pin.sym} 1060 0 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=vbs}
C {lab_pin.sym} 1100 0 0 1 {name=l15 lab=vssa}
T {copies mbn, 0.5 uA} 1140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 1440 0 0 0 {name=qbs model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l16 lab=vssa}
C {lab_pin.sym} 1420 0 0 0 {name=l17 lab=vssa}
C {lab_pin.sym} 1460 -30 0 1 {name=l18 lab=vbs}
T {as qbn} 1500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=mbcp L=20 W=0.88 nf=1 mult=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=vbc}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1820 0 0 1 {name=l22 lab=vdda}
T {copies mbp, 0.5 uA} 1860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=mbc L=13 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l23 lab=vbc}
C {lab_pin.sym} -20 240 0 0 {name=l24 lab=vbc}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 20 240 0 1 {name=l26 lab=vssa}
T {narrow diode sets vbc 0.2 V above the sinks' saturation} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 240 0 0 {name=mndc L=2 W=24 nf=2 mult=1 ad=6.96 as=6.96 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 210 0 1 {name=l27 lab=vgn}
C {lab_pin.sym} 340 240 0 0 {name=l28 lab=vbc}
C {lab_pin.sym} 380 270 0 1 {name=l29 lab=snd}
C {lab_pin.sym} 380 240 0 1 {name=l30 lab=vssa}
T {low-voltage cascode of the diode} 420 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 240 0 0 {name=mnda1 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 210 0 1 {name=l31 lab=mnda_1}
C {lab_pin.sym} 700 240 0 0 {name=l32 lab=vgn}
C {lab_pin.sym} 740 270 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} 740 240 0 1 {name=l34 lab=vssa}
T {two stacks in parallel take the 2 uA output leg} 780 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 240 0 0 {name=mnda2 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 210 0 1 {name=l35 lab=mnda_2}
C {lab_pin.sym} 1060 240 0 0 {name=l36 lab=vgn}
C {lab_pin.sym} 1100 270 0 1 {name=l37 lab=mnda_1}
C {lab_pin.sym} 1100 240 0 1 {name=l38 lab=vssa}
T {two stacks in parallel take the 2 uA output leg} 1140 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 240 0 0 {name=mnda3 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=l39 lab=mnda_3}
C {lab_pin.sym} 1420 240 0 0 {name=l40 lab=vgn}
C {lab_pin.sym} 1460 270 0 1 {name=l41 lab=mnda_2}
C {lab_pin.sym} 1460 240 0 1 {name=l42 lab=vssa}
T {two stacks in parallel take the 2 uA output leg} 1500 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 240 0 0 {name=mnda4 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l43 lab=mnda_4}
C {lab_pin.sym} 1780 240 0 0 {name=l44 lab=vgn}
C {lab_pin.sym} 1820 270 0 1 {name=l45 lab=mnda_3}
C {lab_pin.sym} 1820 240 0 1 {name=l46 lab=vssa}
T {two stacks in parallel take the 2 uA output leg} 1860 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=mnda5 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l47 lab=mnda_5}
C {lab_pin.sym} -20 480 0 0 {name=l48 lab=vgn}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=mnda_4}
C {lab_pin.sym} 20 480 0 1 {name=l50 lab=vssa}
T {two stacks in parallel take the 2 uA output leg} 60 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 480 0 0 {name=mnda6 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 450 0 1 {name=l51 lab=snd}
C {lab_pin.sym} 340 480 0 0 {name=l52 lab=vgn}
C {lab_pin.sym} 380 510 0 1 {name=l53 lab=mnda_5}
C {lab_pin.sym} 380 480 0 1 {name=l54 lab=vssa}
T {two stacks in parallel take the 2 uA output leg} 420 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 480 0 0 {name=mndb1 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l55 lab=mndb_1}
C {lab_pin.sym} 700 480 0 0 {name=l56 lab=vgn}
C {lab_pin.sym} 740 510 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 740 480 0 1 {name=l58 lab=vssa}
T {second diode stack} 780 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 480 0 0 {name=mndb2 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l59 lab=mndb_2}
C {lab_pin.sym} 1060 480 0 0 {name=l60 lab=vgn}
C {lab_pin.sym} 1100 510 0 1 {name=l61 lab=mndb_1}
C {lab_pin.sym} 1100 480 0 1 {name=l62 lab=vssa}
T {second diode stack} 1140 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 480 0 0 {name=mndb3 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 450 0 1 {name=l63 lab=mndb_3}
C {lab_pin.sym} 1420 480 0 0 {name=l64 lab=vgn}
C {lab_pin.sym} 1460 510 0 1 {name=l65 lab=mndb_2}
C {lab_pin.sym} 1460 480 0 1 {name=l66 lab=vssa}
T {second diode stack} 1500 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 480 0 0 {name=mndb4 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 1 {name=l67 lab=mndb_4}
C {lab_pin.sym} 1780 480 0 0 {name=l68 lab=vgn}
C {lab_pin.sym} 1820 510 0 1 {name=l69 lab=mndb_3}
C {lab_pin.sym} 1820 480 0 1 {name=l70 lab=vssa}
T {second diode stack} 1860 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=mndb5 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l71 lab=mndb_5}
C {lab_pin.sym} -20 720 0 0 {name=l72 lab=vgn}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=mndb_4}
C {lab_pin.sym} 20 720 0 1 {name=l74 lab=vssa}
T {second diode stack} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 720 0 0 {name=mndb6 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l75 lab=snd}
C {lab_pin.sym} 340 720 0 0 {name=l76 lab=vgn}
C {lab_pin.sym} 380 750 0 1 {name=l77 lab=mndb_5}
C {lab_pin.sym} 380 720 0 1 {name=l78 lab=vssa}
T {second diode stack} 420 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 720 0 0 {name=mnsc_dis L=2 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l79 lab=idis}
C {lab_pin.sym} 700 720 0 0 {name=l80 lab=vbc}
C {lab_pin.sym} 740 750 0 1 {name=l81 lab=sn_dis}
C {lab_pin.sym} 740 720 0 1 {name=l82 lab=vssa}
T {cascode, same density as mndc} 780 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 720 0 0 {name=mns_dis1 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l83 lab=mns_dis_1}
C {lab_pin.sym} 1060 720 0 0 {name=l84 lab=vgn}
C {lab_pin.sym} 1100 750 0 1 {name=l85 lab=vssa}
C {lab_pin.sym} 1100 720 0 1 {name=l86 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 1140 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 720 0 0 {name=mns_dis2 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l87 lab=mns_dis_2}
C {lab_pin.sym} 1420 720 0 0 {name=l88 lab=vgn}
C {lab_pin.sym} 1460 750 0 1 {name=l89 lab=mns_dis_1}
C {lab_pin.sym} 1460 720 0 1 {name=l90 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 1500 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 720 0 0 {name=mns_dis3 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 1 {name=l91 lab=mns_dis_3}
C {lab_pin.sym} 1780 720 0 0 {name=l92 lab=vgn}
C {lab_pin.sym} 1820 750 0 1 {name=l93 lab=mns_dis_2}
C {lab_pin.sym} 1820 720 0 1 {name=l94 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 1860 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=mns_dis4 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l95 lab=mns_dis_4}
C {lab_pin.sym} -20 960 0 0 {name=l96 lab=vgn}
C {lab_pin.sym} 20 990 0 1 {name=l97 lab=mns_dis_3}
C {lab_pin.sym} 20 960 0 1 {name=l98 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 60 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 960 0 0 {name=mns_dis5 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 930 0 1 {name=l99 lab=mns_dis_5}
C {lab_pin.sym} 340 960 0 0 {name=l100 lab=vgn}
C {lab_pin.sym} 380 990 0 1 {name=l101 lab=mns_dis_4}
C {lab_pin.sym} 380 960 0 1 {name=l102 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 420 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 960 0 0 {name=mns_dis6 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l103 lab=sn_dis}
C {lab_pin.sym} 700 960 0 0 {name=l104 lab=vgn}
C {lab_pin.sym} 740 990 0 1 {name=l105 lab=mns_dis_5}
C {lab_pin.sym} 740 960 0 1 {name=l106 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 780 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 960 0 0 {name=mnsc_tilt L=2 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 930 0 1 {name=l107 lab=vhi}
C {lab_pin.sym} 1060 960 0 0 {name=l108 lab=vbc}
C {lab_pin.sym} 1100 990 0 1 {name=l109 lab=sn_tilt}
C {lab_pin.sym} 1100 960 0 1 {name=l110 lab=vssa}
T {cascode, same density as mndc} 1140 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 960 0 0 {name=mns_tilt1 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 930 0 1 {name=l111 lab=mns_tilt_1}
C {lab_pin.sym} 1420 960 0 0 {name=l112 lab=vgn}
C {lab_pin.sym} 1460 990 0 1 {name=l113 lab=vssa}
C {lab_pin.sym} 1460 960 0 1 {name=l114 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 1500 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 960 0 0 {name=mns_tilt2 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l115 lab=mns_tilt_2}
C {lab_pin.sym} 1780 960 0 0 {name=l116 lab=vgn}
C {lab_pin.sym} 1820 990 0 1 {name=l117 lab=mns_tilt_1}
C {lab_pin.sym} 1820 960 0 1 {name=l118 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 1860 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=mns_tilt3 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l119 lab=mns_tilt_3}
C {lab_pin.sym} -20 1200 0 0 {name=l120 lab=vgn}
C {lab_pin.sym} 20 1230 0 1 {name=l121 lab=mns_tilt_2}
C {lab_pin.sym} 20 1200 0 1 {name=l122 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 60 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1200 0 0 {name=mns_tilt4 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1170 0 1 {name=l123 lab=mns_tilt_4}
C {lab_pin.sym} 340 1200 0 0 {name=l124 lab=vgn}
C {lab_pin.sym} 380 1230 0 1 {name=l125 lab=mns_tilt_3}
C {lab_pin.sym} 380 1200 0 1 {name=l126 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 420 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1200 0 0 {name=mns_tilt5 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1170 0 1 {name=l127 lab=mns_tilt_5}
C {lab_pin.sym} 700 1200 0 0 {name=l128 lab=vgn}
C {lab_pin.sym} 740 1230 0 1 {name=l129 lab=mns_tilt_4}
C {lab_pin.sym} 740 1200 0 1 {name=l130 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 780 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1200 0 0 {name=mns_tilt6 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 1 {name=l131 lab=sn_tilt}
C {lab_pin.sym} 1060 1200 0 0 {name=l132 lab=vgn}
C {lab_pin.sym} 1100 1230 0 1 {name=l133 lab=mns_tilt_5}
C {lab_pin.sym} 1100 1200 0 1 {name=l134 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 1140 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 1200 0 0 {name=mnsc_cmp L=2 W=12 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l135 lab=icmp}
C {lab_pin.sym} 1420 1200 0 0 {name=l136 lab=vbc}
C {lab_pin.sym} 1460 1230 0 1 {name=l137 lab=sn_cmp}
C {lab_pin.sym} 1460 1200 0 1 {name=l138 lab=vssa}
T {cascode, same density as mndc} 1500 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=mns_cmp1 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l139 lab=mns_cmp_1}
C {lab_pin.sym} 1780 1200 0 0 {name=l140 lab=vgn}
C {lab_pin.sym} 1820 1230 0 1 {name=l141 lab=vssa}
C {lab_pin.sym} 1820 1200 0 1 {name=l142 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 1860 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1440 0 0 {name=mns_cmp2 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l143 lab=mns_cmp_2}
C {lab_pin.sym} -20 1440 0 0 {name=l144 lab=vgn}
C {lab_pin.sym} 20 1470 0 1 {name=l145 lab=mns_cmp_1}
C {lab_pin.sym} 20 1440 0 1 {name=l146 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 60 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1440 0 0 {name=mns_cmp3 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 1410 0 1 {name=l147 lab=mns_cmp_3}
C {lab_pin.sym} 340 1440 0 0 {name=l148 lab=vgn}
C {lab_pin.sym} 380 1470 0 1 {name=l149 lab=mns_cmp_2}
C {lab_pin.sym} 380 1440 0 1 {name=l150 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 420 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 1440 0 0 {name=mns_cmp4 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 1410 0 1 {name=l151 lab=mns_cmp_4}
C {lab_pin.sym} 700 1440 0 0 {name=l152 lab=vgn}
C {lab_pin.sym} 740 1470 0 1 {name=l153 lab=mns_cmp_3}
C {lab_pin.sym} 740 1440 0 1 {name=l154 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 780 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 1440 0 0 {name=mns_cmp5 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 1410 0 1 {name=l155 lab=mns_cmp_5}
C {lab_pin.sym} 1060 1440 0 0 {name=l156 lab=vgn}
C {lab_pin.sym} 1100 1470 0 1 {name=l157 lab=mns_cmp_4}
C {lab_pin.sym} 1100 1440 0 1 {name=l158 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 1140 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 1440 0 0 {name=mns_cmp6 L=20 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1410 0 1 {name=l159 lab=sn_cmp}
C {lab_pin.sym} 1420 1440 0 0 {name=l160 lab=vgn}
C {lab_pin.sym} 1460 1470 0 1 {name=l161 lab=mns_cmp_5}
C {lab_pin.sym} 1460 1440 0 1 {name=l162 lab=vssa}
T {1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold} 1500 1480 0 0 0.15 0.15 {}
