v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/schematic.tcl from cells/tsense_mirror.tcl. Edit the device list, not this file.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vssa}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=pg}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=vbp}
C {opin.sym} -200 -180 0 0 {name=p5 lab=na}
C {opin.sym} -200 -150 0 0 {name=p6 lab=vbn}
C {opin.sym} -200 -120 0 0 {name=p7 lab=vgn}
C {opin.sym} -200 -90 0 0 {name=p8 lab=ichg}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=mp11 L=20 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mp1_1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {1x leg, W/L 0.25: Vt matching set by L, narrow for a light loop gate} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 0 0 0 {name=mp12 L=20 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=sp1}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 380 -30 0 1 {name=l7 lab=mp1_1}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdda}
T {1x leg, W/L 0.25: Vt matching set by L, narrow for a light loop gate} 420 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 0 0 0 {name=mpc1 L=2 W=40 nf=4 mult=1 ad=11.6 as=11.6 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=na}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 740 -30 0 1 {name=l11 lab=sp1}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=sp1}
T {cascode, wide for low overdrive} 780 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 0 0 0 {name=mp21 L=20 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=mp2_1}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 1100 -30 0 1 {name=l15 lab=vdda}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdda}
T {8x leg, same unit as the 1x leg} 1140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 0 0 0 {name=mp22 L=20 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l17 lab=sp2}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1460 -30 0 1 {name=l19 lab=mp2_1}
C {lab_pin.sym} 1460 0 0 1 {name=l20 lab=vdda}
T {8x leg, same unit as the 1x leg} 1500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=mpc2 L=2 W=40 nf=4 mult=1 ad=11.6 as=11.6 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=sp2}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=sp2}
T {cascode of the loop diode} 1860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 240 0 0 {name=mp31 L=20 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=mp3_1}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=vdda}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=vdda}
T {cascode bias leg, quarter current} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 240 0 0 {name=mp32 L=20 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l29 lab=sp3}
C {lab_pin.sym} 340 240 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 380 210 0 1 {name=l31 lab=mp3_1}
C {lab_pin.sym} 380 240 0 1 {name=l32 lab=vdda}
T {cascode bias leg, quarter current} 420 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 240 0 0 {name=mpc3 L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 700 240 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 740 210 0 1 {name=l35 lab=sp3}
C {lab_pin.sym} 740 240 0 1 {name=l36 lab=sp3}
T {cascode, quarter width} 780 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 240 0 0 {name=mp41 L=20 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l37 lab=mp4_1}
C {lab_pin.sym} 1060 240 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 1100 210 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 1100 240 0 1 {name=l40 lab=vdda}
T {output leg, same unit as the core legs} 1140 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1440 240 0 0 {name=mp42 L=20 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l41 lab=sp4}
C {lab_pin.sym} 1420 240 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 1460 210 0 1 {name=l43 lab=mp4_1}
C {lab_pin.sym} 1460 240 0 1 {name=l44 lab=vdda}
T {output leg, same unit as the core legs} 1500 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 240 0 0 {name=mpc4 L=2 W=40 nf=4 mult=1 ad=11.6 as=11.6 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l45 lab=vgn}
C {lab_pin.sym} 1780 240 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1820 210 0 1 {name=l47 lab=sp4}
C {lab_pin.sym} 1820 240 0 1 {name=l48 lab=sp4}
T {cascode, as mpc1} 1860 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 480 0 0 {name=mpch1 L=20 W=7.6 nf=1 mult=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l49 lab=mpch_1}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 20 450 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vdda}
T {charge leg, three units at half the 1x density; W 7.6 makes up what a three-unit stack loses against a two-unit one} 60 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 480 0 0 {name=mpch2 L=20 W=7.6 nf=1 mult=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 510 0 1 {name=l53 lab=mpch_2}
C {lab_pin.sym} 340 480 0 0 {name=l54 lab=pg}
C {lab_pin.sym} 380 450 0 1 {name=l55 lab=mpch_1}
C {lab_pin.sym} 380 480 0 1 {name=l56 lab=vdda}
T {charge leg, three units at half the 1x density; W 7.6 makes up what a three-unit stack loses against a two-unit one} 420 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 480 0 0 {name=mpch3 L=20 W=7.6 nf=1 mult=1 ad=2.204 as=2.204 pd=15.78 ps=15.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 510 0 1 {name=l57 lab=sch}
C {lab_pin.sym} 700 480 0 0 {name=l58 lab=pg}
C {lab_pin.sym} 740 450 0 1 {name=l59 lab=mpch_2}
C {lab_pin.sym} 740 480 0 1 {name=l60 lab=vdda}
T {charge leg, three units at half the 1x density; W 7.6 makes up what a three-unit stack loses against a two-unit one} 780 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 480 0 0 {name=mpchc L=2 W=20 nf=2 mult=1 ad=5.8 as=5.8 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 510 0 1 {name=l61 lab=ichg}
C {lab_pin.sym} 1060 480 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 1100 450 0 1 {name=l63 lab=sch}
C {lab_pin.sym} 1100 480 0 1 {name=l64 lab=sch}
T {cascode at the density of mpc1, keeps the charge current flat against vcap} 1140 520 0 0 0.15 0.15 {}
