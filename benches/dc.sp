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
* its corners keep the steps under about 0.3 ns for 18 ns after each rising clk edge (p2 falls,
* then p1e and p1 rise and clock the flip-flops) and from 0.3 ns before to 17.1 ns after each
* falling edge (p1e falls, the comparators fire, p1 falls, p2 rises and the dac switches). A long
* step into any of these edges makes newton diverge in the kit's mos model and stops the run with
* 'timestep too small'. Move the windows with any change to clkgen's delays.
vstep stp 0 pwl(0.0n 0 0.6n 1 1.2n 0 1.8n 1 2.4n 0 3.0n 1 3.6n 0 4.2n 1 4.8n 0 5.4n 1 6.0n 0
+ 6.6n 1 7.2n 0 7.8n 1 8.4n 0 9.0n 1 9.6n 0 10.2n 1 10.8n 0 11.4n 1 12.0n 0 12.6n 1 13.2n 0
+ 13.8n 1 14.4n 0 15.0n 1 15.6n 0 16.2n 1 16.8n 0 17.4n 1 18.0n 0 {0.48*tclk-0.3n} 1
+ {0.48*tclk+0.3n} 0 {0.48*tclk+0.9n} 1 {0.48*tclk+1.5n} 0 {0.48*tclk+2.1n} 1 {0.48*tclk+2.7n} 0
+ {0.48*tclk+3.3n} 1 {0.48*tclk+3.9n} 0 {0.48*tclk+4.5n} 1 {0.48*tclk+5.1n} 0 {0.48*tclk+5.7n} 1
+ {0.48*tclk+6.3n} 0 {0.48*tclk+6.9n} 1 {0.48*tclk+7.5n} 0 {0.48*tclk+8.1n} 1 {0.48*tclk+8.7n} 0
+ {0.48*tclk+9.3n} 1 {0.48*tclk+9.9n} 0 {0.48*tclk+10.5n} 1 {0.48*tclk+11.1n} 0
+ {0.48*tclk+11.7n} 1 {0.48*tclk+12.3n} 0 {0.48*tclk+12.9n} 1 {0.48*tclk+13.5n} 0
+ {0.48*tclk+14.1n} 1 {0.48*tclk+14.7n} 0 {0.48*tclk+15.3n} 1 {0.48*tclk+15.9n} 0
+ {0.48*tclk+16.5n} 1 {0.48*tclk+17.1n} 0 {tclk} 0) r=0 td={tstart}
rstep stp 0 1meg

* trtol 20 (7 by default): the limiter sets the steps at the edges, the error estimate the rest
.option klu trtol=20
.tran 5n {tstart+cycles*tclk} 0 20n uic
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
