* KUBAF matched delay: FATG_X1 from INV_X1 drivers (40 ps ramps), four INV_X1 loads on S and CO
.param pa0=0 pa1=0 pb0=0 pb1=0 pc0=0 pc1=0
.param ramp={40p/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
* the cell alone on vdut, so that its own energy can be read
vdut vdut 0 {vdd}
vhalf half 0 {vdd/2}

* each source carries its pin's complement, since an INV_X1 drives the pin
va na 0 pwl(0 {(1-pa0)*vdd} 3n {(1-pa0)*vdd} {3n+ramp} {(1-pa1)*vdd})
vb nb 0 pwl(0 {(1-pb0)*vdd} 3n {(1-pb0)*vdd} {3n+ramp} {(1-pb1)*vdd})
vc nc 0 pwl(0 {(1-pc0)*vdd} 3n {(1-pc0)*vdd} {3n+ramp} {(1-pc1)*vdd})
xda na a vdd vss INV_X1
xdb nb b vdd vss INV_X1
xdc nc ci vdd vss INV_X1

xdut a b ci s co vdut vss FATG_X1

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
set pins = ( a b ci )
set sides1 = ( b a a )
set sides0 = ( ci ci b )
set edges = ( rise fall )
set dirs = ( fall rise )

* 24 single-input transitions: input i, side levels s1 s0, input edge e; the start state holds
* from the operating point for 3 ns before the edge
let k = 0
while k lt 24
  let i = floor(k / 8)
  let s = floor(k / 2) - 4 * i
  let s1 = floor(s / 2)
  let s0 = s - 2 * s1
  let e = k - 2 * floor(k / 2)
  let lv0 = e
  let lv1 = 1 - e
  let pa0 = (i eq 0) * lv0 + (i ne 0) * s1
  let pa1 = (i eq 0) * lv1 + (i ne 0) * s1
  let pb0 = (i eq 1) * lv0 + (i eq 0) * s1 + (i eq 2) * s0
  let pb1 = (i eq 1) * lv1 + (i eq 0) * s1 + (i eq 2) * s0
  let pc0 = (i eq 2) * lv0 + (i ne 2) * s0
  let pc1 = (i eq 2) * lv1 + (i ne 2) * s0
  alterparam pa0 = $&pa0
  alterparam pa1 = $&pa1
  alterparam pb0 = $&pb0
  alterparam pb1 = $&pb1
  alterparam pc0 = $&pc0
  alterparam pc1 = $&pc1
  reset
  tran 3p 4.5n 0 3p

  let ii = i + 1
  let ei = e + 1
  set pin = $pins[$&ii]
  set edge = $edges[$&ei]
  set side = {$sides1[$&ii]}$&s1{$sides0[$&ii]}$&s0
  let h = v(half)[0]
  let lo = 0.2 * 2 * h
  let hi = 0.8 * 2 * h
  let n1 = pa1 + pb1 + pc1
  let s_up = n1 - 2 * floor(n1 / 2)
  let co_up = n1 gt 1
  let sd = 2 - s_up
  let cd = 2 - co_up
  set sdir = $dirs[$&sd]
  set cdir = $dirs[$&cd]

  * the output's last crossing, so that a glitch before it is never taken as the edge
  meas tran d_s trig v({$pin}) val=$&h {$edge}=1 targ v(s) val=$&h cross=last
  let d_ps = d_s * 1e12
  echo delay_{$pin}_{$edge}_{$side}_s = $&d_ps
  if s1 ne s0
    meas tran d_co trig v({$pin}) val=$&h {$edge}=1 targ v(co) val=$&h cross=last
    let d_ps = d_co * 1e12
    echo delay_{$pin}_{$edge}_{$side}_co = $&d_ps
  end

  * the input pin's own slew (20-80 %) and the energy the cell drew over the edge
  if e eq 0
    meas tran sl_in trig v({$pin}) val=$&lo rise=1 targ v({$pin}) val=$&hi rise=1
  else
    meas tran sl_in trig v({$pin}) val=$&hi fall=1 targ v({$pin}) val=$&lo fall=1
  end
  meas tran q_dut integ i(vdut) from=2.9n to=4.5n
  let sl_ps = sl_in * 1e12
  let e_fj = -q_dut * 2 * h * 1e15
  echo slew_{$pin}_{$edge}_{$side} = $&sl_ps
  echo energy_{$pin}_{$edge}_{$side} = $&e_fj
  let k = k + 1
end
.endc
.end
