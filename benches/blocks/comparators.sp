antrate model block bench: offsets of cmp1 and cmp2, dither step of cmp1
* ----------------------------------------------------------------------------
* comparators.sp : both comparators in one deck, thresholds by bisection
* ----------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.option method=gear
* Gear damps the regeneration of a latch left near balance once the step
* has grown, so every run caps the step.

* ============================================================ supplies and clock
vdd    vdda  0  {vdd}
vss    vssa  0  0
vclk   clks  0  pulse(0 {vdd} 10n 2n 2n 23n 75n)
rclk   clks  clk  100

* ============================================================ inputs, one set a comparator
* Strobe 1 (10 ns) presets the latch with a full-scale input, strobe 2
* (85 ns) decides the test input, which the step at 35 ns sets. The reset
* between them stays 50 ns long, because a shorter one moved the
* thresholds by up to 1.5 mV in a mismatch sample.
vp1    inpa1 0  0.9
vn1    inna1 0  0.9
vsp1   inps1 inpa1 pulse(0 0 35n 1n 1n 1 2)
vsn1   inns1 inna1 pulse(0 0 35n 1n 1n 1 2)
rp1    inps1 inp1 1k
rn1    inns1 inn1 1k
vp2    inpa2 0  0.9
vn2    inna2 0  0.9
vsp2   inps2 inpa2 pulse(0 0 35n 1n 1n 1 2)
vsn2   inns2 inna2 pulse(0 0 35n 1n 1n 1 2)
rp2    inps2 inp2 1k
rn2    inns2 inn2 1k
* cmp1's dither pair from the references, cmp2's on VCM as in the modulator
vdp    dithps 0 0.9
vdn    dithns 0 0.9
rdp    dithps dithp 1k
rdn    dithns dithn 1k
vcm    vcm   0  0.9

xcmp1  inp1 inn1 dithp dithn clk d1 d1b vdda vssa antrate_cmp
xcmp2  inp2 inn2 vcm vcm clk d2 d2b vdda vssa antrate_cmp
cd1    d1    0  20f
cd1b   d1b   0  20f
cd2    d2    0  20f
cd2b   d2b   0  20f

.control
set num_threads=1
save v(d1) v(d2)
let vcm = 0.9

* ------------------------------------------------ thresholds, both presets
* The threshold is the mean over both preset states. cmp2 is found again
* with each dither level of cmp1, and its figure is the first.
* The dither step is taken for one sign, DITHP on VREFP. Search windows:
* offsets within 0.1 V, the dithered threshold from -0.75 V to 0.05 V, wide
* enough that a dither too weak to break the limit cycle is still measured.
let dith = vector(2)
let dith[0] = 0
let dith[1] = 0.8
let centre = vector(2)
let centre[0] = 0
let centre[1] = -0.35
let width = vector(2)
let width[0] = 0.1
let width[1] = 0.4
let thr1 = vector(2)
let thr2 = vector(2)
let k = 0
repeat 2
  alter vdp dc = vcm + dith[k]/2
  alter vdn dc = vcm - dith[k]/2
  let pre = -0.76
  let both1 = vector(2)
  let both2 = vector(2)
  let j = 0
  repeat 2
    let lo1 = centre[k] - width[k]
    let hi1 = centre[k] + width[k]
    let lo2 = -width[0]
    let hi2 = width[0]
    repeat @ITERATIONS@
      let mid1 = (lo1 + hi1)/2
      let mid2 = (lo2 + hi2)/2
      let jump1 = (mid1 - pre)/2
      let njump1 = -jump1
      let jump2 = (mid2 - pre)/2
      let njump2 = -jump2
      alter vp1 dc = vcm + pre/2
      alter vn1 dc = vcm - pre/2
      alter vp2 dc = vcm + pre/2
      alter vn2 dc = vcm - pre/2
      alter @vsp1[pulse] = [ 0 $&jump1 35n 1n 1n 1 2 ]
      alter @vsn1[pulse] = [ 0 $&njump1 35n 1n 1n 1 2 ]
      alter @vsp2[pulse] = [ 0 $&jump2 35n 1n 1n 1 2 ]
      alter @vsn2[pulse] = [ 0 $&njump2 35n 1n 1n 1 2 ]
      tran 0.1n 110n 0 @TMAX@
      meas tran dend1 find v(d1) at=109n
      meas tran dend2 find v(d2) at=109n
      if dend1 > 0.9
        let hi1 = mid1
      else
        let lo1 = mid1
      end
      if dend2 > 0.9
        let hi2 = mid2
      else
        let lo2 = mid2
      end
      destroy all
    end
    let both1[j] = (lo1 + hi1)/2
    let both2[j] = (lo2 + hi2)/2
    let pre = 0.76
    let j = j + 1
  end
  let thr1[k] = (both1[0] + both1[1])/2
  let thr2[k] = (both2[0] + both2[1])/2
  let k = k + 1
end
* a threshold at the edge of its window was not found
let edges = (abs(thr1[0] - centre[0]) gt 0.99*width[0]) + (abs(thr2[0]) gt 0.99*width[0])
let edges = edges + (abs(thr1[1] - centre[1]) gt 0.99*width[1])
echo "cmp_window_edges = $&edges"
let cmp1_offset_v = thr1[0]
let cmp2_offset_v = thr2[0]
let dither_step_v = thr1[0] - thr1[1]
echo "cmp1_offset_v = $&cmp1_offset_v"
echo "cmp2_offset_v = $&cmp2_offset_v"
echo "dither_step_v = $&dither_step_v"
.endc
.end
