* bench.sp  Deck assembly case for the pd bench
.include part.inc
.param tstop = 1u
ASEQ [a] [b] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/rotsa_seq.vvp"] delay=1p
.end
