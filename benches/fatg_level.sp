* KUBAF level: FATG_X1 with each of its eight input states held, H (the XNOR node) against its rail
.param pa=0 pb=0 pc=0

vvdd vdd 0 {vdd}
vvss vss 0 0

* each source carries its pin's complement, since an INV_X1 drives the pin
va na 0 {(1-pa)*vdd}
vb nb 0 {(1-pb)*vdd}
vc nc 0 {(1-pc)*vdd}
xda na a vdd vss INV_X1
xdb nb b vdd vss INV_X1
xdc nc ci vdd vss INV_X1

xdut a b ci s co vdd vss FATG_X1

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

* H = XNOR(A, B) is high where A = B; the operating point of each state is where H settles after
* an unbounded hold, with no start value given
let worst = 0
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

  let vd = v(vdd)
  let h_want = pa eq pb
  let err_h = abs(v(xdut.h) - h_want * vd) / vd * 100
  echo h_pct_$&pa$&pb$&pc = $&err_h
  let worst = max(worst, err_h)
  let k = k + 1
end
echo h_error_pct = $&worst
.endc
.end
