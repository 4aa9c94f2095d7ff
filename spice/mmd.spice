* ============================================================================
* mmd.spice   multi-modulus divider, moduli 4 to 31
* ============================================================================

.subckt mmd clk div_n4 div_n3 div_n2 div_n1 div_n0 en fdiv vdd vss

* ----------------------------------------------------------------------------
* Enable and input clock
* ----------------------------------------------------------------------------
xen_inv   en                     vss vss vdd vdd en_b     sky130_fd_sc_hd__inv_1
xclk_gate clk en                 vss vss vdd vdd clk0     sky130_fd_sc_hd__and2_4

* ----------------------------------------------------------------------------
* 2/3 cell chain
* ----------------------------------------------------------------------------
* Cells 2 and 3 are held (mod_in and ext both high) while the chain is
* shorter than them. A held cell sits at out = p with swallow and mod_out
* cleared, which is the state a running cell has just after the edge that
* follows its own decision, so the chain can grow by one cell at any cycle.
xcell0 clk0 p0   mod1   mod0 out0       vdd vss div23_tspc
xcell1 out0 p1   min1   mod1 out1 ext1  vdd vss div23
xcell2 out1 p2c  min2   mod2 out2 ext2  vdd vss div23
xcell3 out2 p3c  hold3  mod3 out3 vdd   vdd vss div23

* cell 1 held only while disabled
xmin1 mod2 act1 en_b             vss vss vdd vdd min1     sky130_fd_sc_hd__a21o_1
xmin2 mod3 act2 hold2            vss vss vdd vdd min2     sky130_fd_sc_hd__a21o_1
xext2 act2_b hold2               vss vss vdd vdd ext2     sky130_fd_sc_hd__or2_1
xext1 act1_b                     vss vss vdd vdd ext1     sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
xout_gate mod0 en_b              vss vss vdd vdd fdiv_i   sky130_fd_sc_hd__nor2_2
xout_buf  fdiv_i                 vss vss vdd vdd fdiv     sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Modulus pipeline
* ----------------------------------------------------------------------------
* Stage 1 samples div_n a delay-cell later than the fdiv edge, because div_n
* may settle as late as 3 ns after that edge and a cycle at modulus 4 and
* 1200 MHz is only 3.3 ns long. div_n must therefore hold for 0.6 ns after
* the fdiv rising edge. A modulus presented after edge j sets the interval
* from edge j+3 to edge j+4.
xsample_dly fdiv                 vss vss vdd vdd fdiv_d   sky130_fd_sc_hd__clkdlybuf4s25_1
xs4 fdiv_d div_n4 en             vss vss vdd vdd s4       sky130_fd_sc_hd__dfrtp_1
xs3 fdiv_d div_n3 en             vss vss vdd vdd s3       sky130_fd_sc_hd__dfrtp_1
xs2 fdiv_d div_n2 en             vss vss vdd vdd s2       sky130_fd_sc_hd__dfrtp_1
xs1 fdiv_d div_n1 en             vss vss vdd vdd s1       sky130_fd_sc_hd__dfrtp_1
xs0 fdiv_d div_n0 en             vss vss vdd vdd s0       sky130_fd_sc_hd__dfrtp_1

* Stage 2 loads on mod0 rising, just after cell 0 has taken its p for the
* cycle and before any cell decides the next one (two input periods later).
xload_buf mod0                   vss vss vdd vdd load     sky130_fd_sc_hd__buf_2
xp4 load s4 en                   vss vss vdd vdd p4       sky130_fd_sc_hd__dfrtp_1
xp3 load s3 en                   vss vss vdd vdd p3       sky130_fd_sc_hd__dfrtp_1
xp2 load s2 en                   vss vss vdd vdd p2       sky130_fd_sc_hd__dfrtp_1
xp1 load s1 en                   vss vss vdd vdd p1       sky130_fd_sc_hd__dfrtp_1
xp0 load s0 en                   vss vss vdd vdd p0       sky130_fd_sc_hd__dfrtp_1

* ----------------------------------------------------------------------------
* Chain length
* ----------------------------------------------------------------------------
* Cell 2 runs for moduli 8 to 31 and cell 3 for 16 to 31. The change takes
* effect on the mod_out rising edge of the lower cell, and the new cell is
* released on the following falling edge of its clock.
xge8  p4 p3                      vss vss vdd vdd ge8      sky130_fd_sc_hd__or2_1
xact1 mod1 ge8 en                vss vss vdd vdd act1 act1_b sky130_fd_sc_hd__dfrbp_1
xact2 mod2 p4 en                 vss vss vdd vdd act2 act2_b sky130_fd_sc_hd__dfrbp_1
xrel2 out1 act1 en               vss vss vdd vdd rel2     sky130_fd_sc_hd__dfrtn_1
xrel3 out2 act2 en               vss vss vdd vdd rel3     sky130_fd_sc_hd__dfrtn_1
xhold2 rel2                      vss vss vdd vdd hold2    sky130_fd_sc_hd__inv_1
xhold3 rel3                      vss vss vdd vdd hold3    sky130_fd_sc_hd__inv_1

* A held cell takes its p from the copy made when the chain grew, since the
* pipeline may move on before the release. The select is delayed so that the
* hold ends before p changes.
xpa2 mod1 p2 en                  vss vss vdd vdd pa2      sky130_fd_sc_hd__dfrtp_1
xpa3 mod2 p3 en                  vss vss vdd vdd pa3      sky130_fd_sc_hd__dfrtp_1
xsel2 hold2                      vss vss vdd vdd sel2     sky130_fd_sc_hd__dlygate4sd3_1
xsel3 hold3                      vss vss vdd vdd sel3     sky130_fd_sc_hd__dlygate4sd3_1
xpc2 p2 pa2 sel2                 vss vss vdd vdd p2c      sky130_fd_sc_hd__mux2_1
xpc3 p3 pa3 sel3                 vss vss vdd vdd p3c      sky130_fd_sc_hd__mux2_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_en_b   en_b   vss 20f
cw_clk0   clk0   vss 20f
cw_out0   out0   vss 20f
cw_out1   out1   vss 20f
cw_out2   out2   vss 20f
cw_out3   out3   vss 20f
cw_mod0   mod0   vss 20f
cw_mod1   mod1   vss 20f
cw_mod2   mod2   vss 20f
cw_mod3   mod3   vss 20f
cw_min1   min1   vss 20f
cw_min2   min2   vss 20f
cw_ext1   ext1   vss 20f
cw_ext2   ext2   vss 20f
cw_fdiv_i fdiv_i vss 20f
cw_fdiv_d fdiv_d vss 20f
cw_load   load   vss 20f
cw_s4     s4     vss 20f
cw_s3     s3     vss 20f
cw_s2     s2     vss 20f
cw_s1     s1     vss 20f
cw_s0     s0     vss 20f
cw_p4     p4     vss 20f
cw_p3     p3     vss 20f
cw_p2     p2     vss 20f
cw_p1     p1     vss 20f
cw_p0     p0     vss 20f
cw_ge8    ge8    vss 20f
cw_act1   act1   vss 20f
cw_act1_b act1_b vss 20f
cw_act2   act2   vss 20f
cw_act2_b act2_b vss 20f
cw_rel2   rel2   vss 20f
cw_rel3   rel3   vss 20f
cw_hold2  hold2  vss 20f
cw_hold3  hold3  vss 20f
cw_pa2    pa2    vss 20f
cw_pa3    pa3    vss 20f
cw_sel2   sel2   vss 20f
cw_sel3   sel3   vss 20f
cw_p2c    p2c    vss 20f
cw_p3c    p3c    vss 20f

.ends mmd
