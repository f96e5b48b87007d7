* ----------------------------------------------------------------------------
* antrate_dither.spice : reference switch for cmp1's dither pair
* ----------------------------------------------------------------------------
.subckt antrate_dither DITH DITH_EN VREFP VREFN VCM DITHP DITHN VDDA VSSA

* ============================================================ select decode
* Minimum gates drive the switches' gates (about 20 fF) well inside the
* 3.5 T2 between a DITH edge and the next strobe.
XMI1  DITHB  DITH   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ local inverter
XMI2  DITHB  DITH   VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ local inverter
XMI3  ENB    DITH_EN VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ local inverter
XMI4  ENB    DITH_EN VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ local inverter
* straight select, DITH and DITH_EN
XMA1  SELPB  DITH   VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NAND, minimum
XMA2  SELPB  DITH_EN VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NAND, minimum
XMA3  SELPB  DITH   SA     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NAND, minimum
XMA4  SA     DITH_EN VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NAND, minimum
XMA5  SELP   SELPB  VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives two switch gates
XMA6  SELP   SELPB  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives two switch gates
* crossed select, DITH low and DITH_EN
XMB1  SELNB  DITHB  VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMA1
XMB2  SELNB  DITH_EN VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMA2
XMB3  SELNB  DITHB  SB     VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMA3
XMB4  SB     DITH_EN VSSA  VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMA4
XMB5  SELN   SELNB  VDDA   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches XMA5
XMB6  SELN   SELNB  VSSA   VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMA6

* ============================================================ DITHP
* Transmission gates carry VREFN (0.5 V), VCM (0.9 V) and VREFP (1.3 V), so
* every switch needs both halves. The reference switches are wide because
* cmp1's strobe kicks the dither gates while the pair decides. Minimum
* switches left a step of 0.283 V against 0.304 V from ideal sources at tt.
* The kick on the VCM switches is the same on both sides.
XMP1N DITHP  SELP   VREFP  VSSA  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ low resistance, holds DITHP through the strobe's kick
XMP1P DITHP  SELPB  VREFP  VDDA  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ passes the 1.3 V reference, matches the nmos
XMP2N DITHP  SELN   VREFN  VSSA  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches XMP1N, passes the 0.5 V reference
XMP2P DITHP  SELNB  VREFN  VDDA  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ matches XMP1P
XMP3N DITHP  ENB    VCM    VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, VCM while DITH_EN is low
XMP3P DITHP  DITH_EN VCM   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ pmos half

* ============================================================ DITHN
XMN1N DITHN  SELP   VREFN  VSSA  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches XMP2N
XMN1P DITHN  SELPB  VREFN  VDDA  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ matches XMP2P
XMN2N DITHN  SELN   VREFP  VSSA  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 $ matches XMP1N
XMN2P DITHN  SELNB  VREFP  VDDA  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ matches XMP1P
XMN3N DITHN  ENB    VCM    VSSA  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches XMP3N
XMN3P DITHN  DITH_EN VCM   VDDA  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches XMP3P

.ends antrate_dither
