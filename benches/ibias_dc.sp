* KUBAF ibias_dc: IBIAS's current into IB held at 0.4 V, at the corner's supply and from 1.08 to 1.32 V, and from 0.2 to 0.8 V at IB
vvdd vdd 0 {vdd}
vvss vss 0 0
* the block under test sinks its current from this source
vib ib 0 0.4
xdut vdd vss ib IBIAS

.control
set num_threads=1
* each op makes a plot of its own, so the currents are kept in variables
op
let x = -i(vib) * 1e6
let vd = v(xdut.d)
let vsup = v(vdd)
echo i_out_ua = $&x
echo v_diode_v = $&vd
echo vdd_v = $&vsup
set vnom = $&vsup

* the supply from 1.08 to 1.32 V, IB at 0.4 V
alter vvdd dc=1.08
op
let x = -i(vib) * 1e6
set i108 = $&x
alter vvdd dc=1.2
op
let x = -i(vib) * 1e6
set i120 = $&x
alter vvdd dc=1.32
op
let x = -i(vib) * 1e6
set i132 = $&x
let s = ($i132 - $i108) / $i120 / 0.24 * 100
echo i_108_ua = $i108
echo i_120_ua = $i120
echo i_132_ua = $i132
echo supply_pct_per_v = $&s

* IB from 0.2 to 0.8 V at the corner's supply
alter vvdd dc=$vnom
alter vib dc=0.2
op
let x = -i(vib) * 1e6
echo i_ib02_ua = $&x
alter vib dc=0.8
op
let x = -i(vib) * 1e6
echo i_ib08_ua = $&x
.endc
.end
