antrate int1_settle: stage-1 integrator settling at the largest step
* ----------------------------------------------------------------------------
* int1_settle.sp : stage-1 settling at u = -0.9 with v1 = +1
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
* ota1 has its own supply so that its current can be read
VDD    vdda   0  {vdd}
VDDO   vddo   0  {vdd}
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

* ============================================================ input, u = 0 then -0.9
VINPS  inps   0  PWL(0 0.9 {t1+50n} 0.9 {t1+52n} 0.54)
VINNS  inns   0  PWL(0 0.9 {t1+50n} 0.9 {t1+52n} 1.26)
RINP   inps   inp 1k
RINN   inns   inn 1k

* ============================================================ decision, v1 = -1 then +1
VD1S   d1s    0  PWL(0 0     {t1+10n} 0     {t1+12n} {vdd})
VD1BS  d1bs   0  PWL(0 {vdd} {t1+10n} {vdd} {t1+12n} 0)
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
xota1  sump sumn x1p x1n cmc cmref ib1 vddo 0 antrate_ota1
xint1  inp inn vrefp vrefn vcm vcmi cal sump sumn x1p x1n cmc cmref d1 d1b
+ p11 p11b p21 p21b p11e p11eb p21e p21eb vdda 0 antrate_int1
xhold  x1p x1n hp hn p11 p11b p22 p22b vdda 0 antrate_hold
xcmp1  x1p x1n vcm vcm p11 v1 v1b vdda 0 antrate_cmp
CV1    v1     0  20f
CV1B   v1b    0  20f

* integrator state starts at zero, common mode at its rest point
.ic v(x1p)=0.9 v(x1n)=0.9 v(sump)=0.5 v(sumn)=0.5 v(cmc)=0.62

.control
set num_threads=1
save v(x1p) v(x1n) i(VDDO)
tran 1n 7.8125u 0 1n

* ------------------------------------------------ step of cycle 1
let t1 = 3.90625e-6
let tstart = 1.5*t1
let tend = 2*t1 - 15e-9
let thold = tstart - 20e-9
let x1 = v(x1p) - v(x1n)
* The step is taken from the held state before P1 falls, because the
* comparator's reset kicks the outputs by several millivolts at the edge.
meas tran x1_start find x1 at=$&thold
meas tran x1_end   find x1 at=$&tend
let step = x1_end - x1_start
let tol = 1e-3*abs(step)
let err = abs(x1 - x1_end) - tol
meas tran t_out when err=0 cross=LAST from=$&tstart to=$&tend
let settle_us = (t_out - tstart)*1e6
let step_v = step
echo "step_v = $&step_v"
echo "x1_before_v = $&x1_start"
echo "settle_us = $&settle_us"
* the waveform of the step, for the datasheet's plot
wrdata int1_settle_wave.txt x1

* ------------------------------------------------ ota1 supply current
meas tran iota avg i(VDDO) from=$&tstart to=$&tend
let ota1_idd_ua = -iota*1e6
echo "ota1_idd_ua = $&ota1_idd_ua"
.endc
.end
