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
.include ../build/loop_logic.spice
.include corner.inc

* a corner every 3.5 ns: ngspice starts each gap at a tenth of it and doubles the step, so no step
* reaches 2 ns
.subckt finegrid start=0 length=1u
vgrid stp 0 pulse(0 1 {start} 3.5n 3.5n 3.5n 14n {ceil(length/14n)})
rgrid stp 0 1meg
.ends

.param tstart=100n cycles=12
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

* all three comparators high on alternate cycles (dac at +1, then -1), 3 ns after the clock falls
vq qb 0 pulse(0 {vdd} {tstart+0.48*tclk+3n} 0.5n 0.5n {tclk-0.5n} {2*tclk})
rq qb q 1k
cq q 0 10f

* reset released after two cycles
vrs rsb 0 pwl(0 0 {tstart+1.6*tclk} 0 {tstart+1.6*tclk+2n} {vdd})
rrs rsb rst_n 1k
crs rst_n 0 1p

* the loop logic gates the dac selections with p2 and runs the chopper, as in the modulator
xlogic vdd 0 p1 rst_n p2 q q q sa0 sa1 sa2 sb0 sb1 sb2 dout0 dout1 ch chb loop_logic

xcode vdd c0 c1 c2 c3 c4 c5 trimcode

* first integrator at the corner's trim code, loaded by the second and three adders with their comparators
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk clkgen
xbias vdd 0 refp refn vbn vbp bias
xint1 vdd 0 vdda inp inn refp refn sa0 sa1 sa2 sb0 sb1 sb2 c0 c1 c2 c3 c4 c5 vbn vbp p1 p1b p1e p2 p2b ch chb u1p u1n integ1
xint2 vdd 0 vdd u1p u1n 0 0 refp refn vbn vbp p1 p1b p1e p2 p2b u2p u2n integ2
xadd0 vdd 0 refp refn p1e p1eb p2 p2b inp inn u1p u1n u2p u2n refp refn 0 0 0 0 0 0 y0p y0n adder
xadd1 vdd 0 refp refn p1e p1eb p2 p2b inp inn u1p u1n u2p u2n refn refn 0 0 0 0 0 0 y1p y1n adder
xadd2 vdd 0 refp refn p1e p1eb p2 p2b inp inn u1p u1n u2p u2n refn refp 0 0 0 0 0 0 y2p y2n adder
xcmp0 vdd 0 y0p y0n cmpclk t0 t0b comparator
xcmp1 vdd 0 y1p y1n cmpclk t1 t1b comparator
xcmp2 vdd 0 y2p y2n cmpclk t2 t2b comparator

xstep steplimit start={tstart}

* phase 2 of cycles 10 and 11, the windows that scileak.settlepost reads, on a grid of at most 2 ns
xgrid10 finegrid start={tstart+10.48*tclk+17.1n} length={0.52*tclk-17.1n}
xgrid11 finegrid start={tstart+11.48*tclk+17.1n} length={0.52*tclk-17.1n}

* trtol 20 (7 by default): the limiter and the grid set the steps where they are read
.option trtol=20

* the run ends once the last measured phase 2 has closed and clkgen has settled
.tran 5n {tstart+cycles*tclk+40n} 0 20n uic
.meas tran ida avg i(vda) from={tstart+8*tclk} to={tstart+12*tclk}
.meas tran ota1_ua param='ida*1e6'

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(cmpclk) i(vda)
save v(xclk.clkn) v(xclk.clkd) v(xclk.gap1a) v(xclk.gap1b) v(xclk.gap1c) v(xclk.gap1d) v(xclk.gap1e) v(xclk.p2d) v(xclk.req1) v(xclk.req1n) v(xclk.req1s) v(xclk.hold1a) v(xclk.held1) v(xclk.late1n) v(xclk.late1)
save v(xclk.gap2a) v(xclk.gap2b) v(xclk.gap2c) v(xclk.gap2d) v(xclk.gap2e) v(xclk.p1d) v(xclk.req2) v(xclk.req2n) v(xclk.req2s) v(xclk.hold2a) v(xclk.held2) v(xclk.late2n) v(xclk.late2)
save v(u1p) v(u1n) v(xint1.sump) v(xint1.sumn) v(xint1.topp) v(xint1.topn)
run
echo trim_code = $&trim_code
wrdata settle.txt v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(cmpclk) v(xclk.clkn) v(xclk.clkd) v(xclk.gap1a) v(xclk.gap1b) v(xclk.gap1c) v(xclk.gap1d) v(xclk.gap1e) v(xclk.p2d) v(xclk.req1) v(xclk.req1n) v(xclk.req1s) v(xclk.hold1a) v(xclk.held1) v(xclk.late1n) v(xclk.late1) v(xclk.gap2a) v(xclk.gap2b) v(xclk.gap2c) v(xclk.gap2d) v(xclk.gap2e) v(xclk.p1d) v(xclk.req2) v(xclk.req2n) v(xclk.req2s) v(xclk.hold2a) v(xclk.held2) v(xclk.late2n) v(xclk.late2) v(u1p) v(u1n) v(xint1.sump) v(xint1.sumn) v(xint1.topp) v(xint1.topn)
rusage all
quit
.endc
.end
