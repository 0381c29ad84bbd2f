v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm.sch  Degenerated transconductor into the summer} 0 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -440 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 120 -440 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 240 -440 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 360 -440 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 480 -440 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} 600 -440 0 0 {name=p6 lab=pd}
C {devices/iopin.sym} 720 -440 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 840 -440 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA diode, 2/1} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MB1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {pd pulls bias gate low} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 uA into the PMOS diode} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS diode, 4/1} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MB4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 320 0 1 {name=l26 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {pd pulls PMOS gate high} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MT1 L=1 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l29 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 380 320 0 1 {name=l30 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 350 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {tail 50 uA, 5 x diode} 460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MT2 L=1 W=2 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l33 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 780 320 0 1 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 350 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 320 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 320 0 0 {name=M1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l37 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l38 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l39 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l40 sig_type=std_logic lab=vss}
T {pair; inp up pulls current from outn} 1260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 320 0 0 {name=M2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l41 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l42 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l43 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 320 0 0 {name=RS L=95 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l45 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2000 350 0 0 {name=l46 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1980 320 0 1 {name=l47 sig_type=std_logic lab=vss}
T {degeneration, GM = 2/(RS + 2/gm) differential} 2060 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MP1 L=1 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l48 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 640 0 1 {name=l49 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 610 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 640 0 0 {name=l51 sig_type=std_logic lab=vdd}
T {50 uA, 5 x PMOS diode, cancels the tail CM} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=MP2 L=1 W=4 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l52 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 640 0 1 {name=l53 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 610 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l55 sig_type=std_logic lab=vdd}
