* ============================================================================
* mmd.spice   multi-modulus divider, moduli 4 to 31
* ============================================================================

.subckt mmd clk div_n4 div_n3 div_n2 div_n1 div_n0 en fdiv vdd vss

* ----------------------------------------------------------------------------
* 2/3 cell chain
* ----------------------------------------------------------------------------
* Every cell decides when it leaves state 0 with mod_in high. Cell 0 takes
* its bit at that edge, cells 1 to 3 one clock of their own later. A cell
* whose ext is high stays in its decision state with mod_out high, which
* shortens the chain below it: cell 2 runs for moduli 8 to 31 and cell 3
* for 16 to 31.
xcell0 clk  p0 mod1 mod0 out0            vdd vss div23_tspc
xcell1 out0 p1 mod2 mod1 out1 vss        vdd vss div23
xcell2 out1 p2 mod3 mod2 out2 ext2       vdd vss div23
xcell3 out2 p3 vdd  mod3 out3 ext3       vdd vss div23

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* fdiv is low for one input period from each decision of cell 0, and its
* rising edge carries the timing. en low holds it low.
xen_inv   en               vss vss vdd vdd en_b    sky130_fd_sc_hd__inv_1
xout_gate mod0 en_b        vss vss vdd vdd fdiv_i  sky130_fd_sc_hd__nor2_2
xout_buf  fdiv_i           vss vss vdd vdd fdiv    sky130_fd_sc_hd__clkbuf_4

* ----------------------------------------------------------------------------
* Modulus register
* ----------------------------------------------------------------------------
* One register, loaded a buffer delay (about 0.3 ns) after the fdiv rising
* edge, so div_n must be stable 3 ns after one fdiv edge and hold until
* 0.5 ns after the next. The last cell to read the old word (cell 1) does
* so one input period before that edge. A modulus presented after fdiv edge
* j sets the interval from edge j+2 to edge j+3.
*
* The first new read comes (N-3) input periods after the fdiv edge for
* cells 1 and 2, N being the modulus in force, and (N-7) periods after it
* for cell 3. A modulus of 16 or more must therefore follow one of 9 or
* more: after 8 the single period is too short at ss and 1200 MHz, after
* 9 the two periods hold. The modulator's steps of -3 to +4 around 10 to
* 20 never break this.
xload_buf fdiv             vss vss vdd vdd load    sky130_fd_sc_hd__buf_1
xr4 load div_n4            vss vss vdd vdd n4      sky130_fd_sc_hd__dfxtp_1
xr3 load div_n3            vss vss vdd vdd p3      sky130_fd_sc_hd__dfxtp_1
xr2 load div_n2            vss vss vdd vdd p2      sky130_fd_sc_hd__dfxtp_1
xr1 load div_n1            vss vss vdd vdd p1      sky130_fd_sc_hd__dfxtp_1
xr0 load div_n0            vss vss vdd vdd p0      sky130_fd_sc_hd__dfxtp_1

* ----------------------------------------------------------------------------
* Chain length
* ----------------------------------------------------------------------------
xext3 n4                   vss vss vdd vdd ext3    sky130_fd_sc_hd__inv_1
xext2 n4 p3                vss vss vdd vdd ext2    sky130_fd_sc_hd__nor2_1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cw_out0   out0   vss 20f
cw_out1   out1   vss 20f
cw_out2   out2   vss 20f
cw_out3   out3   vss 20f
cw_mod0   mod0   vss 20f
cw_mod1   mod1   vss 20f
cw_mod2   mod2   vss 20f
cw_mod3   mod3   vss 20f
cw_en_b   en_b   vss 20f
cw_fdiv_i fdiv_i vss 20f
cw_load   load   vss 20f
cw_n4     n4     vss 20f
cw_p3     p3     vss 20f
cw_p2     p2     vss 20f
cw_p1     p1     vss 20f
cw_p0     p0     vss 20f
cw_ext3   ext3   vss 20f
cw_ext2   ext2   vss 20f

.ends mmd
