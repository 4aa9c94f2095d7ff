* =============================================================================
* mash_cosim.spice   grifo_mash in the loop through d_cosim
* =============================================================================

* The model grifo_mash_rtl is defined by the caller. It names the wrapper that
* make rtl compiles (build/rtl/grifo_mash_cosim.vvp) and the run settings, and
* its delay stands for clk_div to div_n of the mapped logic (0.7 ns at tt).
* ngspice lowers the case of every sim_args string and runs on silently when
* vvp finds no file, so the path must be lowercase and the log must hold the
* wrapper's "note: grifo_mash_cosim" line.
*
*   .model grifo_mash_rtl d_cosim simulation="ivlng" delay=700p
*   + sim_args=["./grifo_mash_cosim.vvp" "+nint=14" "+nfrac=314573" "+frac_en=1" "+dither=0"]
*
* The bridge levels follow the parameter vdd.

.subckt mash_cosim fdiv div_n4 div_n3 div_n2 div_n1 div_n0 vdd vss

* -----------------------------------------------------------------------------
* Clock into the logic
* -----------------------------------------------------------------------------

xclk    fdiv vss vss vdd vdd clk_a  sky130_fd_sc_hd__buf_1
cclk    clk_a vss  20f

* Both thresholds are placed at vdd/2. A band between them passes the clock
* through the unknown state, and Icarus takes 0-x and x-1 as two rising edges.
aclk    [clk_a] [clk_d]  mash_adc
.model  mash_adc  adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                             rise_delay=10p fall_delay=10p)

* -----------------------------------------------------------------------------
* Modulator
* -----------------------------------------------------------------------------

amash   [clk_d] [n4_d n3_d n2_d n1_d n0_d]  grifo_mash_rtl

* -----------------------------------------------------------------------------
* Ratio out to the divider
* -----------------------------------------------------------------------------

adac    [n4_d n3_d n2_d n1_d n0_d] [n4_a n3_a n2_a n1_a n0_a]  mash_dac
.model  mash_dac  dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                             t_rise=100p t_fall=100p)

xn4     n4_a vss vss vdd vdd div_n4  sky130_fd_sc_hd__buf_2
xn3     n3_a vss vss vdd vdd div_n3  sky130_fd_sc_hd__buf_2
xn2     n2_a vss vss vdd vdd div_n2  sky130_fd_sc_hd__buf_2
xn1     n1_a vss vss vdd vdd div_n1  sky130_fd_sc_hd__buf_2
xn0     n0_a vss vss vdd vdd div_n0  sky130_fd_sc_hd__buf_2

.ends mash_cosim
