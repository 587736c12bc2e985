PI integrator OTA, loop gain in its own feedback
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ipl pl 0 50n
XPD pl pl vdd vdd sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* INPUTS
* The DC servo sets the input pair so that int sits where the loop holds it; its 1 Gohm, 1 F filter is open at every AC frequency.
Vref refp 0 0.281
Vrefn refn 0 0.319
Vinn inn 0 0.638
Vhold hold 0 0
Esv sv 0 int 0 1
Rsv sv svf 1G
Csv svf 0 1
Binp inp 0 V=0.600+(v(svf)-0.9)

* LOOP BROKEN AT THE SECOND STAGE GATE
XOTA vdd 0 inp inn refp refn b fb int pl hold start pi_ota
Vstart start 0 0.6
Vinj fb b dc 0 ac 1

* LOAD: THE IBC STEERING PAIR
XNS1 vdd int s1 0 sg13_lv_nmos w=20u l=4u ad=5.8p as=5.8p pd=40.6u ps=40.6u
XNS2 vdd vr s2 0 sg13_lv_nmos w=20u l=4u ad=5.8p as=5.8p pd=40.6u ps=40.6u
XRD1 s1 st 0 rhigh w=1u l=670u b=0
XRD2 s2 st 0 rhigh w=1u l=670u b=0
Ist st 0 420n
Vvr vr 0 0.9

.control
set num_threads=1
op
let int_v = v(int)
echo "int_v = $&int_v"
ac dec 40 10 100Meg
let loop = -v(fb)/v(b)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac ugf_hz when loop_db=0 fall=last
meas ac ph_deg find loop_ph at=ugf_hz
let pm = 180 + ph_deg
let ugf_khz = ugf_hz/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf_khz"
.endc
.end
