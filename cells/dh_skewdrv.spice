* dh_skewdrv

.subckt dh_skewdrv IN OUT VDD VSS
XMN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on IN
XMP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x XMN1
XMN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.3 ns fall into 100 fF at ss
XMP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.45 ns rise into 100 fF at ss, fanout 5 over XMN1-XMP1, L = 0.18 because it stands off the supply in idle
.ends
