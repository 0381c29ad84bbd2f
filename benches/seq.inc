* ============================================================================
* seq.inc  Wake-up sequencer RTL in Icarus through d_cosim
* ============================================================================
* The sequencer sees pd and the gated clock clk_seq, and drives ready and
* int_rst (rst0, into the macro through RRST).

ATOD [pd clk_seq] [pd_d clk_d] seq_in
.model seq_in adc_bridge in_low='vdd/2' in_high='vdd/2' rise_delay=1p fall_delay=1p
ASEQ [pd_d clk_d] [ready_d rst_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/rotsa_seq.vvp"] delay=1p
ATOA [ready_d rst_d] [ready rst0] seq_out
.model seq_out dac_bridge out_low=0 out_high='vdd' t_rise=100p t_fall=100p
CRDY ready 0 10f
