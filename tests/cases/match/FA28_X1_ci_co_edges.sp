* KUBAF test input: FA28_X1 in the matched-delay bench form, CI rising at 3 ns, falling at 6 ns and rising at 9 ns with A = 1 and B = 0
* Written by hand, not by benches/gen_match.py: the crossings are found with 'when' and the
* delays and slews are differences of those times, so that the bench's trig/targ windows are
* checked by a second form of the same measure.
.param ramp={40p/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
vdut vdut 0 {vdd}

* the sources carry the pins' complements, since INV_X1 drives each pin
va na 0 0
vb nb 0 {vdd}
vci nci 0 pwl(0 {vdd} 3n {vdd} {3n+ramp} 0 6n 0 {6n+ramp} {vdd} 9n {vdd} {9n+ramp} 0)
xda na a vdd vss INV_X1
xdb nb b vdd vss INV_X1
xdci nci ci vdd vss INV_X1

xdut a b ci s co vdut vss FA28_X1

xls1 s ls1 vdd vss INV_X1
xls2 s ls2 vdd vss INV_X1
xls3 s ls3 vdd vss INV_X1
xls4 s ls4 vdd vss INV_X1
xlc1 co lc1 vdd vss INV_X1
xlc2 co lc2 vdd vss INV_X1
xlc3 co lc3 vdd vss INV_X1
xlc4 co lc4 vdd vss INV_X1

.control
set num_threads=1
tran 3p 12n 0 3p
let vsup = v(vdd)[0]
let h = 0.5 * vsup
let lo = 0.2 * vsup
let hi = 0.8 * vsup

* CI falls at 6 ns: CO falls once (S rises)
meas tran ta when v(ci)=$&h fall=1 td=6n
meas tran ts when v(co)=$&h fall=1 td=6n
meas tran t8 when v(co)=$&hi fall=1 td=6n
meas tran t2 when v(co)=$&lo fall=1 td=6n
let x = (ts - ta) * 1e12
echo hand_delay_fall = $&x
let x = (t2 - t8) * 1e12
echo hand_outslew_fall = $&x

* CI rises at 9 ns: CO rises
meas tran ta when v(ci)=$&h rise=1 td=9n
meas tran ts when v(co)=$&h rise=1 td=9n
meas tran t2 when v(co)=$&lo rise=1 td=9n
meas tran t8 when v(co)=$&hi rise=1 td=9n
let x = (ts - ta) * 1e12
echo hand_delay_rise = $&x
let x = (t8 - t2) * 1e12
echo hand_outslew_rise = $&x
.endc
.end
