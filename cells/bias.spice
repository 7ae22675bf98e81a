.subckt bias vdd vss refp refn vbn vbp

* constant-gm core
XM1 vbn vbn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same length as ota nmos
XM2 pg vbn src vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; ratio 4
XR1 src vss vss rppd w=0.5u l=300u b=0 m=1  ; 0.55 uA core
XM3 pg pg vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long for mirror accuracy
XM4 vbn pg vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica inverter, one ota1 side with the same fingers
* vbp is servoed so that the replica output sits at the output common mode, which gives the
* loads their own drain bias and takes their dibl out of the common-mode level. the finger width
* sets the threshold (narrow-width effect), so it stays that of an ota1 side.
XM5 rep vbn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XM7 rep vbp vdd vdd sg13_lv_pmos w=13.8u l=0.3u ng=2 as=4.692p ad=2.622p ps=28.96u pd=14.56u

* mean of the references
XR2 refp mid vss rppd w=0.5u l=300u b=0 m=1
XR3 mid refn vss rppd w=0.5u l=300u b=0 m=1

* servo amplifier, vbp rises with the replica output
XM9 tail vbn vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; slow servo
XM10 ma rep tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 vbp mid tail vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM12 ma ma vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 vbp ma vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up
XM14 kick vbn vdd vdd sg13_lv_pmos w=0.15u l=20u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; tens of nA
XM15 kick vbn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; overpowers XM14 once running
XM16 pg kick vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; gentle kick

* reservoirs for the refresh kicks, the one on vbp also sets the servo's dominant pole
XC1 vbn vss cap_cmim w=10u l=10u  ; 150 fF
XC2 vdd vbp cap_cmim w=25.8u l=25.8u  ; 1 pF

Xw1 vbn vss cparasitic c=5f
Xw2 vbp vss cparasitic c=5f
Xw3 rep vss cparasitic c=2f
Xw4 mid vss cparasitic c=2f
.ends
