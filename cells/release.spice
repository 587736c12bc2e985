.subckt release vdd vss en iba ena hold holdb tie tieb kick
* ENABLE
* en comes in through 1 Mohm and 100 fF, which keeps the Schmitt stage's switching off
* the shared en net, where it stalled the simulator. The 100 ns delay is of no account.
XREN en enf vss rhigh w=1u l=706u b=0
XCEN enf vss cap_cmim w=8.1u l=8.1u $ 100 fF
XMIEN enb enf vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static inverters
XMIEP enb enf vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMAN ena enb vss vss sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ drives the macro's en-gated devices, about 30 gates
XMAP ena enb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMDN dis ena vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ high while ena is low
XMDP dis ena vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* DELAY
* CD is precharged to vdd while ena is low, when iba is pulled to vss, and discharged by
* IBA/8 once ena rises, so the hold is a count of cycles at every code.
* The reset is a PMOS pair whose midpoint is grounded while ena is high, so the lower device
* is held off by a whole supply and leaks nothing into CD during the hold.
XMRS1 nr ena vdd vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.6u ps=20.6u $ fills CD within a few ns
XMRS2 d ena nr vdd sg13_lv_pmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.6u ps=20.6u
XMRG nr ena vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ midpoint to vss while enabled
XCD d vss cap_cmim w=40.5u l=40.5u $ 2.6 pF, release about 70 us after ena
XMD1 d iba nd1 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ IBA/8, eight in series
XMD2 nd1 iba nd2 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMD3 nd2 iba nd3 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMD4 nd3 iba nd4 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMD5 nd4 iba nd5 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMD6 nd5 iba nd6 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMD7 nd6 iba nd7 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMD8 nd7 iba vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRDI d di vss rhigh w=1u l=706u b=0 $ 1 Mohm, keeps the regenerating stage off the delay node

* SCHMITT INVERTER
* The input devices are long because d passes the thresholds slowly and the stack
* conducts meanwhile. The feedback devices are long, the internal nodes are loaded and the
* input is fed through 1 Mohm, which slows the regeneration. A fast one stalls the simulator.
XMP1 p1 di vdd vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMP2 hs di p1 vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMN2 hs di n1 vss sg13_lv_nmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMN1 n1 di vss vss sg13_lv_nmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMNF vdd hs n1 vss sg13_lv_nmos w=0.5u l=8u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ raises the upper threshold
XMPF vss hs p1 vdd sg13_lv_pmos w=0.5u l=8u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ lowers the lower threshold
XCN1 n1 vss cap_cmim w=11.5u l=11.5u $ 200 fF, slows the stack nodes
XCP1 p1 vss cap_cmim w=11.5u l=11.5u
* About 5 pF of gate on hs slows the regeneration to some microseconds. With 1 pF the
* simulator met a NaN in about 2 % of oscillator runs at this edge (failure notes,
* 'Simulator stall at the release'). It is a PMOS to vdd because hs is high while the
* macro runs, and an NMOS gate of this size would draw 150 nA of tunnelling current there.
XCS vdd hs vdd vdd sg13_lv_pmos w=20u l=20u ad=5.8p as=5.8p pd=40.6u ps=40.6u $ 4.6 pF at 0.6 V, 0.9 pF at 1.2 V

* PMOS BIAS
XMPB pb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ IBA/8
XMB1 pb iba nb1 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ eight in series
XMB2 nb1 iba nb2 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMB3 nb2 iba nb3 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMB4 nb3 iba nb4 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMB5 nb4 iba nb5 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMB6 nb5 iba nb6 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMB7 nb6 iba nb7 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMB8 nb7 iba vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* HOLD OUTPUTS
* The release edges are starved by IBA copies into 200 fF, so they take about 1 us.
* Switches that open with no voltage across them at a sharp edge stall the simulator.
* The edges while ena is low have no iba and are slowed by long devices instead.
XMHN hold hs nh vss sg13_lv_nmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMHS nh iba vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ IBA
XMHP hold hs vdd vdd sg13_lv_pmos w=0.5u l=16u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ rises while ena is low
XCH hold vss cap_cmim w=11.5u l=11.5u $ 200 fF
XMBP holdb hold nhb vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMBS nhb pb vdd vdd sg13_lv_pmos w=16u l=4u ng=8 ad=4.64p as=4.64p pd=32.6u ps=32.6u $ eight of XMPB, IBA
XMBN holdb hold vss vss sg13_lv_nmos w=0.5u l=40u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ falls while ena is low
XCHB holdb vss cap_cmim w=11.5u l=11.5u

* TIE
* tie is hold and ena, a NOR of holdb and dis.
XMTP1 nt1 dis vdd vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMTP2 tie holdb nt1 vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMTN1 tie holdb nt2 vss sg13_lv_nmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMTS nt2 iba vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ IBA, tie falls in about 1 us at the release
XMTN2 tie dis vss vss sg13_lv_nmos w=0.5u l=40u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ low while ena is low
XCT tie vss cap_cmim w=11.5u l=11.5u $ 200 fF

* TIE COMPLEMENT
* tieb rises on IBA/8 into 100 fF, about 4 us after tie has fallen, so the vcm buffer's hold
* drive fades out only after the hold switches are open. While ena is low a long device raises it.
XTBN tieb tie vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XTBP tieb tie ntb vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XTBS ntb pb vdd vdd sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ IBA/8
XTBE tieb ena vdd vdd sg13_lv_pmos w=0.5u l=16u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ high while ena is low
XCTB tieb vss cap_cmim w=8.1u l=8.1u $ 100 fF

* KICK
* kn is a NOR of tie and dis that rises on IBA/4 into 200 fF, so kick follows tie's fall by
* about 2 us. The buffer gives the start charge a defined step.
XMKS nk1 pb vdd vdd sg13_lv_pmos w=4u l=4u ng=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ two of XMPB, IBA/4
XMKP1 nk2 dis nk1 vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMKP2 kn tie nk2 vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMKN1 kn tie vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ L=0.13u leaks least at ff_hot, a tenth of IBA/4
XMKN2 kn dis vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XCK kn vss cap_cmim w=11.5u l=11.5u $ 200 fF
XMK1N knb kn vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMK1P knb kn vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMK2N kick knb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMK2P kick knb vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends release
