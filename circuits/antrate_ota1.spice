* ---------------------------------------------------------------
* antrate_ota1.spice : stage-1 folded-cascode amplifier
* ---------------------------------------------------------------

.subckt antrate_ota1 INP INN OUTP OUTN CMC CMREF IBIAS VDDA VSSA

* reference diode and pmos mirrors
XMP0  IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 uA reference unit
XMT1  TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail unit, 2 x 1.5 uA for settling
XMT2  TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail unit
XMS1  SRCP IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.70 as=8.70 pd=60.58 ps=60.58 $ top source 1.5 uA, sets the slew current, w sets it at l=4
XMS2  SRCN IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.70 as=8.70 pd=60.58 ps=60.58 $ matches XMS1

* input pair
XMI1  FOLDN INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=2   ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion, 26 uS at 1.5 uA, 96 um2 for offset
XMI2  FOLDP INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=48 l=2   ad=13.92 as=13.92 pd=96.58 ps=96.58 $ matches XMI1

* folded branches
XMN1  FOLDN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 3 uA sink, density of XMR2 so CMREF tracks
XMN2  FOLDP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w=18 l=6 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ 3 uA sink
XMC1  OUTN VNC FOLDN VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos cascode
XMC2  OUTP VNC FOLDP VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nmos cascode
XMD1  OUTN VPC SRCN VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos cascode
XMD2  OUTP VPC SRCP VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos cascode

* cascode bias branches
XMB1  VNC IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.25 uA
XMB2  VNC VNC VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode sets sink vds
XMB3  NB IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.25 uA
XMB4  NB NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink density diode
XMB5  VPC NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 uA
XMB6  VPC VPC VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=7  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode, splits top headroom for 1.35 V at ss_hot

* common-mode reference replica
XMR1  CMREF IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.45 uA
XMR2  CMREF CMREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sink density at the sinks' length

.ends antrate_ota1
