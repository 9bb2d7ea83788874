* dh_macro_sim (the macro with its line loads), sequencer in d_cosim: one ID read, then the test mode on row 0
.include $ROOT/levels/dh_array.spice
.include $ROOT/levels/dh_macro_sim.spice

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vvlogic vlogic 0 {vlogic}
Btmon tmon 0 V=temper
Bvmon vmon 0 V=v(vdd_source)

* SEQUENCER
* START is taken at the first clock edge (1 us), and again 2 us after BUSY falls (70 us), which keeps the idle
* stretch between the two reads as long as the idle current figure was measured on. VOTE rises at
* t_vote, beyond the stop time, so both reads are a normal ID read and a single mask read.
* SYNC comes at t_sync, beyond the stop time too: the slot generator is the 128-bit deck's.
.param t_start1=0.5u t_start2=71.25u t_vote=1 t_sync=1
.include $ROOT/benches/cosim/sequencer_io.spice

* MACRO
XM vdd 0 trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 skl_en skr_en
+ wl_en0 wl_en1 wl_en2 wl_en3 wl_en4 wl_en5 wl_en6 wl_en7 blpre_n sae
+ q0 q1 q2 q3 q4 q5 q6 q7 dh_macro_sim

* SOLVER
* Without this option ngspice factors with its sparse solver here: at tt the run took 568 s, 150 s of it
* in factoring; with KLU 386 s and 39 s, for the same figures (two samples, run with each).
.options klu

.control
* d_cosim opens the vvp at the first analysis, from a path relative to this folder.
shell mkdir -p build/cosim
shell ln -sf $ROOT/build/cosim/dh_sequencer.vvp build/cosim/dh_sequencer.vvp
save v(tmon) v(vmon) v(clk) v(sdo) v(sdo_valid) v(busy) v(test) i(vdd)
save v(trig0) v(wl_en0) v(wl_en1) v(wl_en2) v(wl_en3) v(wl_en4) v(wl_en5) v(wl_en6) v(wl_en7)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(trig1) v(trig2) v(trig3) v(trig4) v(trig5) v(trig6) v(trig7) v(skl_en) v(skr_en) v(blpre_n) v(sae)
save v(xm.trign0_far) v(xm.trigp0_far) v(xm.trign1_far) v(xm.trigp1_far) v(xm.trign2_far) v(xm.trigp2_far) v(xm.trign3_far) v(xm.trigp3_far) v(xm.trign4_far) v(xm.trigp4_far) v(xm.trign5_far) v(xm.trigp5_far) v(xm.trign6_far) v(xm.trigp6_far) v(xm.trign7_far) v(xm.trigp7_far)
save v(xm.wl0_far) v(xm.wl1_far) v(xm.wl2_far) v(xm.wl3_far) v(xm.wl4_far) v(xm.wl5_far) v(xm.wl6_far) v(xm.wl7_far)
save v(xm.bl0_far) v(xm.blb0_far) v(xm.bl1_far) v(xm.blb1_far) v(xm.bl2_far) v(xm.blb2_far) v(xm.bl3_far) v(xm.blb3_far) v(xm.bl4_far) v(xm.blb4_far) v(xm.bl5_far) v(xm.blb5_far) v(xm.bl6_far) v(xm.blb6_far) v(xm.bl7_far) v(xm.blb7_far)
save v(xm.xarray.xr0c0.vl) v(xm.xarray.xr0c0.vr) v(xm.xarray.xr0c1.vl) v(xm.xarray.xr0c1.vr) v(xm.xarray.xr0c2.vl) v(xm.xarray.xr0c2.vr) v(xm.xarray.xr0c3.vl) v(xm.xarray.xr0c3.vr) v(xm.xarray.xr0c4.vl) v(xm.xarray.xr0c4.vr) v(xm.xarray.xr0c5.vl) v(xm.xarray.xr0c5.vr) v(xm.xarray.xr0c6.vl) v(xm.xarray.xr0c6.vr) v(xm.xarray.xr0c7.vl) v(xm.xarray.xr0c7.vr)
save v(xm.xarray.xr1c0.vl) v(xm.xarray.xr1c0.vr) v(xm.xarray.xr1c1.vl) v(xm.xarray.xr1c1.vr) v(xm.xarray.xr1c2.vl) v(xm.xarray.xr1c2.vr) v(xm.xarray.xr1c3.vl) v(xm.xarray.xr1c3.vr) v(xm.xarray.xr1c4.vl) v(xm.xarray.xr1c4.vr) v(xm.xarray.xr1c5.vl) v(xm.xarray.xr1c5.vr) v(xm.xarray.xr1c6.vl) v(xm.xarray.xr1c6.vr) v(xm.xarray.xr1c7.vl) v(xm.xarray.xr1c7.vr)
save v(xm.xarray.xr2c0.vl) v(xm.xarray.xr2c0.vr) v(xm.xarray.xr2c1.vl) v(xm.xarray.xr2c1.vr) v(xm.xarray.xr2c2.vl) v(xm.xarray.xr2c2.vr) v(xm.xarray.xr2c3.vl) v(xm.xarray.xr2c3.vr) v(xm.xarray.xr2c4.vl) v(xm.xarray.xr2c4.vr) v(xm.xarray.xr2c5.vl) v(xm.xarray.xr2c5.vr) v(xm.xarray.xr2c6.vl) v(xm.xarray.xr2c6.vr) v(xm.xarray.xr2c7.vl) v(xm.xarray.xr2c7.vr)
save v(xm.xarray.xr3c0.vl) v(xm.xarray.xr3c0.vr) v(xm.xarray.xr3c1.vl) v(xm.xarray.xr3c1.vr) v(xm.xarray.xr3c2.vl) v(xm.xarray.xr3c2.vr) v(xm.xarray.xr3c3.vl) v(xm.xarray.xr3c3.vr) v(xm.xarray.xr3c4.vl) v(xm.xarray.xr3c4.vr) v(xm.xarray.xr3c5.vl) v(xm.xarray.xr3c5.vr) v(xm.xarray.xr3c6.vl) v(xm.xarray.xr3c6.vr) v(xm.xarray.xr3c7.vl) v(xm.xarray.xr3c7.vr)
save v(xm.xarray.xr4c0.vl) v(xm.xarray.xr4c0.vr) v(xm.xarray.xr4c1.vl) v(xm.xarray.xr4c1.vr) v(xm.xarray.xr4c2.vl) v(xm.xarray.xr4c2.vr) v(xm.xarray.xr4c3.vl) v(xm.xarray.xr4c3.vr) v(xm.xarray.xr4c4.vl) v(xm.xarray.xr4c4.vr) v(xm.xarray.xr4c5.vl) v(xm.xarray.xr4c5.vr) v(xm.xarray.xr4c6.vl) v(xm.xarray.xr4c6.vr) v(xm.xarray.xr4c7.vl) v(xm.xarray.xr4c7.vr)
save v(xm.xarray.xr5c0.vl) v(xm.xarray.xr5c0.vr) v(xm.xarray.xr5c1.vl) v(xm.xarray.xr5c1.vr) v(xm.xarray.xr5c2.vl) v(xm.xarray.xr5c2.vr) v(xm.xarray.xr5c3.vl) v(xm.xarray.xr5c3.vr) v(xm.xarray.xr5c4.vl) v(xm.xarray.xr5c4.vr) v(xm.xarray.xr5c5.vl) v(xm.xarray.xr5c5.vr) v(xm.xarray.xr5c6.vl) v(xm.xarray.xr5c6.vr) v(xm.xarray.xr5c7.vl) v(xm.xarray.xr5c7.vr)
save v(xm.xarray.xr6c0.vl) v(xm.xarray.xr6c0.vr) v(xm.xarray.xr6c1.vl) v(xm.xarray.xr6c1.vr) v(xm.xarray.xr6c2.vl) v(xm.xarray.xr6c2.vr) v(xm.xarray.xr6c3.vl) v(xm.xarray.xr6c3.vr) v(xm.xarray.xr6c4.vl) v(xm.xarray.xr6c4.vr) v(xm.xarray.xr6c5.vl) v(xm.xarray.xr6c5.vr) v(xm.xarray.xr6c6.vl) v(xm.xarray.xr6c6.vr) v(xm.xarray.xr6c7.vl) v(xm.xarray.xr6c7.vr)
save v(xm.xarray.xr7c0.vl) v(xm.xarray.xr7c0.vr) v(xm.xarray.xr7c1.vl) v(xm.xarray.xr7c1.vr) v(xm.xarray.xr7c2.vl) v(xm.xarray.xr7c2.vr) v(xm.xarray.xr7c3.vl) v(xm.xarray.xr7c3.vr) v(xm.xarray.xr7c4.vl) v(xm.xarray.xr7c4.vr) v(xm.xarray.xr7c5.vl) v(xm.xarray.xr7c5.vr) v(xm.xarray.xr7c6.vl) v(xm.xarray.xr7c6.vr) v(xm.xarray.xr7c7.vl) v(xm.xarray.xr7c7.vr)
tran 20n 93u 0 1u
rusage all
write macro.raw all
.endc
.end
