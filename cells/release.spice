.subckt release vdd vss en hold holdb
* ENABLE
* en comes in through 1 Mohm and 100 fF, which keeps the Schmitt stage's switching off
* the shared en net, where it stalled the simulator. The 100 ns delay is of no account.
XREN en enf vss rhigh w=1u l=706u b=0
XCEN enf vss cap_cmim w=8.1u l=8.1u $ 100 fF
XMIEN enb enf vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static inverters
XMIEP enb enf vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMIBN enbuf enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMIBP enbuf enb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* DELAY
XRD enbuf d vss rhigh w=1u l=12340u b=0 $ 16.8 Mohm with CD, release about 70 us after en
XCD d vss cap_cmim w=57u l=57u $ 5 pF
XMRS d enb vss vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ empties CD at once when en falls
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
* 'Simulator stall at the release').
XCS vss hs vss vss sg13_lv_nmos w=20u l=20u ad=5.8p as=5.8p pd=40.6u ps=40.6u $ 4.0 pF at 0.3 V, 5.1 pF at 1.2 V

* OUTPUT BUFFER
* The outputs are slowed to about 1 us by 5 Mohm and 200 fF. Switches that open with no
* voltage across them at a sharp edge stall the simulator (timestep too small), and the
* hold needs no speed.
XMO1N holdbo hs vss vss sg13_lv_nmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMO1P holdbo hs vdd vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMO2N holdo holdbo vss vss sg13_lv_nmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMO2P holdo holdbo vdd vdd sg13_lv_pmos w=0.5u l=2u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XRBO holdbo holdb vss rhigh w=1u l=3530u b=0 $ 5 Mohm
XRHO holdo hold vss rhigh w=1u l=3530u b=0
XCHB holdb vss cap_cmim w=11.5u l=11.5u $ 200 fF
XCH hold vss cap_cmim w=11.5u l=11.5u
.ends release
