* KUBAF term_step: TERM_IV's VOUT after the sunk current steps from 10 uA to zero at 5 ns and back at 25 ns (10 ps edges), read by one INV_X1
vvdd vdd 0 {vdd}
vvss vss 0 0
xdut vdd vss vout TERM_IV
xinv vout y vdd vss INV_X1
* CMAJ_X1's output switch: the drain of a 1 um NMOS (about 1 fF) and its wire (about 1 fF)
cdrain vout vss 2f
* CMAJ_X1's output current, ideal; the deck starts from its operating point at 10 uA
isink vout vss pwl(0 10u 5n 10u 5.01n 0 25n 0 25.01n 10u)

.control
set num_threads=1
tran 1p 45n 0 5p
let half = 0.5 * v(vdd)[0]
meas tran v_low find v(vout) at=4.9n
meas tran v_off find v(vout) at=7n
meas tran t_up when v(vout)=0.7 rise=1
meas tran t_yfall when v(y)=$&half fall=1
meas tran v_end find v(vout) at=24.9n
meas tran t_yrise when v(y)=$&half rise=1 td=25n
meas tran v_back find v(vout) at=45n
let rec = (t_up - 5n) * 1e9
let dyf = (t_yfall - 5n) * 1e9
let dyr = (t_yrise - 25n) * 1e9
echo v_low_v = $&v_low
echo v_off_v = $&v_off
echo t_070_ns = $&rec
echo t_y_fall_ns = $&dyf
echo v_end_v = $&v_end
echo t_y_rise_ns = $&dyr
echo v_back_v = $&v_back
.endc
.end
