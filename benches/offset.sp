comparator offset with its adder as load
.include ../cells/adder.spice
.include ../cells/comparator.spice

.param period=976.5625n vcmx={(vrefp+vrefn)/2} vcmu=0.55

vsup vdd 0 {vdd}
vrp refp 0 {vrefp}
vrn refn 0 {vrefn}

* phases, starting in the reset phase
vp2 p2s 0 pulse({vdd} 0 470n 0.5n 0.5n 506n {period})
vp2b p2bs 0 pulse(0 {vdd} 470n 0.5n 0.5n 506n {period})
vp1e p1es 0 pulse(0 {vdd} 480n 0.5n 0.5n 474n {period})
vp1eb p1ebs 0 pulse({vdd} 0 480n 0.5n 0.5n 474n {period})
vck cks 0 pulse({vdd} 0 480n 0.5n 0.5n 474.5n {period})
rp2 p2s p2 500
rp2b p2bs p2b 500
rp1e p1es p1e 500
rp1eb p1ebs p1eb 500
rck cks clk 500

* input and integrator outputs
vcx cx 0 {vcmx}
vdxp xps cx 0
vdxn xns cx 0
rxp xps xp 1k
rxn xns xn 1k
vcu cu 0 {vcmu}
ru1p cu u1p 1k
ru1n cu u1n 1k
ru2p cu u2p 1k
ru2n cu u2n 1k

xadd vdd 0 refp refn p1e p1eb p2 p2b xp xn u1p u1n u2p u2n refn refn 0 0 0 0 0 0 inp inn adder
xcmp vdd 0 inp inn clk outp outn comparator
xlp outp 0 cparasitic c=3f
xln outn 0 cparasitic c=3f

* The x input is bisected over 0.6 V either way, one fresh run per step. The offset is then
* read at the comparator inputs just before the decision, so it is in mV at the comparator.
.control
save v(inp) v(inn) v(outp) v(vdd)
let low = -0.6
let high = 0.6
let step = 0
while step < 13
  let middle = (low + high)/2
  let half = middle/2
  let halfneg = -middle/2
  alter vdxp dc = $&half
  alter vdxn dc = $&halfneg
  tran 2n 1.06u
  meas tran decision find v(outp) at=1.05u
  meas tran supply find v(vdd) at=1.05u
  if decision > supply/2
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end

let middle = (low + high)/2
let half = middle/2
let halfneg = -middle/2
alter vdxp dc = $&half
alter vdxn dc = $&halfneg
tran 2n 1.06u
meas tran inpos find v(inp) at=954n
meas tran inneg find v(inn) at=954n
let offset = 1000*(inpos - inneg)
echo offset_mv = $&offset
.endc
.end
