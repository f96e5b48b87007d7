* ----------------------------------------------------------------------------
* antrate_hold.spice : stage-1 output hold capacitors
* ----------------------------------------------------------------------------
.subckt antrate_hold X1P X1N HP HN PA PAB PB PBB VDDA VSSA

* Two gates in series track only while PA and PB are both high.

* ============================================================ side P
XMHP1N  X1P    PA     KP     VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt, under 10k mid-rail at ss_cold 1.7 V
XMHP1P  X1P    PAB    KP     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, shortest pmos lvt bin
XMHP2N  KP     PB     HP     VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt, 2 x 10k into 0.42 pF, 8 ns
XMHP2P  KP     PBB    HP     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, shortest pmos lvt bin
XCHP1   HP     VSSA   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 4 units, 0.42 pF
XCHP2   HP     VSSA   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCHP3   HP     VSSA   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCHP4   HP     VSSA   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit

* ============================================================ side N
XMHN1N  X1N    PA     KN     VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt, under 10k mid-rail at ss_cold 1.7 V
XMHN1P  X1N    PAB    KN     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, shortest pmos lvt bin
XMHN2N  KN     PB     HN     VSSA  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 $ lvt, 2 x 10k into 0.42 pF, 8 ns
XMHN2P  KN     PBB    HN     VDDA  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ lvt, shortest pmos lvt bin
XCHN1   HN     VSSA   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 4 units, 0.42 pF
XCHN2   HN     VSSA   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCHN3   HN     VSSA   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit
XCHN4   HN     VSSA   sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ unit

* ============================================================ wire loads, estimated until drawn
CWHP    HP     VSSA   5f
CWHN    HN     VSSA   5f
CWKP    KP     VSSA   2f
CWKN    KN     VSSA   2f

.ends antrate_hold
