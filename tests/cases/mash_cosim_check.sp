mash_cosim check, 50 MHz divider clock, nint 14 nfrac 314573
* =============================================================================
* mash_cosim_check.sp   grifo_mash through d_cosim against kit cells
* =============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/mash_cosim.spice

.param vdd=1.8
.temp 27
.option method=trap

* -----------------------------------------------------------------------------
* Logic and settings
* -----------------------------------------------------------------------------

.model grifo_mash_rtl d_cosim simulation="ivlng" delay=700p
+ sim_args=["./grifo_mash_cosim.vvp" "+nint=14" "+nfrac=314573" "+frac_en=1" "+dither=0"]

* -----------------------------------------------------------------------------
* Divider clock from a kit inverter
* -----------------------------------------------------------------------------

vsup   vdd 0 {vdd}
vclk   clk_in 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
xclk   clk_in 0 0 vdd vdd fdiv sky130_fd_sc_hd__inv_1

xmash  fdiv div_n4 div_n3 div_n2 div_n1 div_n0 vdd 0 mash_cosim

* -----------------------------------------------------------------------------
* Divider inputs as load
* -----------------------------------------------------------------------------

xload4 div_n4 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
xload3 div_n3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
xload2 div_n2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xload1 div_n1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload0 div_n0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
cw4    div_n4 0 20f
cw3    div_n3 0 20f
cw2    div_n2 0 20f
cw1    div_n1 0 20f
cw0    div_n0 0 20f

.control
set num_threads=1
tran 5p 2u 0 100p
wrdata mash_cosim.dat v(fdiv) v(div_n4) v(div_n3) v(div_n2) v(div_n1) v(div_n0)
.endc

.end
