antrate_dither check: cmp1 threshold through the dither cell
* ----------------------------------------------------------------------------
* dither_run.sp : cmp1 threshold shift through the dither cell
* ----------------------------------------------------------------------------
.include circuits/antrate_dither.spice
.include circuits/antrate_cmp.spice
.option method=gear

* ============================================================ supplies and references
VDD   vdda 0 {vdd}
VSS   vssa 0 0
VCMS  vcms 0 0.9
RCM   vcms vcm 1k
CCM   vcm 0 20p
VRPS  vrps 0 1.3
RRP   vrps vrefp 1k
CRP   vrefp 0 20p
VRNS  vrns 0 0.5
RRN   vrns vrefn 1k
CRN   vrefn 0 20p

* ============================================================ logic inputs and strobe
VDITH dith 0 0
VEN   en   0 0
VCLK  clks 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
RCLK  clks clk 100

* ============================================================ x1 at cmp1's inputs
VP    inpa 0 0.9
VN    inna 0 0.9
VSP   inps inpa PULSE(0 0 100n 1n 1n 1 2)
VSN   inns inna PULSE(0 0 100n 1n 1n 1 2)
RP    inps inp 1k
RN    inns inn 1k

XDITH dith en vrefp vrefn vcm dithp dithn vdda vssa antrate_dither
XCMP  inp inn dithp dithn clk d db vdda vssa antrate_cmp
CD    d  0 20f
CDB   db 0 20f

.control
set num_threads=1
let vcm = 0.9
tran 0.1n 2n
meas tran vsup find v(vdda) at=1n
set vlogic = "$&vsup"
destroy all

* ------------------------------------------------ threshold by bisection
* Strobe 1 (50 ns) presets the latch with a full-scale input of either
* sign, strobe 2 (150 ns) decides the test input. The dither inputs are set
* before the run and settle through the cell well ahead of strobe 1.
let en = vector(3)
let en[0] = 0
let en[1] = $vlogic
let en[2] = $vlogic
let bit = vector(3)
let bit[0] = 0
let bit[1] = $vlogic
let bit[2] = 0
let thr = vector(3)
let ddith = vector(3)
let dsw = 0
let k = 0
repeat 3
  alter VEN dc = en[k]
  alter VDITH dc = bit[k]
  let pre = -0.76
  let both = vector(2)
  let j = 0
  repeat 2
    let lo = -0.76
    let hi = 0.76
    repeat 16
      let mid = (lo + hi)/2
      let jump = (mid - pre)/2
      let njump = -jump
      alter VP dc = vcm + pre/2
      alter VN dc = vcm - pre/2
      alter @VSP[pulse] = [ 0 $&jump 100n 1n 1n 1 2 ]
      alter @VSN[pulse] = [ 0 $&njump 100n 1n 1n 1 2 ]
      tran 0.1n 196n 0 20p
      meas tran dend find v(d) at=195n
      meas tran dswp find v(dithp) at=149n
      meas tran dswn find v(dithn) at=149n
      let dsw = dswp - dswn
      if dend > 0.9
        let hi = mid
      else
        let lo = mid
      end
      destroy all
    end
    let both[j] = (lo + hi)/2
    let pre = 0.76
    let j = j + 1
  end
  let thr[k] = (both[0] + both[1])/2
  let ddith[k] = dsw
  let k = k + 1
end
let dither_step_pos_v = thr[0] - thr[1]
let dither_step_neg_v = thr[2] - thr[0]
let dith_off_v = ddith[0]
let dith_pos_v = ddith[1]
let dith_neg_v = ddith[2]
let thr_off_mv = 1000*thr[0]
echo "thr_off_mv = $&thr_off_mv"
echo "dith_off_v = $&dith_off_v"
echo "dith_pos_v = $&dith_pos_v"
echo "dith_neg_v = $&dith_neg_v"
echo "dither_step_pos_v = $&dither_step_pos_v"
echo "dither_step_neg_v = $&dither_step_neg_v"
.endc
.end
