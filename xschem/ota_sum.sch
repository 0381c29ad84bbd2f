v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -100 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -100 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -100 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -100 160 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -100 200 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} -100 240 0 0 {name=p7 lab=pd}
C {devices/iopin.sym} -100 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -100 320 0 0 {name=p9 lab=vss}
T {ota_sum.sch  Two-stage Miller OTA, summing amplifier} 200 -260 0 0 0.4 0.4 {}
T {NMOS lvt input, NMOS common-source output, CMFB on the first-stage loads} 200 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M0 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 sel=true lab=ib}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 sel=true lab=ib}
C {devices/lab_pin.sym} 220 130 0 0 {name=l3 sel=true lab=vss}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 sel=true lab=vss}
T {ib diode: 10 uA, 2 uA per finger} 140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M15 L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 sel=true lab=pbias}
C {devices/lab_pin.sym} 440 100 0 1 {name=l6 sel=true lab=ib}
C {devices/lab_pin.sym} 480 130 0 0 {name=l7 sel=true lab=vss}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 sel=true lab=vss}
T {copy of ib for the PMOS bias} 400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=M16 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 0 {name=l9 sel=true lab=pbias}
C {devices/lab_pin.sym} 700 100 0 1 {name=l10 sel=true lab=pbias}
C {devices/lab_pin.sym} 740 70 0 0 {name=l11 sel=true lab=vdd}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 sel=true lab=vdd}
T {PMOS bias diode: 10 uA} 660 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=M20 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l13 sel=true lab=pdb}
C {devices/lab_pin.sym} 960 100 0 1 {name=l14 sel=true lab=pd}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l15 sel=true lab=vdd}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l16 sel=true lab=vdd}
T {pd inverter: L 0.25 keeps leakage low} 920 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l17 sel=true lab=pdb}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l18 sel=true lab=pd}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l19 sel=true lab=vss}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l20 sel=true lab=vss}
T {pd inverter} 1180 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l21 sel=true lab=ib}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l22 sel=true lab=pd}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l23 sel=true lab=vss}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l24 sel=true lab=vss}
T {pd: NMOS bias gate to vss} 1440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l25 sel=true lab=x1p}
C {devices/lab_pin.sym} 1740 100 0 1 {name=l26 sel=true lab=pd}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l27 sel=true lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l28 sel=true lab=vss}
T {pd: NMOS output gate to vss} 1700 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 100 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l29 sel=true lab=x1n}
C {devices/lab_pin.sym} 2000 100 0 1 {name=l30 sel=true lab=pd}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l31 sel=true lab=vss}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l32 sel=true lab=vss}
T {pd: NMOS output gate to vss} 1960 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l33 sel=true lab=cmfb}
C {devices/lab_pin.sym} 180 300 0 1 {name=l34 sel=true lab=pdb}
C {devices/lab_pin.sym} 220 270 0 0 {name=l35 sel=true lab=vdd}
C {devices/lab_pin.sym} 220 300 0 0 {name=l36 sel=true lab=vdd}
T {pd: load gate to vdd} 140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 330 0 0 {name=l37 sel=true lab=cmref}
C {devices/lab_pin.sym} 440 300 0 1 {name=l38 sel=true lab=pdb}
C {devices/lab_pin.sym} 480 270 0 0 {name=l39 sel=true lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l40 sel=true lab=vdd}
T {pd: CMFB diode to vdd} 400 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 0 {name=l41 sel=true lab=pbias}
C {devices/lab_pin.sym} 700 300 0 1 {name=l42 sel=true lab=pdb}
C {devices/lab_pin.sym} 740 270 0 0 {name=l43 sel=true lab=vdd}
C {devices/lab_pin.sym} 740 300 0 0 {name=l44 sel=true lab=vdd}
T {pd: PMOS output gate to vdd} 660 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 300 0 0 {name=M1 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l45 sel=true lab=x1p}
C {devices/lab_pin.sym} 960 300 0 1 {name=l46 sel=true lab=inp}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l47 sel=true lab=tail}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l48 sel=true lab=vss}
T {input: small, its Cgs is on the virtual ground} 920 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 300 0 0 {name=M2 L=0.15 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l49 sel=true lab=x1n}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l50 sel=true lab=inn}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l51 sel=true lab=tail}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l52 sel=true lab=vss}
T {input: matched to M1} 1180 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M3 L=0.5 W=500 nf=250 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l53 sel=true lab=tail}
C {devices/lab_pin.sym} 1480 300 0 1 {name=l54 sel=true lab=ib}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l55 sel=true lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l56 sel=true lab=vss}
T {tail: 250 fingers, 500 uA} 1440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 300 0 0 {name=M4 L=0.25 W=100 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l57 sel=true lab=x1p}
C {devices/lab_pin.sym} 1740 300 0 1 {name=l58 sel=true lab=cmfb}
C {devices/lab_pin.sym} 1780 270 0 0 {name=l59 sel=true lab=vdd}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l60 sel=true lab=vdd}
T {load: 6 x CMFB diode, L 0.25 for headroom} 1700 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 300 0 0 {name=M5 L=0.25 W=100 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 330 0 0 {name=l61 sel=true lab=x1n}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l62 sel=true lab=cmfb}
C {devices/lab_pin.sym} 2040 270 0 0 {name=l63 sel=true lab=vdd}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l64 sel=true lab=vdd}
T {load: matched to M4} 1960 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M8 L=0.25 W=100 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l65 sel=true lab=outp}
C {devices/lab_pin.sym} 180 500 0 1 {name=l66 sel=true lab=x1p}
C {devices/lab_pin.sym} 220 530 0 0 {name=l67 sel=true lab=vss}
C {devices/lab_pin.sym} 220 500 0 0 {name=l68 sel=true lab=vss}
T {output: gm2 sets the second pole} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=M9 L=0.25 W=100 nf=25 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l69 sel=true lab=outn}
C {devices/lab_pin.sym} 440 500 0 1 {name=l70 sel=true lab=x1n}
C {devices/lab_pin.sym} 480 530 0 0 {name=l71 sel=true lab=vss}
C {devices/lab_pin.sym} 480 500 0 0 {name=l72 sel=true lab=vss}
T {output: matched to M8} 400 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=M6 L=0.5 W=360 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 530 0 0 {name=l73 sel=true lab=outp}
C {devices/lab_pin.sym} 700 500 0 1 {name=l74 sel=true lab=pbias}
C {devices/lab_pin.sym} 740 470 0 0 {name=l75 sel=true lab=vdd}
C {devices/lab_pin.sym} 740 500 0 0 {name=l76 sel=true lab=vdd}
T {source: 45 x PMOS diode, L 0.5 for low leakage} 660 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 500 0 0 {name=M7 L=0.5 W=360 nf=90 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l77 sel=true lab=outn}
C {devices/lab_pin.sym} 960 500 0 1 {name=l78 sel=true lab=pbias}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l79 sel=true lab=vdd}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l80 sel=true lab=vdd}
T {source: matched to M6} 920 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1240 500 0 0 {name=R1 L=2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 470 0 0 {name=l81 sel=true lab=outp}
C {devices/lab_pin.sym} 1240 530 0 0 {name=l82 sel=true lab=zp}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l83 sel=true lab=vss}
T {zero nulling: above 1/gm2 at slow, cold and low R (ss_rc_low)} 1180 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 500 0 0 {name=R2 L=2 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l84 sel=true lab=outn}
C {devices/lab_pin.sym} 1500 530 0 0 {name=l85 sel=true lab=zn}
C {devices/lab_pin.sym} 1480 500 0 1 {name=l86 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 500 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1760 470 0 0 {name=l87 sel=true lab=zp}
C {devices/lab_pin.sym} 1760 530 0 0 {name=l88 sel=true lab=x1p}
T {Miller: GBW = gm1/Cc} 1700 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 500 0 0 {name=C2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l89 sel=true lab=zn}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l90 sel=true lab=x1n}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 700 0 0 {name=R3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 670 0 0 {name=l91 sel=true lab=outp}
C {devices/lab_pin.sym} 200 730 0 0 {name=l92 sel=true lab=cmsense}
C {devices/lab_pin.sym} 180 700 0 1 {name=l93 sel=true lab=vss}
T {CM sense: light next to the load} 140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 700 0 0 {name=R4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 670 0 0 {name=l94 sel=true lab=outn}
C {devices/lab_pin.sym} 460 730 0 0 {name=l95 sel=true lab=cmsense}
C {devices/lab_pin.sym} 440 700 0 1 {name=l96 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 700 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 0 {name=l97 sel=true lab=outp}
C {devices/lab_pin.sym} 720 730 0 0 {name=l98 sel=true lab=cmsense}
T {CM sense bypass} 660 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 700 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 670 0 0 {name=l99 sel=true lab=outn}
C {devices/lab_pin.sym} 980 730 0 0 {name=l100 sel=true lab=cmsense}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 700 0 0 {name=R5 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 670 0 0 {name=l101 sel=true lab=cmsense}
C {devices/lab_pin.sym} 1240 730 0 0 {name=l102 sel=true lab=cmgate}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l103 sel=true lab=vss}
T {gate stopper: the CM loop-gain probe is placed across it} 1180 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 700 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l104 sel=true lab=cmfb}
C {devices/lab_pin.sym} 1480 700 0 1 {name=l105 sel=true lab=cmgate}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l106 sel=true lab=cmtail}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l107 sel=true lab=vss}
T {CMFB pair} 1440 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 700 0 0 {name=M11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 670 0 0 {name=l108 sel=true lab=cmref}
C {devices/lab_pin.sym} 1740 700 0 1 {name=l109 sel=true lab=vcm}
C {devices/lab_pin.sym} 1780 730 0 0 {name=l110 sel=true lab=cmtail}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l111 sel=true lab=vss}
T {CMFB pair} 1700 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 700 0 0 {name=M12 L=0.5 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 670 0 0 {name=l112 sel=true lab=cmtail}
C {devices/lab_pin.sym} 2000 700 0 1 {name=l113 sel=true lab=ib}
C {devices/lab_pin.sym} 2040 730 0 0 {name=l114 sel=true lab=vss}
C {devices/lab_pin.sym} 2040 700 0 0 {name=l115 sel=true lab=vss}
T {CMFB tail: 80 uA} 1960 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M13 L=0.25 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 930 0 0 {name=l116 sel=true lab=cmfb}
C {devices/lab_pin.sym} 180 900 0 1 {name=l117 sel=true lab=cmfb}
C {devices/lab_pin.sym} 220 870 0 0 {name=l118 sel=true lab=vdd}
C {devices/lab_pin.sym} 220 900 0 0 {name=l119 sel=true lab=vdd}
T {CMFB diode: drives the loads} 140 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 900 0 0 {name=M14 L=0.25 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 930 0 0 {name=l120 sel=true lab=cmref}
C {devices/lab_pin.sym} 440 900 0 1 {name=l121 sel=true lab=cmref}
C {devices/lab_pin.sym} 480 870 0 0 {name=l122 sel=true lab=vdd}
C {devices/lab_pin.sym} 480 900 0 0 {name=l123 sel=true lab=vdd}
T {CMFB diode: balance} 400 945 0 0 0.2 0.2 {}
