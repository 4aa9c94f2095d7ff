* =============================================================================
* grifo_ana.spice   Analog top of the GRIFO loop
* =============================================================================

.subckt grifo_ana vdd vss pll_en ref_in clk_out ref_clk clk_div ana_en pfd_en pump_en
+ div_n4 div_n3 div_n2 div_n1 div_n0 band3 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 window_en cal_up cal_dn preset
+ late early vc_low vc_high

* -----------------------------------------------------------------------------
* Reference and bias
* -----------------------------------------------------------------------------

xrefbuf  ref_in pll_en ref ref_clk vdd vss                       refbuf
xbias    pll_en ibias_cp ibias_vco ibias_rep vdd vss             bias

* -----------------------------------------------------------------------------
* Detector, pumps and filter
* -----------------------------------------------------------------------------

xpfd     ref clk_div pfd_en window_en up dn window late early vdd vss pfd
xcpfine  up dn window cal_up cal_dn trim4 trim3 trim2 trim1 trim0 ibias_rep vpump vdd vss
+        cp_fine
xcpcoarse up dn window pump_en preset ibias_cp vcoarse vc_low vc_high vdd vss
+        cp_coarse
xlpf     vpump vfine vcoarse vdd vss                             lpf

* -----------------------------------------------------------------------------
* Oscillator, divider and output
* -----------------------------------------------------------------------------

xvco     vcoarse vfine band3 band2 band1 band0 ana_en ibias_vco vco_clk vdd vss
+        vco
xmmd     vco_clk div_n4 div_n3 div_n2 div_n1 div_n0 ana_en clk_div vdd vss
+        mmd
xoutbuf  vco_clk ana_en clk_out vdd vss                          outbuf

* -----------------------------------------------------------------------------
* Wire loads between cells
* -----------------------------------------------------------------------------

cw_ref       ref        vss  20f
cw_ref_clk   ref_clk    vss  20f
cw_ibias_cp  ibias_cp   vss  20f
cw_ibias_vco ibias_vco  vss  20f
cw_ibias_rep ibias_rep  vss  20f
cw_up        up         vss  20f
cw_dn        dn         vss  20f
cw_window    window     vss  20f
cw_late      late       vss  20f
cw_early     early      vss  20f
cw_vpump     vpump      vss  20f
cw_vfine     vfine      vss  20f
cw_vcoarse   vcoarse    vss  20f
cw_vc_low    vc_low     vss  20f
cw_vc_high   vc_high    vss  20f
cw_vco_clk   vco_clk    vss  20f
cw_clk_div   clk_div    vss  20f

.ends grifo_ana
