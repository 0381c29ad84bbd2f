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
C {devices/ipin.sym} 480 -440 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} 600 -440 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} 720 -440 0 0 {name=p7 lab=pd}
C {devices/iopin.sym} 840 -440 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 960 -440 0 0 {name=p9 lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MB0 L=5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 uA diode, W/L 4.8 for tail headroom at ss_cold} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MB1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {pd pulls bias gate low} 1260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MB2 L=5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 uA into the load diode} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MB3 L=4 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l21 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 320 0 1 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {load diode} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MB4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 320 0 1 {name=l26 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 420 290 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {pd turns the loads off} 460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=MPU L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 0 {name=l29 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 780 320 0 1 {name=l30 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 820 290 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MT1 L=5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l33 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l36 sig_type=std_logic lab=vss}
T {tails 10 uA, six times the peak signal current} 1260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MT2 L=5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l37 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=M1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 640 0 1 {name=l42 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 670 0 0 {name=l43 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 20 640 0 0 {name=l44 sig_type=std_logic lab=vss}
T {pair in weak inversion; inp up pulls current from outn} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 640 0 0 {name=M2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 640 0 1 {name=l46 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 670 0 0 {name=l47 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 420 640 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 640 0 0 {name=RS L=67.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 610 0 0 {name=l49 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 800 670 0 0 {name=l50 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 780 640 0 1 {name=l51 sig_type=std_logic lab=vss}
T {degeneration, GM = 2/(RS + 2/gm) differential} 860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=MP1 L=4 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l52 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1180 640 0 1 {name=l53 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {fixed loads 7 uA, long for matching} 1260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=MP2 L=4 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l56 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l57 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPC1 L=2 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l60 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 960 0 1 {name=l61 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 20 930 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 960 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {trimmed loads, 3 uA plus the output common-mode current} 60 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=MPC2 L=2 W=18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l64 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 960 0 1 {name=l65 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 420 930 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 960 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=MPD L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 990 0 0 {name=l68 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 780 960 0 1 {name=l69 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 820 930 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 960 0 0 {name=l71 sig_type=std_logic lab=vdd}
T {wide for headroom above the sense pairs} 860 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 960 0 0 {name=MC1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 960 0 1 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l74 sig_type=std_logic lab=rsa}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l75 sig_type=std_logic lab=vss}
T {equal sense pairs, large against their threshold spread; light on the summer's inputs} 1260 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 960 0 0 {name=MC2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l76 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l77 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l78 sig_type=std_logic lab=sca}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MC3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l81 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l82 sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1280 0 0 {name=MC4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l84 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l85 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l86 sig_type=std_logic lab=scb}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=MTC1 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l88 sig_type=std_logic lab=sca}
C {devices/lab_pin.sym} 780 1280 0 1 {name=l89 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l91 sig_type=std_logic lab=vss}
T {sense tails 5 uA} 860 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1280 0 0 {name=MTC2 L=5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l92 sig_type=std_logic lab=scb}
C {devices/lab_pin.sym} 1180 1280 0 1 {name=l93 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 1310 0 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1280 0 0 {name=RLSp L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1250 0 0 {name=l96 sig_type=std_logic lab=rsa}
C {devices/lab_pin.sym} 1600 1310 0 0 {name=l97 sig_type=std_logic lab=sca}
C {devices/lab_pin.sym} 1580 1280 0 1 {name=l98 sig_type=std_logic lab=vss}
T {level shift, 34 kOhm in the sense source; with the trimmed loads it holds the outputs about 80 mV above vcm for the summer tail} 1660 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1280 0 0 {name=RLSn L=30 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1250 0 0 {name=l99 sig_type=std_logic lab=rsb}
C {devices/lab_pin.sym} 2000 1310 0 0 {name=l100 sig_type=std_logic lab=scb}
C {devices/lab_pin.sym} 1980 1280 0 1 {name=l101 sig_type=std_logic lab=vss}
