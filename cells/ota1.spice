.subckt ota1 vdd vss sump sumn topp topn outp outn vbn vbp refp refn p1 p1b p2 p2b

* inverters
XMnp outp gnp vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 3 uA from vbn
XMpp outp gp vdd vdd sg13_lv_pmos w=6.9u l=0.3u as=2.346p ad=2.346p ps=14.48u pd=14.48u  ; replica density, long for dibl
XMnn outn gnn vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMpn outn gp vdd vdd sg13_lv_pmos w=6.9u l=0.3u as=2.346p ad=2.346p ps=14.48u pd=14.48u

* level shift, nmos side
XC1 gnp sump cap_cmim w=18.2u l=18.2u  ; 0.5 pF, its kT/C lands in band at the input
XC2 gnn sumn cap_cmim w=18.2u l=18.2u

* one pmos gate for both sides, so its refresh noise is common mode only
XC3 gp outp cap_cmim w=5.15u l=5.15u  ; 40 fF
XC4 gp outn cap_cmim w=5.15u l=5.15u

* nmos gate refresh, vbn against refn in phase 1, across gate and summing node in phase 2
XC7 hp topp cap_cmim w=25.8u l=25.8u  ; 1 pF, twice the level shift for less kT/C
XC8 hn topn cap_cmim w=25.8u l=25.8u
XM1 hp p1 vbn vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; 1 pF within phase 1 at ss_cold
XM2 hp p2 gnp vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM3 hn p1 vbn vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM4 hn p2 gnn vss sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* switched-capacitor common-mode feedback, vbp against the mean of refp and refn
XC9 k ya cap_cmim w=5.15u l=5.15u  ; refreshes half the gate charge a cycle
XC10 k yb cap_cmim w=5.15u l=5.15u
XM5 k p1b vbp vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM6 k p2b gp vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM9 ya p1 refn vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM11 yb p1b refp vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output sense, complementary because an nmos alone is off above 0.8 V at ss_cold
XM10 ya p2 outp vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long for low vt
XM13 ya p2b outp vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 yb p2 outn vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14 yb p2b outn vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

Xw1 outp vss cparasitic c=5f
Xw2 outn vss cparasitic c=5f
Xw3 gnp vss cparasitic c=1f
Xw4 gnn vss cparasitic c=1f
Xw5 gp vss cparasitic c=2f
.ends
