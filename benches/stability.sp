integrator loop gain in the integrating phase
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/trim6.spice

vsup sup 0 {vdd}
rsup sup vdd 1
vsa1 sa1 0 {vdd}
rsa1 sa1 vdda1 1
vsa2 sa2 0 {vdd}
rsa2 sa2 vdda2 1
vrp rp 0 {vrefp}
rrp rp refp 10
vrn rn 0 {vrefn}
rrn rn refn 10
xbias vdd 0 vbn vbp bias

* both integrators are held in phase 2. their phase-1 switches get a gate just past the levels
* that the refresh settles to (by vbn less 0.2 V, which tracks the threshold over the corners),
* so every floating node is tied to that level through a high resistance. that sets the
* operating point and leaves crossover untouched. the pmos gate level follows the output
* common mode as the switched-capacitor feedback makes it do in steady state.
vp2 hp2 0 {vdd}
vp2b hp2b 0 0
vgn1 gn1 vbn 0
bgp1 gp1 0 v='v(vbp) + (v(o1p) + v(o1n) - v(refp) - v(refn)) / 2'
vsm1 sm1 refn 0
vgn2 gn2 vbn 0
bgp2 gp2 0 v='v(vbp) + (v(o2p) + v(o2n) - v(refp) - v(refn)) / 2'
vsm2 sm2 refn 0
bp11 hp1a 0 v='v(gn1) + v(vbn) - 0.2'
bp12 hp1b 0 v='v(gp1) - v(vbn) + 0.2'
bp21 hp2a 0 v='v(gn2) + v(vbn) - 0.2'
bp22 hp2c 0 v='v(gp2) - v(vbn) + 0.2'
vcode code 0 {vdd}
bs1 hs1 0 v='v(sm1) + v(vbn) - 0.2'
bs2 hs2 0 v='v(sm2) + v(vbn) - 0.2'

* first integrator as in phase 2, dac at +1/3, trim code 32
xota1 vdda1 0 s1p s1n t1p t1n a1p a1n gn1 gp1 refp refn hp1a hp1b hp2 hp2b ota1
vx1p o1p a1p dc 0 ac 1
vx1n o1n a1n dc 0 ac 1 180
ix1p 0 o1p dc 0 ac 0
ix1n 0 o1n dc 0 ac 0
XCi1p s1p o1p cap_cmim w=37.5u l=37.5u
XCi1n s1n o1n cap_cmim w=37.5u l=37.5u
XMt1 t1p hs1 sm1 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt2 t1p hp2 s1p 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt3 t1n hs1 sm1 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMt4 t1n hp2 s1n 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCp0 t1p b1p0 cap_cmim w=14.85u l=14.85u
XCp1 t1p b1p1 cap_cmim w=14.85u l=14.85u
XCp2 t1p b1p2 cap_cmim w=14.85u l=14.85u
XCn0 t1n b1n0 cap_cmim w=14.85u l=14.85u
XCn1 t1n b1n1 cap_cmim w=14.85u l=14.85u
XCn2 t1n b1n2 cap_cmim w=14.85u l=14.85u
XMd0 b1p0 0 refp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd1 b1p1 0 refp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd2 b1p2 vdd refn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd3 b1n0 vdd refn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd4 b1n1 vdd refn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMd5 b1n2 0 refp vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrim 0 o1p o1n t1p t1n 0 0 0 0 0 code hp1a hp2 trim6
Xw1 s1p 0 cparasitic c=5f
Xw2 s1n 0 cparasitic c=5f
Xw3 t1p 0 cparasitic c=5f
Xw4 t1n 0 cparasitic c=5f
Xw5 o1p 0 cparasitic c=10f
Xw6 o1n 0 cparasitic c=10f

* second integrator as in phase 2, no injection
xota2 vdda2 0 s2p s2n t2p t2n a2p a2n gn2 gp2 refp refn hp2a hp2c hp2 hp2b ota2
vx2p o2p a2p dc 0 ac 1
vx2n o2n a2n dc 0 ac 1 180
ix2p 0 o2p dc 0 ac 0
ix2n 0 o2n dc 0 ac 0
XCi2p s2p o2p cap_cmim w=13.6u l=13.6u
XCi2n s2n o2n cap_cmim w=13.6u l=13.6u
XMt5 t2p hs2 sm2 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt6 t2p hp2 s2p 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt7 t2n hs2 sm2 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMt8 t2n hp2 s2n 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCs1 t2p b2pa cap_cmim w=8.1u l=8.1u
XCs2 t2p b2pb cap_cmim w=8.1u l=8.1u
XCs3 t2n b2na cap_cmim w=8.1u l=8.1u
XCs4 t2n b2nb cap_cmim w=8.1u l=8.1u
XMs5 b2pa 0 refp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs6 b2pb vdd refn 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs7 b2na 0 refp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMs8 b2nb vdd refn 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCj1 t2p refp cap_cmim w=4.8u l=4.8u
XCj2 t2n refp cap_cmim w=4.8u l=4.8u
Xw7 s2p 0 cparasitic c=3f
Xw8 s2n 0 cparasitic c=3f
Xw9 t2p 0 cparasitic c=3f
Xw10 t2n 0 cparasitic c=3f
Xw11 o2p 0 cparasitic c=10f
Xw12 o2n 0 cparasitic c=10f

.control
* held operating point, a static state with no latch
op
let ota1 = -i(vsa1) * 1e6
let ota2 = -i(vsa2) * 1e6
echo ota1_ua = $&ota1
echo ota2_ua = $&ota2

* voltage injection, then current injection
ac dec 20 1k 10g
let va1 = v(a1p)
let vo1 = v(o1p)
let va2 = v(a2p)
let vo2 = v(o2p)
alter vx1p acmag=0
alter vx1n acmag=0
alter vx2p acmag=0
alter vx2n acmag=0
alter ix1p acmag=1
alter ix1n acmag=1
alter ix2p acmag=1
alter ix2n acmag=1
alter ix1n acphase=180
alter ix2n acphase=180
ac dec 20 1k 10g
let tv1 = -ac1.va1 / ac1.vo1
let tv2 = -ac1.va2 / ac1.vo2
let ret1 = -i(vx1p)
let ret2 = -i(vx2p)
let ti1 = -ret1 / (ret1 + 1)
let ti2 = -ret2 / (ret2 + 1)
let loop1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let loop2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let mag1 = mag(loop1)
let mag2 = mag(loop2)
let phase1 = cph(loop1) * 180 / pi
let phase2 = cph(loop2) * 180 / pi
meas ac ugf1 when mag1=1 fall=1
meas ac ugf2 when mag2=1 fall=1
meas ac ph1 find phase1 at=ugf1
meas ac ph2 find phase2 at=ugf2
meas ac t1dc max mag1
meas ac t2dc max mag2

* phase margin folded into -180 to 180 degrees
let pm1 = 180 + ph1 - 360 * floor((ph1 + 180) / 360)
let pm2 = 180 + ph2 - 360 * floor((ph2 + 180) / 360)
let ugf1_mhz = ugf1 / 1e6
let ugf2_mhz = ugf2 / 1e6
echo pm1_deg = $&pm1
echo pm2_deg = $&pm2
echo ugf1_mhz = $&ugf1_mhz
echo ugf2_mhz = $&ugf2_mhz
echo loop1_peak = $&t1dc
echo loop2_peak = $&t2dc
.endc
.end
