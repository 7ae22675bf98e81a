.subckt clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk

* clock input, equal delay to both sides
Xmp0 clkn clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; light load on clk
Xmn0 clkn clk vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1 clkd clkn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; matches first stage
Xmn1 clkd clkn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* phase 1 request, after phase 2 has been low for the gap delay
* the delay is split over six stages so that no node ramps for more than about 3 ns. one slow ramp
* let ngspice take a long step into the switching point, where newton diverges in the kit's mos model
Xmp1g0 gap1a p2 vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 8 ns gap at tt
Xmn1g0 gap1a p2 vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1g1 gap1b gap1a vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn1g1 gap1b gap1a vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1g2 gap1c gap1b vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn1g2 gap1c gap1b vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1g3 gap1d gap1c vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn1g3 gap1d gap1c vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1g4 gap1e gap1d vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn1g4 gap1e gap1d vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1g5 p2d gap1e vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn1g5 p2d gap1e vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xmp1a mid1 clkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; series pair, quick rise
Xmp1b req1 p2d mid1 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmn1a req1 clkn vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmn1b req1 p2d vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* early phase 1
Xmp1c req1n req1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; internal node, small
Xmn1c req1n req1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1d req1s req1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn1d req1s req1n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1e p1e req1n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn1e p1e req1n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmp1f p1eb req1s vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn1f p1eb req1s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase 1, held past p1e
Xmp1h0 hold1a req1s vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 2.7 ns lead at tt
Xmn1h0 hold1a req1s vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1h1 held1 hold1a vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn1h1 held1 hold1a vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xmp1i late1m req1s vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp1j late1n held1 late1m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn1i late1n req1s vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmn1j late1n held1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1k late1 late1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn1k late1 late1n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp1l p1 late1n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn1l p1 late1n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmp1m p1b late1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn1m p1b late1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase 2 request, after phase 1 has been low for the gap delay
Xmp2g0 gap2a p1 vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 8 ns gap at tt
Xmn2g0 gap2a p1 vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2g1 gap2b gap2a vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn2g1 gap2b gap2a vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2g2 gap2c gap2b vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn2g2 gap2c gap2b vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2g3 gap2d gap2c vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn2g3 gap2d gap2c vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2g4 gap2e gap2d vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn2g4 gap2e gap2d vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2g5 p1d gap2e vdd vdd sg13_lv_pmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn2g5 p1d gap2e vss vss sg13_lv_nmos w=0.15u l=1.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xmp2a mid2 clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; series pair, quick rise
Xmp2b req2 p1d mid2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmn2a req2 clkd vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmn2b req2 p1d vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* early phase 2
Xmp2c req2n req2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; internal node, small
Xmn2c req2n req2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2d req2s req2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn2d req2s req2n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2e p2e req2n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn2e p2e req2n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmp2f p2eb req2s vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn2f p2eb req2s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase 2, held past p2e
Xmp2h0 hold2a req2s vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; 2.7 ns lead at tt
Xmn2h0 hold2a req2s vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2h1 held2 hold2a vdd vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn2h1 held2 hold2a vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u

Xmp2i late2m req2s vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmp2j late2n held2 late2m vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn2i late2n req2s vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmn2j late2n held2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2k late2 late2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmn2k late2 late2n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xmp2l p2 late2n vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn2l p2 late2n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xmp2m p2b late2 vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 150 to 300 fF load
Xmn2m p2b late2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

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

