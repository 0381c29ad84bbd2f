v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=pd}
C {devices/opin.sym} -100 40 0 0 {name=p2 lab=ib0}
C {devices/opin.sym} -100 80 0 0 {name=p3 lab=ib1}
C {devices/opin.sym} -100 120 0 0 {name=p4 lab=ib2}
C {devices/opin.sym} -100 160 0 0 {name=p5 lab=ib3}
C {devices/opin.sym} -100 200 0 0 {name=p6 lab=ib4}
C {devices/opin.sym} -100 240 0 0 {name=p7 lab=ib5}
C {devices/opin.sym} -100 280 0 0 {name=p8 lab=vcm}
C {devices/iopin.sym} -100 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -100 360 0 0 {name=p10 lab=vss}
T {bias.sch  Constant-gm bias with start-up and vcm divider} 200 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 sel=true lab=vbn}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 sel=true lab=vbn}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 sel=true lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 sel=true lab=vss}
T {core diode: weak inversion at 5 uA} 140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2 L=1 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 sel=true lab=vbp}
C {devices/lab_pin.sym} 440 100 0 1 {name=l6 sel=true lab=vbn}
C {devices/lab_pin.sym} 480 130 0 0 {name=l7 sel=true lab=nres}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 sel=true lab=vss}
T {K = 4: I = n Ut ln K / R} 400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 100 0 0 {name=R1 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 70 0 0 {name=l9 sel=true lab=nres}
C {devices/lab_pin.sym} 720 130 0 0 {name=l10 sel=true lab=vss}
C {devices/lab_pin.sym} 700 100 0 1 {name=l11 sel=true lab=vss}
T {sets I = n Ut ln K / R} 660 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l12 sel=true lab=vbp}
C {devices/lab_pin.sym} 960 100 0 1 {name=l13 sel=true lab=vbp}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l14 sel=true lab=vdd}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l15 sel=true lab=vdd}
T {core PMOS diode: L 1, no leakage} 920 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l16 sel=true lab=vbn}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l17 sel=true lab=vbp}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l18 sel=true lab=vdd}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l19 sel=true lab=vdd}
T {core PMOS mirror} 1180 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M10 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l20 sel=true lab=ib0}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l21 sel=true lab=vbp}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l22 sel=true lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l23 sel=true lab=vdd}
T {output: 2 x core, 10 uA} 1440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=M11 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l24 sel=true lab=ib1}
C {devices/lab_pin.sym} 1740 100 0 1 {name=l25 sel=true lab=vbp}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l26 sel=true lab=vdd}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l27 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=M12 L=1 W=80 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l28 sel=true lab=ib2}
C {devices/lab_pin.sym} 2000 100 0 1 {name=l29 sel=true lab=vbp}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l30 sel=true lab=vdd}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l31 sel=true lab=vdd}
T {output to the summer: 20 x core, 100 uA, so that its mirror gates (W 3400, L 1) charge within about 0.1 us of pd falling} 1960 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M13 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l32 sel=true lab=ib3}
C {devices/lab_pin.sym} 180 300 0 1 {name=l33 sel=true lab=vbp}
C {devices/lab_pin.sym} 220 270 0 0 {name=l34 sel=true lab=vdd}
C {devices/lab_pin.sym} 220 300 0 0 {name=l35 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=M14 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 330 0 0 {name=l36 sel=true lab=ib4}
C {devices/lab_pin.sym} 440 300 0 1 {name=l37 sel=true lab=vbp}
C {devices/lab_pin.sym} 480 270 0 0 {name=l38 sel=true lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l39 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M15 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 0 {name=l40 sel=true lab=ib5}
C {devices/lab_pin.sym} 700 300 0 1 {name=l41 sel=true lab=vbp}
C {devices/lab_pin.sym} 740 270 0 0 {name=l42 sel=true lab=vdd}
C {devices/lab_pin.sym} 740 300 0 0 {name=l43 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=M20 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l44 sel=true lab=stpu}
C {devices/lab_pin.sym} 960 300 0 1 {name=l45 sel=true lab=pd}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l46 sel=true lab=vdd}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l47 sel=true lab=vdd}
T {start-up enable: weak, off in pd} 920 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 300 0 0 {name=R2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 270 0 0 {name=l48 sel=true lab=stpu}
C {devices/lab_pin.sym} 1240 330 0 0 {name=l49 sel=true lab=st}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l50 sel=true lab=vss}
T {start-up sense: current = V/R} 1180 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M21 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l51 sel=true lab=st}
C {devices/lab_pin.sym} 1480 300 0 1 {name=l52 sel=true lab=vbn}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l53 sel=true lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l54 sel=true lab=vss}
T {start-up off: core current holds st low} 1440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 300 0 0 {name=M22 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 0 0 {name=l55 sel=true lab=stleg}
C {devices/lab_pin.sym} 1740 300 0 1 {name=l56 sel=true lab=st}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l57 sel=true lab=vss}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l58 sel=true lab=vss}
T {start-up leg} 1700 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 300 0 0 {name=R3 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l59 sel=true lab=vbp}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l60 sel=true lab=stleg}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l61 sel=true lab=vss}
T {start-up leg: limits and senses current} 1960 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M30 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 0 {name=l62 sel=true lab=pdb}
C {devices/lab_pin.sym} 180 500 0 1 {name=l63 sel=true lab=pd}
C {devices/lab_pin.sym} 220 470 0 0 {name=l64 sel=true lab=vdd}
C {devices/lab_pin.sym} 220 500 0 0 {name=l65 sel=true lab=vdd}
T {pd inverter: L 0.25 keeps leakage low} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l66 sel=true lab=pdb}
C {devices/lab_pin.sym} 440 500 0 1 {name=l67 sel=true lab=pd}
C {devices/lab_pin.sym} 480 530 0 0 {name=l68 sel=true lab=vss}
C {devices/lab_pin.sym} 480 500 0 0 {name=l69 sel=true lab=vss}
T {pd inverter} 400 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 530 0 0 {name=l70 sel=true lab=vbp}
C {devices/lab_pin.sym} 700 500 0 1 {name=l71 sel=true lab=pdb}
C {devices/lab_pin.sym} 740 470 0 0 {name=l72 sel=true lab=vdd}
C {devices/lab_pin.sym} 740 500 0 0 {name=l73 sel=true lab=vdd}
T {pd: PMOS gates to vdd} 660 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 500 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l74 sel=true lab=vbn}
C {devices/lab_pin.sym} 960 500 0 1 {name=l75 sel=true lab=pd}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l76 sel=true lab=vss}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l77 sel=true lab=vss}
T {pd: NMOS gates to vss} 920 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 500 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l78 sel=true lab=st}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l79 sel=true lab=pd}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l80 sel=true lab=vss}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l81 sel=true lab=vss}
T {pd: start-up disabled} 1180 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l82 sel=true lab=vtop}
C {devices/lab_pin.sym} 1480 500 0 1 {name=l83 sel=true lab=pd}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l84 sel=true lab=vdd}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l85 sel=true lab=vdd}
T {divider switch} 1440 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1760 500 0 0 {name=R4 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 470 0 0 {name=l86 sel=true lab=vtop}
C {devices/lab_pin.sym} 1760 530 0 0 {name=l87 sel=true lab=vcm}
C {devices/lab_pin.sym} 1740 500 0 1 {name=l88 sel=true lab=vss}
T {vcm divider: 10 uA at 1.8 V} 1700 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2020 500 0 0 {name=R5 L=90 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l89 sel=true lab=vcm}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l90 sel=true lab=vbot}
C {devices/lab_pin.sym} 2000 500 0 1 {name=l91 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l92 sel=true lab=vbot}
C {devices/lab_pin.sym} 180 700 0 1 {name=l93 sel=true lab=pdb}
C {devices/lab_pin.sym} 220 730 0 0 {name=l94 sel=true lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=l95 sel=true lab=vss}
T {divider switch} 140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l96 sel=true lab=vcm}
C {devices/lab_pin.sym} 440 700 0 1 {name=l97 sel=true lab=pd}
C {devices/lab_pin.sym} 480 730 0 0 {name=l98 sel=true lab=vss}
C {devices/lab_pin.sym} 480 700 0 0 {name=l99 sel=true lab=vss}
T {pd: vcm to vss} 400 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 700 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l100 sel=true lab=vcm}
C {devices/lab_pin.sym} 720 730 0 0 {name=l101 sel=true lab=vss}
T {vcm decoupling: 2 pF} 660 745 0 0 0.2 0.2 {}
