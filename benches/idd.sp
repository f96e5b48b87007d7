* antrate supply current, whole analog circuit with clocks running
* ----------------------------------------------------------------------------
* idd.sp : mean VDDA current of antrate_afe
* ----------------------------------------------------------------------------
.include circuits/antrate_afe.spice
.option method=gear

* timing
.param t1=3.90625u
.param t2={t1/4}

* supply and references through source impedances
vdda vdda 0 {vdd}
vcms vcms 0 0.9
rcm vcms vcm 1k
ccm vcm 0 20p
vrps vrps 0 1.3
rrp vrps vrefp 1k
crp vrefp 0 20p
vrns vrns 0 0.5
rrn vrns vrefn 1k
crn vrefn 0 20p

* input at 0.3 of full scale
vinps inps 0 1.02
rinp inps inp 1k
vinns inns 0 0.78
rinn inns inn 1k

* bench clocks
vclk1 clk1s 0 pulse(0 {vdd} 0 2n 2n {t1/2-2n} {t1})
rclk1 clk1s clk1 100
vclk2 clk2s 0 pulse(0 {vdd} 0 2n 2n {t2/2-2n} {t2})
rclk2 clk2s clk2 100

* calibration and dither off, bitstreams into logic inputs
vcal cals 0 0
rcal cals cal 100
vdith diths 0 0
rdith diths dith 100
cv1 v1 0 5f
cv2 v2 0 5f

xafe inp inn vcm vrefp vrefn clk1 clk2 cal dith v1 v2 vdda 0 antrate_afe

.save i(vdda) v(xafe.xcmp1.outp) v(xafe.xcmp1.outn) v(xafe.xcmp2.outp) v(xafe.xcmp2.outn)
.tran 10n {28*t1} 0 20n
.control
set num_threads=1
run

* ------------------------------------------------ mean current
* The loops recover from the operating point for about 17 fs1 cycles, so
* idd_ua is taken over cycles 20 to 28 and idd_early_ua over 4 to 12.
let t1 = 3.90625e-6
let early0 = 4*t1
let early1 = 12*t1
let steady0 = 20*t1
let steady1 = 28*t1 - 1e-9
let qearly = 0
let qsteady = 0
meas tran qearly integ i(vdda) from=$&early0 to=$&early1
meas tran qsteady integ i(vdda) from=$&steady0 to=$&steady1
let found = (qearly ne 0) + (qsteady ne 0)
if found < 2
  echo "idd: a charge integral found no points"
  quit 1
end
let idd_early_ua = -qearly/(early1 - early0)*1e6
let idd_ua = -qsteady/(steady1 - steady0)*1e6
echo "idd_early_ua = $&idd_early_ua"
echo "idd_ua = $&idd_ua"

* ------------------------------------------------ latches left near balance
* Gear can hold a StrongARM latch between the rails for a whole strobe,
* where it draws tens of uA. A latch that resolves spends well under 1 ns
* a strobe with both outputs low.
let mid1 = (v(xafe.xcmp1.outp) lt 1.4) * (v(xafe.xcmp1.outn) lt 1.4)
let mid2 = (v(xafe.xcmp2.outp) lt 1.4) * (v(xafe.xcmp2.outn) lt 1.4)
let tmid1 = -1
let tmid2 = -1
meas tran tmid1 integ mid1 from=$&steady0 to=$&steady1
meas tran tmid2 integ mid2 from=$&steady0 to=$&steady1
let latch1_mid_ns = tmid1*1e9
let latch2_mid_ns = tmid2*1e9
echo "latch1_mid_ns = $&latch1_mid_ns"
echo "latch2_mid_ns = $&latch2_mid_ns"
.endc
.end
