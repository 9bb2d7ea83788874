* dh_macro128_sim (the 128-bit macro with its line loads), sequencer at 16 rows in d_cosim: one ID read
.include $ROOT/levels/dh_array128.spice
.include $ROOT/levels/dh_macro128_sim.spice

* SUPPLIES
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vvlogic vlogic 0 {vlogic}
Btmon tmon 0 V=temper
Bvmon vmon 0 V=v(vdd_source)

* SEQUENCER
* START is taken at the first clock edge (1 us); the ID read's 133 cycles end at 134 us. t_start2 and
* t_vote lie beyond the stop time, so there is no second read and TEST and VOTE stay low. DONE rises
* at 134 us and the slot generator's seed register takes the read's bits at the next edge, 135 us. The
* radio's SYNC, high from 135.5 us, is taken at the edge at 136 us, and SLOT is read half a cycle later;
* no FRAME is sent, since a hop of up to 256 cycles would double the deck.
.param t_start1=0.5u t_start2=1 t_vote=1 t_sync=135.5u
.include $ROOT/benches/cosim/sequencer_io16.spice

* MACRO
XM vdd 0 trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 trig8 trig9 trig10 trig11 trig12 trig13 trig14 trig15 skl_en skr_en
+ wl_en0 wl_en1 wl_en2 wl_en3 wl_en4 wl_en5 wl_en6 wl_en7 wl_en8 wl_en9 wl_en10 wl_en11 wl_en12 wl_en13 wl_en14 wl_en15 blpre_n sae
+ q0 q1 q2 q3 q4 q5 q6 q7 dh_macro128_sim

* SOLVER
* KLU, as in the 64-bit macro deck.
.options klu

.control
* d_cosim opens the vvp at the first analysis, from a path relative to this folder.
shell mkdir -p build/cosim
shell ln -sf $ROOT/build/cosim/dh_sequencer16.vvp build/cosim/dh_sequencer16.vvp
save v(tmon) v(vmon) v(clk) v(sdo) v(sdo_valid) v(busy) v(test) i(vdd)
save v(sync) v(slot_valid) v(slot_err) v(slot0) v(slot1) v(slot2) v(slot3) v(slot4) v(slot5) v(slot6) v(slot7) v(slot8)
save v(trig0) v(trig1) v(trig2) v(trig3) v(trig4) v(trig5) v(trig6) v(trig7) v(trig8) v(trig9) v(trig10) v(trig11) v(trig12) v(trig13) v(trig14) v(trig15) v(skl_en) v(skr_en) v(blpre_n) v(sae)
save v(wl_en0) v(wl_en1) v(wl_en2) v(wl_en3) v(wl_en4) v(wl_en5) v(wl_en6) v(wl_en7) v(wl_en8) v(wl_en9) v(wl_en10) v(wl_en11) v(wl_en12) v(wl_en13) v(wl_en14) v(wl_en15)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(xm.trign0_far) v(xm.trigp0_far) v(xm.trign1_far) v(xm.trigp1_far) v(xm.trign2_far) v(xm.trigp2_far) v(xm.trign3_far) v(xm.trigp3_far) v(xm.trign4_far) v(xm.trigp4_far) v(xm.trign5_far) v(xm.trigp5_far) v(xm.trign6_far) v(xm.trigp6_far) v(xm.trign7_far) v(xm.trigp7_far)
save v(xm.trign8_far) v(xm.trigp8_far) v(xm.trign9_far) v(xm.trigp9_far) v(xm.trign10_far) v(xm.trigp10_far) v(xm.trign11_far) v(xm.trigp11_far) v(xm.trign12_far) v(xm.trigp12_far) v(xm.trign13_far) v(xm.trigp13_far) v(xm.trign14_far) v(xm.trigp14_far) v(xm.trign15_far) v(xm.trigp15_far)
save v(xm.wl0_far) v(xm.wl1_far) v(xm.wl2_far) v(xm.wl3_far) v(xm.wl4_far) v(xm.wl5_far) v(xm.wl6_far) v(xm.wl7_far) v(xm.wl8_far) v(xm.wl9_far) v(xm.wl10_far) v(xm.wl11_far) v(xm.wl12_far) v(xm.wl13_far) v(xm.wl14_far) v(xm.wl15_far)
save v(xm.bl0_far) v(xm.blb0_far) v(xm.bl1_far) v(xm.blb1_far) v(xm.bl2_far) v(xm.blb2_far) v(xm.bl3_far) v(xm.blb3_far) v(xm.bl4_far) v(xm.blb4_far) v(xm.bl5_far) v(xm.blb5_far) v(xm.bl6_far) v(xm.blb6_far) v(xm.bl7_far) v(xm.blb7_far)
save v(xm.xarray.xr0c0.vl) v(xm.xarray.xr0c0.vr) v(xm.xarray.xr0c1.vl) v(xm.xarray.xr0c1.vr) v(xm.xarray.xr0c2.vl) v(xm.xarray.xr0c2.vr) v(xm.xarray.xr0c3.vl) v(xm.xarray.xr0c3.vr) v(xm.xarray.xr0c4.vl) v(xm.xarray.xr0c4.vr) v(xm.xarray.xr0c5.vl) v(xm.xarray.xr0c5.vr) v(xm.xarray.xr0c6.vl) v(xm.xarray.xr0c6.vr) v(xm.xarray.xr0c7.vl) v(xm.xarray.xr0c7.vr)
save v(xm.xarray.xr1c0.vl) v(xm.xarray.xr1c0.vr) v(xm.xarray.xr1c1.vl) v(xm.xarray.xr1c1.vr) v(xm.xarray.xr1c2.vl) v(xm.xarray.xr1c2.vr) v(xm.xarray.xr1c3.vl) v(xm.xarray.xr1c3.vr) v(xm.xarray.xr1c4.vl) v(xm.xarray.xr1c4.vr) v(xm.xarray.xr1c5.vl) v(xm.xarray.xr1c5.vr) v(xm.xarray.xr1c6.vl) v(xm.xarray.xr1c6.vr) v(xm.xarray.xr1c7.vl) v(xm.xarray.xr1c7.vr)
save v(xm.xarray.xr2c0.vl) v(xm.xarray.xr2c0.vr) v(xm.xarray.xr2c1.vl) v(xm.xarray.xr2c1.vr) v(xm.xarray.xr2c2.vl) v(xm.xarray.xr2c2.vr) v(xm.xarray.xr2c3.vl) v(xm.xarray.xr2c3.vr) v(xm.xarray.xr2c4.vl) v(xm.xarray.xr2c4.vr) v(xm.xarray.xr2c5.vl) v(xm.xarray.xr2c5.vr) v(xm.xarray.xr2c6.vl) v(xm.xarray.xr2c6.vr) v(xm.xarray.xr2c7.vl) v(xm.xarray.xr2c7.vr)
save v(xm.xarray.xr3c0.vl) v(xm.xarray.xr3c0.vr) v(xm.xarray.xr3c1.vl) v(xm.xarray.xr3c1.vr) v(xm.xarray.xr3c2.vl) v(xm.xarray.xr3c2.vr) v(xm.xarray.xr3c3.vl) v(xm.xarray.xr3c3.vr) v(xm.xarray.xr3c4.vl) v(xm.xarray.xr3c4.vr) v(xm.xarray.xr3c5.vl) v(xm.xarray.xr3c5.vr) v(xm.xarray.xr3c6.vl) v(xm.xarray.xr3c6.vr) v(xm.xarray.xr3c7.vl) v(xm.xarray.xr3c7.vr)
save v(xm.xarray.xr4c0.vl) v(xm.xarray.xr4c0.vr) v(xm.xarray.xr4c1.vl) v(xm.xarray.xr4c1.vr) v(xm.xarray.xr4c2.vl) v(xm.xarray.xr4c2.vr) v(xm.xarray.xr4c3.vl) v(xm.xarray.xr4c3.vr) v(xm.xarray.xr4c4.vl) v(xm.xarray.xr4c4.vr) v(xm.xarray.xr4c5.vl) v(xm.xarray.xr4c5.vr) v(xm.xarray.xr4c6.vl) v(xm.xarray.xr4c6.vr) v(xm.xarray.xr4c7.vl) v(xm.xarray.xr4c7.vr)
save v(xm.xarray.xr5c0.vl) v(xm.xarray.xr5c0.vr) v(xm.xarray.xr5c1.vl) v(xm.xarray.xr5c1.vr) v(xm.xarray.xr5c2.vl) v(xm.xarray.xr5c2.vr) v(xm.xarray.xr5c3.vl) v(xm.xarray.xr5c3.vr) v(xm.xarray.xr5c4.vl) v(xm.xarray.xr5c4.vr) v(xm.xarray.xr5c5.vl) v(xm.xarray.xr5c5.vr) v(xm.xarray.xr5c6.vl) v(xm.xarray.xr5c6.vr) v(xm.xarray.xr5c7.vl) v(xm.xarray.xr5c7.vr)
save v(xm.xarray.xr6c0.vl) v(xm.xarray.xr6c0.vr) v(xm.xarray.xr6c1.vl) v(xm.xarray.xr6c1.vr) v(xm.xarray.xr6c2.vl) v(xm.xarray.xr6c2.vr) v(xm.xarray.xr6c3.vl) v(xm.xarray.xr6c3.vr) v(xm.xarray.xr6c4.vl) v(xm.xarray.xr6c4.vr) v(xm.xarray.xr6c5.vl) v(xm.xarray.xr6c5.vr) v(xm.xarray.xr6c6.vl) v(xm.xarray.xr6c6.vr) v(xm.xarray.xr6c7.vl) v(xm.xarray.xr6c7.vr)
save v(xm.xarray.xr7c0.vl) v(xm.xarray.xr7c0.vr) v(xm.xarray.xr7c1.vl) v(xm.xarray.xr7c1.vr) v(xm.xarray.xr7c2.vl) v(xm.xarray.xr7c2.vr) v(xm.xarray.xr7c3.vl) v(xm.xarray.xr7c3.vr) v(xm.xarray.xr7c4.vl) v(xm.xarray.xr7c4.vr) v(xm.xarray.xr7c5.vl) v(xm.xarray.xr7c5.vr) v(xm.xarray.xr7c6.vl) v(xm.xarray.xr7c6.vr) v(xm.xarray.xr7c7.vl) v(xm.xarray.xr7c7.vr)
save v(xm.xarray.xr8c0.vl) v(xm.xarray.xr8c0.vr) v(xm.xarray.xr8c1.vl) v(xm.xarray.xr8c1.vr) v(xm.xarray.xr8c2.vl) v(xm.xarray.xr8c2.vr) v(xm.xarray.xr8c3.vl) v(xm.xarray.xr8c3.vr) v(xm.xarray.xr8c4.vl) v(xm.xarray.xr8c4.vr) v(xm.xarray.xr8c5.vl) v(xm.xarray.xr8c5.vr) v(xm.xarray.xr8c6.vl) v(xm.xarray.xr8c6.vr) v(xm.xarray.xr8c7.vl) v(xm.xarray.xr8c7.vr)
save v(xm.xarray.xr9c0.vl) v(xm.xarray.xr9c0.vr) v(xm.xarray.xr9c1.vl) v(xm.xarray.xr9c1.vr) v(xm.xarray.xr9c2.vl) v(xm.xarray.xr9c2.vr) v(xm.xarray.xr9c3.vl) v(xm.xarray.xr9c3.vr) v(xm.xarray.xr9c4.vl) v(xm.xarray.xr9c4.vr) v(xm.xarray.xr9c5.vl) v(xm.xarray.xr9c5.vr) v(xm.xarray.xr9c6.vl) v(xm.xarray.xr9c6.vr) v(xm.xarray.xr9c7.vl) v(xm.xarray.xr9c7.vr)
save v(xm.xarray.xr10c0.vl) v(xm.xarray.xr10c0.vr) v(xm.xarray.xr10c1.vl) v(xm.xarray.xr10c1.vr) v(xm.xarray.xr10c2.vl) v(xm.xarray.xr10c2.vr) v(xm.xarray.xr10c3.vl) v(xm.xarray.xr10c3.vr) v(xm.xarray.xr10c4.vl) v(xm.xarray.xr10c4.vr) v(xm.xarray.xr10c5.vl) v(xm.xarray.xr10c5.vr) v(xm.xarray.xr10c6.vl) v(xm.xarray.xr10c6.vr) v(xm.xarray.xr10c7.vl) v(xm.xarray.xr10c7.vr)
save v(xm.xarray.xr11c0.vl) v(xm.xarray.xr11c0.vr) v(xm.xarray.xr11c1.vl) v(xm.xarray.xr11c1.vr) v(xm.xarray.xr11c2.vl) v(xm.xarray.xr11c2.vr) v(xm.xarray.xr11c3.vl) v(xm.xarray.xr11c3.vr) v(xm.xarray.xr11c4.vl) v(xm.xarray.xr11c4.vr) v(xm.xarray.xr11c5.vl) v(xm.xarray.xr11c5.vr) v(xm.xarray.xr11c6.vl) v(xm.xarray.xr11c6.vr) v(xm.xarray.xr11c7.vl) v(xm.xarray.xr11c7.vr)
save v(xm.xarray.xr12c0.vl) v(xm.xarray.xr12c0.vr) v(xm.xarray.xr12c1.vl) v(xm.xarray.xr12c1.vr) v(xm.xarray.xr12c2.vl) v(xm.xarray.xr12c2.vr) v(xm.xarray.xr12c3.vl) v(xm.xarray.xr12c3.vr) v(xm.xarray.xr12c4.vl) v(xm.xarray.xr12c4.vr) v(xm.xarray.xr12c5.vl) v(xm.xarray.xr12c5.vr) v(xm.xarray.xr12c6.vl) v(xm.xarray.xr12c6.vr) v(xm.xarray.xr12c7.vl) v(xm.xarray.xr12c7.vr)
save v(xm.xarray.xr13c0.vl) v(xm.xarray.xr13c0.vr) v(xm.xarray.xr13c1.vl) v(xm.xarray.xr13c1.vr) v(xm.xarray.xr13c2.vl) v(xm.xarray.xr13c2.vr) v(xm.xarray.xr13c3.vl) v(xm.xarray.xr13c3.vr) v(xm.xarray.xr13c4.vl) v(xm.xarray.xr13c4.vr) v(xm.xarray.xr13c5.vl) v(xm.xarray.xr13c5.vr) v(xm.xarray.xr13c6.vl) v(xm.xarray.xr13c6.vr) v(xm.xarray.xr13c7.vl) v(xm.xarray.xr13c7.vr)
save v(xm.xarray.xr14c0.vl) v(xm.xarray.xr14c0.vr) v(xm.xarray.xr14c1.vl) v(xm.xarray.xr14c1.vr) v(xm.xarray.xr14c2.vl) v(xm.xarray.xr14c2.vr) v(xm.xarray.xr14c3.vl) v(xm.xarray.xr14c3.vr) v(xm.xarray.xr14c4.vl) v(xm.xarray.xr14c4.vr) v(xm.xarray.xr14c5.vl) v(xm.xarray.xr14c5.vr) v(xm.xarray.xr14c6.vl) v(xm.xarray.xr14c6.vr) v(xm.xarray.xr14c7.vl) v(xm.xarray.xr14c7.vr)
save v(xm.xarray.xr15c0.vl) v(xm.xarray.xr15c0.vr) v(xm.xarray.xr15c1.vl) v(xm.xarray.xr15c1.vr) v(xm.xarray.xr15c2.vl) v(xm.xarray.xr15c2.vr) v(xm.xarray.xr15c3.vl) v(xm.xarray.xr15c3.vr) v(xm.xarray.xr15c4.vl) v(xm.xarray.xr15c4.vr) v(xm.xarray.xr15c5.vl) v(xm.xarray.xr15c5.vr) v(xm.xarray.xr15c6.vl) v(xm.xarray.xr15c6.vr) v(xm.xarray.xr15c7.vl) v(xm.xarray.xr15c7.vr)
tran 20n 137u 0 1u
rusage all
write macro128.raw all
.endc
.end
