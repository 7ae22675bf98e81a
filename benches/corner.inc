* clock period, trim code and step limiter, included by every bench

.param tclk=976.5625n

* code: from benches/code.inc at the locked corners, from the corner params elsewhere
.csparam trim_code={code}

.subckt trimcode vdd c0 c1 c2 c3 c4 c5
ec0 c0 0 vdd 0 {code - 2*floor(code/2)}
ec1 c1 0 vdd 0 {floor(code/2) - 2*floor(code/4)}
ec2 c2 0 vdd 0 {floor(code/4) - 2*floor(code/8)}
ec3 c3 0 vdd 0 {floor(code/8) - 2*floor(code/16)}
ec4 c4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
ec5 c5 0 vdd 0 {floor(code/32)}
.ends

* step limiter, connected to nothing
* its corners keep the steps under about 0.3 ns from 0.3 ns before to 18 ns after each rising clk
* edge (p2 falls, then p1e and p1 rise and clock the flip-flops) and from 0.3 ns before to 17.1 ns
* after each falling edge (p1e falls, the comparators fire, p1 falls, p2 rises and the dac
* switches). A long step into any of these edges makes newton diverge in the kit's mos model and
* stops the run with 'timestep too small'. Move the windows with any change to clkgen's delays.
.subckt steplimit start=0
vstep stp 0 pwl(0.0n 0 0.6n 1 1.2n 0 1.8n 1 2.4n 0 3.0n 1 3.6n 0 4.2n 1 4.8n 0 5.4n 1 6.0n 0
+ 6.6n 1 7.2n 0 7.8n 1 8.4n 0 9.0n 1 9.6n 0 10.2n 1 10.8n 0 11.4n 1 12.0n 0 12.6n 1 13.2n 0
+ 13.8n 1 14.4n 0 15.0n 1 15.6n 0 16.2n 1 16.8n 0 17.4n 1 18.0n 0 {0.48*tclk-0.3n} 1
+ {0.48*tclk+0.3n} 0 {0.48*tclk+0.9n} 1 {0.48*tclk+1.5n} 0 {0.48*tclk+2.1n} 1 {0.48*tclk+2.7n} 0
+ {0.48*tclk+3.3n} 1 {0.48*tclk+3.9n} 0 {0.48*tclk+4.5n} 1 {0.48*tclk+5.1n} 0 {0.48*tclk+5.7n} 1
+ {0.48*tclk+6.3n} 0 {0.48*tclk+6.9n} 1 {0.48*tclk+7.5n} 0 {0.48*tclk+8.1n} 1 {0.48*tclk+8.7n} 0
+ {0.48*tclk+9.3n} 1 {0.48*tclk+9.9n} 0 {0.48*tclk+10.5n} 1 {0.48*tclk+11.1n} 0
+ {0.48*tclk+11.7n} 1 {0.48*tclk+12.3n} 0 {0.48*tclk+12.9n} 1 {0.48*tclk+13.5n} 0
+ {0.48*tclk+14.1n} 1 {0.48*tclk+14.7n} 0 {0.48*tclk+15.3n} 1 {0.48*tclk+15.9n} 0
+ {0.48*tclk+16.5n} 1 {0.48*tclk+17.1n} 0 {tclk-0.6n} 0 {tclk-0.3n} 1 {tclk} 0) r=0 td={start}
rstep stp 0 1meg
.ends

* the same for the supply ramp, every 2.5 ns until the clock starts. near threshold the whole
* circuit ramps slowly, and a long step there stopped runs at 0.25 to 0.37 us
.subckt ramplimit stop=1u
vramp stp 0 pulse(0 1 0 2.5n 2.5n 2.5n 10n {ceil(stop/10n)})
rramp stp 0 1meg
.ends
