v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/schematic.tcl from cells/tsense_ptat.tcl. Edit the device list, not this file.} -200 -400 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vssa}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=na}
C {opin.sym} -200 -240 0 0 {name=p3 lab=d8}
C {ipin.sym} -200 -210 0 0 {name=p4 lab=vbn}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=r8}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=e8}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=vrefh}
C {opin.sym} -200 -90 0 0 {name=p8 lab=vhi}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vssa}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vssa}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=e1}
T {unit at the centre of the 3x3 array} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 360 0 0 0 {name=q8_1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 380 30 0 1 {name=l4 lab=vssa}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=vssa}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=e8}
T {one of eight ring units, repeated for separate mismatch draws} 420 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 720 0 0 0 {name=q8_2 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 740 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 700 0 0 0 {name=l8 lab=vssa}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=e8}
T {one of eight ring units, repeated for separate mismatch draws} 780 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 1080 0 0 0 {name=q8_3 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 30 0 1 {name=l10 lab=vssa}
C {lab_pin.sym} 1060 0 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 1100 -30 0 1 {name=l12 lab=e8}
T {one of eight ring units, repeated for separate mismatch draws} 1140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 1440 0 0 0 {name=q8_4 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 30 0 1 {name=l13 lab=vssa}
C {lab_pin.sym} 1420 0 0 0 {name=l14 lab=vssa}
C {lab_pin.sym} 1460 -30 0 1 {name=l15 lab=e8}
T {one of eight ring units, repeated for separate mismatch draws} 1500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 1800 0 0 0 {name=q8_5 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l16 lab=vssa}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=vssa}
C {lab_pin.sym} 1820 -30 0 1 {name=l18 lab=e8}
T {one of eight ring units, repeated for separate mismatch draws} 1860 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 240 0 0 {name=q8_6 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} -20 240 0 0 {name=l20 lab=vssa}
C {lab_pin.sym} 20 210 0 1 {name=l21 lab=e8}
T {one of eight ring units, repeated for separate mismatch draws} 60 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 360 240 0 0 {name=q8_7 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l22 lab=vssa}
C {lab_pin.sym} 340 240 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 380 210 0 1 {name=l24 lab=e8}
T {one of eight ring units, repeated for separate mismatch draws} 420 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 720 240 0 0 {name=q8_8 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l25 lab=vssa}
C {lab_pin.sym} 700 240 0 0 {name=l26 lab=vssa}
C {lab_pin.sym} 740 210 0 1 {name=l27 lab=e8}
T {one of eight ring units, repeated for separate mismatch draws} 780 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 240 0 0 {name=rc1 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 210 0 1 {name=l28 lab=r8}
C {lab_pin.sym} 1080 270 0 1 {name=l29 lab=r8_1}
C {lab_pin.sym} 1060 240 0 0 {name=l30 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 1140 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 240 0 0 {name=rc2 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 210 0 1 {name=l31 lab=r8_1}
C {lab_pin.sym} 1440 270 0 1 {name=l32 lab=r8_2}
C {lab_pin.sym} 1420 240 0 0 {name=l33 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 1500 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 240 0 0 {name=rc3 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 210 0 1 {name=l34 lab=r8_2}
C {lab_pin.sym} 1800 270 0 1 {name=l35 lab=r8_3}
C {lab_pin.sym} 1780 240 0 0 {name=l36 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 1860 280 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=rc4 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l37 lab=r8_3}
C {lab_pin.sym} 0 510 0 1 {name=l38 lab=r8_4}
C {lab_pin.sym} -20 480 0 0 {name=l39 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 60 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 480 0 0 {name=rc5 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 450 0 1 {name=l40 lab=r8_4}
C {lab_pin.sym} 360 510 0 1 {name=l41 lab=r8_5}
C {lab_pin.sym} 340 480 0 0 {name=l42 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 420 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 480 0 0 {name=rc6 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 450 0 1 {name=l43 lab=r8_5}
C {lab_pin.sym} 720 510 0 1 {name=l44 lab=r8_6}
C {lab_pin.sym} 700 480 0 0 {name=l45 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 780 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 480 0 0 {name=rc7 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 450 0 1 {name=l46 lab=r8_6}
C {lab_pin.sym} 1080 510 0 1 {name=l47 lab=r8_7}
C {lab_pin.sym} 1060 480 0 0 {name=l48 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 1140 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 480 0 0 {name=rc8 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 450 0 1 {name=l49 lab=r8_7}
C {lab_pin.sym} 1440 510 0 1 {name=l50 lab=r8_8}
C {lab_pin.sym} 1420 480 0 0 {name=l51 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 1500 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 480 0 0 {name=rc9 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 450 0 1 {name=l52 lab=r8_8}
C {lab_pin.sym} 1800 510 0 1 {name=l53 lab=r8_9}
C {lab_pin.sym} 1780 480 0 0 {name=l54 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 1860 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=rc10 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 1 {name=l55 lab=r8_9}
C {lab_pin.sym} 0 750 0 1 {name=l56 lab=r8_10}
C {lab_pin.sym} -20 720 0 0 {name=l57 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 60 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 720 0 0 {name=rc11 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 690 0 1 {name=l58 lab=r8_10}
C {lab_pin.sym} 360 750 0 1 {name=l59 lab=e8}
C {lab_pin.sym} 340 720 0 0 {name=l60 lab=vssa}
T {11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching} 420 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 720 0 0 {name=rt1 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 690 0 1 {name=l61 lab=vrefh}
C {lab_pin.sym} 720 750 0 1 {name=l62 lab=rt_1}
C {lab_pin.sym} 700 720 0 0 {name=l63 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 780 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 720 0 0 {name=rt2 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 690 0 1 {name=l64 lab=rt_1}
C {lab_pin.sym} 1080 750 0 1 {name=l65 lab=rt_2}
C {lab_pin.sym} 1060 720 0 0 {name=l66 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1140 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 720 0 0 {name=rt3 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 690 0 1 {name=l67 lab=rt_2}
C {lab_pin.sym} 1440 750 0 1 {name=l68 lab=rt_3}
C {lab_pin.sym} 1420 720 0 0 {name=l69 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1500 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 720 0 0 {name=rt4 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 690 0 1 {name=l70 lab=rt_3}
C {lab_pin.sym} 1800 750 0 1 {name=l71 lab=rt_4}
C {lab_pin.sym} 1780 720 0 0 {name=l72 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1860 760 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 960 0 0 {name=rt5 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 1 {name=l73 lab=rt_4}
C {lab_pin.sym} 0 990 0 1 {name=l74 lab=rt_5}
C {lab_pin.sym} -20 960 0 0 {name=l75 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 60 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 960 0 0 {name=rt6 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 930 0 1 {name=l76 lab=rt_5}
C {lab_pin.sym} 360 990 0 1 {name=l77 lab=rt_6}
C {lab_pin.sym} 340 960 0 0 {name=l78 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 420 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 960 0 0 {name=rt7 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 930 0 1 {name=l79 lab=rt_6}
C {lab_pin.sym} 720 990 0 1 {name=l80 lab=rt_7}
C {lab_pin.sym} 700 960 0 0 {name=l81 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 780 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 960 0 0 {name=rt8 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 930 0 1 {name=l82 lab=rt_7}
C {lab_pin.sym} 1080 990 0 1 {name=l83 lab=rt_8}
C {lab_pin.sym} 1060 960 0 0 {name=l84 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1140 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 960 0 0 {name=rt9 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 930 0 1 {name=l85 lab=rt_8}
C {lab_pin.sym} 1440 990 0 1 {name=l86 lab=rt_9}
C {lab_pin.sym} 1420 960 0 0 {name=l87 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1500 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 960 0 0 {name=rt10 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 930 0 1 {name=l88 lab=rt_9}
C {lab_pin.sym} 1800 990 0 1 {name=l89 lab=rt_10}
C {lab_pin.sym} 1780 960 0 0 {name=l90 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1860 1000 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=rt11 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l91 lab=rt_10}
C {lab_pin.sym} 0 1230 0 1 {name=l92 lab=rt_11}
C {lab_pin.sym} -20 1200 0 0 {name=l93 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 60 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 1200 0 0 {name=rt12 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1170 0 1 {name=l94 lab=rt_11}
C {lab_pin.sym} 360 1230 0 1 {name=l95 lab=rt_12}
C {lab_pin.sym} 340 1200 0 0 {name=l96 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 420 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 1200 0 0 {name=rt13 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1170 0 1 {name=l97 lab=rt_12}
C {lab_pin.sym} 720 1230 0 1 {name=l98 lab=rt_13}
C {lab_pin.sym} 700 1200 0 0 {name=l99 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 780 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1200 0 0 {name=rt14 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1170 0 1 {name=l100 lab=rt_13}
C {lab_pin.sym} 1080 1230 0 1 {name=l101 lab=rt_14}
C {lab_pin.sym} 1060 1200 0 0 {name=l102 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1140 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1200 0 0 {name=rt15 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1170 0 1 {name=l103 lab=rt_14}
C {lab_pin.sym} 1440 1230 0 1 {name=l104 lab=rt_15}
C {lab_pin.sym} 1420 1200 0 0 {name=l105 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1500 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=rt16 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1170 0 1 {name=l106 lab=rt_15}
C {lab_pin.sym} 1800 1230 0 1 {name=l107 lab=rt_16}
C {lab_pin.sym} 1780 1200 0 0 {name=l108 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1860 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=rt17 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1410 0 1 {name=l109 lab=rt_16}
C {lab_pin.sym} 0 1470 0 1 {name=l110 lab=rt_17}
C {lab_pin.sym} -20 1440 0 0 {name=l111 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 60 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 1440 0 0 {name=rt18 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1410 0 1 {name=l112 lab=rt_17}
C {lab_pin.sym} 360 1470 0 1 {name=l113 lab=rt_18}
C {lab_pin.sym} 340 1440 0 0 {name=l114 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 420 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 1440 0 0 {name=rt19 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1410 0 1 {name=l115 lab=rt_18}
C {lab_pin.sym} 720 1470 0 1 {name=l116 lab=rt_19}
C {lab_pin.sym} 700 1440 0 0 {name=l117 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 780 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1440 0 0 {name=rt20 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1410 0 1 {name=l118 lab=rt_19}
C {lab_pin.sym} 1080 1470 0 1 {name=l119 lab=rt_20}
C {lab_pin.sym} 1060 1440 0 0 {name=l120 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1140 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1440 0 0 {name=rt21 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1410 0 1 {name=l121 lab=rt_20}
C {lab_pin.sym} 1440 1470 0 1 {name=l122 lab=rt_21}
C {lab_pin.sym} 1420 1440 0 0 {name=l123 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1500 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1440 0 0 {name=rt22 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1410 0 1 {name=l124 lab=rt_21}
C {lab_pin.sym} 1800 1470 0 1 {name=l125 lab=rt_22}
C {lab_pin.sym} 1780 1440 0 0 {name=l126 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1860 1480 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1680 0 0 {name=rt23 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1650 0 1 {name=l127 lab=rt_22}
C {lab_pin.sym} 0 1710 0 1 {name=l128 lab=rt_23}
C {lab_pin.sym} -20 1680 0 0 {name=l129 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 60 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 1680 0 0 {name=rt24 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1650 0 1 {name=l130 lab=rt_23}
C {lab_pin.sym} 360 1710 0 1 {name=l131 lab=rt_24}
C {lab_pin.sym} 340 1680 0 0 {name=l132 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 420 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 1680 0 0 {name=rt25 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1650 0 1 {name=l133 lab=rt_24}
C {lab_pin.sym} 720 1710 0 1 {name=l134 lab=rt_25}
C {lab_pin.sym} 700 1680 0 0 {name=l135 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 780 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1680 0 0 {name=rt26 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1650 0 1 {name=l136 lab=rt_25}
C {lab_pin.sym} 1080 1710 0 1 {name=l137 lab=rt_26}
C {lab_pin.sym} 1060 1680 0 0 {name=l138 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1140 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1680 0 0 {name=rt27 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1650 0 1 {name=l139 lab=rt_26}
C {lab_pin.sym} 1440 1710 0 1 {name=l140 lab=rt_27}
C {lab_pin.sym} 1420 1680 0 0 {name=l141 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1500 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1680 0 0 {name=rt28 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1650 0 1 {name=l142 lab=rt_27}
C {lab_pin.sym} 1800 1710 0 1 {name=l143 lab=rt_28}
C {lab_pin.sym} 1780 1680 0 0 {name=l144 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1860 1720 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1920 0 0 {name=rt29 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1890 0 1 {name=l145 lab=rt_28}
C {lab_pin.sym} 0 1950 0 1 {name=l146 lab=rt_29}
C {lab_pin.sym} -20 1920 0 0 {name=l147 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 60 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 360 1920 0 0 {name=rt30 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 1890 0 1 {name=l148 lab=rt_29}
C {lab_pin.sym} 360 1950 0 1 {name=l149 lab=rt_30}
C {lab_pin.sym} 340 1920 0 0 {name=l150 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 420 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 1920 0 0 {name=rt31 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 1890 0 1 {name=l151 lab=rt_30}
C {lab_pin.sym} 720 1950 0 1 {name=l152 lab=rt_31}
C {lab_pin.sym} 700 1920 0 0 {name=l153 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 780 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1920 0 0 {name=rt32 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1890 0 1 {name=l154 lab=rt_31}
C {lab_pin.sym} 1080 1950 0 1 {name=l155 lab=rt_32}
C {lab_pin.sym} 1060 1920 0 0 {name=l156 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1140 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1440 1920 0 0 {name=rt33 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1890 0 1 {name=l157 lab=rt_32}
C {lab_pin.sym} 1440 1950 0 1 {name=l158 lab=rt_33}
C {lab_pin.sym} 1420 1920 0 0 {name=l159 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1500 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1920 0 0 {name=rt34 W=1.41 L=9.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1890 0 1 {name=l160 lab=rt_33}
C {lab_pin.sym} 1800 1950 0 1 {name=l161 lab=vhi}
C {lab_pin.sym} 1780 1920 0 0 {name=l162 lab=vssa}
T {tilt unit, same as the PTAT unit so that R_t/R is a count} 1860 1960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2160 0 0 {name=mn1 L=16 W=160 nf=8 mult=1 ad=46.4 as=46.4 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l163 lab=sn1}
C {lab_pin.sym} -20 2160 0 0 {name=l164 lab=na}
C {lab_pin.sym} 20 2190 0 1 {name=l165 lab=e1}
C {lab_pin.sym} 20 2160 0 1 {name=l166 lab=vssa}
T {weak inversion, W/L 10 and 2560 um2 for 0.23 mV pair offset} 60 2200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 2160 0 0 {name=mn2 L=16 W=160 nf=8 mult=1 ad=46.4 as=46.4 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 2130 0 1 {name=l167 lab=sn2}
C {lab_pin.sym} 340 2160 0 0 {name=l168 lab=na}
C {lab_pin.sym} 380 2190 0 1 {name=l169 lab=r8}
C {lab_pin.sym} 380 2160 0 1 {name=l170 lab=vssa}
T {matches mn1} 420 2200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 2160 0 0 {name=mnc1 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 2130 0 1 {name=l171 lab=na}
C {lab_pin.sym} 700 2160 0 0 {name=l172 lab=vbn}
C {lab_pin.sym} 740 2190 0 1 {name=l173 lab=sn1}
C {lab_pin.sym} 740 2160 0 1 {name=l174 lab=vssa}
T {cascode holds the pair drains equal} 780 2200 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 2160 0 0 {name=mnc2 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1100 2130 0 1 {name=l175 lab=d8}
C {lab_pin.sym} 1060 2160 0 0 {name=l176 lab=vbn}
C {lab_pin.sym} 1100 2190 0 1 {name=l177 lab=sn2}
C {lab_pin.sym} 1100 2160 0 1 {name=l178 lab=vssa}
T {matches mnc1} 1140 2200 0 0 0.15 0.15 {}
