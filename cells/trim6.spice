.subckt trim6 vdd vss outp outn topp topn c0 c1 c2 c3 c4 c5 p1 p1b p2 p2b

* code bit inverters
XMi0p c0b c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; static, minimum size
XMi0n c0b c0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMi1p c1b c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi1n c1b c1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMi2p c2b c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi2n c2b c2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMi3p c3b c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi3n c3b c3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMi4p c4b c4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi4n c4b c4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMi5p c5b c5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMi5n c5b c5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sample u1 on the selected bottom plates, then short the two sides
* transmission gates of long devices, because u1 sits between 0.5 and 0.7 V where a lone
* nmos cuts off at ss_cold. at l=0.5u the pair stays below 30 kohm over that range.
XM1n bp p1 outp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 270 fF in 5 ns at ss_cold
XM1p bp p1b outp vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2n bn p1 outn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2p bn p1b outn vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3n bp p2 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; both sides near the output common mode
XM3p bp p2b bn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code switches
XM4n xp0 c0 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; static, 139 fF at most
XM4p xp0 c0b bp vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5n xp1 c1 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM5p xp1 c1b bp vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6n xp2 c2 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6p xp2 c2b bp vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7n xp3 c3 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7p xp3 c3b bp vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8n xp4 c4 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8p xp4 c4b bp vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9n xp5 c5 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9p xp5 c5b bp vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10n xn0 c0 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10p xn0 c0b bn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11n xn1 c1 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11p xn1 c1b bn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM12n xn2 c2 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12p xn2 c2b bn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13n xn3 c3 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM13p xn3 c3b bn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14n xn4 c4 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM14p xn4 c4b bn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15n xn5 c5 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM15p xn5 c5b bn vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* idle units shorted
* a deselected unit has its bottom plate on its own top plate, so it holds no charge, samples no
* noise and adds only its plate parasitic to the summing node. tying it to refn instead loaded the
* summing node with up to 274 fF and slowed settling by 17%.
XM16 xp0 c0b topp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; near 0.3 V, nmos suffices
XM17 xp1 c1b topp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM18 xp2 c2b topp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM19 xp3 c3b topp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM20 xp4 c4b topp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM21 xp5 c5b topp vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM22 xn0 c0b topn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM23 xn1 c1b topn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM24 xn2 c2b topn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM25 xn3 c3b topn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM26 xn4 c4b topn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM27 xn5 c5b topn vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* binary units of 4.35 fF, top plates on the summing-node side
XC1 topp xp0 cap_cmim w=1.65u l=1.65u  ; 0.002 of Ci1
XC2 topp xp1 cap_cmim w=1.65u l=1.65u
XC3 topp xp1 cap_cmim w=1.65u l=1.65u
XC4 topp xp2 cap_cmim w=1.65u l=1.65u
XC5 topp xp2 cap_cmim w=1.65u l=1.65u
XC6 topp xp2 cap_cmim w=1.65u l=1.65u
XC7 topp xp2 cap_cmim w=1.65u l=1.65u
XC8 topp xp3 cap_cmim w=1.65u l=1.65u
XC9 topp xp3 cap_cmim w=1.65u l=1.65u
XC10 topp xp3 cap_cmim w=1.65u l=1.65u
XC11 topp xp3 cap_cmim w=1.65u l=1.65u
XC12 topp xp3 cap_cmim w=1.65u l=1.65u
XC13 topp xp3 cap_cmim w=1.65u l=1.65u
XC14 topp xp3 cap_cmim w=1.65u l=1.65u
XC15 topp xp3 cap_cmim w=1.65u l=1.65u
XC16 topp xp4 cap_cmim w=1.65u l=1.65u
XC17 topp xp4 cap_cmim w=1.65u l=1.65u
XC18 topp xp4 cap_cmim w=1.65u l=1.65u
XC19 topp xp4 cap_cmim w=1.65u l=1.65u
XC20 topp xp4 cap_cmim w=1.65u l=1.65u
XC21 topp xp4 cap_cmim w=1.65u l=1.65u
XC22 topp xp4 cap_cmim w=1.65u l=1.65u
XC23 topp xp4 cap_cmim w=1.65u l=1.65u
XC24 topp xp4 cap_cmim w=1.65u l=1.65u
XC25 topp xp4 cap_cmim w=1.65u l=1.65u
XC26 topp xp4 cap_cmim w=1.65u l=1.65u
XC27 topp xp4 cap_cmim w=1.65u l=1.65u
XC28 topp xp4 cap_cmim w=1.65u l=1.65u
XC29 topp xp4 cap_cmim w=1.65u l=1.65u
XC30 topp xp4 cap_cmim w=1.65u l=1.65u
XC31 topp xp4 cap_cmim w=1.65u l=1.65u
XC32 topp xp5 cap_cmim w=1.65u l=1.65u
XC33 topp xp5 cap_cmim w=1.65u l=1.65u
XC34 topp xp5 cap_cmim w=1.65u l=1.65u
XC35 topp xp5 cap_cmim w=1.65u l=1.65u
XC36 topp xp5 cap_cmim w=1.65u l=1.65u
XC37 topp xp5 cap_cmim w=1.65u l=1.65u
XC38 topp xp5 cap_cmim w=1.65u l=1.65u
XC39 topp xp5 cap_cmim w=1.65u l=1.65u
XC40 topp xp5 cap_cmim w=1.65u l=1.65u
XC41 topp xp5 cap_cmim w=1.65u l=1.65u
XC42 topp xp5 cap_cmim w=1.65u l=1.65u
XC43 topp xp5 cap_cmim w=1.65u l=1.65u
XC44 topp xp5 cap_cmim w=1.65u l=1.65u
XC45 topp xp5 cap_cmim w=1.65u l=1.65u
XC46 topp xp5 cap_cmim w=1.65u l=1.65u
XC47 topp xp5 cap_cmim w=1.65u l=1.65u
XC48 topp xp5 cap_cmim w=1.65u l=1.65u
XC49 topp xp5 cap_cmim w=1.65u l=1.65u
XC50 topp xp5 cap_cmim w=1.65u l=1.65u
XC51 topp xp5 cap_cmim w=1.65u l=1.65u
XC52 topp xp5 cap_cmim w=1.65u l=1.65u
XC53 topp xp5 cap_cmim w=1.65u l=1.65u
XC54 topp xp5 cap_cmim w=1.65u l=1.65u
XC55 topp xp5 cap_cmim w=1.65u l=1.65u
XC56 topp xp5 cap_cmim w=1.65u l=1.65u
XC57 topp xp5 cap_cmim w=1.65u l=1.65u
XC58 topp xp5 cap_cmim w=1.65u l=1.65u
XC59 topp xp5 cap_cmim w=1.65u l=1.65u
XC60 topp xp5 cap_cmim w=1.65u l=1.65u
XC61 topp xp5 cap_cmim w=1.65u l=1.65u
XC62 topp xp5 cap_cmim w=1.65u l=1.65u
XC63 topp xp5 cap_cmim w=1.65u l=1.65u
XC64 topn xn0 cap_cmim w=1.65u l=1.65u
XC65 topn xn1 cap_cmim w=1.65u l=1.65u
XC66 topn xn1 cap_cmim w=1.65u l=1.65u
XC67 topn xn2 cap_cmim w=1.65u l=1.65u
XC68 topn xn2 cap_cmim w=1.65u l=1.65u
XC69 topn xn2 cap_cmim w=1.65u l=1.65u
XC70 topn xn2 cap_cmim w=1.65u l=1.65u
XC71 topn xn3 cap_cmim w=1.65u l=1.65u
XC72 topn xn3 cap_cmim w=1.65u l=1.65u
XC73 topn xn3 cap_cmim w=1.65u l=1.65u
XC74 topn xn3 cap_cmim w=1.65u l=1.65u
XC75 topn xn3 cap_cmim w=1.65u l=1.65u
XC76 topn xn3 cap_cmim w=1.65u l=1.65u
XC77 topn xn3 cap_cmim w=1.65u l=1.65u
XC78 topn xn3 cap_cmim w=1.65u l=1.65u
XC79 topn xn4 cap_cmim w=1.65u l=1.65u
XC80 topn xn4 cap_cmim w=1.65u l=1.65u
XC81 topn xn4 cap_cmim w=1.65u l=1.65u
XC82 topn xn4 cap_cmim w=1.65u l=1.65u
XC83 topn xn4 cap_cmim w=1.65u l=1.65u
XC84 topn xn4 cap_cmim w=1.65u l=1.65u
XC85 topn xn4 cap_cmim w=1.65u l=1.65u
XC86 topn xn4 cap_cmim w=1.65u l=1.65u
XC87 topn xn4 cap_cmim w=1.65u l=1.65u
XC88 topn xn4 cap_cmim w=1.65u l=1.65u
XC89 topn xn4 cap_cmim w=1.65u l=1.65u
XC90 topn xn4 cap_cmim w=1.65u l=1.65u
XC91 topn xn4 cap_cmim w=1.65u l=1.65u
XC92 topn xn4 cap_cmim w=1.65u l=1.65u
XC93 topn xn4 cap_cmim w=1.65u l=1.65u
XC94 topn xn4 cap_cmim w=1.65u l=1.65u
XC95 topn xn5 cap_cmim w=1.65u l=1.65u
XC96 topn xn5 cap_cmim w=1.65u l=1.65u
XC97 topn xn5 cap_cmim w=1.65u l=1.65u
XC98 topn xn5 cap_cmim w=1.65u l=1.65u
XC99 topn xn5 cap_cmim w=1.65u l=1.65u
XC100 topn xn5 cap_cmim w=1.65u l=1.65u
XC101 topn xn5 cap_cmim w=1.65u l=1.65u
XC102 topn xn5 cap_cmim w=1.65u l=1.65u
XC103 topn xn5 cap_cmim w=1.65u l=1.65u
XC104 topn xn5 cap_cmim w=1.65u l=1.65u
XC105 topn xn5 cap_cmim w=1.65u l=1.65u
XC106 topn xn5 cap_cmim w=1.65u l=1.65u
XC107 topn xn5 cap_cmim w=1.65u l=1.65u
XC108 topn xn5 cap_cmim w=1.65u l=1.65u
XC109 topn xn5 cap_cmim w=1.65u l=1.65u
XC110 topn xn5 cap_cmim w=1.65u l=1.65u
XC111 topn xn5 cap_cmim w=1.65u l=1.65u
XC112 topn xn5 cap_cmim w=1.65u l=1.65u
XC113 topn xn5 cap_cmim w=1.65u l=1.65u
XC114 topn xn5 cap_cmim w=1.65u l=1.65u
XC115 topn xn5 cap_cmim w=1.65u l=1.65u
XC116 topn xn5 cap_cmim w=1.65u l=1.65u
XC117 topn xn5 cap_cmim w=1.65u l=1.65u
XC118 topn xn5 cap_cmim w=1.65u l=1.65u
XC119 topn xn5 cap_cmim w=1.65u l=1.65u
XC120 topn xn5 cap_cmim w=1.65u l=1.65u
XC121 topn xn5 cap_cmim w=1.65u l=1.65u
XC122 topn xn5 cap_cmim w=1.65u l=1.65u
XC123 topn xn5 cap_cmim w=1.65u l=1.65u
XC124 topn xn5 cap_cmim w=1.65u l=1.65u
XC125 topn xn5 cap_cmim w=1.65u l=1.65u
XC126 topn xn5 cap_cmim w=1.65u l=1.65u

Xw1 bp vss cparasitic c=5f
Xw2 bn vss cparasitic c=5f
Xw3 topp vss cparasitic c=3f
Xw4 topn vss cparasitic c=3f
.ends
