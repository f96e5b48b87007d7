* antrate supply current, whole analog circuit with clocks running
* ----------------------------------------------------------------------------
* idd.sp : mean VDDA current of antrate_afe
* ----------------------------------------------------------------------------
.include circuits/antrate_afe.spice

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

* calibration off, bitstreams into logic inputs
vcal cals 0 0
rcal cals cal 100
cv1 v1 0 5f
cv2 v2 0 5f

xafe inp inn vcm vrefp vrefn clk1 clk2 cal v1 v2 vdda 0 antrate_afe

.save i(vdda)
.tran 10n {12*t1} 0 20n
.control
set num_threads=1
run
meas tran qdd integ i(vdda) from=15.625u to=46.875u
if qdd = 0
  echo "idd: the charge integral found no points"
  quit 1
end
let idd_ua = -qdd/(8*3.90625e-6)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
