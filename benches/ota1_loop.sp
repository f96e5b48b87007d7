antrate ota1_loop: stage-1 differential and common-mode loop margins
* ----------------------------------------------------------------------------
* ota1_loop.sp : ota1 loop gain in its three load states
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/antrate_ota1.spice
.include circuits/antrate_int1.spice
.include circuits/antrate_hold.spice
.include circuits/antrate_cmp.spice

* ============================================================ supplies and sources
VDD    vdda   0  {vdd}
VCMIS  vcmis  0  0.5
VCMS   vcms   0  0.9
VRPS   vrps   0  1.3
VRNS   vrns   0  0.5
VDTP   vdtp   0  0.95
VDTN   vdtn   0  0.85

* ============================================================ static phases
* KP1 high gives P1 (hold open), KP22 high with it lets the hold track, and
* KP1 low gives P2 (integrating). Early phases are tied to their late copies.
VKP1   kp1    0  0
VKP22  kp22   0  0
BP1    sp1    0  V=v(kp1)*v(vdda)
BP1B   sp1b   0  V=(1-v(kp1))*v(vdda)
BP2    sp2    0  V=(1-v(kp1))*v(vdda)
BP2B   sp2b   0  V=v(kp1)*v(vdda)
BP22   sp22   0  V=v(kp22)*v(vdda)
BP22B  sp22b  0  V=(1-v(kp22))*v(vdda)
RP1    sp1    p1   100
RP1B   sp1b   p1b  100
RP2    sp2    p2   100
RP2B   sp2b   p2b  100
RP22   sp22   p22  100
RP22B  sp22b  p22b 100
VD1    d1     0  {vdd}
VD1B   d1b    0  0
VCAL   cal    0  0

* ============================================================ differential loop, broken at SUMP/SUMN
* The ota is driven at its inputs, and a second ota1 loads the summing nodes
* with the gate capacitance that the broken loop removed. The comparator
* strobe input is held, so its dither pair is unbalanced by 0.1 V to keep
* the latch out of its metastable point.
IBD    ibd    0  1u
IBDD   ibdd   0  1u
RDCMI  vcmis  dvcmi 1k
CDCMI  dvcmi  0  20p
RDCM   vcms   dvcm  1k
CDCM   dvcm   0  20p
RDRP   vrps   dvrp  1k
CDRP   dvrp   0  20p
RDRN   vrns   dvrn  1k
CDRN   dvrn   0  20p
RDIP   vcms   dinp  1k
RDIN   vcms   dinn  1k
RDTP   vdtp   ddtp  1k
RDTN   vdtn   ddtn  1k
VGDP   gdp    0  DC 0.5 AC 0.5
VGDN   gdn    0  DC 0.5 AC 0.5 180
xotad  gdp gdn dxp dxn dcmc dcmref ibd vdda 0 antrate_ota1
xintd  dinp dinn dvrp dvrn dvcm dvcmi cal dsp dsn dxp dxn dcmc dcmref d1 d1b
+ p1 p1b p2 p2b p1 p1b p2 p2b vdda 0 antrate_int1
xholdd dxp dxn dhp dhn p1 p1b p22 p22b vdda 0 antrate_hold
xcmpd  dxp dxn ddtp ddtn p1 dv1 dv1b vdda 0 antrate_cmp
xdumd  dsp dsn dvcm dvcm ddcmr ddcmr ibdd vdda 0 antrate_ota1
* DC paths for nodes that only switched capacitors hold in the clocked circuit.
* Inductors are used because gate leakage through a large resistor moves the
* operating point by hundreds of millivolts.
LDSP   dsp    dvcmi 1e12
LDSN   dsn    dvcmi 1e12
EDCM   decm   0  VOL='(v(dxp)+v(dxn))/2-v(dvcm)+v(dcmref)'
LDCMC  decm   dcmc  1e12

* ============================================================ common-mode loop, broken at CMC
IBC    ibc    0  1u
IBCD   ibcd   0  1u
RCCMI  vcmis  cvcmi 1k
CCCMI  cvcmi  0  20p
RCCM   vcms   cvcm  1k
CCCM   cvcm   0  20p
RCRP   vrps   cvrp  1k
CCRP   cvrp   0  20p
RCRN   vrns   cvrn  1k
CCRN   cvrn   0  20p
RCIP   vcms   cinp  1k
RCIN   vcms   cinn  1k
RCTP   vdtp   cdtp  1k
RCTN   vdtn   cdtn  1k
xotac  csp csn cxp cxn ccmo ccmref ibc vdda 0 antrate_ota1
xintc  cinp cinn cvrp cvrn cvcm cvcmi cal csp csn cxp cxn ccmi ccmref d1 d1b
+ p1 p1b p2 p2b p1 p1b p2 p2b vdda 0 antrate_int1
xholdc cxp cxn chp chn p1 p1b p22 p22b vdda 0 antrate_hold
xcmpc  cxp cxn cdtp cdtn p1 cv1 cv1b vdda 0 antrate_cmp
xdumc  cvcmi cvcmi cvcm cvcm ccmi cdcmr ibcd vdda 0 antrate_ota1
LCSP   csp    cvcmi 1e12
LCSN   csn    cvcmi 1e12
ECCM   cecm   0  VOL='(v(cxp)+v(cxn))/2-v(cvcm)+v(ccmref)'
LCCMC  cecm   ccmi  1e12
* The inductor closes the loop at DC only, the capacitor injects above it.
LBRK   ccmi   ccmo  1e12
CINJ   ccmo   cinj  1
VINJ   cinj   0  DC 0 AC 1

.control
set num_threads=1
let pm = vector(3)
let cmpm = vector(3)
let fu = vector(3)
let cmfu = vector(3)
let found = 0
let adc_db = 0
let k = 0
repeat 3
  if k = 0
    alter VKP1 dc = 0
    alter VKP22 dc = 0
  end
  if k = 1
    alter VKP1 dc = 1
    alter VKP22 dc = 0
  end
  if k = 2
    alter VKP1 dc = 1
    alter VKP22 dc = 1
  end
  ac dec 40 10 1e9
  let tdm = -(v(dsp)-v(dsn))/(v(gdp)-v(gdn))
  let tcm = -v(ccmi)/v(ccmo)
  let tdm_db = db(tdm)
  let tcm_db = db(tcm)
  let tdm_ph = 180/pi*cph(tdm)
  let tcm_ph = 180/pi*cph(tcm)
  let fdm = -1
  let fcm = -1
  meas ac fdm when tdm_db=0 fall=1
  meas ac fcm when tcm_db=0 fall=1
  meas ac phdm find tdm_ph at=$&fdm
  meas ac phcm find tcm_ph at=$&fcm
  if fdm > 0
    let found = found + 1
  end
  if fcm > 0
    let found = found + 1
  end
  let pm[k] = 180 + phdm
  let cmpm[k] = 180 + phcm
  let fu[k] = fdm
  let cmfu[k] = fcm
  if k = 0
    let adm = (v(dxp)-v(dxn))/(v(gdp)-v(gdn))
    meas ac adc_db find vdb(adm) at=10
  end
  destroy all
  let k = k + 1
end

let pm_int = pm[0]
let pm_open = pm[1]
let pm_track = pm[2]
let cm_pm_int = cmpm[0]
let cm_pm_open = cmpm[1]
let cm_pm_track = cmpm[2]
let fu_int_mhz = fu[0]/1e6
let fu_open_mhz = fu[1]/1e6
let fu_track_mhz = fu[2]/1e6
let cm_fu_int_mhz = cmfu[0]/1e6
let cm_fu_open_mhz = cmfu[1]/1e6
let cm_fu_track_mhz = cmfu[2]/1e6
let pm_deg = vecmin(pm)
let cm_pm_deg = vecmin(cmpm)
echo "crossings_found = $&found"
echo "dc_gain_db = $&adc_db"
echo "pm_int_deg = $&pm_int"
echo "pm_open_deg = $&pm_open"
echo "pm_track_deg = $&pm_track"
echo "fu_int_mhz = $&fu_int_mhz"
echo "fu_open_mhz = $&fu_open_mhz"
echo "fu_track_mhz = $&fu_track_mhz"
echo "cm_pm_int_deg = $&cm_pm_int"
echo "cm_pm_open_deg = $&cm_pm_open"
echo "cm_pm_track_deg = $&cm_pm_track"
echo "cm_fu_int_mhz = $&cm_fu_int_mhz"
echo "cm_fu_open_mhz = $&cm_fu_open_mhz"
echo "cm_fu_track_mhz = $&cm_fu_track_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
