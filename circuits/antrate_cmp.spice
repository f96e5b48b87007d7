* ---------------------------------------------------------------
* antrate_cmp.spice : StrongARM comparator with dither pair
* ---------------------------------------------------------------
.subckt antrate_cmp INP INN DITHP DITHN CLK D DB VDDA VSSA

* ============================================================ latch core
* clocked tail
XM0  TAIL  CLK   VSSA  VSSA sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ triode when on, strong strobe

* main input pair
XM1  XN    INP   TAIL  VSSA sky130_fd_pr__nfet_01v8 w=2.0  l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58   $ area for offset, small kick
XM2  XP    INN   TAIL  VSSA sky130_fd_pr__nfet_01v8 w=2.0  l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58   $ matches XM1

* dither pair
* Driven from VREFP and VREFN (0.8 V differential) while dithering, both on VCM
* otherwise. Keeping L equal to the main pair holds the step within 0.25 V to
* 0.35 V over the corners.
XM3  XN    DITHP TAIL  VSSA sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same L as XM1, 0.3 V step from VREFP/VREFN, under 0.38 V at ff and -20 C
XM4  XP    DITHN TAIL  VSSA sky130_fd_pr__nfet_01v8 w=0.5  l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58   $ matches XM3

* cross-coupled pair
XM5  OUTN  OUTP  XN    VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ regeneration gm
XM6  OUTP  OUTN  XP    VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XM5
XM7  OUTN  OUTP  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ regeneration, small node cap
XM8  OUTP  OUTN  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ matches XM7

* reset switches
XM9  OUTN  CLK   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, half a clock to reset
XM10 OUTP  CLK   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM11 XN    CLK   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ clears memory of XN
XM12 XP    CLK   VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ clears memory of XP

* ============================================================ output buffers
* Two inverters a side keep the latch load equal at every strobe. A NAND gate
* hung straight on OUTP/OUTN would load them by the held state and add
* hysteresis.
XM13 OUTNI OUTN  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum load on latch
XM14 OUTNI OUTN  VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum load on latch
XM15 OUTPI OUTP  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XM13
XM16 OUTPI OUTP  VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XM14
XM17 SETB  OUTNI VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM18 SETB  OUTNI VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum
XM19 RSTB  OUTPI VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XM17
XM20 RSTB  OUTPI VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XM18

* ============================================================ NAND SR latch
XM21 Q     SETB  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum gate
XM22 Q     QB    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum gate
XM23 Q     SETB  SQ    VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum gate
XM24 SQ    QB    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum gate
XM25 QB    RSTB  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XM21
XM26 QB    Q     VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XM22
XM27 QB    RSTB  SQB   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XM23
XM28 SQB   Q     VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ matches XM24

* ============================================================ DAC select drivers
* each output is inverted from the opposite latch node, so Q and QB see equal loads
XM29 D     QB    VDDA  VDDA sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ about 1 ns edge into 20 fF
XM30 D     QB    VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ about 1 ns edge into 20 fF
XM31 DB    Q     VDDA  VDDA sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ matches XM29
XM32 DB    Q     VSSA  VSSA sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ matches XM30

* ============================================================ wire loads
* wire loads, estimated until drawn
CW1  XN    VSSA  1f
CW2  XP    VSSA  1f
CW3  OUTN  VSSA  1f
CW4  OUTP  VSSA  1f
CW5  Q     VSSA  1f
CW6  QB    VSSA  1f
CW7  D     VSSA  2f
CW8  DB    VSSA  2f

.ends antrate_cmp
