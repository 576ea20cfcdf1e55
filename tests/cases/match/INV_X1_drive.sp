* INV_X1 as the device in the matched-delay bench form: INV_X1 driver (40 ps ramp), four INV_X1 loads
* KUBAF test input, written by hand: the form of benches/match_FA28_X1.sp with INV_X1 as the device,
* whose slowest output slew the full adders' drive rows are 1.35 times of.
.param ramp={40p/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0

* the source carries A's complement, since an INV_X1 drives A
va na 0 pwl(0 {vdd} 3n {vdd} {3n+ramp} 0 6n 0 {6n+ramp} {vdd})
xda na a vdd vss INV_X1

xdut a y vdd vss INV_X1

xl1 y l1 vdd vss INV_X1
xl2 y l2 vdd vss INV_X1
xl3 y l3 vdd vss INV_X1
xl4 y l4 vdd vss INV_X1

.control
set num_threads=1
tran 3p 9n 0 3p
let vsup = v(vdd)[0]
let h = vsup / 2
let lo = 0.2 * vsup
let hi = 0.8 * vsup

* A rises at 3 ns (Y falls), A falls at 6 ns (Y rises); slews as the bench takes them
meas tran d trig v(a) val=$&h rise=1 td=3n targ v(y) val=$&h cross=last from=3n to=6n
let x = d * 1e12
echo delay_fall_y = $&x
meas tran sl trig v(y) val=$&hi fall=last from=3n to=6n targ v(y) val=$&lo fall=last from=3n to=6n
let x = sl * 1e12
echo outslew_fall_y = $&x
meas tran sl trig v(a) val=$&lo rise=1 td=3n targ v(a) val=$&hi rise=1 td=3n
let x = sl * 1e12
echo slew_fall_y = $&x

meas tran d trig v(a) val=$&h fall=1 td=6n targ v(y) val=$&h cross=last from=6n to=9n
let x = d * 1e12
echo delay_rise_y = $&x
meas tran sl trig v(y) val=$&lo rise=last from=6n to=9n targ v(y) val=$&hi rise=last from=6n to=9n
let x = sl * 1e12
echo outslew_rise_y = $&x
meas tran sl trig v(a) val=$&hi fall=1 td=6n targ v(a) val=$&lo fall=1 td=6n
let x = sl * 1e12
echo slew_rise_y = $&x
.endc
.end
