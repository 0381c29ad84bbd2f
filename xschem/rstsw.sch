v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rstsw.sch Reset switch across an integrating capacitor} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=rst}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=rstb}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {4 kOhm with the pmos, 1 pF cleared in 20 ns} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 2 0 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l7 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 280 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {twice the nmos width for a symmetric on-resistance} 240 45 0 0 0.2 0.2 {}
