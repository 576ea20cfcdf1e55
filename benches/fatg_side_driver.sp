* KUBAF side driver: FATG_X1's A arcs with pin B held by an ideal source, an INV_X1 or 5 kohm
* one copy of the cell per driver of B; side_inv1_pct and side_r5k_pct are the largest change of
* an A arc against the ideal source, in %
.param pb=0
.param ramp={40p/0.6}

vvdd vdd 0 {vdd}
vvss vss 0 0
vhalf half 0 {vdd/2}
va na 0 pwl(0 {vdd} 1n {vdd} {1n+ramp} 0 3n 0 {3n+ramp} {vdd})
vci ci 0 0

* B held by an ideal source, by an INV_X1 (its input at the complement), by 5 kohm
vb0 b0 0 {pb*vdd}
vb1 nb1 0 {(1-pb)*vdd}
xdb1 nb1 b1 vdd vss INV_X1
vb2 bb2 0 {pb*vdd}
rb2 bb2 b2 5k

.subckt side_copy na b ci s co vdd vss
xda na a vdd vss INV_X1
xdut a b ci s co vdd vss FATG_X1
xls1 s ls1 vdd vss INV_X1
xls2 s ls2 vdd vss INV_X1
xls3 s ls3 vdd vss INV_X1
xls4 s ls4 vdd vss INV_X1
xlc1 co lc1 vdd vss INV_X1
xlc2 co lc2 vdd vss INV_X1
xlc3 co lc3 vdd vss INV_X1
xlc4 co lc4 vdd vss INV_X1
.ends side_copy

xc0 na b0 ci s0 co0 vdd vss side_copy
xc1 na b1 ci s1 co1 vdd vss side_copy
xc2 na b2 ci s2 co2 vdd vss side_copy

.control
set num_threads=1
set drivers = ( ideal inv1 r5k )
set edges = ( rise fall )
let worst_inv1 = 0
let worst_r5k = 0
let b = 0
while b lt 2
  alterparam pb = $&b
  set bs = $&b
  reset
  tran 3p 5n 0 3p
  let h = v(half)[0]
  * A (the inner pin xc0.a, the same ramp in each copy) against each copy's outputs
  let e = 0
  while e lt 2
    let ei = e + 1
    set edge = $edges[$&ei]
    let from = 0.5n + 2n * e
    let to = from + 2n
    set outs = ( s )
    if b eq 1
      set outs = ( s co )
    end
    foreach out $outs
      let d = 0
      while d lt 3
        let di = d + 1
        set drv = $drivers[$&di]
        meas tran dl trig v(xc0.a) val=$&h {$edge}=1 targ v({$out}$&d) val=$&h cross=last from=$&from to=$&to
        let dps = dl * 1e12
        echo delay_b{$bs}_{$edge}_{$out}_{$drv} = $&dps
        if d eq 0
          let d0 = dps
        end
        let pct = abs(dps - d0) / d0 * 100
        if d eq 1
          let worst_inv1 = max(worst_inv1, pct)
        end
        if d eq 2
          let worst_r5k = max(worst_r5k, pct)
        end
        let d = d + 1
      end
    end
    let e = e + 1
  end
  let b = b + 1
end
echo side_inv1_pct = $&worst_inv1
echo side_r5k_pct = $&worst_r5k
.endc
.end
