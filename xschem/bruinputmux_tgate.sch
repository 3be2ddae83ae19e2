v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 0 40 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 0 60 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 L=0.3 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=mid}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {pin side, low threshold keeps 0.8 V off the knee at ss_cold; no wider, since its charge kicks the pin as it opens} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=en_n}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {off over the input range with body effect, minimum} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=en_n}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l12 lab=vdd}
T {inverter for the pfets and the dummy, minimum size} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l13 lab=en_n}
C {devices/lab_pin.sym} 580 60 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 620 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 60 0 1 {name=l16 lab=vss}
T {inverter for the pfets and the dummy, minimum size} 560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=M5 L=0.3 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 1 {name=l17 lab=b}
C {devices/lab_pin.sym} 180 260 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 220 290 0 1 {name=l19 lab=mid}
C {devices/lab_pin.sym} 220 260 0 1 {name=l20 lab=vss}
T {muxo side, the pair in series is 1.6 k at 0.8 V at ss_cold} 160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l21 lab=mid}
C {devices/lab_pin.sym} 380 260 0 0 {name=l22 lab=en_n}
C {devices/lab_pin.sym} 420 290 0 1 {name=l23 lab=b}
C {devices/lab_pin.sym} 420 260 0 1 {name=l24 lab=vdd}
T {muxo side, minimum to spare muxo} 360 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 260 0 0 {name=l26 lab=en_n}
C {devices/lab_pin.sym} 620 290 0 1 {name=l27 lab=mid}
C {devices/lab_pin.sym} 620 260 0 1 {name=l28 lab=vss}
T {follower that holds mid a threshold below vdd while off, so m5 stays reverse biased and feeds a pin below ground; not at vdd, which would dump more charge at connect; long for little leakage while on} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 260 0 0 {name=M8 L=0.3 W=9 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l29 lab=b}
C {devices/lab_pin.sym} 820 290 0 1 {name=l30 lab=b}
C {devices/lab_pin.sym} 780 260 0 0 {name=l31 lab=en_n}
C {devices/lab_pin.sym} 820 260 0 1 {name=l32 lab=vss}
T {dummy on muxo, driven in antiphase, takes back most of the charge that m5 leaves as it opens; more than half of m5 because the small middle node sends most of it to muxo} 760 310 0 0 0.2 0.2 {}
