Amplitude detector: reading against the vo1 amplitude, and the amplitude at which the loop balances
.include cells/amp_loop.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 10k
Cen en 0 1p
Var aref_src 0 0.6
Rar aref_src aref 10k
Car aref 0 1p
Bibl vdd ibl I=100n*(temper+273.15)/300.15

* FCS BIAS DIODES AT CODE 32
Biba vdd iba I=257n*(temper+273.15)/300.15
XDA iba iba 0 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Bibb vdd ibb I=257n*(temper+273.15)/300.15
XDB ibb ibb 0 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XDC ibc ibc 0 0 sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* VO1 AROUND A VCMQ REPLICA
* Two diodes at 50 nA, as in the vcmq stack, put vo1 at the resonator's DC level of the corner.
Biq vdd vq I=50n*(temper+273.15)/300.15
XQ1 vq vq q 0 sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XQ2 q q 0 0 sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Cq vq 0 10n
.param amp=0 lock=0
Bsig vo1 vq V=(lock*v(actl)+(1-lock)*amp)*sin(2*3.14159265*50k*time)

* BEHAVIOURAL AMPLITUDE FOR THE LOCK
* In place of the resonator, the amplitude follows int around the steering reference,
* 30 mV less for 100 mV of int above vr, so the loop settles where the detector and the OTA balance.
Bact actl 0 V=max(0, 0.03-0.3*(v(xloop.int)-v(xloop.vr)))

XLOOP vdd 0 vo1 vq aref ibl iba ibb ibc en ena tie tieb amp_loop

.option method=gear reltol=1e-4
.control
set num_threads=1
foreach level 0 10 20 30 40 50
  alterparam amp = {$level*1e-3}
  reset
  tran 0.5u 0.6m 0 0.5u
  let reading = v(xloop.h1)-v(xloop.h2)
  meas tran reading_v avg reading from=0.4m to=0.6m
  let reading_mv = reading_v*1000
  echo "reading_{$level}mv_mv = $&reading_mv"
end
let taps = v(xloop.rhi)-v(xloop.rlo)
meas tran taps_v avg taps from=0.4m to=0.6m
let taps_mv = taps_v*1000
echo "taps_mv = $&taps_mv"

alterparam lock=1
reset
tran 0.5u 3m 0 0.5u
meas tran lock_v avg v(actl) from=2.5m to=3m
let amp_lock_mv = lock_v*1000
echo "amp_lock_mv = $&amp_lock_mv"
.endc
.end
