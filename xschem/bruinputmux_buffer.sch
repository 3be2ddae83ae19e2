v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -200 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=ibias}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -200 1450 0 0 {name=p8 lab=fast}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MREF L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 120 30 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 80 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
T {reference diode, 2.5 ua a finger} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MTAIL L=1 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 440 30 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 400 0 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {6x ref, 31 ua a side for pair gm} 380 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 0 0 0 {name=MLOAD L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 760 30 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 720 0 0 0 {name=l11 lab=vbp}
C {devices/lab_pin.sym} 760 0 0 1 {name=l12 lab=vdd}
T {about 80 ua, slews 3.3 pf at ss_cold} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 0 0 0 {name=MSRCN L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l16 lab=vdd}
T {feeds vbn diode} 1020 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 0 0 0 {name=MSRCC L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l18 lab=vcn}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l20 lab=vdd}
T {feeds vcn diode} 1340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MINP L=0.8 W=300 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l21 lab=tail}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l22 lab=foldp}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l23 lab=inp}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l24 lab=tail}
T {240 um2 for offset, weak inversion} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 0 0 0 {name=MINN L=0.8 W=300 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l26 lab=foldn}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l27 lab=inn}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l28 lab=tail}
T {240 um2 for offset, weak inversion} 1980 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MBN L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 1 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 120 290 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 80 260 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 120 260 0 1 {name=l32 lab=vss}
T {vcp stack bias diode} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 260 0 0 {name=RSP1 W=2.85 L=19.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l33 lab=foldp}
C {devices/lab_pin.sym} 420 290 0 1 {name=l34 lab=midp}
C {devices/lab_pin.sym} 400 260 0 0 {name=l35 lab=vss}
T {poly sink, first half} 380 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 260 0 0 {name=RSN1 W=2.85 L=19.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 230 0 1 {name=l37 lab=foldn}
C {devices/lab_pin.sym} 740 290 0 1 {name=l38 lab=midn}
C {devices/lab_pin.sym} 720 260 0 0 {name=l39 lab=vss}
T {poly sink, first half} 700 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1060 260 0 0 {name=MSRCP L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 230 0 1 {name=l41 lab=vcp}
C {devices/lab_pin.sym} 1080 290 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1040 260 0 0 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 1080 260 0 1 {name=l44 lab=vss}
T {feeds vcp stack} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 260 0 0 {name=MCN L=5 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l45 lab=vcn}
C {devices/lab_pin.sym} 1400 290 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1360 260 0 0 {name=l47 lab=vcn}
C {devices/lab_pin.sym} 1400 260 0 1 {name=l48 lab=vss}
T {sets the folds near 0.2 v} 1340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 260 0 0 {name=MCASP L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l49 lab=stage1}
C {devices/lab_pin.sym} 1720 290 0 1 {name=l50 lab=foldp}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l51 lab=vcn}
C {devices/lab_pin.sym} 1720 260 0 1 {name=l52 lab=vss}
T {wide and long, low flicker} 1660 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 260 0 0 {name=MCASN L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l53 lab=mirror}
C {devices/lab_pin.sym} 2040 290 0 1 {name=l54 lab=foldn}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l55 lab=vcn}
C {devices/lab_pin.sym} 2040 260 0 1 {name=l56 lab=vss}
T {wide and long, low flicker} 1980 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 520 0 0 {name=MCP L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l57 lab=vcpx}
C {devices/lab_pin.sym} 120 550 0 1 {name=l58 lab=vcp}
C {devices/lab_pin.sym} 80 520 0 0 {name=l59 lab=vcp}
C {devices/lab_pin.sym} 120 520 0 1 {name=l60 lab=vdd}
T {cascode replica} 60 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 520 0 0 {name=MCPT L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 490 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 440 550 0 1 {name=l62 lab=vcpx}
C {devices/lab_pin.sym} 400 520 0 0 {name=l63 lab=vcp}
C {devices/lab_pin.sym} 440 520 0 1 {name=l64 lab=vdd}
T {weak top sets mirror vsd} 380 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 520 0 0 {name=MPCP L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 490 0 1 {name=l65 lab=topp}
C {devices/lab_pin.sym} 760 550 0 1 {name=l66 lab=stage1}
C {devices/lab_pin.sym} 720 520 0 0 {name=l67 lab=vcp}
C {devices/lab_pin.sym} 760 520 0 1 {name=l68 lab=vdd}
T {cascode} 700 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1060 520 0 0 {name=MPCN L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 490 0 1 {name=l69 lab=topn}
C {devices/lab_pin.sym} 1080 550 0 1 {name=l70 lab=mirror}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l71 lab=vcp}
C {devices/lab_pin.sym} 1080 520 0 1 {name=l72 lab=vdd}
T {cascode} 1020 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 520 0 0 {name=MMIRP L=2.5 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 490 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1400 550 0 1 {name=l74 lab=topp}
C {devices/lab_pin.sym} 1360 520 0 0 {name=l75 lab=mirror}
C {devices/lab_pin.sym} 1400 520 0 1 {name=l76 lab=vdd}
T {w/l 2, headroom for slew current} 1340 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 520 0 0 {name=MMIRN L=2.5 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 490 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1720 550 0 1 {name=l78 lab=topn}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l79 lab=mirror}
C {devices/lab_pin.sym} 1720 520 0 1 {name=l80 lab=vdd}
T {w/l 2, headroom for slew current} 1660 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 520 0 0 {name=MDRV L=0.5 W=44 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 490 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 2040 550 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l83 lab=stage1}
C {devices/lab_pin.sym} 2040 520 0 1 {name=l84 lab=vss}
T {common source, gm2 1.2 ms} 1980 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 780 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 750 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 120 810 0 1 {name=l86 lab=enb}
C {devices/lab_pin.sym} 80 780 0 0 {name=l87 lab=en}
C {devices/lab_pin.sym} 120 780 0 1 {name=l88 lab=vdd}
T {en inverter} 60 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 1 {name=l89 lab=enb}
C {devices/lab_pin.sym} 440 810 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 400 780 0 0 {name=l91 lab=en}
C {devices/lab_pin.sym} 440 780 0 1 {name=l92 lab=vss}
T {en inverter} 380 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 780 0 0 {name=MOFFREF L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 750 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 760 810 0 1 {name=l94 lab=ibias}
C {devices/lab_pin.sym} 720 780 0 0 {name=l95 lab=en}
C {devices/lab_pin.sym} 760 780 0 1 {name=l96 lab=vdd}
T {off clamp} 700 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1060 780 0 0 {name=MOFFCP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 750 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1080 810 0 1 {name=l98 lab=vcp}
C {devices/lab_pin.sym} 1040 780 0 0 {name=l99 lab=en}
C {devices/lab_pin.sym} 1080 780 0 1 {name=l100 lab=vdd}
T {off clamp} 1020 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 780 0 0 {name=MOFFMIR L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 750 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1400 810 0 1 {name=l102 lab=mirror}
C {devices/lab_pin.sym} 1360 780 0 0 {name=l103 lab=en}
C {devices/lab_pin.sym} 1400 780 0 1 {name=l104 lab=vdd}
T {off clamp} 1340 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 780 0 0 {name=MOFFBN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l105 lab=vbn}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1680 780 0 0 {name=l107 lab=enb}
C {devices/lab_pin.sym} 1720 780 0 1 {name=l108 lab=vss}
T {off clamp} 1660 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 780 0 0 {name=MOFFCN L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 750 0 1 {name=l109 lab=vcn}
C {devices/lab_pin.sym} 2040 810 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2000 780 0 0 {name=l111 lab=enb}
C {devices/lab_pin.sym} 2040 780 0 1 {name=l112 lab=vss}
T {off clamp} 1980 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1040 0 0 {name=MOFFST L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1010 0 1 {name=l113 lab=stage1}
C {devices/lab_pin.sym} 120 1070 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 80 1040 0 0 {name=l115 lab=enb}
C {devices/lab_pin.sym} 120 1040 0 1 {name=l116 lab=vss}
T {off clamp} 60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1040 0 0 {name=MCLAMP L=0.8 W=25 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 1 {name=lcl1 lab=tail}
C {devices/lab_pin.sym} 440 1070 0 1 {name=lcl2 lab=foldp}
C {devices/lab_pin.sym} 400 1040 0 0 {name=lcl3 lab=vclamp}
C {devices/lab_pin.sym} 440 1040 0 1 {name=lcl4 lab=tail}
T {input clamp, two fingers of the pair's size in its well; above vclamp it carries minp's current, so the loop stays linear} 380 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1040 0 0 {name=MCLREF L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1010 0 1 {name=lcl5 lab=vdd}
C {devices/lab_pin.sym} 760 1070 0 1 {name=lcl6 lab=vclamp}
C {devices/lab_pin.sym} 720 1040 0 0 {name=lcl7 lab=vbp}
C {devices/lab_pin.sym} 760 1040 0 1 {name=lcl8 lab=vdd}
T {clamp level current, twice msrcc, off with vbp in power-down} 700 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 1040 0 0 {name=RCL W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 1010 0 1 {name=lcl9 lab=vclamp}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=lcl10 lab=vss}
C {devices/lab_pin.sym} 1040 1040 0 0 {name=lcl11 lab=vss}
T {vclamp 1.0 v at ss_cold to 1.26 v at ff_hot, high enough that mclamp leaks nothing that inl sees at 0.75 v} 1020 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1040 0 0 {name=MCLST L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1010 0 1 {name=lcl12 lab=stage1}
C {devices/lab_pin.sym} 1400 1070 0 1 {name=lcl13 lab=out}
C {devices/lab_pin.sym} 1360 1040 0 0 {name=lcl14 lab=stage1}
C {devices/lab_pin.sym} 1400 1040 0 1 {name=lcl15 lab=vss}
T {keeps stage1 within a threshold of out when the input is below ground; long, so it leaks little at ff_hot} 1340 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1340 0 0 {name=RZ W=0.69 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1310 0 1 {name=l117 lab=stage1}
C {devices/lab_pin.sym} 100 1370 0 1 {name=l118 lab=zero}
C {devices/lab_pin.sym} 80 1340 0 0 {name=l119 lab=vss}
T {nulling resistor, about 4.5 k, zero under the second pole at low passives} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1340 0 0 {name=CC1 model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 1 {name=l120 lab=zero}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l121 lab=out}
T {miller cap unit, 2.45 pf in four} 380 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 1600 0 0 {name=RF W=0.69 L=94 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 1570 0 1 {name=l132 lab=ibias}
C {devices/lab_pin.sym} 100 1630 0 1 {name=l133 lab=vbp}
C {devices/lab_pin.sym} 80 1600 0 0 {name=l134 lab=vss}
T {bias line filter, about 45 k} 60 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1600 0 0 {name=CF1 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l135 lab=vbp}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l136 lab=vdd}
T {bias filter unit, 3.2 pf in four, pole near 1 mhz} 380 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 1600 0 0 {name=MOFFBP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1570 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 760 1630 0 1 {name=l138 lab=vbp}
C {devices/lab_pin.sym} 720 1600 0 0 {name=l139 lab=en}
C {devices/lab_pin.sym} 760 1600 0 1 {name=l140 lab=vdd}
T {off clamp} 700 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1600 0 0 {name=CVCN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1570 0 1 {name=l141 lab=vcn}
C {devices/lab_pin.sym} 1060 1630 0 1 {name=l142 lab=vss}
T {1.8 pf, quiets the cascode gates} 1020 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1600 0 0 {name=CVCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1570 0 1 {name=l143 lab=vcp}
C {devices/lab_pin.sym} 1380 1630 0 1 {name=l144 lab=vdd}
T {1.8 pf, quiets the cascode gates} 1340 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1600 0 0 {name=COUT model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l145 lab=out}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l146 lab=vss}
T {0.8 pf, narrows the output noise band} 1660 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 740 1340 0 0 {name=RSP2 W=2.85 L=19.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 1310 0 1 {name=l149 lab=midp}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 720 1340 0 0 {name=l151 lab=vss}
T {poly sink, second half} 700 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 1340 0 0 {name=RSN2 W=2.85 L=19.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 1310 0 1 {name=l152 lab=midn}
C {devices/lab_pin.sym} 1060 1370 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1040 1340 0 0 {name=l154 lab=vss}
T {poly sink, second half} 1020 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1340 0 0 {name=CC2 model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1310 0 1 {name=l155 lab=zero}
C {devices/lab_pin.sym} 1380 1370 0 1 {name=l156 lab=out}
T {miller cap unit} 1340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1340 0 0 {name=CC3 model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1310 0 1 {name=l157 lab=zero}
C {devices/lab_pin.sym} 1700 1370 0 1 {name=l158 lab=out}
T {miller cap unit} 1660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 1340 0 0 {name=CC4 model=cap_mim_m3_1 W=17.4 L=17.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1310 0 1 {name=l159 lab=zero}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l160 lab=out}
T {miller cap unit} 1980 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1860 0 0 {name=CF2 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1830 0 1 {name=l161 lab=vbp}
C {devices/lab_pin.sym} 100 1890 0 1 {name=l162 lab=vdd}
T {bias filter unit} 60 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1860 0 0 {name=CF3 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l163 lab=vbp}
C {devices/lab_pin.sym} 420 1890 0 1 {name=l164 lab=vdd}
T {bias filter unit} 380 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1860 0 0 {name=CF4 model=cap_mim_m3_1 W=19.9 L=19.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l165 lab=vbp}
C {devices/lab_pin.sym} 740 1890 0 1 {name=l166 lab=vdd}
T {bias filter unit} 700 1910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1450 0 0 {name=MFBYP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1420 0 1 {name=lf1 lab=vbp}
C {devices/lab_pin.sym} 2360 1480 0 1 {name=lf2 lab=ibias}
C {devices/lab_pin.sym} 2320 1450 0 0 {name=lf3 lab=fast}
C {devices/lab_pin.sym} 2360 1450 0 1 {name=lf4 lab=vss}
T {shorts rf while fast} 2300 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 1450 0 0 {name=MFKBP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 1420 0 1 {name=lf5 lab=vbp}
C {devices/lab_pin.sym} 2680 1480 0 1 {name=lf6 lab=fs_kick}
C {devices/lab_pin.sym} 2640 1450 0 0 {name=lf7 lab=vcn}
C {devices/lab_pin.sym} 2680 1450 0 1 {name=lf8 lab=vdd}
T {pulls vbp down until vcn rises, lvt for ss_cold} 2620 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1450 0 0 {name=MFKBPS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1420 0 1 {name=lf9 lab=fs_kick}
C {devices/lab_pin.sym} 3000 1480 0 1 {name=lf10 lab=vss}
C {devices/lab_pin.sym} 2960 1450 0 0 {name=lf11 lab=fast}
C {devices/lab_pin.sym} 3000 1450 0 1 {name=lf12 lab=vss}
T {kick switch} 2940 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1450 0 0 {name=MFSRC L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 1420 0 1 {name=lf13 lab=vdd}
C {devices/lab_pin.sym} 3320 1480 0 1 {name=lf14 lab=vcn}
C {devices/lab_pin.sym} 3280 1450 0 0 {name=lf15 lab=fs_gate}
C {devices/lab_pin.sym} 3320 1450 0 1 {name=lf16 lab=vdd}
T {4x msrcc} 3260 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3620 1450 0 0 {name=MFGATE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3640 1420 0 1 {name=lf17 lab=vbp}
C {devices/lab_pin.sym} 3640 1480 0 1 {name=lf18 lab=fs_gate}
C {devices/lab_pin.sym} 3600 1450 0 0 {name=lf19 lab=fast}
C {devices/lab_pin.sym} 3640 1450 0 1 {name=lf20 lab=vss}
T {ties mfsrc gate to vbp while fast} 3580 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3940 1450 0 0 {name=MFGOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3960 1420 0 1 {name=lf21 lab=vdd}
C {devices/lab_pin.sym} 3960 1480 0 1 {name=lf22 lab=fs_gate}
C {devices/lab_pin.sym} 3920 1450 0 0 {name=lf23 lab=fast}
C {devices/lab_pin.sym} 3960 1450 0 1 {name=lf24 lab=vdd}
T {holds mfsrc off, its charge stays out of vbp} 3900 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4260 1450 0 0 {name=MFCN L=5 W=5.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 1420 0 1 {name=lf25 lab=vcn}
C {devices/lab_pin.sym} 4280 1480 0 1 {name=lf26 lab=fs_cn}
C {devices/lab_pin.sym} 4240 1450 0 0 {name=lf27 lab=vcn}
C {devices/lab_pin.sym} 4280 1450 0 1 {name=lf28 lab=vss}
T {4x mcn, takes what mfsrc adds} 4220 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4580 1450 0 0 {name=MFCNS L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4600 1420 0 1 {name=lf29 lab=fs_cn}
C {devices/lab_pin.sym} 4600 1480 0 1 {name=lf30 lab=vss}
C {devices/lab_pin.sym} 4560 1450 0 0 {name=lf31 lab=fast}
C {devices/lab_pin.sym} 4600 1450 0 1 {name=lf32 lab=vss}
T {wide, 1 mv drop under mfcn} 4540 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 1620 0 0 {name=MFKCP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 1590 0 1 {name=lf33 lab=vcp}
C {devices/lab_pin.sym} 2360 1650 0 1 {name=lf34 lab=fs_cp}
C {devices/lab_pin.sym} 2320 1620 0 0 {name=lf35 lab=vcn}
C {devices/lab_pin.sym} 2360 1620 0 1 {name=lf36 lab=vdd}
T {pulls vcp down until vcn rises} 2300 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1620 0 0 {name=MFSNK L=4 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1590 0 1 {name=lf37 lab=vcp}
C {devices/lab_pin.sym} 2680 1650 0 1 {name=lf38 lab=fs_cp}
C {devices/lab_pin.sym} 2640 1620 0 0 {name=lf39 lab=vbn}
C {devices/lab_pin.sym} 2680 1620 0 1 {name=lf40 lab=vss}
T {copy of msrcp} 2620 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1620 0 0 {name=MFSNKS L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1590 0 1 {name=lf41 lab=fs_cp}
C {devices/lab_pin.sym} 3000 1650 0 1 {name=lf42 lab=vss}
C {devices/lab_pin.sym} 2960 1620 0 0 {name=lf43 lab=fast}
C {devices/lab_pin.sym} 3000 1620 0 1 {name=lf44 lab=vss}
T {switch of mfsnk and mfkcp, wide so mfsnk matches} 2940 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1620 0 0 {name=MFCPT L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 1590 0 1 {name=lf45 lab=vdd}
C {devices/lab_pin.sym} 3320 1650 0 1 {name=lf46 lab=fs_cpx}
C {devices/lab_pin.sym} 3280 1620 0 0 {name=lf47 lab=vcp}
C {devices/lab_pin.sym} 3320 1620 0 1 {name=lf48 lab=vdd}
T {copy of mcpt} 3260 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3620 1620 0 0 {name=MFCP L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3640 1590 0 1 {name=lf49 lab=fs_cpx}
C {devices/lab_pin.sym} 3640 1650 0 1 {name=lf50 lab=fs_cpd}
C {devices/lab_pin.sym} 3600 1620 0 0 {name=lf51 lab=vcp}
C {devices/lab_pin.sym} 3640 1620 0 1 {name=lf52 lab=vdd}
T {copy of mcp} 3580 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3940 1620 0 0 {name=MFCPS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3960 1590 0 1 {name=lf53 lab=vcp}
C {devices/lab_pin.sym} 3960 1650 0 1 {name=lf54 lab=fs_cpd}
C {devices/lab_pin.sym} 3920 1620 0 0 {name=lf55 lab=fast}
C {devices/lab_pin.sym} 3960 1620 0 1 {name=lf56 lab=vss}
T {replica stack switch} 3900 1670 0 0 0.2 0.2 {}
