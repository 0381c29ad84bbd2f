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

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
Cwvinp  vinp     vss 5f $ estimated wire load
Cwvinn  vinn     vss 5f $ estimated wire load
Cwattp  attp     vss 3f $ estimated wire load
Cwattn  attn     vss 3f $ estimated wire load
Cwthp   thp      vss 3f $ estimated wire load
Cwthn   thn      vss 3f $ estimated wire load
Cwiop   iop      vss 5f $ estimated wire load
Cwion   ion      vss 5f $ estimated wire load
Cwcomp  clk_comp vss 5f $ estimated wire load
Cwth    clk_th   vss 5f $ estimated wire load
Cwdff   clk_dff  vss 5f $ estimated wire load
Cwq     q        vss 3f $ estimated wire load
Cwqb    qb       vss 3f $ estimated wire load
Cwd     d        vss 8f $ estimated wire load
Cwdb    db       vss 8f $ estimated wire load

.ends core
