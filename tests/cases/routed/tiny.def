VERSION 5.8 ;
DESIGN tiny ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 5 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 2300 2720 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 2760 2720 ) N ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 3220 2720 ) N ;
    - tie sky130_fd_sc_hd__conb_1 + SOURCE TIMING + PLACED ( 4140 2720 ) N ;
    - u\[1\]$x sky130_fd_sc_hd__inv_1 + PLACED ( 5060 2720 ) N ;
END COMPONENTS
END DESIGN
