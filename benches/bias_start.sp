antrate_bias start-up on a 10 us supply ramp
* ----------------------------------------------------------------------------
* bias_start.sp : bias start-up time on a supply ramp
* ----------------------------------------------------------------------------
.include circuits/antrate_bias.spice

* ============================================================ supply ramp
VDD   vdda 0 PWL(0 0 10u {vdd})

* ============================================================ OTA bias diodes
VAM1  vdda am1 0
VAM2  vdda am2 0
XL1   ib1 ib1 am1 am1 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL2   ib2 ib2 am2 am2 sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

XDUT  ib1 ib2 vcmi vdda 0 antrate_bias

* Live-state reference: the kick at 45 us pulls the core's PMOS gate down, so
* the cell runs afterwards whether or not it started on the ramp.
IKICK xdut.pb 0 PWL(0 0 45u 0 45.1u 2u 46u 2u 46.1u 0)

.control
set num_threads=1
save i(vam1) i(vdd) v(vcmi)
tran 20n 80u 0 50n

let tramp = 40u
meas tran i_end find i(vam1) at=40u
meas tran i_live find i(vam1) at=79u
meas tran vcmi_live find v(vcmi) at=79u
meas tran idd_live avg i(vdd) from=75u to=79u

let i_live_ua = i_live*1e6
let i_end_ua = i_end*1e6
let idd_ua = -idd_live*1e6
let started = 0
let startup_us = tramp*1e6
if abs(i_end - i_live) < 0.02*abs(i_live)
  let dev = abs(i(vam1) - i_live)/abs(i_live)
  let tlast = -1
  meas tran tlast when dev=0.02 cross=last from=0 to=40u
  if tlast > 0
    let started = 1
    let startup_us = tlast*1e6
  end
end

echo "startup_us = $&startup_us"
echo "started = $&started"
echo "i_live_ua = $&i_live_ua"
echo "i_end_ua = $&i_end_ua"
echo "vcmi_v = $&vcmi_live"
echo "idd_ua = $&idd_ua"
.endc
.end
