* ----------------------------------------------------------------------------
* antrate_int1.spice : stage-1 switched-capacitor integrator network
* ----------------------------------------------------------------------------
.subckt antrate_int1 INP INN VREFP VREFN VCM VCMI CAL SUMP SUMN OUTP OUTN CMC CMREF
+ D1 D1B P1 P1B P2 P2B P1E P1EB P2E P2EB VDDA VSSA

* ============================================================ calibration select
XMCI1   CALB   CAL    VDDA   VDDA  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ local inverter, static load
XMCI2   CALB   CAL    VSSA   VSSA  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ local inverter, static load

* ============================================================ side A, INP into SUMN
* Side A dumps into SUMN, which Ci1 ties to OUTP, so OUTP gains
* Cs1/Ci1 (VINP - VREF). D1 high puts side A on VREFP and side B on VREFN.
* input and calibration short
XMSA1N  IA     CALB   INP    VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt, under 10k at 0.9 V at ss_cold 1.7 V
XMSA1P  IA     CAL    INP    VDDA  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, shortest pmos lvt bin
XMSA2N  IA     CAL    VCM    VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt, VCM sits mid-rail
XMSA2P  IA     CALB   VCM    VDDA  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, shortest pmos lvt bin
* reference select by D1
XMSA3N  RA     D1     VREFP  VSSA  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ references sit 0.4 V off mid-rail
XMSA3P  RA     D1B    VREFP  VDDA  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ pmos half
XMSA4N  RA     D1B    VREFN  VSSA  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ matches
XMSA4P  RA     D1     VREFN  VDDA  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ matches
* bottom plate, late phases
XMSA5N  BA     P1     IA     VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt, carries the mid-rail input
XMSA5P  BA     P1B    IA     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, shortest pmos lvt bin
XMSA6N  BA     P2     RA     VSSA  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ reference in P2
XMSA6P  BA     P2B    RA     VDDA  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ pmos half
* top plate, early phases
XMSA7   TA     P1E    VCMI   VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ node near 0.5 V, small injection
XMSA8   TA     P2E    SUMN   VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ node near 0.5 V, small injection
* Cs1, 0.5 pF
XCSA1   TA     BA     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 5 units of 100 fF, top on the switch side
XCSA2   TA     BA     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCSA3   TA     BA     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCSA4   TA     BA     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCSA5   TA     BA     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
* Ci1, 1.0 pF, top plate on the summing node
XCIA1   SUMN   OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 10 units, b1 = 0.5
XCIA2   SUMN   OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIA3   SUMN   OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIA4   SUMN   OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIA5   SUMN   OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIA6   SUMN   OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIA7   SUMN   OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIA8   SUMN   OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIA9   SUMN   OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIA10  SUMN   OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit

* ============================================================ side B, INN into SUMP
* input and calibration short
XMSB1N  IB     CALB   INN    VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt, under 10k at 0.9 V at ss_cold 1.7 V
XMSB1P  IB     CAL    INN    VDDA  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, shortest pmos lvt bin
XMSB2N  IB     CAL    VCM    VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt, VCM sits mid-rail
XMSB2P  IB     CALB   VCM    VDDA  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, shortest pmos lvt bin
* reference select by D1
XMSB3N  RB     D1     VREFN  VSSA  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ references sit 0.4 V off mid-rail
XMSB3P  RB     D1B    VREFN  VDDA  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ pmos half
XMSB4N  RB     D1B    VREFP  VSSA  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ matches
XMSB4P  RB     D1     VREFP  VDDA  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ matches
* bottom plate, late phases
XMSB5N  BB     P1     IB     VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt, carries the mid-rail input
XMSB5P  BB     P1B    IB     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, shortest pmos lvt bin
XMSB6N  BB     P2     RB     VSSA  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ reference in P2
XMSB6P  BB     P2B    RB     VDDA  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ pmos half
* top plate, early phases
XMSB7   TB     P1E    VCMI   VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ node near 0.5 V, small injection
XMSB8   TB     P2E    SUMP   VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ node near 0.5 V, small injection
* Cs1, 0.5 pF
XCSB1   TB     BB     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 5 units of 100 fF, top on the switch side
XCSB2   TB     BB     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCSB3   TB     BB     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCSB4   TB     BB     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCSB5   TB     BB     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
* Ci1, 1.0 pF, top plate on the summing node
XCIB1   SUMP   OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 10 units, b1 = 0.5
XCIB2   SUMP   OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIB3   SUMP   OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIB4   SUMP   OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIB5   SUMP   OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIB6   SUMP   OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIB7   SUMP   OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIB8   SUMP   OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIB9   SUMP   OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCIB10  SUMP   OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit

* ============================================================ common-mode feedback
* Cm is charged to VCM - CMREF in P1 and shared with Cc in P2, so the
* outputs settle where CMC sits at CMREF and the common mode at VCM.
* Cc, always across outputs and CMC
XCCP1   CMC    OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 2 units a side, sets the CMFB gain
XCCP2   CMC    OUTP   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCCN1   CMC    OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 2 units
XCCN2   CMC    OUTN   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
* Cm, switched
XCMP1   MP     LP     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 1 unit, half of Cc
XCMN1   MN     LN     sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 1 unit
XMMP1N  LP     P1     VCM    VSSA  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ precharge to VCM
XMMP1P  LP     P1B    VCM    VDDA  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ pmos half
XMMP2N  LP     P2     OUTP   VSSA  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ output swings 0.45 to 1.35
XMMP2P  LP     P2B    OUTP   VDDA  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ pmos half
XMMP3   MP     P1     CMREF  VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CMC side sits near 0.6 V
XMMP4   MP     P2     CMC    VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CMC side sits near 0.6 V
XMMN1N  LN     P1     VCM    VSSA  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ precharge to VCM
XMMN1P  LN     P1B    VCM    VDDA  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ pmos half
XMMN2N  LN     P2     OUTN   VSSA  sky130_fd_pr__nfet_01v8      w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ output swings 0.45 to 1.35
XMMN2P  LN     P2B    OUTN   VDDA  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ pmos half
XMMN3   MN     P1     CMREF  VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CMC side sits near 0.6 V
XMMN4   MN     P2     CMC    VSSA  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ CMC side sits near 0.6 V

.ends antrate_int1
