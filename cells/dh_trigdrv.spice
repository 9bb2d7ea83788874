* dh_trigdrv

.subckt dh_trigdrv TRIG TRIGN TRIGP VDD VSS

* TRIGN PATH
* From ERAMP on, this path is a half-width copy of the TRIGP path, so the inverter delays cancel in t_ov.
* ERAMP is one RC section that reaches the detector threshold with about the slope of RAMP, so most
* of the slow-input detector delay cancels as well and t_ov follows the resistors, not the FET corner.
XMN1 EARLY1 TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 kOhm, small beside XRDN
XMP1 EARLY1 TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x XMN1
XRDN EARLY1 ERAMP VSS sky130_fd_pr__res_high_po w=0.35 l=20.5 $ 21 kOhm, centres t_ov at tt
XMCN2 VSS ERAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 fF, twice XMCN1 for the slope of RAMP
XMCP2 VDD ERAMP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same area as XMCN2
XMN2 EARLY2 ERAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of XMN7
XMP2 EARLY2 ERAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half of XMP7
XMN3 EARLY3 EARLY2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XMN8
XMP3 EARLY3 EARLY2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XMP8
XMN4 EARLY4 EARLY3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XMN9
XMP4 EARLY4 EARLY3 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of XMP9
XMN5 EARLY5 EARLY4 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of XMN10
XMP5 EARLY5 EARLY4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of XMP10A-B
XMN11 TRIGN EARLY5 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ half of XMN12A-B, the TRIGN row load is about 130 fF
XMP11A TRIGN EARLY5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 60 um in four fingers, 76 ps rise at the far end of the row
XMP11B TRIGN EARLY5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMP11A
XMP11C TRIGN EARLY5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMP11A
XMP11D TRIGN EARLY5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMP11A

* TRIGP PATH
XMN6 LATE1 TRIG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kOhm, small beside XRD1
XMP6 LATE1 TRIG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x XMN6

* DELAY
* res_high_po because ngspice keeps its temperature coefficients. At low supply and in the slow
* corners the MOS capacitors spend more of the swing in depletion, which offsets the slower detectors.
XRD1 LATE1 RAMP1 VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm, first of two equal sections
XMCN1 VSS RAMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 fF gate cap, paired with XMCP1 to keep the cap flat over the swing
XMCP1 VDD RAMP1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same area as XMCN1
XRD2 RAMP1 RAMP VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ as XRD1
XMCN3 VSS RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMCN1
XMCP3 VDD RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMCP1

* SHAPING
XMN7 LATE2 RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 2, small load on RAMP
XMP7 LATE2 RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ threshold at 0.46 VDD
XMN8 LATE3 LATE2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 2
XMP8 LATE3 LATE2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x XMN8
XMN9 LATE4 LATE3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 2
XMP9 LATE4 LATE3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2x XMN9, 25% wider for L = 0.18
XMN10 LATE5 LATE4 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sharp fall of LATE5 for the TRIGP rise
XMP10A LATE5 LATE4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um in two fingers, LATE5 rise only starts the TRIGP fall
XMP10B LATE5 LATE4 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMP10A

* OUTPUT
* Sized for a row of eight bit cells, about 300 fF on TRIGP, plus the line's wire.
* Every PMOS whose gate is high while TRIG is low is at L = 0.18, which at ff and 70 C leaks about
* 500 times less than L = 0.15.
XMN12A TRIGP LATE5 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 24 um in two fingers, falls after TRIGN so speed is secondary
XMN12B TRIGP LATE5 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XMN12A
XMP12A TRIGP LATE5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 120 um in eight fingers, 25% wider than at L = 0.15 for the same 87 ps rise
XMP12B TRIGP LATE5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMP12A
XMP12C TRIGP LATE5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMP12A
XMP12D TRIGP LATE5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMP12A
XMP12E TRIGP LATE5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMP12A
XMP12F TRIGP LATE5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMP12A
XMP12G TRIGP LATE5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMP12A
XMP12H TRIGP LATE5 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as XMP12A

.ends
