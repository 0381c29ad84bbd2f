v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dff.sch  Retiming flip-flop with asynchronous reset} 0 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -440 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 120 -440 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} 240 -440 0 0 {name=p3 lab=rstb}
C {devices/opin.sym} 360 -440 0 0 {name=p4 lab=q}
C {devices/opin.sym} 480 -440 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} 600 -440 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 720 -440 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNT1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {master input, open while clk low} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPT1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNG1a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} -20 320 0 1 {name=l26 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l27 sig_type=std_logic lab=nG1}
C {devices/lab_pin.sym} 20 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {rstb low forces m2 high} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MNG1b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l29 sig_type=std_logic lab=nG1}
C {devices/lab_pin.sym} 380 320 0 1 {name=l30 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 420 350 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=MPG1a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 0 {name=l33 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 780 320 0 1 {name=l34 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MPG1b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l37 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l38 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=MF1a L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l41 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l42 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {master keeper} 1660 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MF1b L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l45 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1980 320 0 1 {name=l46 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l47 sig_type=std_logic lab=f1}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MF1c L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l49 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} -20 640 0 1 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 670 0 0 {name=l51 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 20 640 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MF1d L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 610 0 0 {name=l53 sig_type=std_logic lab=f2}
C {devices/lab_pin.sym} 380 640 0 1 {name=l54 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 420 670 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 640 0 0 {name=MNT2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l57 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 780 640 0 1 {name=l58 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 670 0 0 {name=l59 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 820 640 0 0 {name=l60 sig_type=std_logic lab=vss}
T {slave input, open while clk high} 860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 640 0 0 {name=MPT2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l61 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1180 640 0 1 {name=l62 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l63 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=MNG2a L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l65 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l66 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l68 sig_type=std_logic lab=vss}
T {rst forces s2 low} 1660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 640 0 0 {name=MNG2b L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l69 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1980 640 0 1 {name=l70 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPG2a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l73 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} -20 960 0 1 {name=l74 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=pG2}
C {devices/lab_pin.sym} 20 960 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=MPG2b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l77 sig_type=std_logic lab=pG2}
C {devices/lab_pin.sym} 380 960 0 1 {name=l78 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 420 930 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 960 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=MF2a L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 990 0 0 {name=l81 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 780 960 0 1 {name=l82 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 820 930 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 960 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {slave keeper} 860 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=MF2b L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l85 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1180 960 0 1 {name=l86 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l87 sig_type=std_logic lab=f3}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MF2c L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l89 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l90 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l91 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=MF2d L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l93 sig_type=std_logic lab=f4}
C {devices/lab_pin.sym} 1980 960 0 1 {name=l94 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MNI5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l97 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l98 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l100 sig_type=std_logic lab=vss}
T {buffers the master for the second slave path} 60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1280 0 0 {name=MPI5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l101 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l102 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1280 0 0 {name=MNT3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l105 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 780 1280 0 1 {name=l106 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l107 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l108 sig_type=std_logic lab=vss}
T {second slave path, so qb is one stage from clk as q is} 860 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1280 0 0 {name=MPT3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1310 0 0 {name=l109 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1180 1280 0 1 {name=l110 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l111 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1280 0 0 {name=MF3a L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1310 0 0 {name=l113 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 1580 1280 0 1 {name=l114 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {keeper, s3 = not s1 while clk low} 1660 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1280 0 0 {name=MF3b L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1310 0 0 {name=l117 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1980 1280 0 1 {name=l118 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l119 sig_type=std_logic lab=f5}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MF3c L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l121 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l122 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l123 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MF3d L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l125 sig_type=std_logic lab=f6}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l126 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MNI3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l129 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 780 1600 0 1 {name=l130 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l132 sig_type=std_logic lab=vss}
T {drives 20 fF of DAC gate} 860 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MPI3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l133 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1180 1600 0 1 {name=l134 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=MNI4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l137 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l138 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MPI4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l141 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1980 1600 0 1 {name=l142 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l144 sig_type=std_logic lab=vdd}
