v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/schematic.tcl from cells/tsense_start.tcl. Edit the device list, not this file.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=na}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=pg}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=vbp}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=vgn}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=vbn}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=mstp1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=stp_1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vssa}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {ten long devices limit the pull-up to about 0.15 uA} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 0 0 0 {name=mstp2 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=stp_2}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=vssa}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=stp_1}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdda}
T {ten long devices limit the pull-up to about 0.15 uA} 420 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=mstp3 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=stp_3}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=vssa}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=stp_2}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdda}
T {ten long devices limit the pull-up to about 0.15 uA} 780 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 0 0 0 {name=mstp4 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=stp_4}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=vssa}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=stp_3}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdda}
T {ten long devices limit the pull-up to about 0.15 uA} 1140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=mstp5 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=stp_5}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=vssa}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=stp_4}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdda}
T {ten long devices limit the pull-up to about 0.15 uA} 1500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=mstp6 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=stp_6}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=vssa}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=stp_5}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=vdda}
T {ten long devices limit the pull-up to about 0.15 uA} 1860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=mstp7 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=stp_7}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=vssa}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=stp_6}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=vdda}
T {ten long devices limit the pull-up to about 0.15 uA} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 240 0 0 {name=mstp8 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l29 lab=stp_8}
C {lab_pin.sym} 340 240 0 0 {name=l30 lab=vssa}
C {lab_pin.sym} 380 210 0 1 {name=l31 lab=stp_7}
C {lab_pin.sym} 380 240 0 1 {name=l32 lab=vdda}
T {ten long devices limit the pull-up to about 0.15 uA} 420 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 240 0 0 {name=mstp9 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l33 lab=stp_9}
C {lab_pin.sym} 700 240 0 0 {name=l34 lab=vssa}
C {lab_pin.sym} 740 210 0 1 {name=l35 lab=stp_8}
C {lab_pin.sym} 740 240 0 1 {name=l36 lab=vdda}
T {ten long devices limit the pull-up to about 0.15 uA} 780 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 240 0 0 {name=mstp10 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l37 lab=st}
C {lab_pin.sym} 1060 240 0 0 {name=l38 lab=vssa}
C {lab_pin.sym} 1100 210 0 1 {name=l39 lab=stp_9}
C {lab_pin.sym} 1100 240 0 1 {name=l40 lab=vdda}
T {ten long devices limit the pull-up to about 0.15 uA} 1140 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 1440 240 0 0 {name=qst model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l41 lab=vssa}
C {lab_pin.sym} 1420 240 0 0 {name=l42 lab=vssa}
C {lab_pin.sym} 1460 210 0 1 {name=l43 lab=est}
T {sense unit outside the matched array} 1500 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 240 0 0 {name=mst L=1 W=40 nf=8 mult=1 ad=11.6 as=11.6 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l44 lab=st}
C {lab_pin.sym} 1780 240 0 0 {name=l45 lab=na}
C {lab_pin.sym} 1820 270 0 1 {name=l46 lab=est}
C {lab_pin.sym} 1820 240 0 1 {name=l47 lab=vssa}
T {W/L 40, so it trips before the core overshoots at ss_cold} 1860 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=mij1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l48 lab=pg}
C {lab_pin.sym} -20 480 0 0 {name=l49 lab=st}
C {lab_pin.sym} 20 510 0 1 {name=l50 lab=est}
C {lab_pin.sym} 20 480 0 1 {name=l51 lab=vssa}
T {injector on the loop gate, L 2 so that pg is not pulled far below its final level} 60 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 480 0 0 {name=mij2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 450 0 1 {name=l52 lab=vbp}
C {lab_pin.sym} 340 480 0 0 {name=l53 lab=st}
C {lab_pin.sym} 380 510 0 1 {name=l54 lab=est}
C {lab_pin.sym} 380 480 0 1 {name=l55 lab=vssa}
T {injector on the cascode bias, which is off at zero current} 420 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 480 0 0 {name=mij3 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 450 0 1 {name=l56 lab=vdda}
C {lab_pin.sym} 700 480 0 0 {name=l57 lab=st}
C {lab_pin.sym} 740 510 0 1 {name=l58 lab=na}
C {lab_pin.sym} 740 480 0 1 {name=l59 lab=vssa}
T {follower lifts the pair gate, whose 5 pF the mirror alone charges slowly} 780 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 480 0 0 {name=mij4 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 450 0 1 {name=l60 lab=vdda}
C {lab_pin.sym} 1060 480 0 0 {name=l61 lab=st}
C {lab_pin.sym} 1100 510 0 1 {name=l62 lab=vgn}
C {lab_pin.sym} 1100 480 0 1 {name=l63 lab=vssa}
T {follower lifts the sinks' gate 0.3 V above its working level at ss_cold, and a wider one starts no faster} 1140 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 480 0 0 {name=mps L=10 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 510 0 1 {name=l64 lab=sc}
C {lab_pin.sym} 1420 480 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 1460 450 0 1 {name=l66 lab=vdda}
C {lab_pin.sym} 1460 480 0 1 {name=l67 lab=vdda}
T {copy at a quarter of a core leg, 0.49 uA at tt, on 5 um2 of the loop gate} 1500 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 480 0 0 {name=mpsc L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l68 lab=sn}
C {lab_pin.sym} 1780 480 0 0 {name=l69 lab=vbp}
C {lab_pin.sym} 1820 450 0 1 {name=l70 lab=sc}
C {lab_pin.sym} 1820 480 0 1 {name=l71 lab=vdda}
T {cascode at the density of the core's, so the copy sees the legs' headroom} 1860 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=msd L=2 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l72 lab=sn}
C {lab_pin.sym} -20 720 0 0 {name=l73 lab=sn}
C {lab_pin.sym} 20 750 0 1 {name=l74 lab=est}
C {lab_pin.sym} 20 720 0 1 {name=l75 lab=vssa}
T {diode of the copy} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 720 0 0 {name=msn L=2 W=30 nf=6 mult=1 ad=8.7 as=8.7 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 690 0 1 {name=l76 lab=dn}
C {lab_pin.sym} 340 720 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 380 750 0 1 {name=l78 lab=est}
C {lab_pin.sym} 380 720 0 1 {name=l79 lab=vssa}
T {six times msd, which leaves margin at fast and cold, where mpd pulls hardest against the copy} 420 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 720 0 0 {name=mpd L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 750 0 1 {name=l80 lab=dn}
C {lab_pin.sym} 700 720 0 0 {name=l81 lab=st}
C {lab_pin.sym} 740 690 0 1 {name=l82 lab=vdda}
C {lab_pin.sym} 740 720 0 1 {name=l83 lab=vdda}
T {weakest single pull-up, 0.6 to 1.4 uA over the corners} 780 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 720 0 0 {name=mnd L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 690 0 1 {name=l84 lab=na}
C {lab_pin.sym} 1060 720 0 0 {name=l85 lab=dn}
C {lab_pin.sym} 1100 750 0 1 {name=l86 lab=est}
C {lab_pin.sym} 1100 720 0 1 {name=l87 lab=vssa}
T {empties the 5 pF of na within a microsecond} 1140 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 720 0 0 {name=mnd2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l88 lab=vbn}
C {lab_pin.sym} 1420 720 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 1460 750 0 1 {name=l90 lab=est}
C {lab_pin.sym} 1460 720 0 1 {name=l91 lab=vssa}
T {empties vbn, so that the pair starts with its cascodes off} 1500 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 720 0 0 {name=mpi L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l92 lab=arm}
C {lab_pin.sym} 1780 720 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 1820 690 0 1 {name=l94 lab=vdda}
C {lab_pin.sym} 1820 720 0 1 {name=l95 lab=vdda}
T {holds arm at vdda while dn rests near est, weak, so mni pulls it down} 1860 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 960 0 0 {name=mni L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l96 lab=arm}
C {lab_pin.sym} -20 960 0 0 {name=l97 lab=dn}
C {lab_pin.sym} 20 990 0 1 {name=l98 lab=est}
C {lab_pin.sym} 20 960 0 1 {name=l99 lab=vssa}
T {pulls arm down once dn stands a threshold above est} 60 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 960 0 0 {name=mpl L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 990 0 1 {name=l100 lab=dn}
C {lab_pin.sym} 340 960 0 0 {name=l101 lab=arm}
C {lab_pin.sym} 380 930 0 1 {name=l102 lab=vdda}
C {lab_pin.sym} 380 960 0 1 {name=l103 lab=vdda}
T {lifts dn to vdda once arm falls, so the reset goes fully on} 420 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 960 0 0 {name=mdc L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 930 0 1 {name=l104 lab=dn}
C {lab_pin.sym} 700 960 0 0 {name=l105 lab=st}
C {lab_pin.sym} 740 990 0 1 {name=l106 lab=est}
C {lab_pin.sym} 740 960 0 1 {name=l107 lab=vssa}
T {empties dn once st rises, and outruns mpl} 780 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 960 0 0 {name=mpg L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 990 0 1 {name=l108 lab=pg}
C {lab_pin.sym} 1060 960 0 0 {name=l109 lab=arm}
C {lab_pin.sym} 1100 930 0 1 {name=l110 lab=vdda}
C {lab_pin.sym} 1100 960 0 1 {name=l111 lab=vdda}
T {lifts pg to vdda while the reset is on, so the legs and the copy are off} 1140 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 960 0 0 {name=cdn W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 930 0 1 {name=l112 lab=dn}
C {lab_pin.sym} 1440 990 0 1 {name=l113 lab=vdda}
T {0.8 pF against about 0.1 pF on dn, so dn follows a returning supply ahead of the copy} 1500 1000 0 0 0.15 0.15 {}
