.subckt trim6 vss outp outn topp topn c0 c1 c2 c3 c4 c5 p1 p2

* sample u1 on the selected bottom plates, then short the two sides
XM1 bp p1 outp vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; long for low vt at 0.6 V
XM2 bn p1 outn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 bp p2 bn vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code switches
XM4 xp0 c0 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 9 ns on the 32-unit bit
XM5 xp1 c1 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 xp2 c2 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7 xp3 c3 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 xp4 c4 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 xp5 c5 bp vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM10 xn0 c0 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM11 xn1 c1 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 xn2 c2 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM13 xn3 c3 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM14 xn4 c4 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM15 xn5 c5 bn vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
