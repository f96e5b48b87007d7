antrate model block bench: stage 2 reading the hold
* ----------------------------------------------------------------------------
* stage2.sp : droop, tracking, interstage and DAC gain, settling of stage 2
* ----------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.option method=gear
.param t1=3.90625u
.param t2={t1/4}
.param x1=0.2

* ============================================================ supply and references
vdda  vdda  0 {vdd}
vssa  vssa  0 0
vcms  vcms  0 0.9
rcm   vcms  vcm   1k
ccm   vcm   0 20p
vrps  vrps  0 1.3
rrp   vrps  vrefp 1k
crp   vrefp 0 20p
vrns  vrns  0 0.5
rrn   vrns  vrefn 1k
crn   vrefn 0 20p

* bias cell, with ota1's reference diode as the first output's load
xbias ib1 ib vcmi vdda vssa antrate_bias
xmld1 ib1 ib1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ============================================================ clocks
vclk1 clk1s 0 pulse(0 {vdd} 0 2n 2n {t1/2-2n} {t1})
rclk1 clk1s clk1 100
vclk2 clk2s 0 pulse(0 {vdd} 0 2n 2n {t2/2-2n} {t2})
rclk2 clk2s clk2 100
xclk1 clk1 p11 p11b p21 p21b p11e p11eb p21e p21eb vdda vssa antrate_clkgen
xclk2 clk2 p12 p12b p22 p22b p12e p12eb p22e p22eb vdda vssa antrate_clkgen

* ============================================================ x1 and the hold
* A static x1 through 1 kOhm stands in for ota1. The hold starts at VCM, so
* the read at time 0 is empty and the four reads start at T2.
vx1p  x1ps  0 {0.9+x1/2}
vx1n  x1ns  0 {0.9-x1/2}
rx1p  x1ps  x1p 1k
rx1n  x1ns  x1n 1k
xhold x1p x1n hp hn p11 p11b p22 p22b vdda vssa antrate_hold
.ic v(hp)=0.9 v(hn)=0.9

* ============================================================ fixed D2 pattern
* D2 is 1 0 1 0 1 over the first five T2 cycles and moves 40 ns into each,
* as the latch does, after Cd2 has left the reference.
vd2   d2s   0 pwl(0 {vdd} {t2+40n} {vdd} {t2+42n} 0 {2*t2+40n} 0 {2*t2+42n} {vdd}
+                 {3*t2+40n} {vdd} {3*t2+42n} 0 {4*t2+40n} 0 {4*t2+42n} {vdd})
vd2b  d2bs  0 pwl(0 0 {t2+40n} 0 {t2+42n} {vdd} {2*t2+40n} {vdd} {2*t2+42n} 0
+                 {3*t2+40n} 0 {3*t2+42n} {vdd} {4*t2+40n} {vdd} {4*t2+42n} 0)
rd2   d2s   d2  100
rd2b  d2bs  d2b 100

* ============================================================ stage 2
xota  sp sn x2p x2n cmc cmref ib vdda vssa antrate_ota2
xint  hp hn vrefp vrefn vcm vcmi sp sn x2p x2n cmc cmref d2 d2b
+ p12 p12b p22 p22b p12e p12eb p22e p22eb vdda vssa antrate_int2
xcmp  x2p x2n vcm vcm p12 dq dqb vdda vssa antrate_cmp

* CMC and the summing nodes have no DC path, so the operating point leaves
* them anywhere (CMC near 0 V, outputs at VDDA). They start at their levels.
.ic v(cmc)=0.62 v(x2p)=0.9 v(x2n)=0.9 v(sp)=0.5 v(sn)=0.5
cdq   dq    0 20f
cdqb  dqb   0 20f

.control
set num_threads=1
save hp hn x2p x2n p12 p22 vdda
let t2 = 3.90625e-6/4

* ------------------------------------------------ two runs, x1 of either sign
* x2 steps are taken between the ends of two P1_2 windows, 10 ns before the
* clock edge, where x2 is static and the comparator kicks have died out. The
* per-read gain is the difference of the two runs' steps over the difference
* of their hold voltages at the end of the read, so the DAC steps cancel, and
* their mean gives the DAC gain.
set signs = ( 1 -1 )
set vhlist = ( )
set v0list = ( )
set dxlist = ( )
set errlist = ( )
set missv = 0
foreach sg 1 -1
  alterparam x1 = $sg*0.2
  reset
  tran 0.5n 5.6u 0 2n
  let vsup = v(vdda)[0]
  let vh = vsup/2
  let vhd = v(hp) - v(hn)
  let x2 = v(x2p) - v(x2n)
  let missed = $missv
  let k = 1
  repeat 4
    let ta = k*t2
    let tb = (k + 0.5)*t2
    let tp = (k + 0.5)*t2 - 10n
    let tq = (k + 1.5)*t2 - 10n
    let trr = -1
    let trf = -1
    let tif = -1
    let vbefore = 1e9
    let vafter = 1e9
    let xstart = 1e9
    let xend = 1e9
    let xsettled = 1e9
    meas tran trr when v(p12)=vh rise=1 from=$&ta
    meas tran trf when v(p12)=vh fall=1 from=$&ta
    meas tran tif when v(p22)=vh fall=1 from=$&tb
    meas tran vbefore find vhd at=$&trr
    meas tran vafter find vhd at=$&trf
    meas tran xstart find x2 at=$&tp
    meas tran xend find x2 at=$&tif
    meas tran xsettled find x2 at=$&tq
    let miss = (trr lt 0) + (trf lt 0) + (tif lt 0) + (abs(vbefore) gt 1e8) + (abs(vafter) gt 1e8)
    let miss = miss + (abs(xstart) gt 1e8) + (abs(xend) gt 1e8) + (abs(xsettled) gt 1e8)
    let missed = missed + miss
    let dx = xsettled - xstart
    let err = 100*abs(xsettled - xend)/abs(xsettled - xstart)
    set v0list = ( $v0list $&vbefore )
    set vhlist = ( $vhlist $&vafter )
    set dxlist = ( $dxlist $&dx )
    set errlist = ( $errlist $&err )
    let k = k + 1
  end
  set missv = "$&missed"
end

* ------------------------------------------------ figures
let v0 = vector(8)
let vhr = vector(8)
let dxr = vector(8)
let err = vector(8)
let j = 0
foreach v $v0list
  let v0[j] = $v
  let j = j + 1
end
let j = 0
foreach v $vhlist
  let vhr[j] = $v
  let j = j + 1
end
let j = 0
foreach v $dxlist
  let dxr[j] = $v
  let j = j + 1
end
let j = 0
foreach v $errlist
  let err[j] = $v
  let j = j + 1
end

* droop ratio of each read, x1 positive
let r = vector(4)
let g = vector(4)
let dac = vector(4)
let j = 0
repeat 4
  let r[j] = vhr[j]/v0[j]
  let g[j] = (dxr[j] - dxr[j+4])/(vhr[j] - vhr[j+4])
  let dac[j] = (dxr[j] + dxr[j+4])/2
  let j = j + 1
end
let r1 = r[0]
let r2 = r[1]
let r3 = r[2]
let r4 = r[3]
let g1 = g[0]
let g2 = g[1]
let g3 = g[2]
let g4 = g[3]
let rmean = mean(r)
let gmean = mean(g)
* D2 is 0 1 0 1 after reads 1 to 4, a step of +/- Cd2/Ci2 x 0.8 V
let dacgain = (dac[0] - dac[1] + dac[2] - dac[3])/(4*0.8)
let errmax = vecmax(err)
* hold against x1 before the first two reads, both signs
let track = ((v0[0] - v0[4]) + (v0[1] - v0[5]))/(4*0.2) - 1
let track_pct = 100*track
echo "r_1 = $&r1"
echo "r_2 = $&r2"
echo "r_3 = $&r3"
echo "r_4 = $&r4"
echo "r = $&rmean"
echo "gain_1 = $&g1"
echo "gain_2 = $&g2"
echo "gain_3 = $&g3"
echo "gain_4 = $&g4"
echo "gain = $&gmean"
echo "dac_gain = $&dacgain"
echo "settle_err_pct = $&errmax"
echo "track_err_pct = $&track_pct"

* a meas that misses its point keeps the old value, so misses are counted
echo "missed_points = $missv"
.endc
.end
