* KUBAF carry chain: four FA28_X1 in ripple, A = 1 and B = 0 at every bit, a carry launched at CI0
.param ramp={40p/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0

* INV_X1 drivers: A high and B low at every bit, CI0 rises at 3 ns and falls at 9 ns
vhi hi 0 0
vlo lo 0 {vdd}
vci nci 0 pwl(0 {vdd} 3n {vdd} {3n+ramp} 0 9n 0 {9n+ramp} {vdd})
xda0 hi a0 vdd vss INV_X1
xda1 hi a1 vdd vss INV_X1
xda2 hi a2 vdd vss INV_X1
xda3 hi a3 vdd vss INV_X1
xdb0 lo b0 vdd vss INV_X1
xdb1 lo b1 vdd vss INV_X1
xdb2 lo b2 vdd vss INV_X1
xdb3 lo b3 vdd vss INV_X1
xdci nci ci0 vdd vss INV_X1

xfa0 a0 b0 ci0 s0 c1 vdd vss FA28_X1
xfa1 a1 b1 c1 s1 c2 vdd vss FA28_X1
xfa2 a2 b2 c2 s2 c3 vdd vss FA28_X1
xfa3 a3 b3 c3 s3 co3 vdd vss FA28_X1

* four INV_X1 on every S and on CO3
xl0a s0 l0a vdd vss INV_X1
xl0b s0 l0b vdd vss INV_X1
xl0c s0 l0c vdd vss INV_X1
xl0d s0 l0d vdd vss INV_X1
xl1a s1 l1a vdd vss INV_X1
xl1b s1 l1b vdd vss INV_X1
xl1c s1 l1c vdd vss INV_X1
xl1d s1 l1d vdd vss INV_X1
xl2a s2 l2a vdd vss INV_X1
xl2b s2 l2b vdd vss INV_X1
xl2c s2 l2c vdd vss INV_X1
xl2d s2 l2d vdd vss INV_X1
xl3a s3 l3a vdd vss INV_X1
xl3b s3 l3b vdd vss INV_X1
xl3c s3 l3c vdd vss INV_X1
xl3d s3 l3d vdd vss INV_X1
xlca co3 lca vdd vss INV_X1
xlcb co3 lcb vdd vss INV_X1
xlcc co3 lcc vdd vss INV_X1
xlcd co3 lcd vdd vss INV_X1

.control
set num_threads=1
tran 3p 15n 0 3p
let h = v(vdd)[0] / 2
meas tran chain_rise trig v(ci0) val=$&h rise=1 targ v(co3) val=$&h rise=1
meas tran chain_fall trig v(ci0) val=$&h fall=1 targ v(co3) val=$&h fall=1
let x = chain_rise * 1e12
echo chain_rise_ps = $&x
let x = chain_fall * 1e12
echo chain_fall_ps = $&x
.endc
.end
