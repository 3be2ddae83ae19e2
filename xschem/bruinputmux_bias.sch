v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=en}
C {devices/iopin.sym} 0 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 120 0 0 {name=p4 lab=vss}
T {enable} 200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MI1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 260 30 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 120 0 0 {name=MI2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 90 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 220 120 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 260 150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 260 120 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 280 0 0 {name=MH L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 250 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 280 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 260 310 0 1 {name=l11 lab=vdi}
C {devices/lab_pin.sym} 260 280 0 1 {name=l12 lab=vdd}
T {header, cuts core leakage when off} 300 270 0 0 0.2 0.2 {}
T {core} 600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 1 {name=l13 lab=vdi}
C {devices/lab_pin.sym} 620 0 0 0 {name=l14 lab=p1}
C {devices/lab_pin.sym} 660 30 0 1 {name=l15 lab=p1}
C {devices/lab_pin.sym} 660 0 0 1 {name=l16 lab=vdi}
T {wide, small vsg at 1.62 v} 700 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l17 lab=vdi}
C {devices/lab_pin.sym} 960 0 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l19 lab=n1}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l20 lab=vdi}
C {sky130_fd_pr/nfet_01v8.sym} 980 160 0 0 {name=M1 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l21 lab=n1}
C {devices/lab_pin.sym} 960 160 0 0 {name=l22 lab=n1}
C {devices/lab_pin.sym} 1000 190 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1000 160 0 1 {name=l24 lab=vss}
T {l=2 so m5 tracks m1 down to 0.2 v drain} 1040 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 160 0 0 {name=M2 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 130 0 1 {name=l25 lab=p1}
C {devices/lab_pin.sym} 620 160 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 660 190 0 1 {name=l27 lab=nr}
C {devices/lab_pin.sym} 660 160 0 1 {name=l28 lab=vss}
T {lvt, threshold step narrows the corner spread} 700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 300 0 0 {name=R1 W=0.69 L=48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 270 0 1 {name=l29 lab=nr}
C {devices/lab_pin.sym} 640 330 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l31 lab=vss}
T {about 23 kohm, 5 uA a branch} 700 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 160 0 0 {name=M5 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 130 0 1 {name=l32 lab=ibias}
C {devices/lab_pin.sym} 1300 160 0 0 {name=l33 lab=n1}
C {devices/lab_pin.sym} 1340 190 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1340 160 0 1 {name=l35 lab=vss}
T {output, twice m1} 1380 150 0 0 0.2 0.2 {}
T {clamps} 1320 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MC1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l36 lab=n1}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l37 lab=enb}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MC2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l40 lab=vdi}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l42 lab=p1}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l43 lab=vdi}
T {start-up} 200 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 560 0 0 {name=MS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 530 0 1 {name=l44 lab=p1}
C {devices/lab_pin.sym} 620 560 0 0 {name=l45 lab=s}
C {devices/lab_pin.sym} 660 590 0 1 {name=l46 lab=mid}
C {devices/lab_pin.sym} 660 560 0 1 {name=l47 lab=vss}
T {start-up device} 700 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=ME L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 690 0 1 {name=l48 lab=mid}
C {devices/lab_pin.sym} 620 720 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 660 750 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 660 720 0 1 {name=l51 lab=vss}
T {no start-up path in power-down} 700 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 560 0 0 {name=MP L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 530 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 220 560 0 0 {name=l53 lab=en}
C {devices/lab_pin.sym} 260 590 0 1 {name=l54 lab=s}
C {devices/lab_pin.sym} 260 560 0 1 {name=l55 lab=vdd}
T {arms s while off} 300 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 560 0 0 {name=MD L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 530 0 1 {name=l56 lab=s}
C {devices/lab_pin.sym} 960 560 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 1000 590 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1000 560 0 1 {name=l59 lab=vss}
T {disarms s once n1 rises} 1040 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 720 0 0 {name=MK L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 690 0 1 {name=l60 lab=n1}
C {devices/lab_pin.sym} 960 720 0 0 {name=l61 lab=s}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l63 lab=vss}
T {weak, holds n1 down while s is high} 1040 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 760 0 0 {name=CS model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 730 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 240 790 0 1 {name=l65 lab=s}
T {lifts s on a supply ramp} 300 750 0 0 0.2 0.2 {}
