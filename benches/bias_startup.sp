bias reference start-up from a supply ramp
.include ../cells/bias.spice
.include corner.inc

vsup sup 0 pwl(0 0 5u {vdd})
rsup sup vdd 10

* references ramp with the supply
vrp rp 0 pwl(0 0 5u {vrefp})
rrp rp refp 10
vrn rn 0 pwl(0 0 5u {vrefn})
rrn rn refn 10

xbias vdd 0 refp refn vbn vbp bias

* one ota nmos as load, so the delivered current is watched too
vload load 0 0.6
XMload load vbn 0 0 sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

.tran 5n 50u
.control
run
let ibias = -i(vsup)
meas tran ifinal avg ibias from=45u to=50u
let outside = abs(ibias - ifinal) - 0.02 * ifinal
meas tran tsettle when outside=0 cross=last
let settle = tsettle * 1e6
let servo = v(xbias.rep) - v(xbias.mid)
meas tran vbpfinal avg v(vbp) from=45u to=50u
meas tran servoerror avg servo from=45u to=50u
let servo_mv = servoerror * 1e3
let ifin = ifinal * 1e6
echo bias_ua = $&ifin
echo settle_us = $&settle
echo vbp = $&vbpfinal
echo servo_error_mv = $&servo_mv
quit
.endc
.end
