* INV_X1 sizing study: PMOS/NMOS width ratio for equal rise and fall delay into a fan-out-of-4 load
* Schematic level, tt (1.20 V, 25 C, mos_tt), kit PSP models. Wn = 0.74 um (the kit's inv_1 NMOS),
* Wp = r * Wn swept; a copy of the inverter under test drives it from a 30 ps ramp, four copies
* load it. Delays at 50 % of VDD. Prints one line per ratio: "ratio R tf S tr S".
* Run (from an empty folder): cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . &&
*   PDK=ihp-sg13g2 ngspice -b $ROOT/study/benches/inv_fo4_beta.sp
.lib cornerMOSlv.lib mos_tt
.param wn=0.74u wp=1.30u
.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends
vdd vdd 0 1.2
vin in 0 pulse(0 1.2 100p 30p 30p 600p 1.4n)
x0 in a vdd 0 inv
x1 a y vdd 0 inv
x2 y z1 vdd 0 inv
x3 y z2 vdd 0 inv
x4 y z3 vdd 0 inv
x5 y z4 vdd 0 inv
.control
set num_threads=1
foreach r 1.4 1.5 1.6 1.65 1.7 1.75 1.8 1.9 2.0
  alterparam wp = {0.74e-6*$r}
  reset
  tran 1p 1.5n
  meas tran tf trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
  meas tran tr trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
  echo ratio $r tf $&tf tr $&tr
end
.endc
.end
