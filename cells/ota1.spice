.subckt ota1 vdd vss sump sumn topp topn outp outn vbn vbp refp refn p1 p1b p2 p2b ch chb

* inverters a (gnp, da) and b (gnn, db), a on the p side while ch is low
XMnp da gnp vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u  ; 5 uA from vbn at tt, two fingers of the replica's width
XMpp da gp vdd vdd sg13_lv_pmos w=13.8u l=0.3u ng=2 as=4.692p ad=2.622p ps=28.96u pd=14.56u  ; replica fingers, long for dibl
XMnn db gnn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
XMpn db gp vdd vdd sg13_lv_pmos w=13.8u l=0.3u ng=2 as=4.692p ad=2.622p ps=28.96u pd=14.56u

* level shift
XC1 gnp la cap_cmim w=25.761u l=25.761u  ; 1 pF, its kT/C lands in band at the input
XC2 gnn lb cap_cmim w=25.761u l=25.761u

* one pmos gate for both sides, so its refresh noise is common mode only
XC3 gp outp cap_cmim w=7.305u l=7.305u  ; 80 fF
XC4 gp outn cap_cmim w=7.305u l=7.305u

* input chopper, two equal switches on every node, so their injection is common mode
XMs1 la chb sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1.5 kohm at 0.3 V, ss_cold
XMs2 la ch sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs3 lb chb sumn vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs4 lb ch sump vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output chopper, transmission gates because u1 sits mid-supply
XMo1n da chb outp vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 7.5 kohm at 0.6 V, ss_cold, l=0.3u has the lowest vt
XMo1p da ch outp vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo2n da ch outn vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo2p da chb outn vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo3n db chb outn vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo3p db ch outn vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo4n db ch outp vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMo4p db chb outp vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos gate refresh, vbn against refn in phase 1, across gate and summing node in phase 2
XC7 hp topp cap_cmim w=36.509u l=36.509u  ; 2 pF, twice the level shift for less kT/C
XC8 hn topn cap_cmim w=36.509u l=36.509u
XM1 hp p1 vbn vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; 2 pF within phase 1 at ss_cold
XM2 xa p2 gnp vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM3 hn p1 vbn vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM4 xb p2 gnn vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* The refresh is steered to the gate of the inverter on its side ahead of XM2 and XM4. With the
* steering next to the gates, each swap would leave turn-off charge on one gate and draw turn-on
* charge from the other, an offset that keeps its sign through the chopper.
XM15 hp chb xa vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM16 hn ch xa vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM17 hn chb xb vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XM18 hp ch xb vss sg13_lv_nmos w=1.2u l=0.3u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* switched-capacitor common-mode feedback, vbp against the mean of refp and refn
XC9 k ya cap_cmim w=7.305u l=7.305u  ; refreshes half the gate charge a cycle
XC10 k yb cap_cmim w=7.305u l=7.305u
XM5 k p1b vbp vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM6 k p2b gp vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM9 ya p1 refn vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM11 yb p1b refp vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output sense, complementary because an nmos alone is off above 0.8 V at ss_cold
XM10 ya p2 outp vss sg13_lv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; long for low vt
XM13 ya p2b outp vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM12 yb p2 outn vss sg13_lv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM14 yb p2b outn vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

Xw1 outp vss cparasitic c=5f
Xw2 outn vss cparasitic c=5f
Xw3 gnp vss cparasitic c=1f
Xw4 gnn vss cparasitic c=1f
Xw5 gp vss cparasitic c=2f
Xw6 da vss cparasitic c=3f
Xw7 db vss cparasitic c=3f
Xw8 la vss cparasitic c=2f
Xw9 lb vss cparasitic c=2f
.ends
