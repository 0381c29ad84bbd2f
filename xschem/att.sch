v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {att.sch  Resistive 4 to 1 divider of v} 0 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -440 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 120 -440 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 240 -440 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 360 -440 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 480 -440 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} 600 -440 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 720 -440 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=Rp1 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ap1}
C {devices/lab_pin.sym} -20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {3 units in: 4 to 1 exactly by unit count} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=Rp2 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 sig_type=std_logic lab=ap1}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 sig_type=std_logic lab=ap2}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=Rp3 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l7 sig_type=std_logic lab=ap2}
C {devices/lab_pin.sym} 800 30 0 0 {name=l8 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=Rp4 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l10 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {1 unit to the midpoint} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Cp1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l13 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l14 sig_type=std_logic lab=outp}
T {speed-up across 3 units, cancels the th load pole} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=Rn1 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l15 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l16 sig_type=std_logic lab=an1}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 320 0 0 {name=Rn2 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=an1}
C {devices/lab_pin.sym} 0 350 0 0 {name=l19 sig_type=std_logic lab=an2}
C {devices/lab_pin.sym} -20 320 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 320 0 0 {name=Rn3 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 290 0 0 {name=l21 sig_type=std_logic lab=an2}
C {devices/lab_pin.sym} 400 350 0 0 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 320 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 320 0 0 {name=Rn4 L=7.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 290 0 0 {name=l24 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 350 0 0 {name=l25 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 780 320 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=Cn1 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l27 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1200 350 0 0 {name=l28 sig_type=std_logic lab=outn}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 320 0 0 {name=RM L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 290 0 0 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l31 sig_type=std_logic lab=vss}
T {weak tie, about 0.1 MOhm, keeps th inputs defined in power-down} 1660 370 0 0 0.2 0.2 {}
