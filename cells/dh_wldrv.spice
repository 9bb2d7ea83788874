* dh_wldrv

.subckt dh_wldrv IN OUT VDD VSS
XMN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on IN
XMP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x XMN1
XMN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.15 ns fall into 25 fF at ss
XMP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=3.9 l=0.18 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 0.16 ns rise into 25 fF at ss, L = 0.18 because it stands off the supply in idle
.ends
