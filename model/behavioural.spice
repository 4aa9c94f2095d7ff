* =============================================================================
* behavioural.spice   Behavioural stand-ins for the GRIFO analog cells
* =============================================================================

* Each subcircuit has the ports of its transistor cell. The ring and divider
* models stand in the loop bench's settling run, fitted at the corner, and
* every model serves the all-behavioural debugging deck. Logic levels follow
* the parameter vdd, and every digital model has explicit delays because the
* XSPICE defaults are 1 ns.

* -----------------------------------------------------------------------------
* Shared digital models
* -----------------------------------------------------------------------------

.model behav_adc   adc_bridge in_low={0.45*vdd} in_high={0.55*vdd}
+                  rise_delay=1p fall_delay=1p
.model behav_dac   dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                  t_rise=40p t_fall=40p
.model behav_dff   d_dff clk_delay=60p set_delay=60p reset_delay=60p
+                  rise_delay=1p fall_delay=1p
.model behav_count d_dff clk_delay=1p set_delay=1p reset_delay=1p
+                  rise_delay=1p fall_delay=1p
.model behav_and   d_and rise_delay=300p fall_delay=40p
.model behav_gate_and d_and rise_delay=5p fall_delay=5p
.model behav_gate_xor d_xor rise_delay=5p fall_delay=5p
.model behav_or    d_or  rise_delay=1p fall_delay=1p
.model behav_inv   d_inverter rise_delay=1p fall_delay=1p
.model behav_nand  d_nand rise_delay=1p fall_delay=1p
.model behav_delay d_buffer rise_delay=7n fall_delay=100p
.model behav_high  d_pullup
.model behav_low   d_pulldown

* -----------------------------------------------------------------------------
* Reference buffer
* -----------------------------------------------------------------------------

.subckt refbuf_behavioural ref_in en ref ref_clk vdd vss
cin   ref_in vss 50f
bref  ref     vss v = v(vdd,vss)*0.5*(1+tanh(v(ref_in)/10m))*0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/50m))
bclk  ref_clk vss v = v(ref,vss)
.ends refbuf_behavioural

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------

.subckt bias_behavioural en ibias_cp ibias_vco ibias_rep vdd vss
bcp   vdd ibias_cp  i = 10u*0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/50m))*tanh(v(vdd,ibias_cp)/0.2)
bvco  vdd ibias_vco i = 10u*0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/50m))*tanh(v(vdd,ibias_vco)/0.2)
brep  vdd ibias_rep i = 10u*0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/50m))*tanh(v(vdd,ibias_rep)/0.2)
.ends bias_behavioural

* -----------------------------------------------------------------------------
* Phase-frequency detector with offset window
* -----------------------------------------------------------------------------

* The reset path is the 300 ps rise delay of behav_and. The window is cleared
* by its own copy delayed 7 ns, so it opens exactly at the reference edge.
.subckt pfd_behavioural ref div en window_en up dn window late early vdd vss
abridge [ref div en window_en] [dref ddiv den dwinen] behav_adc
ahigh   one  behav_high
alow    zero behav_low

aup     one dref null reset dup nup behav_dff
adn     one ddiv null reset ddn ndn behav_dff
aboth   [dup ddn] both behav_and
aoff    den dis behav_inv
areset  [both dis] reset behav_or

aopen   [den dwinen] nopen behav_nand
awin    one dref null wreset dwin nwin behav_dff
alate   dwin dwindelay behav_delay
awreset [dwindelay nopen] wreset behav_or

aout    [dup ddn dwin zero zero] [up dn window late early] behav_dac
.ends pfd_behavioural

* -----------------------------------------------------------------------------
* Fine pump
* -----------------------------------------------------------------------------

.subckt cp_fine_behavioural up dn window cal_up cal_dn trim4 trim3 trim2 trim1 trim0 ibias vpump vdd vss
+ params: ileg=8.75u ioffset=8.75u
rbias ibias vss 60k
bcode code vss v = 16*u(v(trim4,vss)-0.5*v(vdd,vss)) + 8*u(v(trim3,vss)-0.5*v(vdd,vss))
+                + 4*u(v(trim2,vss)-0.5*v(vdd,vss)) + 2*u(v(trim1,vss)-0.5*v(vdd,vss))
+                + u(v(trim0,vss)-0.5*v(vdd,vss))
bup   vdd vpump i = ileg*v(code)*max(min(max(v(up,vss)/v(vdd,vss),0),1), u(v(cal_up,vss)-0.5*v(vdd,vss)))
+                 * tanh(v(vdd,vpump)/0.15)
bdn   vpump vss i = (ileg*max(min(max(v(dn,vss)/v(vdd,vss),0),1), u(v(cal_dn,vss)-0.5*v(vdd,vss)))
+                 + ioffset*min(max(v(window,vss)/v(vdd,vss),0),1)) * v(code) * tanh(v(vpump,vss)/0.15)
.ends cp_fine_behavioural

* -----------------------------------------------------------------------------
* Coarse pump
* -----------------------------------------------------------------------------

.subckt cp_coarse_behavioural up dn window en preset ibias vcoarse vc_low vc_high vdd vss
+ params: iup=20u ioffset=20u
rbias ibias vss 60k
ben   on vss v = u(v(en,vss)-0.5*v(vdd,vss))
bup   vdd vcoarse i = iup*v(on)*min(max(v(up,vss)/v(vdd,vss),0),1)*tanh(v(vdd,vcoarse)/0.15)
bdn   vcoarse vss i = v(on)*(iup*min(max(v(dn,vss)/v(vdd,vss),0),1) + ioffset*min(max(v(window,vss)/v(vdd,vss),0),1))
+                 * tanh(v(vcoarse,vss)/0.15)
bpre  vcoarse vss i = u(v(preset,vss)-0.5*v(vdd,vss))*(v(vcoarse,vss)-0.5*v(vdd,vss))/1k
blow  vc_low  vss v = v(vdd,vss)*0.5*(1+tanh((0.45-v(vcoarse,vss))/5m))
bhigh vc_high vss v = v(vdd,vss)*0.5*(1+tanh((v(vcoarse,vss)-v(vdd,vss)+0.5)/5m))
.ends cp_coarse_behavioural

* -----------------------------------------------------------------------------
* Loop filter
* -----------------------------------------------------------------------------

.subckt lpf_behavioural vpump vfine vcoarse vdd vss
r4    vdd    vpump   15.3k
r5    vpump  vss     15.3k
c2    vpump  vss     1p
r3    vpump  mid     1k
c3    mid    vss     0.5p
r6    mid    vfine   1k
c4    vfine  vss     0.25p
ccrs  vcoarse vss    60p
.ends lpf_behavioural

* -----------------------------------------------------------------------------
* Ring oscillator
* -----------------------------------------------------------------------------

* The ring is a phase integrator (d_osc) whose output clk is an event node,
* so its edges never set the analog time step. It must be joined to the
* divider model alone, and the integration is first order in the analog
* step, so the caller bounds the step. The band table is 330 to 1600 MHz in
* equal ratios with kf = 0.2 /V and kc = 0.45 /V of the frequency. A nonzero
* fcentre replaces the table by a line fitted to one band of the transistor
* ring (fcentre at vcentre and VDD/2, kc and kf in Hz/V).
.subckt vco_behavioural vcoarse vfine band3 band2 band1 band0 en ibias clk vdd vss
+ params: fcentre=0 vcentre=0.9 kc=0 kf=0
rbias ibias vss 60k
bband band vss v = 8*u(v(band3,vss)-0.5*v(vdd,vss)) + 4*u(v(band2,vss)-0.5*v(vdd,vss))
+                + 2*u(v(band1,vss)-0.5*v(vdd,vss)) + u(v(band0,vss)-0.5*v(vdd,vss))

* frequency in GHz, 1 Hz while disabled
bfreq freq vss v = max(u(v(en,vss)-0.5*v(vdd,vss)) * (fcentre > 0
+                ? 1e-9*(fcentre + kc*(v(vcoarse,vss)-vcentre) + kf*(v(vfine,vss)-0.5*v(vdd,vss)))
+                : 330e-3*pwr(1600/330, v(band)/15)
+                  * (1 + 0.45*(v(vcoarse,vss)-0.5*v(vdd,vss)) + 0.2*(v(vfine,vss)-0.5*v(vdd,vss)))),
+                1e-9)
aring freq clk ring_phase
.model ring_phase d_osc cntl_array=[0 100] freq_array=[1 100e9] duty_cycle=0.5
+                init_phase=0 rise_delay=1p fall_delay=1p
.ends vco_behavioural

* -----------------------------------------------------------------------------
* Multi-modulus divider
* -----------------------------------------------------------------------------

* A five-bit down counter on the ring's event clock reloads div_n when it
* reaches one, so its output pulse is one ring period wide and comes every
* div_n ring edges, delay after the edge that ends the count. delay is the
* transistor divider's own, modulo one ring period. It is built from XSPICE
* gates because Icarus allows one d_cosim instance per run, which the
* modulator takes.
.subckt mmd_behavioural clk div_n4 div_n3 div_n2 div_n1 div_n0 en fdiv vdd vss
+ params: delay=300p
abridge [en div_n4 div_n3 div_n2 div_n1 div_n0] [den n4 n3 n2 n1 n0] behav_adc
.model mmd_output d_and rise_delay={delay} fall_delay={delay}

* count register
aq0  next0 clk null null b0 nb0 behav_dff
aq1  next1 clk null null b1 nb1 behav_dff
aq2  next2 clk null null b2 nb2 behav_dff
aq3  next3 clk null null b3 nb3 behav_dff
aq4  next4 clk null null b4 nb4 behav_dff

* count minus one
ab2  [nb0 nb1]      borrow2 behav_gate_and
ab3  [borrow2 nb2]  borrow3 behav_gate_and
ab4  [borrow3 nb3]  borrow4 behav_gate_and
ad1  [b1 nb0]       d1 behav_gate_xor
ad2  [b2 borrow2]   d2 behav_gate_xor
ad3  [b3 borrow3]   d3 behav_gate_xor
ad4  [b4 borrow4]   d4 behav_gate_xor

* reload at one
atc  [b0 nb1 nb2 nb3 nb4] tc behav_gate_and
antc tc ntc behav_inv
al0  [tc n0] l0 behav_gate_and
al1  [tc n1] l1 behav_gate_and
al2  [tc n2] l2 behav_gate_and
al3  [tc n3] l3 behav_gate_and
al4  [tc n4] l4 behav_gate_and
ak0  [ntc nb0] k0 behav_gate_and
ak1  [ntc d1]  k1 behav_gate_and
ak2  [ntc d2]  k2 behav_gate_and
ak3  [ntc d3]  k3 behav_gate_and
ak4  [ntc d4]  k4 behav_gate_and
an0  [l0 k0] next0 behav_or
an1  [l1 k1] next1 behav_or
an2  [l2 k2] next2 behav_or
an3  [l3 k3] next3 behav_or
an4  [l4 k4] next4 behav_or

* output
apulse tc clk null null pulse npulse behav_count
aout   [pulse den] dfdiv mmd_output
adac   [dfdiv] [fdiv] behav_dac
.ends mmd_behavioural

* -----------------------------------------------------------------------------
* Output buffer
* -----------------------------------------------------------------------------

.subckt outbuf_behavioural in en out vdd vss
cin   in  vss 10f
bout  out vss v = v(vdd,vss)*min(max(v(in,vss)/v(vdd,vss),0),1)*u(v(en,vss)-0.5*v(vdd,vss))
.ends outbuf_behavioural
