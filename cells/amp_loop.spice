.subckt amp_loop vdd vss vo1 aref ibl iba ibb ibc en
* ENABLE
XMIE enb en vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum inverter, static
XMIEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMOL ibl enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ bias line low while disabled
XMOV vo1 enb vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ vo1 parked, long L for little leakage at ff_hot
XREL vdd vss en hold holdb release

* BIAS
XML0 ibl ibl vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 100 nA in
XMLP pl ibl vss vss sg13_lv_nmos w=1u l=4u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 50 nA to the PMOS side
XMPD pl pl vdd vdd sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* PREAMPLIFIER
XRF vo1 vm vss rhigh w=1u l=7350u b=0 $ 10 Mohm, mean of vo1 with CF
XCF vm vss cap_cmim w=36u l=36u $ 2 pF
XPRE vdd vss vo1 vm o om pl en hold holdb png ppg preamp

* DETECTOR
* The second follower reads the preamplifier's own mean, so the preamplifier's offset
* is common to both hold nodes.
XMF1 vdd o h1 vss sg13_lv_nmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 64 um2 for offset
XMF2 vdd om h2 vss sg13_lv_nmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMS1 h1 ibl vss vss sg13_lv_nmos w=1u l=120u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 5 to 8 nA, long for matching
XMS2 h2 ibl vss vss sg13_lv_nmos w=1u l=120u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XCH1 h1 vss cap_cmim w=44u l=44u $ 3 pF hold, follower pole well below 50 kHz
XCH2 h2 vss cap_cmim w=44u l=44u
* During the hold the sinks are raised twentyfold, so the hold capacitors come down from
* vdd to the followers' level within the hold.
* The raised sinks are switched at their gates. A series switch on h1 and h2 leaked into
* them at ff_hot and, being small and short, differently in each: it set most of the
* amplitude's spread there.
XMSC1 h1 gsh vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 100 nA during the hold
XMSC2 h2 gsh vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMSG gsh hold ibl vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ bias gate during the hold
XMSO gsh holdb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ gate grounded after it

* REFERENCE STRING
* The reading falls with UT at a given amplitude, so a copy of the preamplifier's reference
* current, nUT ln 8 over an rhigh, runs back through RM and takes a PTAT part off the tap
* difference. Its share is about 25 mV of the 62 mV that aref puts across RM at 27 C.
XRT aref rhi vss rhigh w=1u l=2548u b=0 $ taps near half of aref
XRM rhi rlo vss rhigh w=1u l=580u b=0 $ tap difference near the reading at 30 mV, from the detector bench
XRB rlo vss vss rhigh w=1u l=2548u b=0
XPTS rlo ppg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of the preamplifier's PB into rlo
XPTN rhi png vss vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of its MA out of rhi, so RM alone carries it

* PI INTEGRATOR
* Inputs crossed, so int rises with the amplitude as the NMOS steering pair needs.
XOTA vdd vss h2 h1 rlo rhi b b int pl iba hold vst pi_ota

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
XPVH pvh pvh vdd vdd sg13_lv_pmos w=200u l=2u ng=10 ad=58p as=58p pd=402u ps=402u $ ten of XPVR
XRST pvh vst vss rhigh w=1u l=1130u b=0 $ 1.6 Mohm, vr less 0.3 V at 250 nA
XNSG vst hold nsg vss sg13_lv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ on during the hold only
* With en low the start level has no current and only leakage set it, differently in every run
* at ss_cold. It is parked at vdd, where leakage left it at tt.
XPST vst en vdd vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ L=1u keeps its leakage off vst when enabled
XNSH1 nsg ibl vss vss sg13_lv_nmos w=4u l=4u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 200 nA
XNSH2 nsg ibl nsh vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ and 50 nA, two in series
XNSH3 nsh ibl vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* IBC OUTPUT
* IBC is counted in units of the replica's difference current: a floor of 8 units and
* 16 more, of which int steers a share s to ibc. The pair steers 4 units and its ibc side
* is mirrored up four times. An NMOS pair keeps its headroom at ss_cold with up to 0.3 V
* across each degeneration resistor, which a PMOS pair could not.
XREP vdd vss iba ibb rep en replica
XPF ibc rep vdd vdd sg13_lv_pmos w=16u l=8u ng=8 ad=4.64p as=4.64p pd=32.6u ps=32.6u $ floor, 8 units
XPN nrp rep vdd vdd sg13_lv_pmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ one unit to the NMOS side
XNN nrp nrp vss vss sg13_lv_nmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XNT st nrp vss vss sg13_lv_nmos w=8u l=8u ng=4 ad=2.32p as=2.32p pd=16.6u ps=16.6u $ steering tail, 4 units
XNS1 sel int s1 vss sg13_lv_nmos w=8u l=4u ad=2.32p as=2.32p pd=16.6u ps=16.6u
XNS2 vdd vr s2 vss sg13_lv_nmos w=8u l=4u ad=2.32p as=2.32p pd=16.6u ps=16.6u
XRD1 s1 st vss rhigh w=1u l=1555u b=0 $ 2.2 Mohm, steers over about 0.6 V of int and sets the loop gain
XRD2 s2 st vss rhigh w=1u l=1555u b=0
XPSL sel sel vdd vdd sg13_lv_pmos w=4u l=8u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XPSC ibc sel vdd vdd sg13_lv_pmos w=16u l=8u ng=8 ad=4.64p as=4.64p pd=32.6u ps=32.6u $ four times the steered current

* WIRE LOAD
CWH1 h1 vss 10f
CWH2 h2 vss 10f
.ends amp_loop
