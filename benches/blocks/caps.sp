antrate model block bench: capacitor ratios of both integrators
* ----------------------------------------------------------------------------
* caps.sp : int1 and int2 around ideal amplifiers, small-signal charge gain
* ----------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

* ============================================================ supply and references
vdda   vdda  0  {vdd}
vcm    vcm   0  0.9
vcmi   vcmi  0  0.5
vrefp  vrefp 0  dc 1.3 ac 0
vrefn  vrefn 0  dc 0.5 ac 0
vhp    hp    0  dc 0.9 ac 0
vhn    hn    0  dc 0.9 ac 0
vcmc1  cmc1  0  0.6
vcmc2  cmc2  0  0.6
vcmr1  cmr1  0  0.6
vcmr2  cmr2  0  0.6
vcal   cal   0  0

* ============================================================ static phases
* int1 in its integrating phase with D1 high, so Cs1 of side A sits on VREFP
* and that of side B on VREFN, each top plate on its summing node.
vd1    d1    0  {vdd}
vd1b   d1b   0  0
vp11   p11   0  0
vp11b  p11b  0  {vdd}
vp21   p21   0  {vdd}
vp21b  p21b  0  0
vp11e  p11e  0  0
vp11eb p11eb 0  {vdd}
vp21e  p21e  0  {vdd}
vp21eb p21eb 0  0
* int2 with its top plates on the summing nodes throughout. P1 puts Cs2 on
* the hold nodes and Cd2 on VCM, P2 puts Cs2 on VCM and Cd2 on the DAC.
vd2    d2    0  {vdd}
vd2b   d2b   0  0
vp12   p12   0  {vdd}
vp12b  p12b  0  0
vp22   p22   0  0
vp22b  p22b  0  {vdd}
vp12e  p12e  0  0
vp12eb p12eb 0  {vdd}
vp22e  p22e  0  {vdd}
vp22eb p22eb 0  0

* ============================================================ ideal amplifiers
* One inverting amplifier a side. 1 TOhm gives the summing nodes a DC path.
e1a    x1p   0  value={0.9 - 1e5*(v(s1n) - 0.5)}
e1b    x1n   0  value={0.9 - 1e5*(v(s1p) - 0.5)}
r1a    s1n   x1p  1e12
r1b    s1p   x1n  1e12
e2a    x2p   0  value={0.9 - 1e5*(v(s2n) - 0.5)}
e2b    x2n   0  value={0.9 - 1e5*(v(s2p) - 0.5)}
r2a    s2n   x2p  1e12
r2b    s2p   x2n  1e12

xint1  vcm vcm vrefp vrefn vcm vcmi cal s1p s1n x1p x1n cmc1 cmr1 d1 d1b
+ p11 p11b p21 p21b p11e p11eb p21e p21eb vdda 0 antrate_int1
xint2  hp hn vrefp vrefn vcm vcmi s2p s2n x2p x2n cmc2 cmr2 d2 d2b
+ p12 p12b p22 p22b p12e p12eb p22e p22eb vdda 0 antrate_int2

* ============================================================ lone MIM units
* Two square units of different sizes give the corner's MIM density and edge
* growth. They come last, so that the cells keep their mismatch draws.
vmus   mus   0  dc 0 ac 1
vmul   mul   0  dc 0 ac 1
xmus   mus   0  sky130_fd_pr__cap_mim_m3_1 w=@MIM_SMALL@ l=@MIM_SMALL@
xmul   mul   0  sky130_fd_pr__cap_mim_m3_1 w=@MIM_LARGE@ l=@MIM_LARGE@

.control
set num_threads=1
* ------------------------------------------------ input side of each stage
alter vrefp acmag = 1
alter vhp acmag = 1
ac lin 1 100k 100k
let b1_a = mag(v(x1p))
let cs2_ci2_a = mag(v(x2p))
echo "b1_a = $&b1_a"
echo "cs2_ci2_a = $&cs2_ci2_a"
let mim_small_f = mag(i(vmus))/(2*pi*1e5)
let mim_large_f = mag(i(vmul))/(2*pi*1e5)
echo "mim_small_f = $&mim_small_f"
echo "mim_large_f = $&mim_large_f"
alter vrefp acmag = 0
alter vhp acmag = 0
alter vrefn acmag = 1
alter vhn acmag = 1
ac lin 1 100k 100k
let b1_b = mag(v(x1n))
let cs2_ci2_b = mag(v(x2n))
echo "b1_b = $&b1_b"
echo "cs2_ci2_b = $&cs2_ci2_b"

* ------------------------------------------------ both sides, differential
* A coupling from a summing node to the far output shows only here.
alter vrefp acmag = 1
alter vhp acmag = 1
alter vrefn acphase = 180
alter vhn acphase = 180
ac lin 1 100k 100k
let b1_diff = mag(v(x1p) - v(x1n))/2
let cs2_ci2_diff = mag(v(x2p) - v(x2n))/2
echo "b1_diff = $&b1_diff"
echo "cs2_ci2_diff = $&cs2_ci2_diff"
alter vrefn acphase = 0
alter vrefp acmag = 0
alter vhp acmag = 0

* ------------------------------------------------ DAC side of stage 2
alter vhn acmag = 0
alter vp12 dc = 0
alter vp12b dc = @VDD@
alter vp22 dc = @VDD@
alter vp22b dc = 0
ac lin 1 100k 100k
let cd2_ci2_b = mag(v(x2n))
echo "cd2_ci2_b = $&cd2_ci2_b"
alter vrefn acmag = 0
alter vrefp acmag = 1
ac lin 1 100k 100k
let cd2_ci2_a = mag(v(x2p))
echo "cd2_ci2_a = $&cd2_ci2_a"
.endc
.end
