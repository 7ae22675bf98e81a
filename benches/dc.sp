scileak whole modulator with a dc input
.include ../cells/modulator.spice

.param tclk=976.5625n tstart=1u cycles=192
.param vcm={0.5*(vrefp+vrefn)} vfs={vrefp-vrefn}

* supply ramp from zero, board references
vdd vdd 0 pwl(0 0 {0.8*tstart} {vdd})
vrp rpb 0 {vrefp}
rrp rpb refp 10
crp refp 0 10n
vrn rnb 0 {vrefn}
rrn rnb refn 10
crn refn 0 10n

* differential dc input through its source impedance
vip ipb 0 {vcm+0.5*xin_fs*vfs}
rip ipb inp 500
cip inp 0 5p
vin inb 0 {vcm-0.5*xin_fs*vfs}
rin inb inn 500
cin inn 0 5p

* clock at 48% duty through its pad, reset released after two cycles
vck ckb 0 pulse(0 {vdd} {tstart} 2n 2n {0.48*tclk-2n} {tclk})
rck ckb clk 100
cck clk 0 1p
vrs rsb 0 pwl(0 0 {tstart+1.6*tclk} 0 {tstart+1.6*tclk+2n} {vdd})
rrs rsb rst_n 1k
crs rst_n 0 1p

* trim code for beta1 = 1 at the corner, from the trim bench: 14 at ss_cold (1.08 V), 15 at tt
* (1.2 V) and 16 at ff_hot (1.32 V), told apart by the supply
.param code={vdd < 1.14 ? 14 : (vdd > 1.26 ? 16 : 15)}
ec0 c0 0 vdd 0 {code - 2*floor(code/2)}
ec1 c1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
ec2 c2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
ec3 c3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
ec4 c4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
ec5 c5 0 vdd 0 {floor(code/32)}

* injection and dither off
xdut vdd 0 refp refn inp inn clk rst_n c0 c1 c2 c3 c4 c5 0 0 0 0 0 0 0 0 dout0 dout1 modulator

* step limiter, connected to nothing
* its corners keep the steps short from 8.5 to 18.4 ns after each rising clk edge, while p1e and
* p1 rise and clock the flip-flops, and from 0.3 ns before to 3.3 ns after each falling edge, while
* p1e falls and the comparators fire. A long step there makes newton diverge in the kit's mos model
* and stops the run with 'timestep too small'. Move the windows with any change to clkgen's delays.
vstep stp 0 pwl(0 0 8.5n 0 8.8n 1 9.1n 0 9.4n 1 9.7n 0 10.0n 1 10.3n 0 10.6n 1 10.9n 0 11.2n 1
+ 11.5n 0 11.8n 1 12.1n 0 12.4n 1 12.7n 0 13.0n 1 13.3n 0 13.6n 1 13.9n 0 14.2n 1 14.5n 0 14.8n
+ 1 15.1n 0 15.4n 1 15.7n 0 16.0n 1 16.3n 0 16.6n 1 16.9n 0 17.2n 1 17.5n 0 17.8n 1 18.1n 0
+ 18.4n 1 {0.48*tclk-0.3n} 1 {0.48*tclk+0.0n} 0 {0.48*tclk+0.3n} 1 {0.48*tclk+0.6n} 0
+ {0.48*tclk+0.9n} 1 {0.48*tclk+1.2n} 0 {0.48*tclk+1.5n} 1 {0.48*tclk+1.8n} 0 {0.48*tclk+2.1n}
+ 1 {0.48*tclk+2.4n} 0 {0.48*tclk+2.7n} 1 {0.48*tclk+3.0n} 0 {0.48*tclk+3.3n} 1 {tclk} 0) r=0 td={tstart}
rstep stp 0 1meg

.option klu
.tran 5n {tstart+cycles*tclk} 0 10n uic
.meas tran idd_avg avg i(vdd) from={tstart+(cycles-128)*tclk} to={tstart+cycles*tclk}
.meas tran idd_ua param='-idd_avg*1e6'
.meas tran irefp_avg avg i(vrp) from={tstart+(cycles-128)*tclk} to={tstart+cycles*tclk}
.meas tran irefp_ua param='-irefp_avg*1e6'
.meas tran irefn_avg avg i(vrn) from={tstart+(cycles-128)*tclk} to={tstart+cycles*tclk}
.meas tran irefn_ua param='-irefn_avg*1e6'

.control
save v(clk) v(dout0) v(dout1) i(vdd) i(vrp) i(vrn)
run
wrdata dout.txt v(clk) v(dout0) v(dout1)
rusage all
quit
.endc
.end
