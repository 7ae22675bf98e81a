.subckt ota1 vdd vss sump sumn topp topn outp outn vbn vbp refp refn p1 p1b p2 p2b

* inverters
XMnp outp gnp vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u  ; 3 uA from vbn
XMpp outp gpp vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; density of bias replica
XMnn outn gnn vss vss sg13_lv_nmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMpn outn gpn vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* level shift, nmos side
XC1 gnp sump cap_cmim w=7.3u l=7.3u  ; 80 fF, over ten gate loads
XC2 gnn sumn cap_cmim w=7.3u l=7.3u

* pmos gates sense the output common mode only
XC3 gpp outp cap_cmim w=3.6u l=3.6u  ; 20 fF
XC4 gpp outn cap_cmim w=3.6u l=3.6u
XC5 gpn outp cap_cmim w=3.6u l=3.6u
XC6 gpn outn cap_cmim w=3.6u l=3.6u

* nmos gate refresh, vbn against refn in phase 1, across gate and summing node in phase 2
XC7 hp topp cap_cmim w=7.3u l=7.3u  ; equal to the level shift, fast refresh
XC8 hn topn cap_cmim w=7.3u l=7.3u
XM1 hp p1 vbn vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; small charge injection
XM2 hp p2 gnp vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3 hn p1 vbn vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM4 hn p2 gnn vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* switched-capacitor common-mode feedback, vbp against the mean of refp and refn
XC9 kp ya cap_cmim w=3.6u l=3.6u  ; refreshes half the gate charge a cycle
XC10 kp yb cap_cmim w=3.6u l=3.6u
XC11 kn ya cap_cmim w=3.6u l=3.6u
XC12 kn yb cap_cmim w=3.6u l=3.6u
XM5 kp p1b vbp vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM6 kp p2b gpp vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM7 kn p1b vbp vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM8 kn p2b gpn vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM9 ya p1 refn vss sg13_lv_nmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM10 ya p2 outp vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; long for low vt at 0.6 V
XM11 yb p1b refp vdd sg13_lv_pmos w=0.15u l=0.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM12 yb p2 outn vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

Xw1 outp vss cparasitic c=5f
Xw2 outn vss cparasitic c=5f
Xw3 gnp vss cparasitic c=1f
Xw4 gnn vss cparasitic c=1f
Xw5 gpp vss cparasitic c=1f
Xw6 gpn vss cparasitic c=1f
.ends
