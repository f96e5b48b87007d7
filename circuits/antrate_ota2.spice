* ---------------------------------------------------------------
* antrate_ota2.spice : stage-2 folded-cascode amplifier
* ---------------------------------------------------------------

.subckt antrate_ota2 INP INN OUTP OUTN CMC CMREF IBIAS VDDA VSSA

* ============================================================ pmos mirrors
XMP0  IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ 0.5 uA reference unit
XMT1  TAIL  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8.2 l=2 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ tail unit, 2.5% over the 0.5 uA reference
XMT2  TAIL  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8.2 l=2 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ so the tail clears 1 uA
XMS1  SRCP  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ top source 0.5 uA, slews at tail/2
XMS2  SRCN  IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ top source 0.5 uA

* ============================================================ input pair
XMI1  FOLDN INP TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ weak inversion, long for low gds on the fold
XMI2  FOLDP INN TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ matches XMI1

* ============================================================ folded branches
* Half of each sink sits on CMREF, which halves the common-mode loop gain and
* keeps its margin in P1, where the output common mode is lightly loaded.
XMN1  FOLDN CMC   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 0.5 uA, CMFB half of the sink
XMN2  FOLDP CMC   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ matches XMN1
XMN3  FOLDN CMREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ 0.5 uA, fixed half from the replica
XMN4  FOLDP CMREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ matches XMN3
XMC1  OUTN  VNC FOLDN VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ nmos cascode, gm/gds near 300
XMC2  OUTP  VNC FOLDP VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ matches XMC1
XMD1  OUTN  VPC SRCN  VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ pmos cascode
XMD2  OUTP  VPC SRCP  VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ matches XMD1

* ============================================================ cascode bias
XMB1  VNC   IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 0.125 uA
XMB2  VNC   VNC   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak diode sets sink vds
XMB3  NB    IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ 0.125 uA
XMB4  NB    NB    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ diode, half the sink density
XMB5  VPC   NB    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ 0.125 uA
XMB6  VPC   VPC   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak diode sets top vsd

* ============================================================ common-mode reference
XMR1  CMREF IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ 0.25 uA
XMR2  CMREF CMREF VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ eighth of a sink pair, same density

* ============================================================ wire loads, estimated until drawn
CWOP  OUTP  VSSA 3f
CWON  OUTN  VSSA 3f
CWFP  FOLDP VSSA 1f
CWFN  FOLDN VSSA 1f
CWCM  CMC   VSSA 2f

.ends antrate_ota2
