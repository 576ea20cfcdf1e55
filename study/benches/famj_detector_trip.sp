FAMJ study: spread of the detector inverter's trip point under mismatch and skewed corners
* What it shows: the capacitive 5-input majority-not of FAMJ_X1 decides by an inverter's switching
* threshold; the plan's study puts the summing node only 25 to 55 mV apart for two and three high
* inputs, i.e. 12 to 27 mV either side of the trip point. This deck measures the trip point
* (v(in) where v(out) = v(in), DC sweep) of two detector sizes, an INV_X1-sized one (Wn 0.74 um,
* Wp 1.30 um) and a small one (Wn 0.30 um, Wp 0.52 um), all L 0.13 um, at the corner that
* corner.inc names. With the kit's mismatch library it draws nsamp samples (setseed 1..nsamp,
* mc_source) and prints each trip, the mean, the sample sigma, the least and greatest, and how
* many samples lie more than 12 mV and more than 27 mV from the mean.
* It shows the detector alone: the summing node's own level also moves with the corner and with
* its capacitors' mismatch, which this deck does not model.
* How to run (one folder per run; the deck fails without corner.inc):
*   mkdir RUN && cd RUN && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && export PDK=ihp-sg13g2
*   tt nominal:  printf '.lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd=1.20 nsamp=1\n' > corner.inc
*   tt mismatch: printf '.lib cornerMOSlv.lib mos_tt_mismatch\n.temp 25\n.param vdd=1.20 nsamp=30\n' > corner.inc
*   ss nominal:  printf '.lib cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd=1.08 nsamp=1\n' > corner.inc
*   sf, fs:      printf '.lib cornerMOSlv.lib mos_sf\n.temp 25\n.param vdd=1.20 nsamp=1\n' > corner.inc  (mos_fs alike)
*   ngspice -b $ROOT/study/benches/famj_detector_trip.sp > run.log 2>&1; grep -i error run.log && exit 1
* Exit status 1 if the statistics' self-test fails or a trip point is missing.
.include corner.inc

vdd vdd 0 {vdd}
vns ns 0 {nsamp}
vin in 0 0.6
* INV_X1-sized detector
xn1 o1 in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xp1 o1 in vdd vdd sg13_lv_pmos w=1.30u l=0.13u ng=1
* small detector
xn2 o2 in 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
xp2 o2 in vdd vdd sg13_lv_pmos w=0.52u l=0.13u ng=1

.control
set num_threads=1
* vectors made before the first analysis live in the const plot and stay visible
let tr1 = vector(1000) * 0 - 1
let tr2 = vector(1000) * 0 - 1
let k = vector(2) * 0
* ---- self-test of the statistics: sample sigma and the counts, extreme value first and last ----
* (each condition is written so that an expression ngspice cannot evaluate fails the test)
compose t1 values 1 2 3 4
let s1 = stddev(t1)
* t2, t3: one sample 12.375 mV from the mean (just past 12 mV), third and first;
* t4: one sample 11.25 mV from the mean (just inside)
compose t2 values 0 0 0.0165 0
compose t3 values 0.0165 0 0 0
compose t4 values 0 0 0 0.015
let c2 = mean(abs(t2 - mean(t2)) gt 0.012) * length(t2)
let c3 = mean(abs(t3 - mean(t3)) gt 0.012) * length(t3)
let c4 = mean(abs(t4 - mean(t4)) gt 0.012) * length(t4)
let okst = abs(s1 - 1.2909944) lt 1e-6
let okc = (abs(c2 - 1) lt 1e-9) * (abs(c3 - 1) lt 1e-9) * (abs(c4 - 0) lt 1e-9)
if okst * okc = 1
  echo selftest_stats = 1
else
  echo selftest FAIL: sigma $&s1 counts $&c2 $&c3 $&c4
  quit 1
end
* ---- the samples ----
op
let nsv = v(ns)
set nsamp = "$&nsv"
let vddv = v(vdd)
echo corner_vdd = $&vddv samples = $nsamp
repeat $nsamp
  let k[0] = k[0] + 1
  let kv = k[0]
  set kk = "$&kv"
  setseed $kk
  mc_source
  dc vin 0.3 0.9 0.0005
  meas dc trip1 find v(in) when v(o1)=v(in)
  meas dc trip2 find v(in) when v(o2)=v(in)
  let tr1[$kk - 1] = trip1
  let tr2[$kk - 1] = trip2
  let a1 = trip1 * 1000
  let a2 = trip2 * 1000
  echo sample $kk trip_x1_mv = $&a1 trip_small_mv = $&a2
end
let n = k[0]
let x1 = tr1[0,n-1]
let x2 = tr2[0,n-1]
let okx = (vecmin(x1) gt 0) * (vecmin(x2) gt 0) * (abs(n - $nsamp) lt 0.5)
if okx = 1
  echo samples_done = $&n
else
  echo FAIL: a trip point is missing
  quit 1
end
let m1 = mean(x1)
let m2 = mean(x2)
let z = 1000 * m1
echo trip_x1_mean_mv = $&z
let z = 1000 * m2
echo trip_small_mean_mv = $&z
if n > 1
  let z = 1000 * stddev(x1)
  echo trip_x1_sigma_mv = $&z
  let z = 1000 * stddev(x2)
  echo trip_small_sigma_mv = $&z
  let z = 1000 * (vecmin(x1) - m1)
  echo trip_x1_lowest_from_mean_mv = $&z
  let z = 1000 * (vecmax(x1) - m1)
  echo trip_x1_highest_from_mean_mv = $&z
  let z = 1000 * (vecmin(x2) - m2)
  echo trip_small_lowest_from_mean_mv = $&z
  let z = 1000 * (vecmax(x2) - m2)
  echo trip_small_highest_from_mean_mv = $&z
  let z = mean(abs(x1 - m1) gt 0.012) * n
  echo trip_x1_beyond_12mv = $&z
  let z = mean(abs(x1 - m1) gt 0.027) * n
  echo trip_x1_beyond_27mv = $&z
  let z = mean(abs(x2 - m2) gt 0.012) * n
  echo trip_small_beyond_12mv = $&z
  let z = mean(abs(x2 - m2) gt 0.027) * n
  echo trip_small_beyond_27mv = $&z
end
quit 0
.endc
.end
