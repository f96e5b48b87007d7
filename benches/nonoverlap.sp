antrate clock non-overlap of both generators under their switch loads
* ----------------------------------------------------------------------------
* nonoverlap.sp : shortest and longest phase non-overlap
* ----------------------------------------------------------------------------
.include circuits/antrate_clkgen.spice
.include circuits/antrate_int1.spice
.include circuits/antrate_int2.spice
.include circuits/antrate_hold.spice
.include circuits/antrate_cmp.spice
.option method=gear

.param t1=3.90625u
.param t2={t1/4}

* ============================================================ supply and references
vdda  vdda  0 {vdd}
vcms  vcms  0 0.9
rcm   vcms  vcm   1k
ccm   vcm   0 20p
vrps  vrps  0 1.3
rrp   vrps  vrefp 1k
crp   vrefp 0 20p
vrns  vrns  0 0.5
rrn   vrns  vrefn 1k
crn   vrefn 0 20p
vcmis vcmis 0 0.5
rcmi  vcmis vcmi 1k
ccmi  vcmi  0 20p

* ============================================================ bench clocks
vclk1 clk1s 0 pulse(0 {vdd} 0 2n 2n {t1/2-2n} {t1})
rclk1 clk1s clk1 100
vclk2 clk2s 0 pulse(0 {vdd} 0 2n 2n {t2/2-2n} {t2})
rclk2 clk2s clk2 100

xclk1 clk1 p11 p11b p21 p21b p11e p11eb p21e p21eb vdda 0 antrate_clkgen
xclk2 clk2 p12 p12b p22 p22b p12e p12eb p22e p22eb vdda 0 antrate_clkgen

* ============================================================ amplifier nets at rest
* The amplifiers draw no phase, so their nets sit at their working levels
* and each switch sees its usual gate, channel and junction charge.
vsum  sums  0 0.5
rs1p  sums  s1p  1k
rs1n  sums  s1n  1k
rs2p  sums  s2p  1k
rs2n  sums  s2n  1k
vx1p  x1p   0 0.91
vx1n  x1n   0 0.89
vx2p  x2p   0 0.91
vx2n  x2n   0 0.89
vcmc  cmc   0 0.62
vd    ds    0 {vdd}
rd1   ds    d1   100
rd2   ds    d2   100
vdb   dbs   0 0
rd1b  dbs   d1b  100
rd2b  dbs   d2b  100
vcal  cal   0 0

* ============================================================ phase loads, as in antrate_afe
xint1 vcm vcm vrefp vrefn vcm vcmi cal s1p s1n x1p x1n cmc cmc d1 d1b
+ p11 p11b p21 p21b p11e p11eb p21e p21eb vdda 0 antrate_int1
xcmp1 x1p x1n vcm vcm p11 v1 v1b vdda 0 antrate_cmp
xhold x1p x1n hp hn p11 p11b p22 p22b vdda 0 antrate_hold
xint2 hp hn vrefp vrefn vcm vcmi s2p s2n x2p x2n cmc cmc d2 d2b
+ p12 p12b p22 p22b p12e p12eb p22e p22eb vdda 0 antrate_int2
xcmp2 x2p x2n vcm vcm p12 v2 v2b vdda 0 antrate_cmp
cv1   v1    0 5f
cv1b  v1b   0 5f
cv2   v2    0 5f
cv2b  v2b   0 5f

.control
set num_threads=1
save vdda p11 p11b p11e p21 p21b p21e p12 p12b p12e p22 p22b p22e
tran 0.05n 8.8u 0 0.5n

let t1 = 3.90625e-6
let t2 = t1/4
meas tran vsup find v(vdda) at=1u
let vh = vsup/2

* ------------------------------------------------ gaps at every hand-over
* At each hand-over every gate of the ending phase must be off before any
* gate of the next phase turns on. Off is a fall through VDD/2 for P and PE,
* a rise for PB (a pmos gate), and on is the reverse. PEB gates no switch.
* Stage 1 is taken over the second fs1 cycle, stage 2 over its four fs2
* cycles, each with both hand-overs. The lead is how far PE falls ahead of
* P, which bottom-plate sampling needs.
let missed = 0
let minimum = vector(2)
let longest = vector(2)
let classes = vector(10)
let classes = classes + 1
let leads = vector(2)
let offs = vector(3)
let g = 0
repeat 2
  let minimum[g] = 1
  let longest[g] = 0
  let leads[g] = 1
  if g = 0
    let period = t1
    let cycles = 1
    set phase1 = ( p11 p11e p11b )
    set phase2 = ( p21 p21e p21b )
  else
    let period = t2
    let cycles = 4
    set phase1 = ( p12 p12e p12b )
    set phase2 = ( p22 p22e p22b )
  end
  let c = 0
  repeat 4
    let h = 0
    repeat 2
      let tw0 = t1 + c*period + (h + 0.5)*period/2
      let tw1 = tw0 + period/2
      if h = 0
        set ending = ( $phase1 )
        set starting = ( $phase2 )
      else
        set ending = ( $phase2 )
        set starting = ( $phase1 )
      end
      if c < cycles
        let ka = 0
        foreach nodea $ending
          let toff = -1
          if ka = 2
            meas tran toff when v($nodea)=vh rise=1 from=$&tw0 to=$&tw1
          else
            meas tran toff when v($nodea)=vh fall=1 from=$&tw0 to=$&tw1
          end
          if toff < 0
            let missed = missed + 1
          end
          let offs[ka] = toff
          let kb = 0
          foreach nodeb $starting
            let ton = -1
            if kb = 2
              meas tran ton when v($nodeb)=vh fall=1 from=$&tw0 to=$&tw1
            else
              meas tran ton when v($nodeb)=vh rise=1 from=$&tw0 to=$&tw1
            end
            if ton < 0
              let missed = missed + 1
            end
            let gap = ton - toff
            if gap < minimum[g]
              let minimum[g] = gap
            end
            if ka = kb
              if gap > longest[g]
                let longest[g] = gap
              end
            end

            * classes: late, early, complement, late against early, nmos against pmos
            let cls = 4
            if ka = kb
              let cls = ka
            end
            if ka + kb = 1
              let cls = 3
            end
            let slot = 5*g + cls
            if gap < classes[slot]
              let classes[slot] = gap
            end
            let kb = kb + 1
          end
          let ka = ka + 1
        end
        let lead = offs[0] - offs[1]
        if lead < leads[g]
          let leads[g] = lead
        end
      end
      let h = h + 1
    end
    let c = c + 1
  end
  let g = g + 1
end

* ------------------------------------------------ figures
* A meas that misses its point keeps the old value, so a miss voids the run.
echo "missed_points = $&missed"
if missed > 0
  echo "nonoverlap: $&missed phase edges not found"
  quit 1
end
let ns = classes*1e9
let nov1_late_ns = ns[0]
let nov1_early_ns = ns[1]
let nov1_cmpl_ns = ns[2]
let nov1_cross_ns = ns[3]
let nov1_mixed_ns = ns[4]
let nov2_late_ns = ns[5]
let nov2_early_ns = ns[6]
let nov2_cmpl_ns = ns[7]
let nov2_cross_ns = ns[8]
let nov2_mixed_ns = ns[9]
let nonoverlap1_min_ns = minimum[0]*1e9
let nonoverlap2_min_ns = minimum[1]*1e9
let nonoverlap_min_ns = vecmin(minimum)*1e9
let nonoverlap_max_ns = vecmax(longest)*1e9
let lead1_min_ns = leads[0]*1e9
let lead2_min_ns = leads[1]*1e9
echo "nov1_late_ns = $&nov1_late_ns"
echo "nov1_early_ns = $&nov1_early_ns"
echo "nov1_cmpl_ns = $&nov1_cmpl_ns"
echo "nov1_cross_ns = $&nov1_cross_ns"
echo "nov1_mixed_ns = $&nov1_mixed_ns"
echo "nov2_late_ns = $&nov2_late_ns"
echo "nov2_early_ns = $&nov2_early_ns"
echo "nov2_cmpl_ns = $&nov2_cmpl_ns"
echo "nov2_cross_ns = $&nov2_cross_ns"
echo "nov2_mixed_ns = $&nov2_mixed_ns"
echo "lead1_min_ns = $&lead1_min_ns"
echo "lead2_min_ns = $&lead2_min_ns"
echo "nonoverlap1_min_ns = $&nonoverlap1_min_ns"
echo "nonoverlap2_min_ns = $&nonoverlap2_min_ns"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
.endc
.end
