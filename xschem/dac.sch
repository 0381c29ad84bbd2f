v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac.sch Cascoded NRZ current-steering feedback DAC} -400 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 -380 0 0 {name=p2 lab=db}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=vbpc}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=vbnc}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=3 W=48 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {25 uA source, a quarter of the reference master} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MPC L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 30 2 0 {name=l5 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l7 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 280 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {lvt cascode leaves the source 0.4 V of drain headroom at ss_cold} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MSP1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 30 2 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 540 -30 2 0 {name=l11 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 540 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {lvt, so the switch does not pin p2 a pmos threshold above the virtual ground} 500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MSP2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 30 2 0 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l15 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 800 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN1 L=6 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 2 0 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1060 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {25 uA sink, a quarter of its master; 144 um2 for its flicker noise} 1020 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MNC L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 2 0 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1320 30 2 0 {name=l23 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MSN1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 2 0 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 250 2 0 {name=l27 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 20 220 2 0 {name=l28 sig_type=std_logic lab=vss}
T {d high sinks from outn} -20 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MSN2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 190 2 0 {name=l29 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 280 250 2 0 {name=l31 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 280 220 2 0 {name=l32 sig_type=std_logic lab=vss}
