* column_read: one column slice reads eight bit cells, each generated just before its read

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
Vtrign0 trign0_s 0 PULSE(0 {vdd} {t_first+0*t_cell} {t_edge} {t_edge} {t_trig} 100u)
Vtrign1 trign1_s 0 PULSE(0 {vdd} {t_first+1*t_cell} {t_edge} {t_edge} {t_trig} 100u)
Vtrign2 trign2_s 0 PULSE(0 {vdd} {t_first+2*t_cell} {t_edge} {t_edge} {t_trig} 100u)
Vtrign3 trign3_s 0 PULSE(0 {vdd} {t_first+3*t_cell} {t_edge} {t_edge} {t_trig} 100u)
Vtrign4 trign4_s 0 PULSE(0 {vdd} {t_first+4*t_cell} {t_edge} {t_edge} {t_trig} 100u)
Vtrign5 trign5_s 0 PULSE(0 {vdd} {t_first+5*t_cell} {t_edge} {t_edge} {t_trig} 100u)
Vtrign6 trign6_s 0 PULSE(0 {vdd} {t_first+6*t_cell} {t_edge} {t_edge} {t_trig} 100u)
Vtrign7 trign7_s 0 PULSE(0 {vdd} {t_first+7*t_cell} {t_edge} {t_edge} {t_trig} 100u)
Vtrigp0 trigp0_s 0 PULSE(0 {vdd} {t_first+0*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 100u)
Vtrigp1 trigp1_s 0 PULSE(0 {vdd} {t_first+1*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 100u)
Vtrigp2 trigp2_s 0 PULSE(0 {vdd} {t_first+2*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 100u)
Vtrigp3 trigp3_s 0 PULSE(0 {vdd} {t_first+3*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 100u)
Vtrigp4 trigp4_s 0 PULSE(0 {vdd} {t_first+4*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 100u)
Vtrigp5 trigp5_s 0 PULSE(0 {vdd} {t_first+5*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 100u)
Vtrigp6 trigp6_s 0 PULSE(0 {vdd} {t_first+6*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 100u)
Vtrigp7 trigp7_s 0 PULSE(0 {vdd} {t_first+7*t_cell+t_ov} {t_edge} {t_edge} {t_trig} 100u)
Rtrign0 trign0_s trign0 70
Rtrign1 trign1_s trign1 70
Rtrign2 trign2_s trign2 70
Rtrign3 trign3_s trign3 70
Rtrign4 trign4_s trign4 70
Rtrign5 trign5_s trign5 70
Rtrign6 trign6_s trign6 70
Rtrign7 trign7_s trign7 70
Rtrigp0 trigp0_s trigp0 35
Rtrigp1 trigp1_s trigp1 35
Rtrigp2 trigp2_s trigp2 35
Rtrigp3 trigp3_s trigp3 35
Rtrigp4 trigp4_s trigp4 35
Rtrigp5 trigp5_s trigp5 35
Rtrigp6 trigp6_s trigp6 35
Rtrigp7 trigp7_s trigp7 35
Vwl0 wl0_s 0 PULSE(0 {vdd} {t_first+0*t_cell+2u} 0.15n 0.15n {t_word} 100u)
Vwl1 wl1_s 0 PULSE(0 {vdd} {t_first+1*t_cell+2u} 0.15n 0.15n {t_word} 100u)
Vwl2 wl2_s 0 PULSE(0 {vdd} {t_first+2*t_cell+2u} 0.15n 0.15n {t_word} 100u)
Vwl3 wl3_s 0 PULSE(0 {vdd} {t_first+3*t_cell+2u} 0.15n 0.15n {t_word} 100u)
Vwl4 wl4_s 0 PULSE(0 {vdd} {t_first+4*t_cell+2u} 0.15n 0.15n {t_word} 100u)
Vwl5 wl5_s 0 PULSE(0 {vdd} {t_first+5*t_cell+2u} 0.15n 0.15n {t_word} 100u)
Vwl6 wl6_s 0 PULSE(0 {vdd} {t_first+6*t_cell+2u} 0.15n 0.15n {t_word} 100u)
Vwl7 wl7_s 0 PULSE(0 {vdd} {t_first+7*t_cell+2u} 0.15n 0.15n {t_word} 100u)
Rwl0 wl0_s wl0 1.5k
Rwl1 wl1_s wl1 1.5k
Rwl2 wl2_s wl2 1.5k
Rwl3 wl3_s wl3 1.5k
Rwl4 wl4_s wl4 1.5k
Rwl5 wl5_s wl5 1.5k
Rwl6 wl6_s wl6 1.5k
Rwl7 wl7_s wl7 1.5k

* SKEW LINES
* Held low by the skew drivers' output resistance.
Rskl skl 0 550
Rskr skr 0 550

* CELLS
* Eight cells of the column, one a row, and the ring cells at both ends of its bitlines, whose
* access devices are held off.
XC0 bl blb wl0 trign0 trigp0 skl skr sl0 sr0 vdd 0 dh_bitcell
XC1 bl blb wl1 trign1 trigp1 skl skr sl1 sr1 vdd 0 dh_bitcell
XC2 bl blb wl2 trign2 trigp2 skl skr sl2 sr2 vdd 0 dh_bitcell
XC3 bl blb wl3 trign3 trigp3 skl skr sl3 sr3 vdd 0 dh_bitcell
XC4 bl blb wl4 trign4 trigp4 skl skr sl4 sr4 vdd 0 dh_bitcell
XC5 bl blb wl5 trign5 trigp5 skl skr sl5 sr5 vdd 0 dh_bitcell
XC6 bl blb wl6 trign6 trigp6 skl skr sl6 sr6 vdd 0 dh_bitcell
XC7 bl blb wl7 trign7 trigp7 skl skr sl7 sr7 vdd 0 dh_bitcell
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
save v(xc0.vl) v(xc0.vr) v(xc1.vl) v(xc1.vr) v(xc2.vl) v(xc2.vr) v(xc3.vl) v(xc3.vr)
save v(xc4.vl) v(xc4.vr) v(xc5.vl) v(xc5.vr) v(xc6.vl) v(xc6.vr) v(xc7.vl) v(xc7.vr)
tran 1n 41u 0 50n
write column_read.raw all
.endc
.end
