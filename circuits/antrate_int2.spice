* ---------------------------------------------------------------
* antrate_int2.spice : stage-2 capacitors, switches and CMFB
* ---------------------------------------------------------------

.subckt antrate_int2 HP HN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN CMC CMREF D2 D2B
+ P1 P1B P2 P2B P1E P1EB P2E P2EB VDDA VSSA

* The HP side feeds SUMN, whose Ci2 returns from OUTP, so x2 rises with HP
* and falls by the DAC step when D2 is high.

* ============================================================ capacitors
* Cs2 45 fF and Cd2 50 fF share one top plate a side, Ci2 is two Cd2 units.
XCSP  TOPP BSP  sky130_fd_pr__cap_mim_m3_1 w=4.6  l=4.6      $ Cs2, 45 fF, 0.9 of Cd2
XCSN  TOPN BSN  sky130_fd_pr__cap_mim_m3_1 w=4.6  l=4.6      $ Cs2, 45 fF
XCDP  TOPP BDP  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85     $ Cd2, 50 fF unit
XCDN  TOPN BDN  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85     $ Cd2, 50 fF unit
XCIP1 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85     $ Ci2, first of two units
XCIP2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85     $ Ci2, second unit
XCIN1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85     $ Ci2, first of two units
XCIN2 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85     $ Ci2, second unit

* ============================================================ top-plate switches
* Both sit near VCMI, where an nmos alone conducts well. They take the early
* phases so that the top plates open before the bottom plates move.
XTRP  TOPP P1E  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, low injection
XTRN  TOPN P1E  VCMI VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XTSP  TOPP P2E  SUMN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, about 2 kOhm at VCMI
XTSN  TOPN P2E  SUMP VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

* ============================================================ Cs2 bottom plates
XRHP  BSP  P1   HP   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read gate, mid-rail pair
XRHPB BSP  P1B  HP   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos
XRHN  BSN  P1   HN   VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ read gate
XRHNB BSN  P1B  HN   VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos
XECP  BSP  P2   VCM  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties Cs2 to VCM
XECPB BSP  P2B  VCM  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos
XECN  BSN  P2   VCM  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ empties Cs2 to VCM
XECNB BSN  P2B  VCM  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos

* ============================================================ Cd2 bottom plates
XDCP  BDP  P1   VCM  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ resets Cd2 to VCM
XDCPB BDP  P1B  VCM  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos
XDCN  BDN  P1   VCM  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ resets Cd2 to VCM
XDCNB BDN  P1B  VCM  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos
XDRP  BDP  P2   DACP VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ DAC gate, either reference
XDRPB BDP  P2B  DACP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos
XDRN  BDN  P2   DACN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ DAC gate
XDRNB BDN  P2B  DACN VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos

* ============================================================ reference select
* D2 is held for the whole period and changes while Cd2 sits on VCM, so each
* select pair acts as an inverter supplied from the two references.
XSPP  DACP D2B  VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ VREFP when D2 high
XSPN  DACP D2B  VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VREFN when D2 low
XSNP  DACN D2   VREFP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ VREFP when D2 low
XSNN  DACN D2   VREFN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ VREFN when D2 high

* ============================================================ SC common-mode feedback
* Cr charges to VCM - CMREF in P2 and joins Cc in P1, when x2 is static.
XCCP  OUTP CMC  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6       $ Cc, 15 fF, a fifth of the CMC node for CM margin
XCCN  OUTN CMC  sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6       $ Cc, 15 fF
XCRP  CROP CRCP sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6       $ Cr equal to Cc, loads P1 where beta is high
XCRN  CRON CRCN sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6       $ Cr equal to Cc
XFOP  CROP P1   OUTP VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output swings, full pair
XFOPB CROP P1B  OUTP VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos
XFON  CRON P1   OUTN VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output swings, full pair
XFONB CRON P1B  OUTN VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos
XFCP  CRCP P1   CMC  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ CMC near 0.65 V, nmos alone
XFCN  CRCN P1   CMC  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ CMC near 0.65 V, nmos alone
XGOP  CROP P2   VCM  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ VCM side of Cr
XGOPB CROP P2B  VCM  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos
XGON  CRON P2   VCM  VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ VCM side of Cr
XGONB CRON P2B  VCM  VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ pmos twice the nmos
XGCP  CRCP P2   CMREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ CMREF side of Cr
XGCN  CRCN P2   CMREF VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ CMREF side of Cr

* ============================================================ wire loads, estimated until drawn
CWTP  TOPP VSSA 2f
CWTN  TOPN VSSA 2f
CWSP  SUMP VSSA 2f
CWSN  SUMN VSSA 2f
CWBSP BSP  VSSA 1f
CWBSN BSN  VSSA 1f
CWBDP BDP  VSSA 1f
CWBDN BDN  VSSA 1f
CWOP  OUTP VSSA 2f
CWON  OUTN VSSA 2f
CWCM  CMC  VSSA 2f

.ends antrate_int2
