v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv.sch Inverter for reset and power-down controls} -400 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/opin.sym} -400 -380 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {L 0.5: a static control, leakage at ff_hot matters more than speed} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP L=0.5 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 2 0 {name=l5 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
