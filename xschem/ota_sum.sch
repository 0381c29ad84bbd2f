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
T {ota_sum.sch  Folded-cascode OTA, summing amplifier} 200 -260 0 0 0.4 0.4 {}
T {NMOS lvt input folded into PMOS cascodes, one stage compensated by its load} 200 -200 0 0 0.4 0.4 {}
T {The virtual grounds carry about 150 fF against a few fF across Rf, so the loop's high-frequency feedback factor is about 0.05.} 200 -160 0 0 0.3 0.3 {}
T {One stage puts the unity-gain frequency at gm1/CL with no Miller capacitor, and the fold is the only internal pole.} 200 -130 0 0 0.3 0.3 {}
T {The CMFB steers only the small top sources M4 and M5, so its loop gain and its range both stay bounded over the corners.} 200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M0 L=1 W=200 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 sel=true lab=ib}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 sel=true lab=vss}
C {devices/lab_pin.sym} 180 100 0 1 {name=l3 sel=true lab=ib}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 sel=true lab=vss}
T {ib diode: 100 uA, L 1 so that every copy tracks it} 140 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M15 L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 0 {name=l5 sel=true lab=pbias}
C {devices/lab_pin.sym} 480 130 0 0 {name=l6 sel=true lab=vss}
C {devices/lab_pin.sym} 440 100 0 1 {name=l7 sel=true lab=ib}
C {devices/lab_pin.sym} 480 100 0 0 {name=l8 sel=true lab=vss}
T {copy of ib for the PMOS bias} 400 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=M16 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l9 sel=true lab=vdd}
C {devices/lab_pin.sym} 740 130 0 0 {name=l10 sel=true lab=pbias}
C {devices/lab_pin.sym} 700 100 0 1 {name=l11 sel=true lab=pbias}
C {devices/lab_pin.sym} 740 100 0 0 {name=l12 sel=true lab=vdd}
T {PMOS bias diode: 10 uA} 660 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M17 L=1 W=40 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l13 sel=true lab=ptop}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l14 sel=true lab=vss}
C {devices/lab_pin.sym} 960 100 0 1 {name=l15 sel=true lab=ib}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l16 sel=true lab=vss}
T {2 x ib for the top sources} 920 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M18 L=0.25 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l17 sel=true lab=vdd}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l18 sel=true lab=ptd}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l19 sel=true lab=ptop}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l20 sel=true lab=vdd}
T {top source diode, density of M32} 1180 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M36 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l21 sel=true lab=ptd}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l22 sel=true lab=ptop}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l23 sel=true lab=pcas}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l24 sel=true lab=vdd}
T {cascode: M18 sees the Vds of M32} 1440 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=M19 L=1 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l25 sel=true lab=pcas}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l26 sel=true lab=vss}
C {devices/lab_pin.sym} 1740 100 0 1 {name=l27 sel=true lab=ib}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l28 sel=true lab=vss}
T {copy of ib for the PMOS cascode bias} 1700 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 70 0 0 {name=l29 sel=true lab=vdd}
C {devices/lab_pin.sym} 2040 130 0 0 {name=l30 sel=true lab=pcas}
C {devices/lab_pin.sym} 2000 100 0 1 {name=l31 sel=true lab=pcas}
C {devices/lab_pin.sym} 2040 100 0 0 {name=l32 sel=true lab=vdd}
T {PMOS cascode bias: one narrow finger at the cascode length, about 5 times its current density, so the top sources keep about 35 mV over their saturation voltage at ss_cold. Several fingers of the same width leave about 20 mV and settle slower.} 1960 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M29 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l33 sel=true lab=vdd}
C {devices/lab_pin.sym} 220 330 0 0 {name=l34 sel=true lab=ncas}
C {devices/lab_pin.sym} 180 300 0 1 {name=l35 sel=true lab=pbias}
C {devices/lab_pin.sym} 220 300 0 0 {name=l36 sel=true lab=vdd}
T {copy of pbias for the NMOS cascode bias} 140 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=M30 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 0 {name=l37 sel=true lab=ncas}
C {devices/lab_pin.sym} 480 330 0 0 {name=l38 sel=true lab=vss}
C {devices/lab_pin.sym} 440 300 0 1 {name=l39 sel=true lab=ncas}
C {devices/lab_pin.sym} 480 300 0 0 {name=l40 sel=true lab=vss}
T {NMOS cascode bias: long diode} 400 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=M20 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l41 sel=true lab=vdd}
C {devices/lab_pin.sym} 740 330 0 0 {name=l42 sel=true lab=pdb}
C {devices/lab_pin.sym} 700 300 0 1 {name=l43 sel=true lab=pd}
C {devices/lab_pin.sym} 740 300 0 0 {name=l44 sel=true lab=vdd}
T {pd inverter: L 0.25 keeps leakage low} 660 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 300 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l45 sel=true lab=pdb}
C {devices/lab_pin.sym} 1000 330 0 0 {name=l46 sel=true lab=vss}
C {devices/lab_pin.sym} 960 300 0 1 {name=l47 sel=true lab=pd}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l48 sel=true lab=vss}
T {pd inverter} 920 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l49 sel=true lab=ib}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l50 sel=true lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l51 sel=true lab=pd}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l52 sel=true lab=vss}
T {pd: NMOS bias gate to vss} 1180 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l53 sel=true lab=ncas}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l54 sel=true lab=vss}
C {devices/lab_pin.sym} 1480 300 0 1 {name=l55 sel=true lab=pd}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l56 sel=true lab=vss}
T {pd: NMOS cascode gate to vss} 1440 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 300 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 270 0 0 {name=l57 sel=true lab=vdd}
C {devices/lab_pin.sym} 1780 330 0 0 {name=l58 sel=true lab=pcas}
C {devices/lab_pin.sym} 1740 300 0 1 {name=l59 sel=true lab=pdb}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l60 sel=true lab=vdd}
T {pd: PMOS cascode gate to vdd} 1700 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 300 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 270 0 0 {name=l61 sel=true lab=vdd}
C {devices/lab_pin.sym} 2040 330 0 0 {name=l62 sel=true lab=cmfb}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l63 sel=true lab=pdb}
C {devices/lab_pin.sym} 2040 300 0 0 {name=l64 sel=true lab=vdd}
T {pd: CMFB diode to vdd} 1960 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l65 sel=true lab=vdd}
C {devices/lab_pin.sym} 220 530 0 0 {name=l66 sel=true lab=cmref}
C {devices/lab_pin.sym} 180 500 0 1 {name=l67 sel=true lab=pdb}
C {devices/lab_pin.sym} 220 500 0 0 {name=l68 sel=true lab=vdd}
T {pd: CMFB diode to vdd} 140 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 500 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l69 sel=true lab=vdd}
C {devices/lab_pin.sym} 480 530 0 0 {name=l70 sel=true lab=pbias}
C {devices/lab_pin.sym} 440 500 0 1 {name=l71 sel=true lab=pdb}
C {devices/lab_pin.sym} 480 500 0 0 {name=l72 sel=true lab=vdd}
T {pd: PMOS bias gate to vdd} 400 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 500 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 470 0 0 {name=l73 sel=true lab=vdd}
C {devices/lab_pin.sym} 740 530 0 0 {name=l74 sel=true lab=ptop}
C {devices/lab_pin.sym} 700 500 0 1 {name=l75 sel=true lab=pdb}
C {devices/lab_pin.sym} 740 500 0 0 {name=l76 sel=true lab=vdd}
T {pd: top source gate to vdd} 660 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 500 0 0 {name=M1 L=0.15 W=52 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l77 sel=true lab=fn}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l78 sel=true lab=tail}
C {devices/lab_pin.sym} 960 500 0 1 {name=l79 sel=true lab=inp}
C {devices/lab_pin.sym} 1000 500 0 0 {name=l80 sel=true lab=vss}
T {input: W 52 puts Vgs low enough for 0.11 V over the tail at ss_cold; its Cgs is on the virtual ground} 920 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 500 0 0 {name=M2 L=0.15 W=52 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l81 sel=true lab=fp}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l82 sel=true lab=tail}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l83 sel=true lab=inn}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l84 sel=true lab=vss}
T {input: matched to M1} 1180 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M3 L=1 W=2000 nf=250 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l85 sel=true lab=tail}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l86 sel=true lab=vss}
C {devices/lab_pin.sym} 1480 500 0 1 {name=l87 sel=true lab=ib}
C {devices/lab_pin.sym} 1520 500 0 0 {name=l88 sel=true lab=vss}
T {tail: 100 x ib, 1 mA} 1440 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 500 0 0 {name=M32 L=0.25 W=232 nf=58 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l89 sel=true lab=vdd}
C {devices/lab_pin.sym} 1780 530 0 0 {name=l90 sel=true lab=fp}
C {devices/lab_pin.sym} 1740 500 0 1 {name=l91 sel=true lab=ptop}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l92 sel=true lab=vdd}
T {top source: 29 x M18, 58 x ib, so the CMFB pair sits near balance at ff_hot} 1700 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 500 0 0 {name=M33 L=0.25 W=232 nf=58 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 470 0 0 {name=l93 sel=true lab=vdd}
C {devices/lab_pin.sym} 2040 530 0 0 {name=l94 sel=true lab=fn}
C {devices/lab_pin.sym} 2000 500 0 1 {name=l95 sel=true lab=ptop}
C {devices/lab_pin.sym} 2040 500 0 0 {name=l96 sel=true lab=vdd}
T {top source: matched to M32} 1960 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M4 L=0.25 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l97 sel=true lab=vdd}
C {devices/lab_pin.sym} 220 730 0 0 {name=l98 sel=true lab=fp}
C {devices/lab_pin.sym} 180 700 0 1 {name=l99 sel=true lab=cmfb}
C {devices/lab_pin.sym} 220 700 0 0 {name=l100 sel=true lab=vdd}
T {top source, CMFB part: 1.5 x M13} 140 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 700 0 0 {name=M5 L=0.25 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l101 sel=true lab=vdd}
C {devices/lab_pin.sym} 480 730 0 0 {name=l102 sel=true lab=fn}
C {devices/lab_pin.sym} 440 700 0 1 {name=l103 sel=true lab=cmfb}
C {devices/lab_pin.sym} 480 700 0 0 {name=l104 sel=true lab=vdd}
T {top source, CMFB part: matched to M4} 400 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=M6 L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 670 0 0 {name=l105 sel=true lab=fp}
C {devices/lab_pin.sym} 740 730 0 0 {name=l106 sel=true lab=outp}
C {devices/lab_pin.sym} 700 700 0 1 {name=l107 sel=true lab=pcas}
C {devices/lab_pin.sym} 740 700 0 0 {name=l108 sel=true lab=vdd}
T {PMOS cascode: W 72 for a low saturation voltage at the top of the swing} 660 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 700 0 0 {name=M7 L=0.15 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l109 sel=true lab=fn}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l110 sel=true lab=outn}
C {devices/lab_pin.sym} 960 700 0 1 {name=l111 sel=true lab=pcas}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l112 sel=true lab=vdd}
T {PMOS cascode: matched to M6} 920 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 700 0 0 {name=M8 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 670 0 0 {name=l113 sel=true lab=outp}
C {devices/lab_pin.sym} 1260 730 0 0 {name=l114 sel=true lab=sp}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l115 sel=true lab=ncas}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l116 sel=true lab=vss}
T {NMOS cascode: W 16 keeps its drain off the output; at W 24 mismatch took the ss_cold step past 3.5 ns} 1180 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M9 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l117 sel=true lab=outn}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l118 sel=true lab=sn}
C {devices/lab_pin.sym} 1480 700 0 1 {name=l119 sel=true lab=ncas}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l120 sel=true lab=vss}
T {NMOS cascode: matched to M8} 1440 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 700 0 0 {name=M34 L=1 W=400 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 670 0 0 {name=l121 sel=true lab=sp}
C {devices/lab_pin.sym} 1780 730 0 0 {name=l122 sel=true lab=vss}
C {devices/lab_pin.sym} 1740 700 0 1 {name=l123 sel=true lab=ib}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l124 sel=true lab=vss}
T {sink: 20 x ib} 1700 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 700 0 0 {name=M35 L=1 W=400 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 670 0 0 {name=l125 sel=true lab=sn}
C {devices/lab_pin.sym} 2040 730 0 0 {name=l126 sel=true lab=vss}
C {devices/lab_pin.sym} 2000 700 0 1 {name=l127 sel=true lab=ib}
C {devices/lab_pin.sym} 2040 700 0 0 {name=l128 sel=true lab=vss}
T {sink: matched to M34} 1960 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 900 0 0 {name=R3 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 870 0 0 {name=l129 sel=true lab=outp}
C {devices/lab_pin.sym} 200 930 0 0 {name=l130 sel=true lab=cmsense}
C {devices/lab_pin.sym} 180 900 0 1 {name=l131 sel=true lab=vss}
T {CM sense} 140 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 900 0 0 {name=R4 L=60 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 870 0 0 {name=l132 sel=true lab=outn}
C {devices/lab_pin.sym} 460 930 0 0 {name=l133 sel=true lab=cmsense}
C {devices/lab_pin.sym} 440 900 0 1 {name=l134 sel=true lab=vss}
T {CM sense} 400 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 900 0 0 {name=C3 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 0 {name=l135 sel=true lab=outp}
C {devices/lab_pin.sym} 720 930 0 0 {name=l136 sel=true lab=cmsense}
T {CM sense bypass: small, it loads the output} 660 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 900 0 0 {name=C4 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 0 {name=l137 sel=true lab=outn}
C {devices/lab_pin.sym} 980 930 0 0 {name=l138 sel=true lab=cmsense}
T {CM sense bypass} 920 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 900 0 0 {name=R5 L=1 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 870 0 0 {name=l139 sel=true lab=cmsense}
C {devices/lab_pin.sym} 1240 930 0 0 {name=l140 sel=true lab=cmgate}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l141 sel=true lab=vss}
T {gate stopper: the CM loop-gain probe is placed across it} 1180 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 900 0 0 {name=M10 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l142 sel=true lab=cmref}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l143 sel=true lab=cmtail}
C {devices/lab_pin.sym} 1480 900 0 1 {name=l144 sel=true lab=cmgate}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l145 sel=true lab=vss}
T {CMFB pair: output CM high steals from M13} 1440 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 900 0 0 {name=M11 L=0.5 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 870 0 0 {name=l146 sel=true lab=cmfb}
C {devices/lab_pin.sym} 1780 930 0 0 {name=l147 sel=true lab=cmtail}
C {devices/lab_pin.sym} 1740 900 0 1 {name=l148 sel=true lab=vcm}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l149 sel=true lab=vss}
T {CMFB pair: twice M10, so the output CM sits about 30 mV over vcm and lifts the virtual grounds} 1700 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 900 0 0 {name=M12 L=1 W=320 nf=80 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 870 0 0 {name=l150 sel=true lab=cmtail}
C {devices/lab_pin.sym} 2040 930 0 0 {name=l151 sel=true lab=vss}
C {devices/lab_pin.sym} 2000 900 0 1 {name=l152 sel=true lab=ib}
C {devices/lab_pin.sym} 2040 900 0 0 {name=l153 sel=true lab=vss}
T {CMFB tail: 160 uA} 1960 945 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=M13 L=0.25 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l154 sel=true lab=vdd}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l155 sel=true lab=cfd}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l156 sel=true lab=cmfb}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l157 sel=true lab=vdd}
T {CMFB diode: drives M4 and M5} 140 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1100 0 0 {name=M37 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l158 sel=true lab=cfd}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l159 sel=true lab=cmfb}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l160 sel=true lab=pcas}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l161 sel=true lab=vdd}
T {cascode: M13 sees the Vds of M4} 400 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=M14 L=0.25 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l162 sel=true lab=vdd}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l163 sel=true lab=crd}
C {devices/lab_pin.sym} 700 1100 0 1 {name=l164 sel=true lab=cmref}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l165 sel=true lab=vdd}
T {CMFB diode: balance} 660 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1100 0 0 {name=M38 L=0.15 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l166 sel=true lab=crd}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l167 sel=true lab=cmref}
C {devices/lab_pin.sym} 960 1100 0 1 {name=l168 sel=true lab=pcas}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l169 sel=true lab=vdd}
T {cascode: matched to M37} 920 1145 0 0 0.2 0.2 {}
