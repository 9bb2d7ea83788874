* dh_outlatch

.subckt dh_outlatch SN RN Q QB VDD VSS
* The feedback inputs sit next to the outputs because they arrive last. The PMOS are at L = 0.18
* because the two on the low side stand off the supply while the latch holds.

* SET SIDE
XMP1 Q SN VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.18 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ 180 ps rise into 10 fF and a flip-flop D input at tt
XMP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.18 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ matches XMP1
XMN1 Q QB STACKQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series, 100 ps fall into the same load at tt
XMN2 STACKQ SN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMN1

* RESET SIDE
XMP3 QB RN VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.18 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ mirror of XMP1, so OUTP and OUTN see equal loads
XMP4 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.25 l=0.18 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ matches XMP3
XMN3 QB Q STACKQB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of XMN1
XMN4 STACKQB RN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMN3

.ends
