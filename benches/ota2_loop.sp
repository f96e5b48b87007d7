antrate ota2 loop gain, differential and common mode, every load state
* ----------------------------------------------------------------------------
* ota2_loop.sp : ota2 phase margins in its integrator
* ----------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/antrate_ota2.spice
.include ../circuits/antrate_int2.spice
.include ../circuits/antrate_cmp.spice

* ============================================================ supply and references
vdda  vdda  0 {vdd}
vssa  vssa  0 0
vddo  vddo  0 {vdd}
vcms  vcms  0 0.9
rcm   vcms  vcm   1k
ccm   vcm   0 20p
vrps  vrps  0 1.3
rrp   vrps  vrefp 1k
crp   vrefp 0 20p
vrns  vrns  0 0.5
rrn   vrns  vrefn 1k
crn   vrefn 0 20p

* bias stand-ins until antrate_bias is in
iib   ib    0 0.5u
iibd  ibd   0 0.5u
vcmis vcmis 0 0.5
rcmi  vcmis vcmi 1k
ccmi  vcmi  0 20p

* hold capacitors, parked at VCM
rhp   vcm   hp 1k
rhn   vcm   hn 1k
chp   hp    0 0.4p
chn   hn    0 0.4p

* ============================================================ static phases
* The phases are held at DC levels through 100 Ohm, one state per AC run.
vp1   p1s   0 0
vp1b  p1bs  0 {vdd}
vp2   p2s   0 {vdd}
vp2b  p2bs  0 0
vclk  clks  0 0
rp1   p1s   p1   100
rp1b  p1bs  p1b  100
rp2   p2s   p2   100
rp2b  p2bs  p2b  100
rp1e  p1s   p1e  100
rp1eb p1bs  p1eb 100
rp2e  p2s   p2e  100
rp2eb p2bs  p2eb 100
rclk  clks  clk  100
vd2   d2s   0 {vdd}
vd2b  d2bs  0 0
rd2   d2s   d2   100
rd2b  d2bs  d2b  100

* ============================================================ loop under test
* The loop is broken at SUMP/SUMN and at CMC. The amplifier's inputs and CMC
* are driven; the integrator's summing nodes and CMC are loaded by a second
* amplifier, so they see the real gate capacitance. Huge inductors hold the
* open nodes at their DC levels and are open at every frequency of interest.
vtp   ip    vcmi  dc 0 ac 0.5
vtn   in    vcmi  dc 0 ac -0.5
xota  ip in op on cmca cmref ib vddo vssa antrate_ota2
xint  hp hn vrefp vrefn vcm vcmi sp sn op on cmcn cmref d2 d2b
+ p1 p1b p2 p2b p1e p1eb p2e p2eb vdda vssa antrate_int2
xcmp  op on vcm vcm clk dq dqb vdda vssa antrate_cmp
cdq   dq    0 20f
cdqb  dqb   0 20f
xdum  sp sn dop don cmcn dcmref ibd vdda vssa antrate_ota2
lsp   vcmi  sp   1e12
lsn   vcmi  sn   1e12

* The output common mode is servoed to VCM at DC only, through a 1 F lowpass.
bserv cmsv  0 v = v(cmref) + 100*((v(op)+v(on))/2 - v(vcm))
rserv cmsv  cmlp 1meg
cserv cmlp  0 1
eserv cmdc  0 cmlp 0 1
vtcm  cmca  cmdc dc 0 ac 0
lcm   cmdc  cmcn 1e12

.control
set num_threads=1
save op on sp sn ip in cmca cmcn vddo vddo#branch

* ------------------------------------------------ supply current
* Taken from a short transient in the integrating state.
tran 10n 4u
let iota = 1
meas tran iota avg vddo#branch from=2u to=4u
let idd_ua = -iota*1e6
if iota gt 0
  echo "supply current not measured"
end
let vddop = v(vddo)[0]
set vddv = "$&vddop"
echo "ota2_idd_ua = $&idd_ua"

* ------------------------------------------------ load states
* The sweep has 181 points, so each search below is bounded at 180 steps.
* 1 int: P2_2, Cs2 and Cd2 on the summing nodes, cmp2 in reset
* 2 read: P1_2, summing nodes free, cmp2 in reset (lightest load)
* 3 cmp: P1_2, cmp2 strobed and latched
set names = ( int read cmp )
set gainv = 0
set pmlist = ( )
set cmlist = ( )
foreach st 1 2 3
  let p1v  = $vddv*($st gt 1)
  let p2v  = $vddv - p1v
  let clkv = $vddv*($st gt 2)
  alter vp1  dc = p1v
  alter vp1b dc = p2v
  alter vp2  dc = p2v
  alter vp2b dc = p1v
  alter vclk dc = clkv

* differential loop
  alter vtp  ac = 0.5
  alter vtn  ac = -0.5
  alter vtcm ac = 0
  ac dec 20 1 1e9
  let tl  = -(v(sp)-v(sn))/(v(ip)-v(in))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let gain = db((v(op)-v(on))/(v(ip)-v(in)))
  let gdb = gain[0]
  let npts = length(tdb) - 1
  let pmv = -999
  let fu = 0
  let i = 0
  repeat 180
    if i < npts
    if pmv < -900
      if tdb[i] >= 0
        if tdb[i+1] < 0
          let x = tdb[i]/(tdb[i] - tdb[i+1])
          let pmv = 180 + tph[i] + x*(tph[i+1] - tph[i])
          let fu = real(frequency[i]) + x*real(frequency[i+1] - frequency[i])
        end
      end
    end
    end
    let i = i + 1
  end
  let fmhz = fu/1e6
  echo "pm_$names[$st]_deg = $&pmv"
  echo "ugf_$names[$st]_mhz = $&fmhz"
  echo "gain_$names[$st]_db = $&gdb"
  set pmlist = ( $pmlist $&pmv )
  if $st eq 1
    set gainv = "$&gdb"
  end

* common-mode loop
  alter vtp  ac = 0
  alter vtn  ac = 0
  alter vtcm ac = 1
  ac dec 20 1 1e9
  let tl  = -v(cmcn)/v(cmca)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let npts = length(tdb) - 1
  let pmv = -999
  let fu = 0
  let i = 0
  repeat 180
    if i < npts
    if pmv < -900
      if tdb[i] >= 0
        if tdb[i+1] < 0
          let x = tdb[i]/(tdb[i] - tdb[i+1])
          let pmv = 180 + tph[i] + x*(tph[i+1] - tph[i])
          let fu = real(frequency[i]) + x*real(frequency[i+1] - frequency[i])
        end
      end
    end
    end
    let i = i + 1
  end
  let fmhz = fu/1e6
  echo "cm_pm_$names[$st]_deg = $&pmv"
  echo "cm_ugf_$names[$st]_mhz = $&fmhz"
  set cmlist = ( $cmlist $&pmv )
end

* ------------------------------------------------ worst state
let pms = vector(3)
let cms = vector(3)
let j = 0
foreach v $pmlist
  let pms[j] = $v
  let j = j + 1
end
let j = 0
foreach v $cmlist
  let cms[j] = $v
  let j = j + 1
end
let pmw = vecmin(pms)
let cmw = vecmin(cms)
echo "pm_deg = $&pmw"
echo "cm_pm_deg = $&cmw"
echo "dc_gain_db = $gainv"
.endc
.end
