v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=pin}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=core}
C {devices/iopin.sym} 0 40 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 60 0 0 {name=p4 lab=vss}
T {area and perim are in um2 and um, as the kit's cj and cjsw expect.
rs_int=0 is set as in the kit's own esd diodes, because the kit's series
resistance comes to about 1e-12 ohm at these areas and leaves a false
pin current of microamps.} 0 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 200 0 0 0 {name=D1 model=diode_pd2nw_05v5 area=200 perim=416 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {devices/lab_pin.sym} 200 30 0 0 {name=l1 lab=pin}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l2 lab=vdd}
T {primary, 8 stripes 1 x 25} 160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 320 0 0 0 {name=D2 model=diode_pw2nd_05v5 area=200 perim=416 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {devices/lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=pin}
T {primary, 8 stripes 1 x 25} 280 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 440 0 0 0 {name=R1 L=7.5 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 lab=pin}
C {devices/lab_pin.sym} 440 30 0 0 {name=l6 lab=core}
C {devices/lab_pin.sym} 420 0 0 0 {name=l7 lab=vss}
T {r_s about 500, 5.73 wide for 15 to 20 mA of hbm strike current} 400 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 560 0 0 0 {name=D3 model=diode_pd2nw_05v5 area=20 perim=42 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {devices/lab_pin.sym} 560 30 0 0 {name=l8 lab=core}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l9 lab=vdd}
T {secondary, a tenth of primary} 520 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 680 0 0 0 {name=D4 model=diode_pw2nd_05v5 area=20 perim=42 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {devices/lab_pin.sym} 680 30 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l11 lab=core}
T {secondary, a tenth of primary} 640 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=C1 m=1 value=150f}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l12 lab=pin}
C {devices/lab_pin.sym} 800 30 0 0 {name=l13 lab=vss}
T {wire load, bond pad and strap} 760 50 0 0 0.2 0.2 {}
