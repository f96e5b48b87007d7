antrate_cmp check: offset, dither step and decision time
* ---------------------------------------------------------------
* cmp_check.sp : comparator offset, dither step, decision time
* ---------------------------------------------------------------
.include circuits/antrate_cmp.spice
.option method=gear
* Gear damps the regeneration of a latch left near balance once the step
* has grown, so the latch can stay there. Every run caps the step.

* ============================================================ supplies and sources
VDD   vdda 0 {vdd}
VSS   vssa 0 0
VCLK  clks 0 PULSE(0 {vdd} 50n 2n 2n 48n 100n)
RCLK  clks clk 100
VP    inpa 0 0.9
VN    inna 0 0.9
VSP   inps inpa PULSE(0 0 100n 1n 1n 1 2)
VSN   inns inna PULSE(0 0 100n 1n 1n 1 2)
RP    inps inp 1k
RN    inns inn 1k
VDP   dithps 0 0.9
VDN   dithns 0 0.9
RDP   dithps dithp 1k
RDN   dithns dithn 1k

XDUT  inp inn dithp dithn clk d db vdda vssa antrate_cmp

* DAC switch gate load
CD    d  0 20f
CDB   db 0 20f

.control
set num_threads=1
save v(clk) v(d) v(db) v(vdda)
let vcm = 0.9

* ------------------------------------------------ threshold by bisection
* Strobe 1 (50 ns) presets the latch with a full-scale input of either
* sign, strobe 2 (150 ns) decides the test input. The threshold is the
* mean over both preset states, and their difference is the hysteresis.
let dith = vector(3)
let dith[0] = 0
let dith[1] = 0.8
let dith[2] = -0.8
let thr = vector(3)
let hys = vector(3)
let k = 0
repeat 3
  alter VDP dc = vcm + dith[k]/2
  alter VDN dc = vcm - dith[k]/2
  let pre = -0.76
  let both = vector(2)
  let j = 0
  repeat 2
    let lo = -0.76
    let hi = 0.76
    repeat 18
      let mid = (lo + hi)/2
      let jump = (mid - pre)/2
      let njump = -jump
      alter VP dc = vcm + pre/2
      alter VN dc = vcm - pre/2
      alter @VSP[pulse] = [ 0 $&jump 100n 1n 1n 1 2 ]
      alter @VSN[pulse] = [ 0 $&njump 100n 1n 1n 1 2 ]
      tran 0.1n 196n 0 20p
      meas tran dend find v(d) at=195n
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
  let hys[k] = both[0] - both[1]
  let k = k + 1
end
let offset_mv = 1000*thr[0]
let hysteresis_mv = 1000*hys[0]
let dither_step_pos_v = thr[0] - thr[1]
let dither_step_neg_v = thr[2] - thr[0]
let thr_pos_v = thr[1]
let thr_neg_v = thr[2]
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "thr_dith_pos_v = $&thr_pos_v"
echo "thr_dith_neg_v = $&thr_neg_v"
echo "dither_step_pos_v = $&dither_step_pos_v"
echo "dither_step_neg_v = $&dither_step_neg_v"

* ------------------------------------------------ decision time, 1 mV
* strobe 1 at 50 ns decides one way, strobe 2 at 150 ns the other
alter VDP dc = vcm
alter VDN dc = vcm
let tworst = 0
let s = 1
let nok = 0
let vtest = 0
repeat 2
  let first = offset_mv/1000 - s*0.001
  let second = offset_mv/1000 + s*0.001
  let jump = (second - first)/2
  let njump = -jump
  alter VP dc = vcm + first/2
  alter VN dc = vcm - first/2
  alter @VSP[pulse] = [ 0 $&jump 100n 1n 1n 1 2 ]
  alter @VSN[pulse] = [ 0 $&njump 100n 1n 1n 1 2 ]
  tran 0.05n 200n
  let tclk = -1
  let tout = -1
  meas tran tclk when v(clk)=0.9 rise=2
  if s > 0
    meas tran tout when v(d)=0.9 rise=1 from=101n
  else
    meas tran tout when v(db)=0.9 rise=1 from=101n
  end
  let tdec = tout - tclk
  if tout < 0
    let tdec = 1
  end
  if tdec > tworst
    let tworst = tdec
  end
  if tout > 0
    let nok = nok + 1
  end
  destroy all
  let s = -1
end
let tdec_ns = tworst*1e9
echo "tdec_found = $&nok"
echo "tdec_ns = $&tdec_ns"

* ------------------------------------------------ supply current at fs1
* The input changes sign every cycle, so every strobe flips the latch.
tran 0.1n 2n
meas tran vsup find v(vdda) at=1n
set vsupply = "$&vsup"
destroy all
alter @VCLK[pulse] = [ 0 $vsupply 0 2n 2n 1.95112u 3.90625u ]
alter VP dc = 0.895
alter VN dc = 0.905
alter @VSP[pulse] = [ 0 0.01 1.953125u 1n 1n 3.90625u 7.8125u ]
alter @VSN[pulse] = [ 0 -0.01 1.953125u 1n 1n 3.90625u 7.8125u ]
save i(vdd) v(d)
tran 1n 19.6u 0 0.2n
meas tran qdd integ i(vdd) from=3.90625u to=19.53125u
meas tran dodd find v(d) at=7.8u
meas tran deven find v(d) at=11.7u
let idd_toggles = 0
if abs(dodd - deven) > 0.9
  let idd_toggles = 1
end
let idd_ua = -qdd/15.625e-6*1e6
echo "idd_toggles = $&idd_toggles"
echo "idd_ua = $&idd_ua"
.endc
.end
