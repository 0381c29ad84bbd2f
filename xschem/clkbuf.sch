v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf.sch  Core clock drivers with power-down gate} 0 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -440 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 120 -440 0 0 {name=p2 lab=pd}
C {devices/opin.sym} 240 -440 0 0 {name=p3 lab=clk_comp}
C {devices/opin.sym} 360 -440 0 0 {name=p4 lab=clk_th}
C {devices/opin.sym} 480 -440 0 0 {name=p5 lab=clk_dff}
C {devices/opin.sym} 600 -440 0 0 {name=p8 lab=clk_seq}
C {devices/iopin.sym} 720 -440 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 840 -440 0 0 {name=p7 lab=vss}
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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNG1a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=nG1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {first gate, output high while pd is high} 860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNG1b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=nG1}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPG1a L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPG1b L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNI2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=clk_comp}
C {devices/lab_pin.sym} -20 320 0 1 {name=l26 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {comp tail and reset gates} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MPI2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l29 sig_type=std_logic lab=clk_comp}
C {devices/lab_pin.sym} 380 320 0 1 {name=l30 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 420 290 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=MNI3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l33 sig_type=std_logic lab=clk_th}
C {devices/lab_pin.sym} 780 320 0 1 {name=l34 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 820 350 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 320 0 0 {name=l36 sig_type=std_logic lab=vss}
T {th clock input} 860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MPI3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l37 sig_type=std_logic lab=clk_th}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l38 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MNI4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l41 sig_type=std_logic lab=clk_dff}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l42 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l44 sig_type=std_logic lab=vss}
T {dff clock input} 1660 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=MPI4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l45 sig_type=std_logic lab=clk_dff}
C {devices/lab_pin.sym} 1980 320 0 1 {name=l46 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 640 0 0 {name=MNI5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l49 sig_type=std_logic lab=clk_seq}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l50 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l52 sig_type=std_logic lab=vss}
T {dff clock input} 1660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 640 0 0 {name=MPI5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l53 sig_type=std_logic lab=clk_seq}
C {devices/lab_pin.sym} 1980 640 0 1 {name=l54 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l56 sig_type=std_logic lab=vdd}
