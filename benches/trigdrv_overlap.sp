* dh_trigdrv on one row of eight bit cells with the estimated row wire

* ONE ROW
* The wire outside the cells is the row line of the drawn pitch (dhomark/wiring.py): 36.8 um outside
* the core cells at 0.1 fF per um, split over both ends, and 144 um of metal2 in all.
.subckt trig_row TRIG_IN TRIGN_FAR TRIGP_FAR VDD VDD_DRIVER VLOGIC VSS
Xbuffer TRIG_IN VSS VSS VLOGIC VLOGIC TRIG sky130_fd_sc_hd__buf_2
Xdriver TRIG TRIGN TRIGP VDD_DRIVER VSS dh_trigdrv
Cwtna TRIGN VSS 1.84f
Cwtnb TRIGN_FAR VSS 1.84f
Rwtn TRIGN TRIGN_FAR 129.6
Cwtpa TRIGP VSS 1.84f
Cwtpb TRIGP_FAR VSS 1.84f
Rwtp TRIGP TRIGP_FAR 129.6
Xc0 VDD VDD VSS TRIGN_FAR TRIGP_FAR VSS VSS SL0 SR0 VDD VSS dh_bitcell
Xc1 VDD VDD VSS TRIGN_FAR TRIGP_FAR VSS VSS SL1 SR1 VDD VSS dh_bitcell
Xc2 VDD VDD VSS TRIGN_FAR TRIGP_FAR VSS VSS SL2 SR2 VDD VSS dh_bitcell
Xc3 VDD VDD VSS TRIGN_FAR TRIGP_FAR VSS VSS SL3 SR3 VDD VSS dh_bitcell
Xc4 VDD VDD VSS TRIGN_FAR TRIGP_FAR VSS VSS SL4 SR4 VDD VSS dh_bitcell
Xc5 VDD VDD VSS TRIGN_FAR TRIGP_FAR VSS VSS SL5 SR5 VDD VSS dh_bitcell
Xc6 VDD VDD VSS TRIGN_FAR TRIGP_FAR VSS VSS SL6 SR6 VDD VSS dh_bitcell
Xc7 VDD VDD VSS TRIGN_FAR TRIGP_FAR VSS VSS SL7 SR7 VDD VSS dh_bitcell
.ends

* SUPPLIES
* The driver takes its current through Vdriver, so its idle current is read apart from the cells'.
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Vdriver vdd vdd_driver 0
Vvlogic vlogic 0 {vlogic}
Btmon tmon 0 V=temper
Bvmon vmon 0 V=v(vdd_source)

* TRIGGER
* As from the sequencer's output bridge: 0.2 ns edges through 1 kOhm into a buf_2.
Vtrig trig_source 0 PWL(0 0 2n 0 2.2n {vlogic} 14n {vlogic} 14.2n 0)
Rtrig0 trig_source trig_in0 1k

* ROWS
Xrow0 trig_in0 trign0 trigp0 vdd vdd_driver vlogic 0 trig_row

.control
save v(tmon) v(vmon) i(vdriver)
save v(trign0) v(trigp0)
save v(xrow0.trig) v(xrow0.trign) v(xrow0.trigp)
save v(xrow0.xdriver.early1) v(xrow0.xdriver.eramp) v(xrow0.xdriver.early2) v(xrow0.xdriver.early5)
save v(xrow0.xdriver.late1) v(xrow0.xdriver.ramp1) v(xrow0.xdriver.ramp) v(xrow0.xdriver.late2)
save v(xrow0.xdriver.late5)
tran 5p 30n 0 10p
write overlap.raw all
.endc
.end
