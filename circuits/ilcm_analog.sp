* polyphase-ilcm analog top
* The blocks come from the netlist that includes this file.

.subckt ilcm_analog vdd vss ref_in clk_out clk_ctrl
+ coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ trk_trim5 trk_trim4 trk_trim3 trk_trim2 trk_trim1 trk_trim0
+ bias_en ring_en inj_en out_en
+ tdc3 tdc2 tdc1 tdc0 count4 count3 count2 count1 count0 bb

* reference path
xrefbuf vdd vss ref_in ref_b clk_ctrl refbuf
xpulsegen vdd vss vchain ref_b inj_en trk_trim5 trk_trim4 trk_trim3 trk_trim2 trk_trim1 trk_trim0 inj trk_clk pulsegen

* bias, DAC, regulator and ring
xbias vdd vss bias_en ring_en vbp bias
xdac vdd vss vbp coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine6 fine5 fine4 fine3 fine2 fine1 fine0 idac vring dac
xvreg vdd vss vbp bias_en idac vring vchain vreg
xring vdd vss vring ring_en inj trk_clk bb pa1 na1 pa2 na2 pa3 na3 pa4 na4 pbo nbo ring

* phase detection
xtdc vdd vss ref_b pa1 na1 pa2 na2 pa3 na3 pa4 na4 tdc3 tdc2 tdc1 tdc0 tdc
xcounter vdd vss clk_int ref_b count4 count3 count2 count1 count0 counter

* output
xoutbuf vdd vss vring pbo nbo out_en clk_out clk_int outbuf

* wire loads between blocks, 2 fF plus 0.1 fF/um of the planned route
cw_ref_b ref_b vss 14f
cw_inj inj vss 5f
cw_trk_clk trk_clk vss 5f
cw_vbp vbp vss 22f
cw_idac idac vss 6f
cw_vring vring vss 12f
cw_vchain vchain vss 6f
cw_pa1 pa1 vss 6f
cw_na1 na1 vss 6f
cw_pa2 pa2 vss 6f
cw_na2 na2 vss 6f
cw_pa3 pa3 vss 6f
cw_na3 na3 vss 6f
cw_pa4 pa4 vss 6f
cw_na4 na4 vss 6f
cw_pbo pbo vss 6f
cw_nbo nbo vss 6f
cw_clk_int clk_int vss 8f
cw_clk_ctrl clk_ctrl vss 12f
cw_bb bb vss 12f
cw_tdc3 tdc3 vss 12f
cw_tdc2 tdc2 vss 12f
cw_tdc1 tdc1 vss 12f
cw_tdc0 tdc0 vss 12f
cw_count4 count4 vss 12f
cw_count3 count3 vss 12f
cw_count2 count2 vss 12f
cw_count1 count1 vss 12f
cw_count0 count0 vss 12f
* logic outputs, about 100 um from the logic
cw_coarse5 coarse5 vss 12f
cw_coarse4 coarse4 vss 12f
cw_coarse3 coarse3 vss 12f
cw_coarse2 coarse2 vss 12f
cw_coarse1 coarse1 vss 12f
cw_coarse0 coarse0 vss 12f
cw_fine6 fine6 vss 12f
cw_fine5 fine5 vss 12f
cw_fine4 fine4 vss 12f
cw_fine3 fine3 vss 12f
cw_fine2 fine2 vss 12f
cw_fine1 fine1 vss 12f
cw_fine0 fine0 vss 12f
cw_trk_trim5 trk_trim5 vss 12f
cw_trk_trim4 trk_trim4 vss 12f
cw_trk_trim3 trk_trim3 vss 12f
cw_trk_trim2 trk_trim2 vss 12f
cw_trk_trim1 trk_trim1 vss 12f
cw_trk_trim0 trk_trim0 vss 12f
cw_bias_en bias_en vss 12f
cw_ring_en ring_en vss 12f
cw_inj_en inj_en vss 12f
cw_out_en out_en vss 12f
.ends ilcm_analog
