* ============================================================================
* core.spice  Fast-loop core: att, th, gm, comp, dff, clkbuf
* ============================================================================

.subckt core vinp vinn iop ion d db clk clk_seq pd ibth ibgm vcm rstb vdd vss

* ----------------------------------------------------------------------------
* Clock drivers
* ----------------------------------------------------------------------------
Xclkbuf clk pd clk_comp clk_th clk_dff clk_seq vdd vss clkbuf

* ----------------------------------------------------------------------------
* Fast loop: attenuator, track-and-hold, transconductor
* ----------------------------------------------------------------------------
Xatt vinp vinn attp attn vcm vdd vss att
Xth  attp attn thp thn clk_th ibth pd vdd vss th
Xgm  thp thn iop ion vcm ibgm pd vdd vss gm

* ----------------------------------------------------------------------------
* Quantizer and retiming
* ----------------------------------------------------------------------------
Xcomp vinp vinn clk_comp q qb vdd vss comp
Xdff  q clk_dff rstb d db vdd vss dff

.ends core
