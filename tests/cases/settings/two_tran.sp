* two_tran.sp  deck with a tran line twice
V1 a 0 1
R1 a 0 1k
.control
tran 250p 1u
tran 250p 2u
.endc
.end
