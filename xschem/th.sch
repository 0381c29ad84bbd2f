v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {th.sch  Master-slave track-and-hold} 0 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -440 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 120 -440 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 240 -440 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 360 -440 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 480 -440 0 0 {name=p5 lab=clk}
C {devices/iopin.sym} 600 -440 0 0 {name=p6 lab=ib}
C {devices/ipin.sym} 720 -440 0 0 {name=p7 lab=pd}
C {devices/iopin.sym} 840 -440 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 960 -440 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {own clock inversion} 60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNI3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPI3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 uA diode, 2/1} 1660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MB1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {pd pulls bias gate low} 2060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l25 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} -20 320 0 1 {name=l26 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {10 uA into the PMOS diode} 60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l29 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 320 0 1 {name=l30 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 420 290 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {PMOS diode, 4/1} 460 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=MB4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 0 {name=l33 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 780 320 0 1 {name=l34 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 820 290 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 320 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {pd pulls PMOS gate high} 860 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=MB5 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l37 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l38 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {20 uA into vb lifts it above vdd/2 for gm headroom} 1260 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=MB6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l41 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l42 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {divider switch, open in power-down} 1660 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 320 0 0 {name=RB1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 290 0 0 {name=l45 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} 2000 350 0 0 {name=l46 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1980 320 0 1 {name=l47 sig_type=std_logic lab=vss}
T {vb divider, 2 x 21 kOhm} 2060 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 640 0 0 {name=RB2 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 610 0 0 {name=l48 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 0 670 0 0 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 640 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 640 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 610 0 0 {name=l51 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 400 670 0 0 {name=l52 sig_type=std_logic lab=vss}
T {vb decoupling, takes the top-plate kicks} 460 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 640 0 0 {name=MTp L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l53 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 780 640 0 1 {name=l54 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 610 0 0 {name=l55 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 820 640 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {top-plate reset, PMOS on clk with no inverter, so th samples with the comparator} 860 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 640 0 0 {name=CMp model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l57 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l58 sig_type=std_logic lab=bp}
T {master cap, 28 fF, light on the att} 1260 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 640 0 0 {name=MNSpb L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l59 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l60 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l61 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l62 sig_type=std_logic lab=vss}
T {bottom-plate switch, opens after the top plate} 1660 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 640 0 0 {name=MPSpb L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l63 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1980 640 0 1 {name=l64 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l65 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MTn L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l67 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} -20 960 0 1 {name=l68 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 930 0 0 {name=l69 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 20 960 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 960 0 0 {name=CMn model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 930 0 0 {name=l71 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 400 990 0 0 {name=l72 sig_type=std_logic lab=bn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 960 0 0 {name=MNSnb L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 930 0 0 {name=l73 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 780 960 0 1 {name=l74 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 820 990 0 0 {name=l75 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 820 960 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 960 0 0 {name=MPSnb L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l77 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1180 960 0 1 {name=l78 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l79 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 960 0 0 {name=MNSH L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l81 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l82 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l83 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l84 sig_type=std_logic lab=vss}
T {hold short, master reads -(vinp - vinn) around vb} 1660 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 960 0 0 {name=MPSH L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l85 sig_type=std_logic lab=bn}
C {devices/lab_pin.sym} 1980 960 0 1 {name=l86 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l87 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MT1 L=1 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l89 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l90 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l92 sig_type=std_logic lab=vss}
T {tail 100 uA, 10 x diode} 60 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1280 0 0 {name=MT2 L=1 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l93 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l94 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1280 0 0 {name=MA1 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l97 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 780 1280 0 1 {name=l98 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l99 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l100 sig_type=std_logic lab=vss}
T {pair, 0.2 V across the tail at ss_cold} 860 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1280 0 0 {name=MA2 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l101 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1180 1280 0 1 {name=l102 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1220 1310 0 0 {name=l103 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1280 0 0 {name=RD L=10.6 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1250 0 0 {name=l105 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1600 1310 0 0 {name=l106 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1580 1280 0 1 {name=l107 sig_type=std_logic lab=vss}
T {degeneration, gain = 2 RL / (RD + 2/gm)} 1660 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1280 0 0 {name=ML1 L=1 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1310 0 0 {name=l108 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1980 1280 0 1 {name=l109 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l111 sig_type=std_logic lab=vdd}
T {100 uA, matched to the tails} 2060 1330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=ML2 L=1 W=4 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l112 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l113 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 1600 0 0 {name=RL1 L=3.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1570 0 0 {name=l116 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 400 1630 0 0 {name=l117 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 380 1600 0 1 {name=l118 sig_type=std_logic lab=vss}
T {load to vb, sets output CM; L 3.9 takes back the gain that the wider slave PMOS injects} 460 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1600 0 0 {name=RL2 L=3.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1570 0 0 {name=l119 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 800 1630 0 0 {name=l120 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 780 1600 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=MNSSp L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l122 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1180 1600 0 1 {name=l123 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l124 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l125 sig_type=std_logic lab=vss}
T {slave switch, on while clk high} 1260 1650 0 0 0.2 0.2 {}
T {slave PMOS W 6, twice the NMOS: at 1.62 V and -40 C the NMOS has no overdrive at the 0.93 V output, and clkb is th's own, so clk_th carries no more load} 1660 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1600 0 0 {name=MPSSp L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l126 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l127 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l128 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1600 0 0 {name=MNSSn L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l130 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1980 1600 0 1 {name=l131 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l132 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1920 0 0 {name=MPSSn L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l134 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 1920 0 1 {name=l135 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l136 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1920 0 0 {name=CSp model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1890 0 0 {name=l138 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 1950 0 0 {name=l139 sig_type=std_logic lab=vss}
T {slave cap, 40 fF, large against every coupling} 460 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1920 0 0 {name=CSn model=cap_mim_m3_1 W=4.3 L=4.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1890 0 0 {name=l140 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 800 1950 0 0 {name=l141 sig_type=std_logic lab=vss}
