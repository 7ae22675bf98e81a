.subckt clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk

* clock input, equal delay to both sides
Xmp0 clkn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; light load on clk
Xmn0 clkn clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1 clkd clkn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; matches first stage
Xmn1 clkd clkn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* phase 1 request
* the long series pmos hold req1 low for about 8 ns after p2 falls, which sets the non-overlap
Xmp1a mid1 clkn vdd vdd sg13_lv_pmos w=0.15u l=2.55u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 8 ns gap at tt
Xmp1b req1 p2 mid1 vdd sg13_lv_pmos w=0.15u l=2.55u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmn1a req1 clkn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; quick end of phase
Xmn1b req1 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* early phase 1
Xmp1c req1n req1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; internal node, small
Xmn1c req1n req1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1d p1e req1n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn1d p1e req1n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmp1e p1eb req1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn1e p1eb req1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase 1, held 3 ns past p1e
Xmp1f slow1n req1 vdd vdd sg13_lv_pmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 3 ns lead at tt
Xmn1f slow1n req1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1g slow1 slow1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; fast on the rising edge
Xmn1g slow1 slow1n vss vss sg13_lv_nmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 3 ns lead at tt
Xmp1h late1m req1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; internal node, small
Xmp1i late1n slow1 late1m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn1h late1n req1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmn1i late1n slow1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1j late1 late1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; internal node, small
Xmn1j late1 late1n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1k p1 late1n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn1k p1 late1n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmp1l p1b late1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn1l p1b late1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase 2 request
Xmp2a mid2 clkd vdd vdd sg13_lv_pmos w=0.15u l=2.55u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 8 ns gap at tt
Xmp2b req2 p1 mid2 vdd sg13_lv_pmos w=0.15u l=2.55u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmn2a req2 clkd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; quick end of phase
Xmn2b req2 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* early phase 2
Xmp2c req2n req2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; internal node, small
Xmn2c req2n req2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2d p2e req2n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn2d p2e req2n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmp2e p2eb req2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn2e p2eb req2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase 2, held 3 ns past p2e
Xmp2f slow2n req2 vdd vdd sg13_lv_pmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 3 ns lead at tt
Xmn2f slow2n req2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2g slow2 slow2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; fast on the rising edge
Xmn2g slow2 slow2n vss vss sg13_lv_nmos w=0.15u l=3.3u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; 3 ns lead at tt
Xmp2h late2m req2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; internal node, small
Xmp2i late2n slow2 late2m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn2h late2n req2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmn2i late2n slow2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2j late2 late2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; internal node, small
Xmn2j late2 late2n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2k p2 late2n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn2k p2 late2n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmp2l p2b late2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn2l p2b late2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* comparator clock
Xmp3 cmpclk p1e vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; three comparator clocks
Xmn3 cmpclk p1e vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
Xw1 p1 vss cparasitic c=5f
Xw2 p1b vss cparasitic c=5f
Xw3 p1e vss cparasitic c=5f
Xw4 p1eb vss cparasitic c=5f
Xw5 p2 vss cparasitic c=5f
Xw6 p2b vss cparasitic c=5f
Xw7 p2e vss cparasitic c=5f
Xw8 p2eb vss cparasitic c=5f
Xw9 cmpclk vss cparasitic c=2f
.ends clkgen
