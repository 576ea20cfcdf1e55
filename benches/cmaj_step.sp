* KUBAF cmaj_step: CMAJ_X1 with B high and C low, so that OUT follows A; the delay from A's edge to VOUT's crossing of INV_X1's trip point, both edges, with IBIAS on IB and TERM_IV on OUT
.param ramp={40p/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
* A through an INV_X1 from a 40 ps ramp, as a row cell drives it: up at 2 ns, down at 12 ns
va na 0 pwl(0 {vdd} 2n {vdd} {2n+ramp} 0 12n 0 {12n+ramp} {vdd})
xda na a vdd vss INV_X1
vb b 0 {vdd}
vc c 0 0

xbias vdd vss ib IBIAS
xdut a b c ib out vdd vss CMAJ_X1
xterm vdd vss out TERM_IV
xinv out y vdd vss INV_X1
* INV_X1's trip point: an INV_X1 with its output on its input
xtrip t t vdd vss INV_X1

.control
set num_threads=1
tran 2p 22n 0 5p
let h = v(vdd)[0] / 2
meas tran trip find v(t) at=1n
meas tran d_on trig v(a) val=$&h rise=1 targ v(out) val=$&trip fall=1
meas tran d_off trig v(a) val=$&h fall=1 targ v(out) val=$&trip rise=1
let on_ps = d_on * 1e12
let off_ps = d_off * 1e12
echo trip_v = $&trip
echo delay_on_ps = $&on_ps
echo delay_off_ps = $&off_ps
.endc
.end
