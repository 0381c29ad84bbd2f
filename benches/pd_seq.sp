* pd_seq.sp  Routed sequencer cells on the clk_seq and pd the macro delivered

* ============================================================================
* Replayed drive
* ============================================================================
* python/rotsa/powerdown.py appends VCLK and VPD, PWL sources that replay
* within 20 mV the clk_seq at the macro's pin and the pd after its 50 Ohm that
* benches/pd.sp recorded, and sets tstop to that run's stop time. The cells
* draw from their own supply so that their current stands apart.

.param tstop = 6.3u
.csparam pd_stop_s = {tstop}

VSEQ vdd 0 {vdd}

* ============================================================================
* Sequencer, routed, as the kit's standard cells
* ============================================================================
* Generated from the flow's netlist by make. int_rst goes nowhere here: the
* macro took the RTL's copy in the loop run.

.include ../build/seq/rotsa_seq.spice

XSEQ clk_seq pd int_rst ready vdd 0 rotsa_seq
CRDY ready 0 10f

* ============================================================================
* Records
* ============================================================================
* Every corner of the replayed drive is a breakpoint, so the step may grow
* to 5 ns where the drive is flat. KLU, as this deck runs no .noise.

.options klu

.control
set num_threads=1
save v(clk_seq) v(pd) v(int_rst) v(ready) i(vseq)
tran 250p $&pd_stop_s 0 5n

set wr_singlescale
set wr_vecnames
wrdata pd_seq.txt v(clk_seq) v(pd) v(int_rst) v(ready) i(vseq)
.endc

.end
