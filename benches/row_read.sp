* row_read: one row slice generates its row of eight bit cells with the skew left, then right, and reads each

* SUPPLIES
Vdd vdd 0 {vdd}
Vvlogic vlogic 0 {vlogic}
Btmon tmon 0 V=temper
Bvmon vmon 0 V=v(vdd)

* CONTROLS
* The sequencer's test-mode steps for one row, a 1 us clock cycle each: skew left on, trigger,
* precharge, word line, sense, capture, skew left off, skew right on, and the same again. The
* inputs come from the sequencer's kit buffers, with the bridge's 0.2 ns edges at their inputs.
.param t_first=1u
Vtrig trig_in 0 PULSE(0 {vlogic} {t_first+1u} 0.2n 0.2n 4u 7u)
Vblpre blpre_in 0 PULSE({vlogic} 0 {t_first+2u} 0.2n 0.2n 1u 7u)
Vwl_en wl_en_in 0 PULSE(0 {vlogic} {t_first+3u} 0.2n 0.2n 2u 7u)
Vskl_en skl_en_in 0 PULSE(0 {vlogic} {t_first} 0.2n 0.2n 6u 100u)
Vskr_en skr_en_in 0 PULSE(0 {vlogic} {t_first+7u} 0.2n 0.2n 6u 100u)
Xdrv_trig trig_in 0 0 vlogic vlogic trig sky130_fd_sc_hd__buf_2
Xdrv_blpre blpre_in 0 0 vlogic vlogic blpre_n sky130_fd_sc_hd__buf_2
Xdrv_wl_en wl_en_in 0 0 vlogic vlogic wl_en sky130_fd_sc_hd__buf_2
Xdrv_skl_en skl_en_in 0 0 vlogic vlogic skl_en sky130_fd_sc_hd__buf_2
Xdrv_skr_en skr_en_in 0 0 vlogic vlogic skr_en sky130_fd_sc_hd__buf_2

* ROW SLICE
XTD trig trign trigp vdd 0 dh_trigdrv
XWD wl_en wl_drv vdd 0 dh_wldrv

* ROW LINES
* Stated estimates of what no extracted leaf holds. The word line reaches the array through a
* metal2 strap over the trigger driver, 61.67 um at 0.9 ohm and 0.1 fF per um. Each line's metal2 in
* the array has 0.9 ohm per um in series, 18.1 ohm from the array's edge to the first cell (the
* ring cell and half a cell) and 12.06 ohm from cell to cell, since the extraction holds
* capacitance only. The ring cells at both ends add 1.34 fF of metal2 each.
RWS wl_drv wl 55.5
CWSA wl_drv 0 3.08f
CWSB wl 0 3.08f
CNR0 trign 0 1.34f
CPR0 trigp 0 1.34f
CWR0 wl 0 1.34f
RN0 trign trign0 18.1
RN1 trign0 trign1 12.06
RN2 trign1 trign2 12.06
RN3 trign2 trign3 12.06
RN4 trign3 trign4 12.06
RN5 trign4 trign5 12.06
RN6 trign5 trign6 12.06
RN7 trign6 trign7 12.06
RP0 trigp trigp0 18.1
RP1 trigp0 trigp1 12.06
RP2 trigp1 trigp2 12.06
RP3 trigp2 trigp3 12.06
RP4 trigp3 trigp4 12.06
RP5 trigp4 trigp5 12.06
RP6 trigp5 trigp6 12.06
RP7 trigp6 trigp7 12.06
RW0 wl wl0 18.1
RW1 wl0 wl1 12.06
RW2 wl1 wl2 12.06
RW3 wl2 wl3 12.06
RW4 wl3 wl4 12.06
RW5 wl4 wl5 12.06
RW6 wl5 wl6 12.06
RW7 wl6 wl7 12.06
CNR1 trign7 0 1.34f
CPR1 trigp7 0 1.34f
CWR1 wl7 0 1.34f

* SKEW LINES
* Each skew line also reaches the other 56 core cells and the 16 ring cells of the columns' ends,
* and the strap that joins its rows. Stated estimate from the extracted cell: 3.2 fF a core cell
* (wire and switch gate), 2.6 fF a ring cell and 10.7 fF of strap, 230 fF in all, behind the line's
* 160 ohm.
XSKL skl_en skl_drv vdd 0 dh_skewdrv
XSKR skr_en skr_drv vdd 0 dh_skewdrv
RSKL skl_drv skl 160
CSKLA skl_drv 0 115f
CSKLB skl 0 115f
RSKR skr_drv skr 160
CSKRA skr_drv 0 115f
CSKRB skr 0 115f

* CELLS
* Cell k of the row sits on bitline pair k.
XC0 bl0 blb0 wl0 trign0 trigp0 skl skr sl0 sr0 vdd 0 dh_bitcell
XC1 bl1 blb1 wl1 trign1 trigp1 skl skr sl1 sr1 vdd 0 dh_bitcell
XC2 bl2 blb2 wl2 trign2 trigp2 skl skr sl2 sr2 vdd 0 dh_bitcell
XC3 bl3 blb3 wl3 trign3 trigp3 skl skr sl3 sr3 vdd 0 dh_bitcell
XC4 bl4 blb4 wl4 trign4 trigp4 skl skr sl4 sr4 vdd 0 dh_bitcell
XC5 bl5 blb5 wl5 trign5 trigp5 skl skr sl5 sr5 vdd 0 dh_bitcell
XC6 bl6 blb6 wl6 trign6 trigp6 skl skr sl6 sr6 vdd 0 dh_bitcell
XC7 bl7 blb7 wl7 trign7 trigp7 skl skr sl7 sr7 vdd 0 dh_bitcell

* BITLINES
* Each pair is precharged by its column's drawn precharge and carries the other seven cells and
* the two ring cells of its column, 3.3 fF each from the extracted cell (stated estimate).
XPRE0 blpre_n bl0 blb0 vdd dh_blpre
XPRE1 blpre_n bl1 blb1 vdd dh_blpre
XPRE2 blpre_n bl2 blb2 vdd dh_blpre
XPRE3 blpre_n bl3 blb3 vdd dh_blpre
XPRE4 blpre_n bl4 blb4 vdd dh_blpre
XPRE5 blpre_n bl5 blb5 vdd dh_blpre
XPRE6 blpre_n bl6 blb6 vdd dh_blpre
XPRE7 blpre_n bl7 blb7 vdd dh_blpre
CBL0 bl0 0 30f
CBL1 bl1 0 30f
CBL2 bl2 0 30f
CBL3 bl3 0 30f
CBL4 bl4 0 30f
CBL5 bl5 0 30f
CBL6 bl6 0 30f
CBL7 bl7 0 30f
CBLB0 blb0 0 30f
CBLB1 blb1 0 30f
CBLB2 blb2 0 30f
CBLB3 blb3 0 30f
CBLB4 blb4 0 30f
CBLB5 blb5 0 30f
CBLB6 blb6 0 30f
CBLB7 blb7 0 30f

* ACCURACY
* With the default tolerance the solver stepped 0.3 to 0.4 ns across the trigger's edges, which moved
* t_ov by up to 0.16 ns and let cells decide on a single step. At this tolerance t_ov agrees within
* 10 ps with a run whose steps were held to 25 ps by breakpoints.
.options reltol=1e-4

.control
save v(tmon) v(vmon) v(trig) v(wl_en) v(skl) v(skr) v(trign7) v(trigp7) v(wl7)
save v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3)
save v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7)
save v(xc0.vl) v(xc0.vr) v(xc1.vl) v(xc1.vr) v(xc2.vl) v(xc2.vr) v(xc3.vl) v(xc3.vr)
save v(xc4.vl) v(xc4.vr) v(xc5.vl) v(xc5.vr) v(xc6.vl) v(xc6.vr) v(xc7.vl) v(xc7.vr)
tran 1n 14.5u 0 50n
write row_read.raw all
.endc
.end
