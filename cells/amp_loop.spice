.subckt amp_loop vdd vss vo1 vcmq aref ibl iba ibb ibc en ena tie tieb
* ENABLE
XMIE enb ena vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum inverter, static
XMIEP enb ena vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMOL ibl enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ bias line low while disabled
XMOV vo1 enb vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ vo1 parked, long L for little leakage at ff_hot
XREL vdd vss en iba ena hold holdb tie tieb kick release

* BIAS
XML0 ibl ibl vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 100 nA in
XMLP pl ibl vss vss sg13_lv_nmos w=1u l=4u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 50 nA to the PMOS side
XMPD pl pl vdd vdd sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* PREAMPLIFIER
XPRE vdd vss vo1 vcmq o om iba pl ena hold holdb png ppg preamp

* DETECTOR
* The second follower reads the preamplifier's own mean, so the preamplifier's offset
* is common to both hold nodes.
XMF1 vdd o h1 vss sg13_lv_nmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 64 um2 for offset
XMF2 vdd om h2 vss sg13_lv_nmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMS1_1 h1 iba ms1_1 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ IBA/40, ten quarter-width units of the IBA diode in series
XMS1_2 ms1_1 iba ms1_2 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS1_3 ms1_2 iba ms1_3 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS1_4 ms1_3 iba ms1_4 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS1_5 ms1_4 iba ms1_5 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS1_6 ms1_5 iba ms1_6 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS1_7 ms1_6 iba ms1_7 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS1_8 ms1_7 iba ms1_8 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS1_9 ms1_8 iba ms1_9 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS1_10 ms1_9 iba vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS2_1 h2 iba ms2_1 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS2_2 ms2_1 iba ms2_2 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS2_3 ms2_2 iba ms2_3 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS2_4 ms2_3 iba ms2_4 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS2_5 ms2_4 iba ms2_5 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS2_6 ms2_5 iba ms2_6 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS2_7 ms2_6 iba ms2_7 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS2_8 ms2_7 iba ms2_8 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS2_9 ms2_8 iba ms2_9 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMS2_10 ms2_9 iba vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XCH1 h1 vss cap_cmim w=44u l=44u $ 3 pF hold, follower pole well below 50 kHz
XCH2 h2 vss cap_cmim w=44u l=44u
* During the hold the sinks are raised twentyfold, so the hold capacitors come down from
* vdd to the followers' level within the hold.
* The raised sinks are switched at their sources, which are pulled to vdd after the hold, so
* they are reverse biased with Vgs far below zero. A grounded gate leaks about 2 nA at ff_hot,
* a third of the sink, and a series switch on h1 and h2 leaked differently into each.
XMSC1_1 h1 iba msc1_1 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ IBA/2 during the hold
XMSC1_2 msc1_1 iba sc1 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSC2_1 h2 iba msc2_1 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSC2_2 msc2_1 iba sc2 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSG1 sc1 hold vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ on during the hold
XMSG2 sc2 hold vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMSO1 sc1 hold vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ source up after it
XMSO2 sc2 hold vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* REFERENCE STRING
* The reading falls with UT at a given amplitude, so a copy of the preamplifier's reference
* current, nUT ln 8 over an rhigh, runs back through RM and takes a PTAT part off the tap
* difference. Its share is about 25 mV of the 62 mV that aref puts across RM at 27 C.
XRT aref rhi vss rhigh w=1u l=2548u b=0 $ taps near half of aref
XRM rhi r80 vss rhigh w=1u l=116u b=0 $ tap difference near the reading at 30 mV, from the detector bench
XRM8 r80 rlo vss rhigh w=1u l=464u b=0 $ four fifths of the difference, the arming tap
XRB rlo vss vss rhigh w=1u l=2548u b=0
XPTS rlo ppg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of the preamplifier's PB into rlo
XPTN rhi png vss vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of its MA out of rhi, so RM alone carries it

* PI INTEGRATOR
* Inputs crossed, so int rises with the amplitude as the NMOS steering pair needs.
XOTA vdd vss h2 h1 rlo rhi b b int pl iba armedb arm vst pi_ota

* START LEVEL
* vr is the steering pair's reference, a Vsg and 0.1 V below vdd. During the hold a tenfold
* copy of its branch holds the integrator capacitor at vst, 0.3 V below vr, where the steering
* pair passes about an eighth of its tail, and int follows through RZ. At 250 nA the copy
* charges the capacitor within the hold.
XPVR pvr pvr vdd vdd sg13_lv_pmos w=20u l=2u ad=5.8p as=5.8p pd=40.6u ps=40.6u $ weak inversion
XRVR pvr vr vss rhigh w=1u l=2820u b=0 $ 4 Mohm, vr from 0.64 V (ss_cold) to 1.07 V (ff_hot)
XNVR1 vr ibl nv1 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 25 nA, four in series
XNVR2 nv1 ibl nv2 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XNVR3 nv2 ibl nv3 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XNVR4 nv3 ibl vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* START LEVEL
* Where int settles moves little across the corners (0.69, 0.71 and 0.79 V at ss_cold, tt and
* ff_hot), while vr moves from 0.65 to 1.08 V, so the start level is a self-biased inverter's
* threshold (0.60, 0.76 and 0.91 V) rather than a drop from vr. It is powered only until the
* loop is armed.
XSTP vst vst vdd vdd sg13_lv_pmos w=4u l=4u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSTN vst vst sf vss sg13_lv_nmos w=0.5u l=40u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XSTF sf armedb sf2 vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ footer, off once armed
XSTE sf2 ena vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ and while disabled

* ARMING
* The integrator stays closed around int at the start level, with two floor units off, until
* the reading first passes four fifths of the tap difference. IBC then steps to its compressed
* operating point and the integrator is freed, so it never winds while the envelope grows.
XKD1 kd1 iba kd2 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ IBA/8, eight of the IBA diode in series
XKD2 kd2 iba kd3 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XKD3 kd3 iba kd4 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XKD4 kd4 iba kd5 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XKD5 kd5 iba kd6 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XKD6 kd6 iba kd7 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XKD7 kd7 iba kd8 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XKD8 kd8 iba vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XKP kd1 kd1 vdd vdd sg13_lv_pmos w=2u l=4u ng=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XKT1 kt1 kd1 vdd vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ IBA/32 a tail
XKT2 kt2 kd1 vdd vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XKS1 kta arm kt1 vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ tails cut as arm rises
XKS2 ktb arm kt2 vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XKA1 ka h2 kta vdd sg13_lv_pmos w=4u l=4u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XKA2 kb h1 kta vdd sg13_lv_pmos w=4u l=4u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XKB1 ka r80 ktb vdd sg13_lv_pmos w=4u l=4u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XKB2 kb rlo ktb vdd sg13_lv_pmos w=4u l=4u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XKN1 ka ka vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XKN2 kb ka vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XKM6 arm kb vss vss sg13_lv_nmos w=1u l=2u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ holds arm low while the reading is short of the tap, L=2u against its leakage at ff_hot
XKM7 arm kd1 vdd vdd sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ IBA/8 charges arm once it is past
XKR arm hold vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reset through the hold, long L for little leakage
XKC arm vss cap_cmim w=11.5u l=11.5u $ 200 fF, arm rises at about 0.15 V/us

* A start level above what the resonator needs would leave it decaying and never armed. About
* ten cycles after the release a timeout therefore pulls kb down and arms the loop, which then
* finds the level itself.
XKO1 ko1 kd1 vdd vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ IBA/160, five quarter-width units in series
XKO2 ko2 kd1 ko1 vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XKO3 ko3 kd1 ko2 vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XKO4 ko4 kd1 ko3 vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XKO5 tmo kd1 ko4 vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XKOR tmo hold vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ reset through the hold
XKOC tmo vss cap_cmim w=17u l=17u $ 0.45 pF, 0.5 V about 200 us after the release at tt
XKOK kb tmo vss vss sg13_lv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* arm is its own latch: as it rises it cuts the comparator's tails, so kb falls and nothing can
* pull arm down again until the next hold. A fast cut of the tails stalled the simulator, and
* armedb's inverter is starved for the same reason.
XAB1 armedb arm an1 vss sg13_lv_nmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XAB2 an1 iba vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ IBA/4 pull-down, armedb falls in about 1 us
XAB3 armedb arm vdd vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XABC armedb vss cap_cmim w=7u l=7u $ about 75 fF

* START CHARGE
* At the release the bottom plate rises by the supply, which puts about 3 mV onto vo1, so the growth
* starts from a defined level rather than the simulator's residue.
XCK vo1 kick cap_cmim w=4.1u l=4.1u $ about 26 fF against C1 and its load

* IBC OUTPUT
* IBC is counted in units of the replica's difference current: a floor of 8 units and
* 16 more, of which int steers a share s to ibc. The pair steers 4 units and its ibc side
* is mirrored up four times. An NMOS pair keeps its headroom at ss_cold with up to 0.3 V
* across each degeneration resistor, which a PMOS pair could not.
XREP vdd vss iba ibb rep ena replica
XPF ibc rep vdd vdd sg13_lv_pmos w=12u l=8u ng=6 ad=3.48p as=3.48p pd=24.6u ps=24.6u $ floor, 6 units
XPF2 pf2 rep vdd vdd sg13_lv_pmos w=4u l=8u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 2 more once armed
XSF2 ibc armedb pf2 vdd sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPN nrp rep vdd vdd sg13_lv_pmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ one unit to the NMOS side
XNN nrp nrp vss vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XNT st nrp vss vss sg13_lv_nmos w=8u l=8u ng=4 ad=2.32p as=2.32p pd=16.6u ps=16.6u $ steering tail, 4 units
XNS1 sel int s1 vss sg13_lv_nmos w=8u l=4u ad=2.32p as=2.32p pd=16.6u ps=16.6u
XNS2 vdd vr s2 vss sg13_lv_nmos w=8u l=4u ad=2.32p as=2.32p pd=16.6u ps=16.6u
XRD1 s1 st vss rhigh w=1u l=1555u b=0 $ 2.2 Mohm, steers over about 0.6 V of int and sets the loop gain
XRD2 s2 st vss rhigh w=1u l=1555u b=0
XPSL sel sel vdd vdd sg13_lv_pmos w=4u l=8u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XPSC ibc sel vdd vdd sg13_lv_pmos w=24u l=8u ng=12 ad=6.96p as=6.96p pd=48.6u ps=48.6u $ six times the steered current, so the window reaches what ss_cold needs

* WIRE LOAD
CWH1 h1 vss 10f
CWH2 h2 vss 10f
.ends amp_loop
