.subckt bias vdd vss vbn vbp

* constant-gm core
XM1 vbn vbn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same length as ota nmos
XM2 pg vbn src vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; ratio 4
XR1 src vss vss rppd w=0.5u l=300u b=0 m=1  ; 0.55 uA core
XM3 pg pg vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long for mirror accuracy
XM4 vbn pg vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos gate reference
XM5 vbp vbn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; copy of XM1
XM6 vbp vbp vdd vdd sg13_lv_pmos w=2.3u l=0.3u as=0.782p ad=0.782p ps=5.28u pd=5.28u  ; ota pmos density and length

* start-up
XM7 kick vbn vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; tens of nA
XM8 kick vbn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; overpowers XM7 once running
XM9 pg kick vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; gentle kick

* reservoirs for the refresh kicks
XC1 vbn vss cap_cmim w=10u l=10u  ; 150 fF
XC2 vdd vbp cap_cmim w=10u l=10u

Xw1 vbn vss cparasitic c=5f
Xw2 vbp vss cparasitic c=5f
.ends
