* KUBAF term_dc: TERM_IV's VOUT with 0 to 20 uA sunk from OUT, read by one INV_X1
vvdd vdd 0 {vdd}
vvss vss 0 0
xdut vdd vss vout TERM_IV
xinv vout y vdd vss INV_X1
* CMAJ_X1's output switch: the drain of a 1 um NMOS (about 1 fF) and its wire (about 1 fF)
cdrain vout vss 2f
* CMAJ_X1's output current, ideal
isink vout vss dc 10u

.control
set num_threads=1
op
let vsup = v(vdd)
echo vdd_v = $&vsup

* one sweep past 20 uA: separate operating points at the higher currents needed gmin stepping,
* and a measure at a sweep's last point fails
dc isink 0 21u 0.25u
meas dc v_unit find v(vout) at=10u
meas dc y_unit find v(y) at=10u
* S, the diode's source (labelled in the layout)
meas dc s_unit find v(xdut.s) at=10u
meas dc v_0 find v(vout) at=0
meas dc y_0 find v(y) at=0
meas dc v_5 find v(vout) at=5u
meas dc v_8p5 find v(vout) at=8.5u
meas dc v_12p5 find v(vout) at=12.5u
meas dc v_15 find v(vout) at=15u
meas dc v_20 find v(vout) at=20u
echo v_unit_v = $&v_unit
echo y_unit_v = $&y_unit
echo v_source_v = $&s_unit
echo v_0ua_v = $&v_0
echo y_0ua_v = $&y_0
echo v_5ua_v = $&v_5
echo v_8p5ua_v = $&v_8p5
echo v_12p5ua_v = $&v_12p5
echo v_15ua_v = $&v_15
echo v_20ua_v = $&v_20
.endc
.end
