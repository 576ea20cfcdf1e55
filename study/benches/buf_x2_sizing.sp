BUF_X2 study: input capacitance and delay of the two-inverter buffer against its stage widths
* input capacitance (charge over swing) and 50 % delays per stage sizing, 40 ps ramp, 11.2 fF
* prints "case GROUP wn1 wp1 wn2 wp2 cin_rise_fF cin_fall_fF tplh_ps tphl_ps"; exits 1 on a missing result
* run in a folder with the kit's .spiceinit and a corner.inc (reports/BUF_X2_sizing.md gives both)
.include corner.inc
.param wn1=0.64 wp1=1.00 wn2=1.48 wp2=2.24 cl=11.2f
.param ramp={40p/0.6}

.subckt buf a x vdd vss
xn0 net1 a vss vss sg13_lv_nmos w={wn1*1u} l=0.13u ng=1
xp0 net1 a vdd vdd sg13_lv_pmos w={wp1*1u} l=0.13u ng=1
xn1 x net1 vss vss sg13_lv_nmos w={wn2*1u} l=0.13u ng=2
xp1 x net1 vdd vdd sg13_lv_pmos w={wp2*1u} l=0.13u ng=2
.ends

vdd vdd 0 {vdd}
* A rises at 0.1 ns and falls at 1.2 ns
vin a 0 pulse(0 {vdd} 0.1n {ramp} {ramp} {1.1n-ramp} 3n)
xdut a x vdd 0 buf
cl x 0 {cl}

.control
set num_threads=1
* made before the first analysis, so that they stay visible from every run
let done = 0
* case list: group, wn1, wp1, wn2, wp2 (um, rounded to the 5 nm grid)
set grp = ( ref ref )
set w1n = ( 0.64 0.74 )
set w1p = ( 1.00 1.30 )
set w2n = ( 1.48 1.48 )
set w2p = ( 2.24 2.60 )
foreach wn 0.44 0.48 0.52 0.56 0.60 0.64
  foreach r 1.5 1.76 2.0 2.2
    let wpv = floor($wn * $r * 200 + 0.5) / 200
    let wp2v = 2 * wpv
    let wn2v = 2 * $wn
    set grp = ( $grp row1 )
    set w1n = ( $w1n $wn )
    set w1p = ( $w1p $&wpv )
    set w2n = ( $w2n $&wn2v )
    set w2p = ( $w2p $&wp2v )
  end
end
foreach wn 0.48 0.52
  let wpv = floor($wn * 1.76 * 200 + 0.5) / 200
  foreach wn2 0.8 1.0 1.2 1.48
    foreach r2 1.76 2.0
      let wp2v = floor($wn2 * $r2 * 200 + 0.5) / 200
      set grp = ( $grp row2 )
      set w1n = ( $w1n $wn )
      set w1p = ( $w1p $&wpv )
      set w2n = ( $w2n $wn2 )
      set w2p = ( $w2p $&wp2v )
    end
  end
end
let want = 2 + 6 * 4 + 2 * 4 * 2
let kk = 0
repeat 42
  let kk = kk + 1
  set k = "$&kk"
  alterparam wn1 = $w1n[$k]
  alterparam wp1 = $w1p[$k]
  alterparam wn2 = $w2n[$k]
  alterparam wp2 = $w2p[$k]
  reset
  tran 0.5p 2.4n 0 0.5p
  let vv = v(vdd)[0]
  let hv = vv / 2
  let tplh = -1
  let tphl = -1
  meas tran tplh trig v(a) val=hv rise=1 targ v(x) val=hv rise=1
  meas tran tphl trig v(a) val=hv fall=1 targ v(x) val=hv fall=1
  meas tran qr integ i(vin) from=0.1n to=1.2n
  meas tran qf integ i(vin) from=1.2n to=2.4n
  let cr = abs(qr) / vv * 1e15
  let cf = abs(qf) / vv * 1e15
  let pr = tplh * 1e12
  let pf = tphl * 1e12
  if pr > 0 & pf > 0 & cr > 0 & cf > 0
    echo case $grp[$k] $w1n[$k] $w1p[$k] $w2n[$k] $w2p[$k] cin_rise_fF $&cr cin_fall_fF $&cf tplh_ps $&pr tphl_ps $&pf
    let done = done + 1
  else
    echo FAIL: case $k has no delay or charge
    quit 1
  end
end
if done = want
  echo corner_vdd = $&vv cases = $&done
else
  echo FAIL: $&done cases ran, $&want listed
  quit 1
end
quit 0
.endc
.end
