* dh_bitcell

.subckt dh_bitcell BL BLB WL TRIGN TRIGP SKL SKR SL SR VDD VSS

* BRANCHES
* Minimum devices gated at VDD; their threshold mismatch sets the bit.
XBL1 SL VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, most mismatch
XBL2 SL VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, most mismatch
XBL3 SL VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, most mismatch
XBL4 SL VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, most mismatch
XBR1 SR VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, most mismatch
XBR2 SR VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, most mismatch
XBR3 SR VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, most mismatch
XBR4 SR VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum size, most mismatch

* ISOLATION
XMN3 FL TRIGN SL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide, so the branch takes most of the drop
XMN4 FR TRIGN SR VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ wide, so the branch takes most of the drop

* LATCH
XMN1 VL VR FL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ large area, 2 mV of threshold mismatch
XMN2 VR VL FR VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ large area, 2 mV of threshold mismatch
XMP1 VL VR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the high node only
XMP2 VR VL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the high node only

* PRECHARGE
XMP3 VL TRIGP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ carries the overlap current, long for a matched release
XMP4 VR TRIGP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ carries the overlap current, long for a matched release

* ACCESS
XMA1 BL WL VL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak against the pull-down, low node stays low on a read
XMA2 BLB WL VR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak against the pull-down, low node stays low on a read

* SKEW
XMSK SK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ saturated from VDD, so it holds while SL falls; 3.8 uA at tt, a fifth of sigma
XMSL SL SKL SK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, small so its charge is small
XMSR SR SKR SK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch, small so its charge is small

* BRANCH NODE CAPACITORS
* SL and SR must stay at their overlap voltage through the race. Without these the skew
* channel's charge flowed back into SL and the skew acted at 0.28 of its held current.
* The metal3 plate is the branch node and the top plate goes to the ground plane on metal4,
* so no metal3 island is needed beside each capacitor.
XCSL VSS SL sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF, over the VL half
XCSR VSS SR sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 50 fF, over the VR half

.ends
