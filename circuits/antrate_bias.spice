* ----------------------------------------------------------------------------
* antrate_bias.spice : beta-multiplier bias with start-up and VCMI
* ----------------------------------------------------------------------------
.subckt antrate_bias IB_OTA1 IB_OTA2 VCMI VDDA VSSA

* ================================================================ core mirror
XMP1  NB    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 0.25 uA unit, long for output resistance
XMP2  PB    PB    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ matches XMP1

* ================================================================ beta multiplier
* XMN1 against eight units of XMN2 leaves n Vt ln 8 (about 75 mV) across RB.
XMN1  NB    NB    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ weak inversion at 0.25 uA
XMN2A PB    NB    RS    VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit of the 8x device
XMN2B PB    NB    RS    VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit
XMN2C PB    NB    RS    VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit
XMN2D PB    NB    RS    VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit
XMN2E PB    NB    RS    VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit
XMN2F PB    NB    RS    VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit
XMN2G PB    NB    RS    VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit
XMN2H PB    NB    RS    VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit

XRB1  RS    RB1   VSSA  sky130_fd_pr__res_high_po_0p35 l=48                                             $ 290 kOhm in six segments
XRB2  RB1   RB2   VSSA  sky130_fd_pr__res_high_po_0p35 l=48
XRB3  RB2   RB3   VSSA  sky130_fd_pr__res_high_po_0p35 l=48
XRB4  RB3   RB4   VSSA  sky130_fd_pr__res_high_po_0p35 l=48
XRB5  RB4   RB5   VSSA  sky130_fd_pr__res_high_po_0p35 l=48
XRB6  RB5   VSSA  VSSA  sky130_fd_pr__res_high_po_0p35 l=48

* ================================================================ start-up
* ST sits high while NB is dead, so XMS1 pulls PB down. Once the core runs,
* XMS2 holds ST near VSSA and the trickle through the pull-up stack remains.
XMS1  PB    ST    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42  ps=1.42   $ start-up injector
XMS2  ST    NB    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 0.25 uA when live, beats the pull-up
XMS3  ST    VCMI  SU1   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak pull-up
XMS4  SU1   VCMI  SU2   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak pull-up
XMS5  SU2   VCMI  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak pull-up

* ================================================================ OTA bias sinks
XMO1A IB_OTA1 NB VSSA  VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 4 x 0.25 uA
XMO1B IB_OTA1 NB VSSA  VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit
XMO1C IB_OTA1 NB VSSA  VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit
XMO1D IB_OTA1 NB VSSA  VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit
XMO2A IB_OTA2 NB VSSA  VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2 x 0.25 uA
XMO2B IB_OTA2 NB VSSA  VSSA sky130_fd_pr__nfet_01v8 w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58   $ unit

* ================================================================ VCMI
XMV1  VCMI  PB    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2 x 0.25 uA
XMV2  VCMI  PB    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=2    l=4    ad=0.58  as=0.58  pd=4.58  ps=4.58   $ unit
XMV3  VN1   VN1   VSSA  VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ CTAT part of VCMI
XRV1  VCMI  VN1   VSSA  sky130_fd_pr__res_high_po_0p35 l=48                                             $ PTAT part of VCMI

* ================================================================ wire loads
* wire loads, estimated until drawn
CW1   PB    VSSA  5f
CW2   NB    VSSA  10f
CW3   VCMI  VSSA  10f

.ends antrate_bias
