module tiny (a,
    y,
    z);
 input a;
 output y;
 output z;

 wire n1;
 wire \bus[0] ;

 sky130_fd_sc_hd__inv_1 _1_ (.A(a),
    .Y(\bus[0] ));
 sky130_fd_sc_hd__inv_1 \u[1]$x  (.Y(y),
    .A(\bus[0] ));
 sky130_fd_sc_hd__conb_1 tie (.HI(n1));
 assign z = n1;
endmodule
