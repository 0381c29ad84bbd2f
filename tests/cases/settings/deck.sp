* deck.sp  deck with one tran line and a PULSE clock
V1 vdd 0 1.8
VCLK clk0 0 pulse(0 {vdd} 0 100p 100p {tper/2 - 100p} {tper})
RCLK clk0 clk 50
.control
set num_threads=1
tran 250p 9.13890625u
.endc
.end
