* KUBAF cmaj_swing: CMAJ_X1's output current in each of its eight input states, IBIAS on IB and TERM_IV on OUT through a 0 V source
.param pa=0 pb=0 pc=0

vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 {pa*vdd}
vb b 0 {pb*vdd}
vc c 0 {pc*vdd}

* IBIAS's current flows from CMAJ_X1's IB through this source
xbias vdd vss ibx IBIAS
vib ib ibx 0
xdut a b c ib out vdd vss CMAJ_X1
* the output current flows from TERM_IV's node through this source into OUT
vout term out 0
xterm vdd vss term TERM_IV
* the row's INV_X1 reads VOUT
xinv term y vdd vss INV_X1

.control
set num_threads=1

* the gap: the least current of the majority-true states less the greatest of the false ones
let least_true = 1e9
let most_false = -1e9
let k = 0
while k lt 8
  let pa = floor(k / 4)
  let pb = floor(k / 2) - 2 * pa
  let pc = k - 2 * floor(k / 2)
  alterparam pa = $&pa
  alterparam pb = $&pb
  alterparam pc = $&pc
  reset
  op

  let i_ua = i(vout) * 1e6
  let vt = v(term)
  let ib_ua = i(vib) * 1e6
  echo i_out_ua_$&pa$&pb$&pc = $&i_ua
  echo v_out_v_$&pa$&pb$&pc = $&vt
  echo i_ib_ua_$&pa$&pb$&pc = $&ib_ua
  if pa + pb + pc gt 1
    let least_true = min(least_true, i_ua)
  else
    let most_false = max(most_false, i_ua)
  end
  let k = k + 1
end
let gap = least_true - most_false
echo least_true_ua = $&least_true
echo most_false_ua = $&most_false
echo gap_ua = $&gap
.endc
.end
