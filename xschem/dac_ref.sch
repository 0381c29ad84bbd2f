v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_ref.sch DAC reference current loop and filter} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vref}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=ib}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=int_rst}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=vbp}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=vbpc}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=vbn}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=vbnc}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=rtop}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=rsense}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {10 uA input diode} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MBD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 2 0 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 280 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {holds the mirror off in power-down} 240 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MI1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 2 0 {name=l9 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 540 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 2 0 {name=l12 sig_type=std_logic lab=vss}
T {pd inverter, long for low leakage at ff_hot} 500 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MI2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 2 0 {name=l13 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 800 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {} 760 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MI3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 2 0 {name=l17 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1060 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {local copy of pd for the switches and keepers, so the pd port, shared with the core, carries only small gates} 1020 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MI4 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 2 0 {name=l21 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1320 -30 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {} 1280 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MR1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 2 0 {name=l25 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=int_rst}
C {devices/lab_pin.sym} 20 250 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 220 2 0 {name=l28 sig_type=std_logic lab=vss}
T {int_rst inverter for the bypass gates} -20 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MR2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 2 0 {name=l29 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 240 220 0 0 {name=l30 sig_type=std_logic lab=int_rst}
C {devices/lab_pin.sym} 280 190 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 220 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {} 240 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 190 2 0 {name=l33 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 500 220 0 0 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 540 250 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 220 2 0 {name=l36 sig_type=std_logic lab=vss}
T {10 uA into the pmos tail diode} 500 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MB2 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 250 2 0 {name=l37 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 760 220 0 0 {name=l38 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 800 190 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 220 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {tail mirror master, wide for a low vdsat} 760 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MBU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 250 2 0 {name=l41 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l42 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1060 190 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 220 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {tail off in power-down} 1020 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MT L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 250 2 0 {name=l45 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l46 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1320 190 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 220 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {40 uA tail; 0.2 V over its vdsat at ss_cold} 1280 265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MA1 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 2 0 {name=l49 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 410 2 0 {name=l51 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 20 440 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {lvt pair in weak inversion: gates at 0.5 V leave the tail 0.4 V at ss_cold; W/L 64 for gm/I, body at vdd keeps the pair saturated at ff_hot} -20 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=MA2 L=1 W=64 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 470 2 0 {name=l53 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 240 440 0 0 {name=l54 sig_type=std_logic lab=rsense}
C {devices/lab_pin.sym} 280 410 2 0 {name=l55 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 280 440 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {senses the top of rref; 64 um2 keeps the offset near 0.1% of vref} 240 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 440 0 0 {name=MD1 L=4 W=15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 410 2 0 {name=l57 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 500 440 0 0 {name=l58 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 540 470 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 440 2 0 {name=l60 sig_type=std_logic lab=vss}
T {lvt diode low enough for the pair at ff_hot; gm a third of the pair's, long for flicker} 500 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 440 0 0 {name=MD2 L=4 W=15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 410 2 0 {name=l61 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 760 440 0 0 {name=l62 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 800 470 2 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 440 2 0 {name=l64 sig_type=std_logic lab=vss}
T {} 760 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 440 0 0 {name=MO1 L=4 W=15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 410 2 0 {name=l65 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l66 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1060 470 2 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 440 2 0 {name=l68 sig_type=std_logic lab=vss}
T {vref side, turned up through mpd and mpo} 1020 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 440 0 0 {name=MO2 L=4 W=15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 410 2 0 {name=l69 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l70 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1320 470 2 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 440 2 0 {name=l72 sig_type=std_logic lab=vss}
T {pulls vbl down; saturated at 0.3 V, vbl at ss_cold} 1280 485 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPD L=2 W=15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 2 0 {name=l73 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 630 2 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 660 2 0 {name=l76 sig_type=std_logic lab=vdd}
T {1 to 1 mirror, short so its pole stays above 50 MHz} -20 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 660 0 0 {name=MPO L=2 W=15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 690 2 0 {name=l77 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 240 660 0 0 {name=l78 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 280 630 2 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 660 2 0 {name=l80 sig_type=std_logic lab=vdd}
T {} 240 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 660 0 0 {name=CC model=cap_mim_m3_1 W=30 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 630 2 0 {name=l81 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 520 690 2 0 {name=l82 sig_type=std_logic lab=vdd}
T {3.6 pF on the output pole: 65 deg at every corner} 500 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 660 0 0 {name=M0 L=3 W=192 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 2 0 {name=l83 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 760 660 0 0 {name=l84 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 800 630 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 660 2 0 {name=l86 sig_type=std_logic lab=vdd}
T {master of the dac pmos source at 4 times its current into rref = rin/4; halves the master's noise in the dac} 760 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 660 0 0 {name=MC0 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 690 2 0 {name=l87 sig_type=std_logic lab=rtop_leg}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l88 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1060 630 2 0 {name=l89 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1060 660 2 0 {name=l90 sig_type=std_logic lab=vdd}
T {cascode, as in the dac} 1020 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MS0 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 630 2 0 {name=l91 sig_type=std_logic lab=rtop_leg}
C {devices/lab_pin.sym} 1280 660 0 0 {name=l92 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1320 690 2 0 {name=l93 sig_type=std_logic lab=rtop}
C {devices/lab_pin.sym} 1320 660 2 0 {name=l94 sig_type=std_logic lab=vss}
T {opens the master in power-down, where the off lvt cascode alone passes 5 uA at ff_hot; outside the sensed node, so its drop costs no accuracy} 1280 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M1 L=3 W=192 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 2 0 {name=l95 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l96 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 20 850 2 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 880 2 0 {name=l98 sig_type=std_logic lab=vdd}
T {100 uA copy for the nmos master} -20 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 880 0 0 {name=MC1 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 910 2 0 {name=l99 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 240 880 0 0 {name=l100 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 280 850 2 0 {name=l101 sig_type=std_logic lab=n2_leg}
C {devices/lab_pin.sym} 280 880 2 0 {name=l102 sig_type=std_logic lab=vdd}
T {} 240 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 880 0 0 {name=MS1 L=0.15 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 910 2 0 {name=l103 sig_type=std_logic lab=n2_leg}
C {devices/lab_pin.sym} 500 880 0 0 {name=l104 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 540 850 2 0 {name=l105 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 540 880 2 0 {name=l106 sig_type=std_logic lab=vdd}
T {opens the copy in power-down; pmos at the drain of m1, since an nmos at vbd has no overdrive at ss_cold} 500 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 880 0 0 {name=MNC0 L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 850 2 0 {name=l107 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 760 880 0 0 {name=l108 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 800 910 2 0 {name=l109 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 800 880 2 0 {name=l110 sig_type=std_logic lab=vss}
T {wide-swing cascode of the sink master} 760 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MN0 L=6 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 850 2 0 {name=l111 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l112 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 1060 910 2 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 880 2 0 {name=l114 sig_type=std_logic lab=vss}
T {master of the dac nmos sinks, 4 times their size} 1020 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 880 0 0 {name=RP L=9.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 850 2 0 {name=l115 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 1300 910 2 0 {name=l116 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l117 sig_type=std_logic lab=vss}
T {with cp, 1.05 MHz to 1.94 MHz over the corners} 1280 925 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=CP model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 2 0 {name=l118 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 0 1130 2 0 {name=l119 sig_type=std_logic lab=vdd}
T {46 pF: the filter's own kT/C noise stays near 30 uV at the input} -20 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1100 0 0 {name=MSP1 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1070 2 0 {name=l120 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l121 sig_type=std_logic lab=int_rst}
C {devices/lab_pin.sym} 280 1130 2 0 {name=l122 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 1100 2 0 {name=l123 sig_type=std_logic lab=vss}
T {bypass while int_rst is held; lvt and wide, a few hundred ohms at mid-rail and 1.62 V, so cp follows vbl and cn follows the diode's 1/gm} 240 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=MSP2 L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1130 2 0 {name=l124 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 500 1100 0 0 {name=l125 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 540 1070 2 0 {name=l126 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 540 1100 2 0 {name=l127 sig_type=std_logic lab=vdd}
T {} 500 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 780 1100 0 0 {name=RN L=9.4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 1070 2 0 {name=l128 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 780 1130 2 0 {name=l129 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 760 1100 0 0 {name=l130 sig_type=std_logic lab=vss}
T {with cn and the diode's 1/gm, the same corner as the pmos side} 760 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1100 0 0 {name=CN model=cap_mim_m3_1 W=30 L=30 MF=25 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1070 2 0 {name=l131 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1040 1130 2 0 {name=l132 sig_type=std_logic lab=vss}
T {} 1020 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1100 0 0 {name=MSN1 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1070 2 0 {name=l133 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l134 sig_type=std_logic lab=int_rst}
C {devices/lab_pin.sym} 1320 1130 2 0 {name=l135 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1320 1100 2 0 {name=l136 sig_type=std_logic lab=vss}
T {bypass while int_rst is held} 1280 1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MSN2 L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1350 2 0 {name=l137 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l138 sig_type=std_logic lab=rstb}
C {devices/lab_pin.sym} 20 1290 2 0 {name=l139 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1320 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {} -20 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1320 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1290 2 0 {name=l141 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 240 1320 0 0 {name=l142 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 280 1350 2 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1320 2 0 {name=l144 sig_type=std_logic lab=vss}
T {10 uA into the pmos cascode diode} 240 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1320 0 0 {name=MDP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1350 2 0 {name=l145 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 500 1320 0 0 {name=l146 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 540 1290 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1320 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {0.25 V more overdrive than m0, so m0 stays saturated} 500 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1320 0 0 {name=MPC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1350 2 0 {name=l149 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 760 1320 0 0 {name=l150 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 800 1290 2 0 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1320 2 0 {name=l152 sig_type=std_logic lab=vdd}
T {vbpc to vdd in power-down turns off the dac's sources; ms0 and ms1 open the masters} 760 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1320 0 0 {name=MB4 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1350 2 0 {name=l153 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1020 1320 0 0 {name=l154 sig_type=std_logic lab=pt}
C {devices/lab_pin.sym} 1060 1290 2 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 1320 2 0 {name=l156 sig_type=std_logic lab=vdd}
T {10 uA into the nmos cascode diode} 1020 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1320 0 0 {name=MDN L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1290 2 0 {name=l157 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1280 1320 0 0 {name=l158 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1320 1350 2 0 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1320 2 0 {name=l160 sig_type=std_logic lab=vss}
T {0.2 V more overdrive than mn0} 1280 1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MNCD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 2 0 {name=l161 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l162 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 1570 2 0 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1540 2 0 {name=l164 sig_type=std_logic lab=vss}
T {vbnc to vss in power-down} -20 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1540 0 0 {name=MKP L=12 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1570 2 0 {name=l165 sig_type=std_logic lab=keep_p}
C {devices/lab_pin.sym} 240 1540 0 0 {name=l166 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 280 1510 2 0 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1540 2 0 {name=l168 sig_type=std_logic lab=vdd}
T {keeper: in power-down a copy of m0 at its current density holds vbl, and vbp through the bypass, within about 60 mV of their operating point. Left floating, vbl settles 0.2 V to 1 V away and the amplifier cannot slew 50 pF back before int_rst falls} 240 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1540 0 0 {name=MKS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1510 2 0 {name=l169 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 500 1540 0 0 {name=l170 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 540 1570 2 0 {name=l171 sig_type=std_logic lab=keep_p}
C {devices/lab_pin.sym} 540 1540 2 0 {name=l172 sig_type=std_logic lab=vss}
T {closes the keeper only in power-down, so it never loads vbl} 500 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1540 0 0 {name=MKR1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1510 2 0 {name=l173 sig_type=std_logic lab=keep_p}
C {devices/lab_pin.sym} 760 1540 0 0 {name=l174 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 800 1570 2 0 {name=l175 sig_type=std_logic lab=keep_p1}
C {devices/lab_pin.sym} 800 1540 2 0 {name=l176 sig_type=std_logic lab=vss}
T {keeper current, 0.3 uA to 0.5 uA; ten in series} 760 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1540 0 0 {name=MKR2 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1510 2 0 {name=l177 sig_type=std_logic lab=keep_p1}
C {devices/lab_pin.sym} 1020 1540 0 0 {name=l178 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 1060 1570 2 0 {name=l179 sig_type=std_logic lab=keep_p2}
C {devices/lab_pin.sym} 1060 1540 2 0 {name=l180 sig_type=std_logic lab=vss}
T {} 1020 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1540 0 0 {name=MKR3 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1510 2 0 {name=l181 sig_type=std_logic lab=keep_p2}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l182 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 1320 1570 2 0 {name=l183 sig_type=std_logic lab=keep_p3}
C {devices/lab_pin.sym} 1320 1540 2 0 {name=l184 sig_type=std_logic lab=vss}
T {} 1280 1585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MKR4 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 2 0 {name=l185 sig_type=std_logic lab=keep_p3}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l186 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 20 1790 2 0 {name=l187 sig_type=std_logic lab=keep_p4}
C {devices/lab_pin.sym} 20 1760 2 0 {name=l188 sig_type=std_logic lab=vss}
T {} -20 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1760 0 0 {name=MKR5 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1730 2 0 {name=l189 sig_type=std_logic lab=keep_p4}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l190 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 280 1790 2 0 {name=l191 sig_type=std_logic lab=keep_p5}
C {devices/lab_pin.sym} 280 1760 2 0 {name=l192 sig_type=std_logic lab=vss}
T {} 240 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1760 0 0 {name=MKR6 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1730 2 0 {name=l193 sig_type=std_logic lab=keep_p5}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l194 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 540 1790 2 0 {name=l195 sig_type=std_logic lab=keep_p6}
C {devices/lab_pin.sym} 540 1760 2 0 {name=l196 sig_type=std_logic lab=vss}
T {} 500 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1760 0 0 {name=MKR7 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1730 2 0 {name=l197 sig_type=std_logic lab=keep_p6}
C {devices/lab_pin.sym} 760 1760 0 0 {name=l198 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 800 1790 2 0 {name=l199 sig_type=std_logic lab=keep_p7}
C {devices/lab_pin.sym} 800 1760 2 0 {name=l200 sig_type=std_logic lab=vss}
T {} 760 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1760 0 0 {name=MKR8 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1730 2 0 {name=l201 sig_type=std_logic lab=keep_p7}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l202 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 1060 1790 2 0 {name=l203 sig_type=std_logic lab=keep_p8}
C {devices/lab_pin.sym} 1060 1760 2 0 {name=l204 sig_type=std_logic lab=vss}
T {} 1020 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1760 0 0 {name=MKR9 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1730 2 0 {name=l205 sig_type=std_logic lab=keep_p8}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l206 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 1320 1790 2 0 {name=l207 sig_type=std_logic lab=keep_p9}
C {devices/lab_pin.sym} 1320 1760 2 0 {name=l208 sig_type=std_logic lab=vss}
T {} 1280 1805 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=MKR10 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 2 0 {name=l209 sig_type=std_logic lab=keep_p9}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l210 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 20 2010 2 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1980 2 0 {name=l212 sig_type=std_logic lab=vss}
T {} -20 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1980 0 0 {name=MKN L=6 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1950 2 0 {name=l213 sig_type=std_logic lab=keep_n}
C {devices/lab_pin.sym} 240 1980 0 0 {name=l214 sig_type=std_logic lab=keep_n}
C {devices/lab_pin.sym} 280 2010 2 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1980 2 0 {name=l216 sig_type=std_logic lab=vss}
T {keeper of vbd and vbn: mkq copies the keeper's current into a copy of mn0 at its density, as m1 does into mn0, so vbd follows whatever vbl the keeper holds} 240 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1980 0 0 {name=MKQ L=12 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2010 2 0 {name=l217 sig_type=std_logic lab=keep_q}
C {devices/lab_pin.sym} 500 1980 0 0 {name=l218 sig_type=std_logic lab=vbl}
C {devices/lab_pin.sym} 540 1950 2 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 1980 2 0 {name=l220 sig_type=std_logic lab=vdd}
T {} 500 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 1980 0 0 {name=MKS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 2010 2 0 {name=l221 sig_type=std_logic lab=keep_q}
C {devices/lab_pin.sym} 760 1980 0 0 {name=l222 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 800 1950 2 0 {name=l223 sig_type=std_logic lab=keep_n}
C {devices/lab_pin.sym} 800 1980 2 0 {name=l224 sig_type=std_logic lab=vdd}
T {} 760 2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1980 0 0 {name=MKS3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1950 2 0 {name=l225 sig_type=std_logic lab=vbd}
C {devices/lab_pin.sym} 1020 1980 0 0 {name=l226 sig_type=std_logic lab=pd_local}
C {devices/lab_pin.sym} 1060 2010 2 0 {name=l227 sig_type=std_logic lab=keep_n}
C {devices/lab_pin.sym} 1060 1980 2 0 {name=l228 sig_type=std_logic lab=vss}
T {} 1020 2025 0 0 0.2 0.2 {}
