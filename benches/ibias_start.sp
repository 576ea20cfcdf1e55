* KUBAF ibias_start: IBIAS from power-on, the supply ramped from 0 in 1 ns, IB held at 0.4 V
vvdd vdd 0 pwl(0 0 1n 0 2n {vdd})
vvss vss 0 0
vib ib 0 0.4
xdut vdd vss ib IBIAS

.control
set num_threads=1
tran 10p 500n 0 0.5n
let i = -i(vib) * 1e6
meas tran i_end find i at=500n
meas tran i_max max i from=2n to=500n
let lo = 0.9 * i_end
* the last time the current passes 90 % of its end value, from the ramp's end
meas tran t_in when i=$&lo cross=last
let start = (t_in - 2n) * 1e9
let over = (i_max / i_end - 1) * 100
echo i_end_ua = $&i_end
echo start_ns = $&start
echo overshoot_pct = $&over
.endc
.end
