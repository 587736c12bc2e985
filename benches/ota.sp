PI integrator OTA, loop gain in its own feedback
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ipl pl 0 50n
XPD pl pl vdd vdd sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
* IBA at code 32 into the FCS diode's device
Biba vdd iban I=257n*(temper+273.15)/300.15
Viba iban iba 0
Btemp tk 0 V=temper+273.15
XDA iba iba 0 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* INPUTS
* The DC servo sets the input pair so that int sits where the loop holds it at ss_cold, 1.08 V,
* the highest level that the pseudo-resistor's twins see; its 1 Gohm, 1 F filter is open at every AC frequency.
* Vac drives the input for the PI network's own figures, in a second AC run.
Vref refp 0 0.281
Vrefn refn 0 0.319
Vinn inn 0 0.638
Vhold hold 0 0
Varm arm 0 {vdd}
Esv sv 0 int 0 1
Rsv sv svf 1G
Csv svf 0 1
Binp inq 0 V=0.600+(v(svf)-0.74)
Vac inp inq dc 0 ac 0

* LOOP BROKEN AT THE SECOND STAGE GATE
XOTA vdd 0 inp inn refp refn b fb int pl iba hold arm start pi_ota
Vstart start 0 0.6
Vinj fb b dc 0 ac 1

* LOAD: THE IBC STEERING PAIR
XNS1 vdd int s1 0 sg13_lv_nmos w=20u l=4u ad=5.8p as=5.8p pd=40.6u ps=40.6u
XNS2 vdd vr s2 0 sg13_lv_nmos w=20u l=4u ad=5.8p as=5.8p pd=40.6u ps=40.6u
XRD1 s1 st 0 rhigh w=1u l=670u b=0
XRD2 s2 st 0 rhigh w=1u l=670u b=0
Ist st 0 420n
Vvr vr 0 0.9

* LEAKAGE ON THE SMALLEST BIAS NODES
* The twins' node gn1 carries IBA/32 and rz sits on the pseudo-resistor, whose current scale
* is G UT. Copies of the devices on each node are held at the node's voltage with drain,
* gate and source together, so only junction and gate currents flow, or off as XSZ is.
Egn lgn 0 xota.gn1 0 1
Vlgn lgn lgnx 0
Eint lint 0 int 0 1
XLG1 lgnx lgnx lgnx vdd sg13_lv_pmos w=2u l=12u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XLW1 lgnx lgnx lgnx 0 sg13_lv_nmos w=40u l=4u ng=20 ad=11.6p as=11.6p pd=80.6u ps=80.6u
XLR1G lint lgnx lint 0 sg13_lv_nmos w=8u l=4u ng=4 ad=2.32p as=2.32p pd=16.6u ps=16.6u
Erz lrz 0 xota.rz 0 1
Vlrz lrz lrzx 0
XLR1 lrzx lrzx lrzx 0 sg13_lv_nmos w=8u l=4u ng=4 ad=2.32p as=2.32p pd=16.6u ps=16.6u
XLR2 lrzx lrzx lrzx 0 sg13_lv_nmos w=8u l=4u ng=4 ad=2.32p as=2.32p pd=16.6u ps=16.6u
XLW2 lrzx lrzx lrzx 0 sg13_lv_nmos w=40u l=4u ng=20 ad=11.6p as=11.6p pd=80.6u ps=80.6u
XLC lrzx lrzx lrzx 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XLSZ lrzx 0 start 0 sg13_lv_nmos w=1u l=4u ad=0.29p as=0.29p pd=2.58u ps=2.58u

.control
set num_threads=1
op
let int_v = v(int)
let offset_mv = (v(int)-v(xota.rz))*1000
echo "int_v = $&int_v"
echo "offset_mv = $&offset_mv"
let leak_gn_pa = abs(i(vlgn))*1e12
let leak_rz_pa = abs(i(vlrz))*1e12
let ut = 8.617333e-5*v(tk)
let gn_over_leak = i(viba)/32/abs(i(vlgn))
echo "leak_gn_pa = $&leak_gn_pa"
echo "leak_rz_pa = $&leak_rz_pa"
echo "gn_over_leak = $&gn_over_leak"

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

* PI NETWORK: CI's current into fb over the drop across the pseudo-resistor and CP
alter vinj acmag=0
alter vac acmag=1
ac dec 1 100 10k
let y = i(vinj)/(v(int)-v(xota.rz))
let yc = i(vinj)/(v(xota.rz)-v(fb))
let g_ns = real(y[0])*1e9
let cp_pf = imag(y[2])/(2*pi*10e3)*1e12
let ci_pf = imag(yc[0])/(2*pi*100)*1e12
let zero_khz = g_ns/ci_pf/(2*pi)
let pole_khz = g_ns/cp_pf/(2*pi)
let rz_over_leak = g_ns*1e-9*op1.ut/op1.leak_rz_pa*1e12
echo "g_ns = $&g_ns"
echo "zero_khz = $&zero_khz"
echo "pole_khz = $&pole_khz"
echo "rz_over_leak = $&rz_over_leak"
.endc
.end
