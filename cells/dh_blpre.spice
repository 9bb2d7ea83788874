* dh_blpre

.subckt dh_blpre BLPRE_N BL BLB VDD
* Small devices are used because they still precharge in 1.5 ns at ss, and they fight the cell least
* if the word line rises before BLPRE_N is fully high. They are at L = 0.18 because after a read
* they stand off the supply until leakage has recharged the low bitline.
XMP1 BL BLPRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ 20 fF from 0 V to VDD in 1.5 ns at ss, as strong as minimum at L = 0.15
XMP2 BLB BLPRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ matches XMP1
XMP3 BL BLPRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ equaliser, as XMP1
.ends
