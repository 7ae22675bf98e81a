first integrator settling with a full-scale dac step
.include ../cells/bias.spice
.include ../cells/clkgen.spice
.include ../cells/bootswitch.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/trim6.spice
.include ../cells/integ1.spice
.include ../cells/integ2.spice
.include ../cells/adder.spice
.include ../cells/comparator.spice

.param tclk=976.5625n tstart=100n cycles=13
.param vcm={0.5*(vrefp+vrefn)}

* supply, board references, zero input
vdd vdd 0 {vdd}
vda vdd vdda 0
vrp rpb 0 {vrefp}
rrp rpb refp 10
crp refp 0 10n
vrn rnb 0 {vrefn}
rrn rnb refn 10
crn refn 0 10n
vi ib 0 {vcm}
rip ib inp 500
cip inp 0 5p
rin ib inn 500
cin inn 0 5p

* clock at 48% duty
vck ckb 0 pulse(0 {vdd} {tstart} 2n 2n {0.48*tclk-2n} {tclk})
rck ckb clk 100
cck clk 0 1p

* dac at +1 and -1 on alternate cycles, arriving 25 ns after the clock falls, later than the logic would
vsa sab 0 pulse(0 {vdd} {tstart+0.48*tclk+25n} 1n 1n {0.52*tclk-23n} {2*tclk})
rsa sab sa 1k
csa sa 0 0.2p
vsb sbb 0 pulse(0 {vdd} {tstart+1.48*tclk+25n} 1n 1n {0.52*tclk-23n} {2*tclk})
rsb sbb sb 1k
csb sb 0 0.2p

* first integrator at trim code 24, loaded by the second and three adders with their comparators
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk clkgen
xbias vdd 0 vbn vbp bias
xint1 vdd 0 vdda inp inn refp refn sa sa sa sb sb sb 0 0 0 vdd vdd 0 vbn vbp p1 p1b p1e p2 p2b u1p u1n integ1
xint2 vdd 0 vdd u1p u1n 0 0 refp refn vbn vbp p1 p1b p1e p2 p2b u2p u2n integ2
xadd0 vdd 0 refp refn p1e p1eb p2 p2b inp inn u1p u1n u2p u2n refp refn 0 0 0 0 0 0 y0p y0n adder
xadd1 vdd 0 refp refn p1e p1eb p2 p2b inp inn u1p u1n u2p u2n refn refn 0 0 0 0 0 0 y1p y1n adder
xadd2 vdd 0 refp refn p1e p1eb p2 p2b inp inn u1p u1n u2p u2n refn refp 0 0 0 0 0 0 y2p y2n adder
xcmp0 vdd 0 y0p y0n cmpclk t0 t0b comparator
xcmp1 vdd 0 y1p y1n cmpclk t1 t1b comparator
xcmp2 vdd 0 y2p y2n cmpclk t2 t2b comparator

.tran 1n {tstart+cycles*tclk} 0 2n uic
.meas tran ida avg i(vda) from={tstart+8*tclk} to={tstart+12*tclk}
.meas tran ota1_ua param='ida*1e6'

.control
save v(p1) v(p2) v(u1p) v(u1n) i(vda)
run
wrdata settle.txt v(p1) v(p2) v(u1p) v(u1n)
quit
.endc
.end
