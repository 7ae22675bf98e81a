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
.param xtest=0 prior=0.3 search=0
.param tprior={tstart+tfirst} ttest={tprior+tclk} tswitch={tprior+0.27*tclk}
.csparam tproper={ttest+85n}
.csparam tsearch={tprior+8*tclk+85n}

vsup vdd 0 {vdd}
vrp refp 0 {vrefp}
vrn refn 0 {vrefn}

* clock at 48% duty into the clock generator, phase 2 first
* the first phase 1 is cut to tfirst, which is long enough to sample the prior input, and the
* clock repeats from the first decision on
vck ckb 0 pwl(0 0 {tstart} 0 {tstart+2n} {vdd} {tprior} {vdd} {tprior+2n} 0 {tprior+0.52*tclk} 0
+ {tprior+0.52*tclk+2n} {vdd} {tprior+tclk} {vdd}) r={tprior}
rck ckb clk 100
cck clk 0 1p
xclk vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb cmpclk clkgen

* a prior decision of the sign of prior, then the test input, switched in the reset phase
vcx cx 0 {vcmx}
bsp xss cx v=v(sar)/2
bsn xsn cx v=-v(sar)/2
vdxp xps xss pwl(0 {prior/2} {tswitch} {prior/2} {tswitch+1n} {xtest/2})
vdxn xns xsn pwl(0 {-prior/2} {tswitch} {-prior/2} {tswitch+1n} {-xtest/2})
rxp xps xp 1k
rxn xns xn 1k
vcu cu 0 {vcmu}
ru1p cu u1p 1k
ru1n cu u1n 1k
ru2p cu u2p 1k
ru2n cu u2n 1k

* search register, zero unless search=1
* from the second decision on, each reset phase moves the x input by 0.1 V, 50 mV and so on toward
* the last decision, as the bisection does. a window of unit area sets each move. the first
* decision follows the operating point after a short first phase, and in one ss_cold draw it went
* the wrong way, so it only clears that state.
vwnd wnd 0 pulse(0 {search/9n} {tswitch+tclk} 1n 1n 8n {tclk})
rwnd wnd 0 1meg
bsar 0 sar i=v(wnd)*0.1*pwr(0.5, floor((time-tswitch)/tclk-0.5))*tanh((v(outn)-v(outp))/0.1)
csar sar 0 1
rsar sar 0 1g

xadd vdd 0 refp refn p1e p1eb p2 p2b xp xn u1p u1n u2p u2n refn refn 0 0 0 0 0 0 inp inn adder
xcmp vdd 0 inp inn cmpclk outp outn comparator
xlp outp 0 cparasitic c=3f
xln outn 0 cparasitic c=3f

* The x input is bisected over 0.2 V either way in steps of 0.4 V / 2^9, once after a high and
* once after a low prior decision. The offset is read at the comparator inputs just before the
* test decision at the middle of the last interval, so it is in mV at the comparator; the
* difference of the two is the hysteresis.
*
* One run carries a search, each decision following the one before, and gives the interval
* that the bisection would most likely end in. Each side then runs fresh tests, each after
* its prior decision, at that interval's middle and at whichever bound the middle's decision
* leaves open. Both bounds on the right side prove that the bisection ends in the same interval,
* because the decision is monotonic in x. If a bound fails, the interval moves one step that way,
* and if it fails again the next interval is the one in the middle of the bracket proved so far.
.control
save v(inp) v(inn) v(outp) v(vdd) v(cmpclk)
* vectors made before the first run outlive destroy all
let span = 0.4/256
let target = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let count = 0
let xnext = 0
let above = 0
let below = 0
let fresh = 0
let runs = 0
let passes = 0
let done = 0
let moves = 0
let side = 0
let trips = vector(2)
let priors = vector(2)
let priors[0] = 0.3
let priors[1] = -0.3

* search
alterparam search = 1
alterparam prior = 0
alterparam xtest = 0
reset
tran 5n $&tsearch
meas tran supply find v(vdd) at=50n
let level = supply/2
let low = -0.2
let high = 0.2
let step = 0
while step < 8
  let middle = (low + high)/2
  let count = step + 2
  meas tran tdecide when v(cmpclk)=$&level rise=$&count
  let tread = tdecide + 50n
  meas tran decision find v(outp) at=$&tread
  if decision > supply/2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let target = (low + high)/2
destroy all
alterparam search = 0

* tests after each prior decision
while side < 2
  let value = priors[side]
  alterparam prior = $&value
  let above = -1
  let below = 1
  let fresh = 1
  let runs = 0
  let passes = 0
  let done = 0
  let moves = 0
  while done < 1
    let passes = passes + 1
    if passes > 40
      echo offset: no interval after $&runs tests
      quit 1
    end

    * interval of the bisection that ends at target
    let low = -0.2
    let high = 0.2
    let step = 0
    while step < 8
      let middle = (low + high)/2
      if middle > target
        let high = middle
      else
        let low = middle
      end
      let step = step + 1
    end
    let middle = (low + high)/2

    * next test, a move of the interval, or done once both bounds hold
    let xnext = 1
    if fresh > 0
      let xnext = middle
    else
      if low > -0.2 + span/4 & above < low - span/4
        if below < low + span/4
          let target = target - span
          if moves > 0
            let target = (max(above, -0.2) + min(below, 0.2))/2
          end
          let moves = moves + 1
          let fresh = 1
        else
          let xnext = low
        end
      else
        if high < 0.2 - span/4 & below > high + span/4
          if above > high - span/4
            let target = target + span
            if moves > 0
              let target = (max(above, -0.2) + min(below, 0.2))/2
            end
            let moves = moves + 1
            let fresh = 1
          else
            let xnext = high
          end
        else
          let done = 1
        end
      end
    end

    if xnext < 1
      alterparam xtest = $&xnext
      reset
      tran 5n $&tproper
      meas tran supply find v(vdd) at=50n
      let level = supply/2
      meas tran tdecide when v(cmpclk)=$&level rise=2
      let tread = tdecide + 50n
      meas tran decision find v(outp) at=$&tread
      if decision > supply/2
        if xnext < below
          let below = xnext
        end
      else
        if xnext > above
          let above = xnext
        end
      end
      if fresh > 0
        let tbefore = tdecide - 1n
        meas tran inpos find v(inp) at=$&tbefore
        meas tran inneg find v(inn) at=$&tbefore
        let trips[side] = 1000*(inpos - inneg)
        let fresh = 0
      end
      destroy all
      let runs = runs + 1
    end
  end
  echo offset: side $&side after $&runs tests
  let target = middle
  let side = side + 1
end

let offset = (trips[0] + trips[1])/2
let hysteresis = trips[0] - trips[1]
echo offset_mv = $&offset
echo hysteresis_mv = $&hysteresis
quit
.endc
.end
