VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rotsa_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 46350 46350 ) ;
NETS 4 ;
    - _00_ ( int_rst$_DFF_PP1_ D ) ( _62_ Y ) + USE SIGNAL
      + ROUTED met2 ( 34270 20570 ) ( * 22270 )
      NEW li1 ( 34270 20570 ) L1M1_PR_MR
      NEW met1 ( 34270 22270 ) M1M2_PR ;
    - clk ( PIN clk ) ( clkbuf_0_clk A ) + USE CLOCK ;
    - count\[3\] ( count\[3\]$_DFFE_PP0P_ Q ) ( _44_ A_N ) ( _68_ A ) + USE SIGNAL
      + ROUTED met1 ( 13110 32130 ) ( 13340 * )
      NEW li1 ( 13340 32130 ) L1M1_PR_MR ;
    - open ( clkload0 X ) + USE SIGNAL ;
END NETS
END DESIGN
