antrate_clkgen check: non-overlap, early-phase lead and supply current
* ----------------------------------------------------------------------------
* clkgen_check.sp : clock generator timing and current
* ----------------------------------------------------------------------------
.include circuits/antrate_clkgen.spice

* ============================================================ timing and loads
.param t1=3.90625u
.param t2={t1/4}
.param cload1=150f
.param cload2=50f

* ============================================================ stage-1 generator, fs1
VDD1  vdd1 0 {vdd}
VCK1  ck1s 0 PULSE(0 {vdd} 0 2n 2n {t1/2-2n} {t1})
RCK1  ck1s ck1 100
XG1   ck1 a1 a1b a2 a2b a1e a1eb a2e a2eb vdd1 0 antrate_clkgen
CA1   a1   0 {cload1}
CA2   a1b  0 {cload1}
CA3   a2   0 {cload1}
CA4   a2b  0 {cload1}
CA5   a1e  0 {cload1}
CA6   a1eb 0 {cload1}
CA7   a2e  0 {cload1}
CA8   a2eb 0 {cload1}

* ============================================================ stage-2 generator, fs2
VDD2  vdd2 0 {vdd}
VCK2  ck2s 0 PULSE(0 {vdd} 0 2n 2n {t2/2-2n} {t2})
RCK2  ck2s ck2 100
XG2   ck2 b1 b1b b2 b2b b1e b1eb b2e b2eb vdd2 0 antrate_clkgen
CB1   b1   0 {cload2}
CB2   b1b  0 {cload2}
CB3   b2   0 {cload2}
CB4   b2b  0 {cload2}
CB5   b1e  0 {cload2}
CB6   b1eb 0 {cload2}
CB7   b2e  0 {cload2}
CB8   b2eb 0 {cload2}

.control
set num_threads=1
save v(vdd1) v(a1) v(a2) v(a1e) v(a2e) v(a1b) v(a2b) v(b1) v(b2) v(b1e) v(b2e) v(b1b) v(b2b) i(vdd1) i(vdd2)
tran 0.1n 8.2u 0 2n

let t1 = 3.90625e-6
let t2 = t1/4
meas tran vsup find v(vdd1) at=1u
let vh = vsup/2

* edges of the second fs1 cycle and the second fs2 cycle
let tstart1 = t1
let tstart2 = t2
meas tran a1r when v(a1)=vh rise=1 from=$&tstart1
meas tran a1f when v(a1)=vh fall=1 from=$&tstart1
meas tran a2r when v(a2)=vh rise=1 from=$&tstart1
meas tran a2f when v(a2)=vh fall=1 from=$&tstart1
meas tran a1ef when v(a1e)=vh fall=1 from=$&tstart1
meas tran a2ef when v(a2e)=vh fall=1 from=$&tstart1
meas tran a1bf when v(a1b)=vh fall=1 from=$&tstart1
meas tran a2bf when v(a2b)=vh fall=1 from=$&tstart1
meas tran b1r when v(b1)=vh rise=1 from=$&tstart2
meas tran b1f when v(b1)=vh fall=1 from=$&tstart2
meas tran b2r when v(b2)=vh rise=1 from=$&tstart2
meas tran b2f when v(b2)=vh fall=1 from=$&tstart2
meas tran b1ef when v(b1e)=vh fall=1 from=$&tstart2
meas tran b2ef when v(b2e)=vh fall=1 from=$&tstart2
meas tran q1 integ i(vdd1) from=$&tstart1 to=7.8125u
meas tran q2 integ i(vdd2) from=$&tstart1 to=7.8125u

* P1 falls in mid-cycle, then P2 rises, P2 falls at the next cycle start and P1 rises
let nov12_1_ns = (a2r - a1f)*1e9
let nov21_1_ns = (a1r - a2f)*1e9
let nov12_2_ns = (b2r - b1f)*1e9
let nov21_2_ns = (b1r - b2f)*1e9
let lead1e_1_ns = (a1f - a1ef)*1e9
let lead2e_1_ns = (a2f - a2ef)*1e9
let lead1e_2_ns = (b1f - b1ef)*1e9
let lead2e_2_ns = (b2f - b2ef)*1e9
let skew_1b_1_ns = (a1bf - a1r)*1e9
let nov = vector(4)
let nov[0] = nov12_1_ns
let nov[1] = nov21_1_ns
let nov[2] = nov12_2_ns
let nov[3] = nov21_2_ns
let nov_min_ns = vecmin(nov)
let nov_max_ns = vecmax(nov)
let idd1_ua = -q1/t1*1e6
let idd2_ua = -q2/t1*1e6
let idd_total_ua = idd1_ua + idd2_ua

echo "nov12_fs1_ns = $&nov12_1_ns"
echo "nov21_fs1_ns = $&nov21_1_ns"
echo "nov12_fs2_ns = $&nov12_2_ns"
echo "nov21_fs2_ns = $&nov21_2_ns"
echo "nov_min_ns = $&nov_min_ns"
echo "nov_max_ns = $&nov_max_ns"
echo "lead_p1e_fs1_ns = $&lead1e_1_ns"
echo "lead_p2e_fs1_ns = $&lead2e_1_ns"
echo "lead_p1e_fs2_ns = $&lead1e_2_ns"
echo "lead_p2e_fs2_ns = $&lead2e_2_ns"
echo "skew_p1b_fs1_ns = $&skew_1b_1_ns"
echo "idd_fs1_ua = $&idd1_ua"
echo "idd_fs2_ua = $&idd2_ua"
echo "idd_total_ua = $&idd_total_ua"
.endc
.end
