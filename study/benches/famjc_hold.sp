* KUBAF study: FAMJC_X1 holding each input state for 1 ms, and its summing node beside the trip point
.param pa0=0 pa1=0 pb0=0 pb1=0 pc0=0 pc1=0 force=0
.param ramp={40p/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0

* each source carries its pin's complement, since an INV_X1 drives the pin
va na 0 pwl(0 {(1-pa0)*vdd} 1n {(1-pa0)*vdd} {1n+ramp} {(1-pa1)*vdd})
vb nb 0 pwl(0 {(1-pb0)*vdd} 1n {(1-pb0)*vdd} {1n+ramp} {(1-pb1)*vdd})
vc nc 0 pwl(0 {(1-pc0)*vdd} 1n {(1-pc0)*vdd} {1n+ramp} {(1-pc1)*vdd})
xda na a vdd vss INV_X1
xdb nb b vdd vss INV_X1
xdc nc ci vdd vss INV_X1

xdut a b ci s co vdd vss FAMJC_X1

xls1 s ls1 vdd vss INV_X1
xls2 s ls2 vdd vss INV_X1
xls3 s ls3 vdd vss INV_X1
xls4 s ls4 vdd vss INV_X1
xlc1 co lc1 vdd vss INV_X1
xlc2 co lc2 vdd vss INV_X1
xlc3 co lc3 vdd vss INV_X1
xlc4 co lc4 vdd vss INV_X1

* the detector's trip point: a switch forces the summing node during the last DC sweep alone;
* open, it leaks 1e-20 S
sforce xdut.x xf ctl 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=1 roff=1e20
vforce xf 0 0.6
vctl ctl 0 {force}

.control
set num_threads=1

* each state in turn: the opposite state from the operating point, the edge at 1 ns, then 1 ms held
let worst = 0
let lo_hold = 0
let hi_hold = 10
let lo_switch = 0
let hi_switch = 10
let k = 0
while k lt 8
  let pa1 = floor(k / 4)
  let pb1 = floor(k / 2) - 2 * pa1
  let pc1 = k - 2 * floor(k / 2)
  let pa0 = 1 - pa1
  let pb0 = 1 - pb1
  let pc0 = 1 - pc1
  alterparam pa0 = $&pa0
  alterparam pb0 = $&pb0
  alterparam pc0 = $&pc0
  alterparam pa1 = $&pa1
  alterparam pb1 = $&pb1
  alterparam pc1 = $&pc1
  reset
  tran 10p 1m 0 2u

  let vd = v(vdd)[0]
  let n1 = pa1 + pb1 + pc1
  let s_want = n1 - 2 * floor(n1 / 2)
  let co_want = n1 gt 1
  * five inputs counted: A, B, CI and COUT_b twice
  let count = n1 + 2 * (1 - co_want)
  meas tran x_switch find v(xdut.x) at=11n
  meas tran x_hold find v(xdut.x) at=1m
  meas tran s_end find v(s) at=1m
  meas tran co_end find v(co) at=1m
  let err_s = abs(s_end - s_want * vd) / vd * 100
  let err_co = abs(co_end - co_want * vd) / vd * 100
  let xs_mv = x_switch * 1000
  let xh_mv = x_hold * 1000
  echo x_switch_mv_$&pa1$&pb1$&pc1 = $&xs_mv
  echo x_hold_mv_$&pa1$&pb1$&pc1 = $&xh_mv
  echo hold_s_pct_$&pa1$&pb1$&pc1 = $&err_s
  echo hold_co_pct_$&pa1$&pb1$&pc1 = $&err_co
  let worst = max(worst, max(err_s, err_co))
  if count gt 2
    let hi_hold = min(hi_hold, x_hold)
    let hi_switch = min(hi_switch, x_switch)
  else
    let lo_hold = max(lo_hold, x_hold)
    let lo_switch = max(lo_switch, x_switch)
  end
  let k = k + 1
end
echo hold_error_pct = $&worst

alterparam force = 1
reset
dc vforce 0.2 1.0 0.5m
let d = v(xdut.sum_b) - v(xdut.x)
meas dc trip find v(xdut.x) when d=0
let trip_mv = trip * 1000
echo trip_mv = $&trip_mv
* margins: the least distance on the right side of the trip point (negative: the wrong side)
let m = (trip - lo_hold) * 1000
echo margin_low_hold_mv = $&m
let m = (hi_hold - trip) * 1000
echo margin_high_hold_mv = $&m
let m = (trip - lo_switch) * 1000
echo margin_low_switch_mv = $&m
let m = (hi_switch - trip) * 1000
echo margin_high_switch_mv = $&m
.endc
.end
