* dh_macro_sim (the macro with its line loads), sequencer in d_cosim: the vote read's first row
* The vote read generates row 0 five times back to back and shifts out each column's majority. The
* transistors are noiseless, so the five generations must latch the same state; the deck shows that
* they do, that the sequencer's majority equals it, and the supply energy of one row's vote read.
.include $ROOT/levels/dh_array.spice
.include $ROOT/levels/dh_macro_sim.spice

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vvlogic vlogic 0 {vlogic}
Btmon tmon 0 V=temper
Bvmon vmon 0 V=v(vdd_source)

* SEQUENCER
* START is taken at the first clock edge (1 us) with VOTE high and TEST low. t_start2 lies beyond the
* stop time, so there is no second read and TEST stays low. VOTE rises at 0.4 us, before that edge.
* Row 0's five generations end at the edge at 26 us, row 1's first trigger rises at 27 us and row 0's
* majority is on sdo in the cycles that end at 27 to 34 us; the run stops at 34.5 us.
* SYNC comes at t_sync, beyond the stop time: the slot generator is the 128-bit deck's.
.param t_start1=0.5u t_start2=1 t_vote=0.4u t_sync=1
.include $ROOT/benches/cosim/sequencer_io.spice

* MACRO
XM vdd 0 trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 skl_en skr_en
+ wl_en0 wl_en1 wl_en2 wl_en3 wl_en4 wl_en5 wl_en6 wl_en7 blpre_n sae
+ q0 q1 q2 q3 q4 q5 q6 q7 dh_macro_sim

* SOLVER
* KLU, as in the macro deck, which measured it about 1.5 times faster than the sparse solver here.
.options klu

.control
* d_cosim opens the vvp at the first analysis, from a path relative to this folder.
shell mkdir -p build/cosim
shell ln -sf $ROOT/build/cosim/dh_sequencer.vvp build/cosim/dh_sequencer.vvp
save v(tmon) v(vmon) v(clk) v(sdo) v(sdo_valid) v(busy) v(test) v(vote) i(vdd)
save v(trig0) v(trig1) v(wl_en0) v(wl_en1) v(sae) v(blpre_n) v(skl_en) v(skr_en)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(xm.xarray.xr0c0.vl) v(xm.xarray.xr0c0.vr) v(xm.xarray.xr0c1.vl) v(xm.xarray.xr0c1.vr) v(xm.xarray.xr0c2.vl) v(xm.xarray.xr0c2.vr) v(xm.xarray.xr0c3.vl) v(xm.xarray.xr0c3.vr) v(xm.xarray.xr0c4.vl) v(xm.xarray.xr0c4.vr) v(xm.xarray.xr0c5.vl) v(xm.xarray.xr0c5.vr) v(xm.xarray.xr0c6.vl) v(xm.xarray.xr0c6.vr) v(xm.xarray.xr0c7.vl) v(xm.xarray.xr0c7.vr)
tran 20n 34.5u 0 1u
rusage all
write vote.raw all
.endc
.end
