* column_read16: one column slice reads the sixteen bit cells of a 128-bit macro's column, each generated just before its read

* SUPPLIES
Vdd vdd 0 {vdd}
Vvlogic vlogic 0 {vlogic}
Btmon tmon 0 V=temper
Bvmon vmon 0 V=v(vdd)

* TIMING
* One step a 1 us clock cycle, as the sequencer's normal read: trigger, precharge, word line, sense,
* capture. Cell k starts at t_first + k * t_cell.
.param t_first=1u t_cell=5u t_edge=0.1n t_ov=0.4n
.param t_trig={4u} t_word={2u}

* ROW LINES
* The trigger pair comes from sources with the row driver's edges and output resistance, TRIGP
* rising t_ov after TRIGN and falling as long after it. WL has the word-line driver's edges.
Vtrign0 trign0_s 0 PULSE(0 {vdd} {t_first+0*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign1 trign1_s 0 PULSE(0 {vdd} {t_first+1*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign2 trign2_s 0 PULSE(0 {vdd} {t_first+2*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign3 trign3_s 0 PULSE(0 {vdd} {t_first+3*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign4 trign4_s 0 PULSE(0 {vdd} {t_first+4*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign5 trign5_s 0 PULSE(0 {vdd} {t_first+5*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign6 trign6_s 0 PULSE(0 {vdd} {t_first+6*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign7 trign7_s 0 PULSE(0 {vdd} {t_first+7*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign8 trign8_s 0 PULSE(0 {vdd} {t_first+8*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign9 trign9_s 0 PULSE(0 {vdd} {t_first+9*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign10 trign10_s 0 PULSE(0 {vdd} {t_first+10*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign11 trign11_s 0 PULSE(0 {vdd} {t_first+11*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign12 trign12_s 0 PULSE(0 {vdd} {t_first+12*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign13 trign13_s 0 PULSE(0 {vdd} {t_first+13*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign14 trign14_s 0 PULSE(0 {vdd} {t_first+14*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrign15 trign15_s 0 PULSE(0 {vdd} {t_first+15*t_cell} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp0 trigp0_s 0 PULSE(0 {vdd} {t_first+0*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp1 trigp1_s 0 PULSE(0 {vdd} {t_first+1*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp2 trigp2_s 0 PULSE(0 {vdd} {t_first+2*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp3 trigp3_s 0 PULSE(0 {vdd} {t_first+3*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp4 trigp4_s 0 PULSE(0 {vdd} {t_first+4*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp5 trigp5_s 0 PULSE(0 {vdd} {t_first+5*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp6 trigp6_s 0 PULSE(0 {vdd} {t_first+6*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp7 trigp7_s 0 PULSE(0 {vdd} {t_first+7*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp8 trigp8_s 0 PULSE(0 {vdd} {t_first+8*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp9 trigp9_s 0 PULSE(0 {vdd} {t_first+9*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp10 trigp10_s 0 PULSE(0 {vdd} {t_first+10*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp11 trigp11_s 0 PULSE(0 {vdd} {t_first+11*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp12 trigp12_s 0 PULSE(0 {vdd} {t_first+12*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp13 trigp13_s 0 PULSE(0 {vdd} {t_first+13*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp14 trigp14_s 0 PULSE(0 {vdd} {t_first+14*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Vtrigp15 trigp15_s 0 PULSE(0 {vdd} {t_first+15*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 200u)
Rtrign0 trign0_s trign0 70
Rtrign1 trign1_s trign1 70
Rtrign2 trign2_s trign2 70
Rtrign3 trign3_s trign3 70
Rtrign4 trign4_s trign4 70
Rtrign5 trign5_s trign5 70
Rtrign6 trign6_s trign6 70
Rtrign7 trign7_s trign7 70
Rtrign8 trign8_s trign8 70
Rtrign9 trign9_s trign9 70
Rtrign10 trign10_s trign10 70
Rtrign11 trign11_s trign11 70
Rtrign12 trign12_s trign12 70
Rtrign13 trign13_s trign13 70
Rtrign14 trign14_s trign14 70
Rtrign15 trign15_s trign15 70
Rtrigp0 trigp0_s trigp0 35
Rtrigp1 trigp1_s trigp1 35
Rtrigp2 trigp2_s trigp2 35
Rtrigp3 trigp3_s trigp3 35
Rtrigp4 trigp4_s trigp4 35
Rtrigp5 trigp5_s trigp5 35
Rtrigp6 trigp6_s trigp6 35
Rtrigp7 trigp7_s trigp7 35
Rtrigp8 trigp8_s trigp8 35
Rtrigp9 trigp9_s trigp9 35
Rtrigp10 trigp10_s trigp10 35
Rtrigp11 trigp11_s trigp11 35
Rtrigp12 trigp12_s trigp12 35
Rtrigp13 trigp13_s trigp13 35
Rtrigp14 trigp14_s trigp14 35
Rtrigp15 trigp15_s trigp15 35
Vwl0 wl0_s 0 PULSE(0 {vdd} {t_first+0*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl1 wl1_s 0 PULSE(0 {vdd} {t_first+1*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl2 wl2_s 0 PULSE(0 {vdd} {t_first+2*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl3 wl3_s 0 PULSE(0 {vdd} {t_first+3*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl4 wl4_s 0 PULSE(0 {vdd} {t_first+4*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl5 wl5_s 0 PULSE(0 {vdd} {t_first+5*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl6 wl6_s 0 PULSE(0 {vdd} {t_first+6*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl7 wl7_s 0 PULSE(0 {vdd} {t_first+7*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl8 wl8_s 0 PULSE(0 {vdd} {t_first+8*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl9 wl9_s 0 PULSE(0 {vdd} {t_first+9*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl10 wl10_s 0 PULSE(0 {vdd} {t_first+10*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl11 wl11_s 0 PULSE(0 {vdd} {t_first+11*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl12 wl12_s 0 PULSE(0 {vdd} {t_first+12*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl13 wl13_s 0 PULSE(0 {vdd} {t_first+13*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl14 wl14_s 0 PULSE(0 {vdd} {t_first+14*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Vwl15 wl15_s 0 PULSE(0 {vdd} {t_first+15*t_cell+2u} 0.15n 0.15n {t_word} 200u)
Rwl0 wl0_s wl0 1.5k
Rwl1 wl1_s wl1 1.5k
Rwl2 wl2_s wl2 1.5k
Rwl3 wl3_s wl3 1.5k
Rwl4 wl4_s wl4 1.5k
Rwl5 wl5_s wl5 1.5k
Rwl6 wl6_s wl6 1.5k
Rwl7 wl7_s wl7 1.5k
Rwl8 wl8_s wl8 1.5k
Rwl9 wl9_s wl9 1.5k
Rwl10 wl10_s wl10 1.5k
Rwl11 wl11_s wl11 1.5k
Rwl12 wl12_s wl12 1.5k
Rwl13 wl13_s wl13 1.5k
Rwl14 wl14_s wl14 1.5k
Rwl15 wl15_s wl15 1.5k

* SKEW LINES
* Held low by the skew drivers' output resistance.
Rskl skl 0 550
Rskr skr 0 550

* CELLS
* Sixteen cells of the column, one a row, and the ring cells at both ends of its bitlines, whose
* access devices are held off.
XC0 bl blb wl0 trign0 trigp0 skl skr sl0 sr0 vdd 0 dh_bitcell
XC1 bl blb wl1 trign1 trigp1 skl skr sl1 sr1 vdd 0 dh_bitcell
XC2 bl blb wl2 trign2 trigp2 skl skr sl2 sr2 vdd 0 dh_bitcell
XC3 bl blb wl3 trign3 trigp3 skl skr sl3 sr3 vdd 0 dh_bitcell
XC4 bl blb wl4 trign4 trigp4 skl skr sl4 sr4 vdd 0 dh_bitcell
XC5 bl blb wl5 trign5 trigp5 skl skr sl5 sr5 vdd 0 dh_bitcell
XC6 bl blb wl6 trign6 trigp6 skl skr sl6 sr6 vdd 0 dh_bitcell
XC7 bl blb wl7 trign7 trigp7 skl skr sl7 sr7 vdd 0 dh_bitcell
XC8 bl blb wl8 trign8 trigp8 skl skr sl8 sr8 vdd 0 dh_bitcell
XC9 bl blb wl9 trign9 trigp9 skl skr sl9 sr9 vdd 0 dh_bitcell
XC10 bl blb wl10 trign10 trigp10 skl skr sl10 sr10 vdd 0 dh_bitcell
XC11 bl blb wl11 trign11 trigp11 skl skr sl11 sr11 vdd 0 dh_bitcell
XC12 bl blb wl12 trign12 trigp12 skl skr sl12 sr12 vdd 0 dh_bitcell
XC13 bl blb wl13 trign13 trigp13 skl skr sl13 sr13 vdd 0 dh_bitcell
XC14 bl blb wl14 trign14 trigp14 skl skr sl14 sr14 vdd 0 dh_bitcell
XC15 bl blb wl15 trign15 trigp15 skl skr sl15 sr15 vdd 0 dh_bitcell
XRING0 bl blb 0 0 0 0 0 slr0 srr0 vdd 0 dh_bitcell
XRING1 bl blb 0 0 0 0 0 slr1 srr1 vdd 0 dh_bitcell

* COLUMN SLICE
XPRE blpre_n bl blb vdd dh_blpre
XSA sae bl blb outp outn vdd 0 dh_colsa
XOL outn outp q qb vdd 0 dh_outlatch

* CONTROLS
* BLPRE_N and SAE come from the sequencer's kit buffers, with the bridge's 0.2 ns edges at their
* inputs. BLPRE_N is low for the precharge step of each cell, SAE high for its sense step.
Vblpre blpre_in 0 PULSE({vlogic} 0 {t_first+1u} 0.2n 0.2n 1u {t_cell})
Vsae sae_in 0 PULSE(0 {vlogic} {t_first+3u} 0.2n 0.2n 1u {t_cell})
Xdrv_blpre blpre_in 0 0 vlogic vlogic blpre_n sky130_fd_sc_hd__buf_2
Xdrv_sae sae_in 0 0 vlogic vlogic sae sky130_fd_sc_hd__buf_2

* Q LOAD
Xload_q 0 q 0 0 vlogic vlogic q_load sky130_fd_sc_hd__dfxtp_1

* ACCURACY
* The tolerance of row_read, whose default steps were too coarse across the trigger's edges. Here
* the default gave a smallest bitline split about 0.035 V lower at ss and sf.
.options reltol=1e-4

.control
save v(tmon) v(vmon) v(bl) v(blb) v(q) v(sae) v(blpre_n)
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
save v(xc0.vl) v(xc0.vr) v(xc1.vl) v(xc1.vr) v(xc2.vl) v(xc2.vr) v(xc3.vl) v(xc3.vr)
save v(xc4.vl) v(xc4.vr) v(xc5.vl) v(xc5.vr) v(xc6.vl) v(xc6.vr) v(xc7.vl) v(xc7.vr)
save v(xc8.vl) v(xc8.vr) v(xc9.vl) v(xc9.vr) v(xc10.vl) v(xc10.vr) v(xc11.vl) v(xc11.vr)
save v(xc12.vl) v(xc12.vr) v(xc13.vl) v(xc13.vr) v(xc14.vl) v(xc14.vr) v(xc15.vl) v(xc15.vr)
tran 1n 81u 0 50n
write column_read16.raw all
.endc
.end
