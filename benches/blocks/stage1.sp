antrate model block bench: stage-1 steps over the swing
* ----------------------------------------------------------------------------
* stage1.sp : stage-1 integrator steps with a fixed input and decision pattern
* ----------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.option @OPTIONS@

.param t1=3.90625u t2={t1/4}
.param th1={t1/2} th2={t2/2}

* ============================================================ supplies and bias
vdda   vdda   0  {vdd}
xbias  ib1 ib2 vcmi vdda 0 antrate_bias
* ota2's reference diode as the second output's load
xmld2  ib2 ib2 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================ references
vcms   vcms   0  0.9
vrps   vrps   0  1.3
vrns   vrns   0  0.5
rvcm   vcms   vcm    1k
rvrp   vrps   vrefp  1k
rvrn   vrns   vrefn  1k
cvcm   vcm    0  20p
cvrp   vrefp  0  20p
cvrn   vrefn  0  20p

* ============================================================ input and decisions
* The input moves in P2, after Cs1 has left it. D1 moves 10 ns into P1,
* ahead of the P2 that uses it.
vinps  inps   0  pwl(@INP@)
vinns  inns   0  pwl(@INN@)
rinp   inps   inp    1k
rinn   inns   inn    1k
vd1s   d1s    0  pwl(@D1@)
vd1bs  d1bs   0  pwl(@D1B@)
rd1    d1s    d1     100
rd1b   d1bs   d1b    100

* ============================================================ phases
vclk1s clk1s  0  pulse(0 {vdd} 0 2n 2n {th1-2n} {t1})
rclk1  clk1s  clk1   100
xclk1  clk1 p11 p11b p21 p21b p11e p11eb p21e p21eb vdda 0 antrate_clkgen
* The hold's P2_2 gate comes from ideal pulses, 3 ns inside CLK2 low. A second
* generator tripled the time points, one burst at each of its edges, and the
* hold only loads x1 while it is static.
vp22   p22    0  pulse(0 {vdd} {th2+3n} 1n 1n {th2-8n} {t2})
vp22b  p22b   0  pulse({vdd} 0 {th2+3n} 1n 1n {th2-8n} {t2})
vcal   cal    0  0

* ============================================================ stage 1 with its loads
xota1  sump sumn x1p x1n cmc cmref ib1 vdda 0 antrate_ota1
xint1  inp inn vrefp vrefn vcm vcmi cal sump sumn x1p x1n cmc cmref d1 d1b
+ p11 p11b p21 p21b p11e p11eb p21e p21eb vdda 0 antrate_int1
xhold  x1p x1n hp hn p11 p11b p22 p22b vdda 0 antrate_hold
xcmp1  x1p x1n vcm vcm p11 v1 v1b vdda 0 antrate_cmp
cv1    v1     0  20f
cv1b   v1b    0  20f

.ic v(x1p)=0.9 v(x1n)=0.9 v(sump)=0.5 v(sumn)=0.5 v(cmc)=0.62

.control
set num_threads=1
save v(x1p) v(x1n)
* The step limit only bounds the quiet stretches. Over 40 cycles on the
* extracted core the fit at the default tolerance came within 1.1e-5 in a
* and 3e-6 in b and c of the one at reltol 1e-5. On the schematic a moved by
* 2.1e-5 and the white rest was numerical (stage1_tolerances in
* benches/records.toml).
tran 2n @TSTOP@ 0 @TMAX@
let x1 = v(x1p) - v(x1n)

* ------------------------------------------------ x1 at the end of each P1
@MEASURES@
.endc
.end
