comparator offset with its adder as load
.include ../cells/clkgen.spice
.include ../cells/adder.spice
.include ../cells/comparator.spice
.include corner.inc

* The operating point starts in phase 2 with the latches at their balance point, where gmin
* stepping fails twice before source stepping finds it. Going to source stepping at once gives
* the same point for a fifteenth of the newton iterations.
.option gminsteps=0

.param tstart=20n tfirst=40n vcmx={(vrefp+vrefn)/2} vcmu=0.55
.param xtest=0 prior=0.3
.param tprior={tstart+tfirst} ttest={tprior+tclk} tswitch={tprior+0.27*tclk}
.csparam tproper={ttest+85n}

vsup vdd 0 {vdd}
vrp refp 0 {vrefp}
vrn refn 0 {vrefn}

* clock at 48% duty into the clock generator, phase 2 first
* the first phase 1 is cut to tfirst, which is long enough to sample the prior input
vck ckb 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tprior} {vdd} {tprior+2n} 0 {tprior+0.52*tclk} 0
+ {tprior+0.52*tclk+2n} {vdd} {ttest} {vdd} {ttest+2n} 0)
rck ckb clk 100
cck clk 0 1p
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk clkgen

* a prior decision of the sign of prior, then the test input, switched in the reset phase
vcx cx 0 {vcmx}
vdxp xps cx pwl(0 {prior/2} {tswitch} {prior/2} {tswitch+1n} {xtest/2})
vdxn xns cx pwl(0 {-prior/2} {tswitch} {-prior/2} {tswitch+1n} {-xtest/2})
rxp xps xp 1k
rxn xns xn 1k
vcu cu 0 {vcmu}
ru1p cu u1p 1k
ru1n cu u1n 1k
ru2p cu u2p 1k
ru2n cu u2n 1k

xadd vdd 0 refp refn p1e p1eb p2 p2b xp xn u1p u1n u2p u2n refn refn 0 0 0 0 0 0 inp inn adder
xcmp vdd 0 inp inn cmpclk outp outn comparator
xlp outp 0 cparasitic c=3f
xln outn 0 cparasitic c=3f

* The x input is bisected over 0.2 V either way, one fresh run per step, once after a high and
* once after a low prior decision. The offset is read at the comparator inputs just before the
* second decision, so it is in mV at the comparator; their difference is the hysteresis.
.control
save v(inp) v(inn) v(outp) v(vdd) v(cmpclk)
let trips = vector(2)
let priors = vector(2)
let priors[0] = 0.3
let priors[1] = -0.3
let side = 0
while side < 2
  let value = priors[side]
  alterparam prior = $&value
  let low = -0.2
  let high = 0.2
  let step = 0
  while step < 9
    let middle = (low + high)/2
    alterparam xtest = $&middle
    reset
    tran 5n $&tproper
    meas tran supply find v(vdd) at=50n
    let level = supply/2
    meas tran tdecide when v(cmpclk)=$&level rise=2
    let tread = tdecide + 50n
    meas tran decision find v(outp) at=$&tread
    if decision > supply/2
      let high = middle
    else
      let low = middle
    end
    if step < 8
      destroy all
    end
    let step = step + 1
  end
  let tbefore = tdecide - 1n
  meas tran inpos find v(inp) at=$&tbefore
  meas tran inneg find v(inn) at=$&tbefore
  let trips[side] = 1000*(inpos - inneg)
  destroy all
  let side = side + 1
end

let offset = (trips[0] + trips[1])/2
let hysteresis = trips[0] - trips[1]
echo offset_mv = $&offset
echo hysteresis_mv = $&hysteresis
quit
.endc
.end
