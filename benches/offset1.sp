antrate offset1: stage-1 input-referred offset with the input shorted
* ----------------------------------------------------------------------------
* offset1.sp : stage-1 input-referred offset from the drift of x1
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/antrate_ota1.spice
.include circuits/antrate_int1.spice
.include circuits/antrate_hold.spice
.include circuits/antrate_cmp.spice
.include circuits/antrate_clkgen.spice
.include circuits/antrate_bias.spice
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13

.param t1=3.90625u t2={t1/4}
.param th1={t1/2} th2={t2/2}

* ============================================================ supplies and bias
VDD    vdda   0  {vdd}
xbias  ib1 ib2 vcmi vdda 0 antrate_bias
* ota2's reference diode as the second output's load
XMLD2  ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================ references
VCMS   vcms   0  0.9
VRPS   vrps   0  1.3
VRNS   vrns   0  0.5
RVCM   vcms   vcm   1k
RVRP   vrps   vrefp 1k
RVRN   vrns   vrefn 1k
CVCM   vcm    0  20p
CVRP   vrefp  0  20p
CVRN   vrefn  0  20p

* ============================================================ input shorted to VCM
RINP   vcms   inp   1k
RINN   vcms   inn   1k

* ============================================================ decision, alternating from v1 = -1
* D1 changes early in P1, ahead of the P2 that uses it.
VD1S   d1s    0  PULSE(0 {vdd} {t1+10n} 2n 2n {t1-2n} {2*t1})
VD1BS  d1bs   0  PULSE({vdd} 0 {t1+10n} 2n 2n {t1-2n} {2*t1})
RD1    d1s    d1  100
RD1B   d1bs   d1b 100

* ============================================================ phases
VCLK1S clk1s  0  PULSE(0 {vdd} 0 2n 2n {th1-2n} {t1})
VCLK2S clk2s  0  PULSE(0 {vdd} 0 2n 2n {th2-2n} {t2})
RCLK1  clk1s  clk1  100
RCLK2  clk2s  clk2  100
xclk1  clk1 p11 p11b p21 p21b p11e p11eb p21e p21eb vdda 0 antrate_clkgen
xclk2  clk2 p12 p12b p22 p22b p12e p12eb p22e p22eb vdda 0 antrate_clkgen
VCAL   cal    0  0

* ============================================================ stage 1 with its loads
xota1  sump sumn x1p x1n cmc cmref ib1 vdda 0 antrate_ota1
xint1  inp inn vrefp vrefn vcm vcmi cal sump sumn x1p x1n cmc cmref d1 d1b
+ p11 p11b p21 p21b p11e p11eb p21e p21eb vdda 0 antrate_int1
xhold  x1p x1n hp hn p11 p11b p22 p22b vdda 0 antrate_hold
xcmp1  x1p x1n vcm vcm p11 v1 v1b vdda 0 antrate_cmp
CV1    v1     0  20f
CV1B   v1b    0  20f

* x1 starts at -0.2 V so that it swings between -0.2 V and +0.2 V
.ic v(x1p)=0.8 v(x1n)=1.0 v(sump)=0.5 v(sumn)=0.5 v(cmc)=0.62

.control
set num_threads=1
save v(x1p) v(x1n)
tran 2n 21.5u 0 2n

* ------------------------------------------------ x1 held at the end of P1
* With u = 0 and v1 alternating, two cycles add b1 (os - FS) + b1 (os + FS),
* so os = (x1(k+2) - x1(k)) / (2 b1) with b1 = 0.5 and FS = 0.8 V.
let t1 = 3.90625e-6
let b1 = 0.5
let fs = 0.8
let x1 = v(x1p) - v(x1n)
let tk1 = 1.5*t1 - 20e-9
let tk3 = 3.5*t1 - 20e-9
let tk5 = 5.5*t1 - 20e-9
meas tran x1_k1 find x1 at=$&tk1
meas tran x1_k3 find x1 at=$&tk3
meas tran x1_k5 find x1 at=$&tk5

* ------------------------------------------------ offset
* The later pair gives the figure, and the earlier pair shows that the
* loops had recovered from the initial state.
let os = (x1_k5 - x1_k3)/(2*b1)
let os_early = (x1_k3 - x1_k1)/(2*b1)
let offset_mv = os*1e3
let offset_pct = 100*os/fs
let offset_drift_mv = (os - os_early)*1e3
echo "offset_mv = $&offset_mv"
echo "offset_pct = $&offset_pct"
echo "offset_drift_mv = $&offset_drift_mv"
echo "x1_k5_v = $&x1_k5"
.endc
.end
