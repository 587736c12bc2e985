.subckt fcs_bc vdd vss z x w io2 vcmq vcm ibb ibc ibv en tie tieb
* ENABLE
XMIE enb en vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum inverter, static
XMIEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMOB ibb enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ bias lines low while disabled
XMOC ibc enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMOV ibv enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMOX x enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ resonator nodes parked at vss
XMOW w enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* FCS-B PAIR
XMBB ibb ibb vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ matches FCS-A bias
XMBT tailb ibb vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMB1 db1 z tailb vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ same as FCS-A pair
XMB2 db2 vcmq tailb vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMB3 db1 db1 vdd vdd sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ L=2u keeps the mirror poles near 3 MHz, vo2 within 0.5 deg of quadrature
XMB4 db2 db2 vdd vdd sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMB5 dbn db2 vdd vdd sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ turns the vcmq half around
XMB6 dbn dbn vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* FCS-B OUTPUT COPIES
XMX1 x db1 vdd vdd sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ into C2
XMX2 x dbn vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMW1 w db1 vdd vdd sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ into FCS-C
XMW2 w dbn vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMI1 io2 db1 vdd vdd sg13_lv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ current output
XMI2 io2 dbn vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* FCS-C
XMCB ibc ibc vss vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ half of the tail, L=8u against DIBL
XMCT tailc ibc vss vss sg13_lv_nmos w=8u l=8u ad=2.32p as=2.32p pd=16.6u ps=16.6u $ 2:1, IBC up to 1.1 uA
XMC1 w w tailc vss sg13_lv_nmos w=8u l=4u ad=2.32p as=2.32p pd=16.6u ps=16.6u $ 8/4 um, its own Vds equals Vgs and must stay near 3 UT at ff_hot, yet gm/I must hold at ss_cold
XMC2 dc2 vcmq tailc vss sg13_lv_nmos w=8u l=4u ad=2.32p as=2.32p pd=16.6u ps=16.6u
XMC3 dc2 dc2 vdd vdd sg13_lv_pmos w=16u l=8u ad=4.64p as=4.64p pd=32.6u ps=32.6u $ L=8u, weak-inversion DIBL unbalances a short mirror at ff_hot
XMC4 w dc2 vdd vdd sg13_lv_pmos w=16u l=8u ad=4.64p as=4.64p pd=32.6u ps=32.6u

* REFERENCE BIAS
XMV1 vb1 vb1 vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 100 nA in
XMV1C ibv ibv vb1 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ cascode diode, sets MV2C's gate
XMV2 cv vb1 vss vss sg13_lv_nmos w=1.4u l=4u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ 60 nA to the PMOS side, keeps vcmq at its level
XMV2C pv ibv cv vss sg13_lv_nmos w=1.4u l=4u ad=0.406p as=0.406p pd=3.38u ps=3.38u $ cascode: vcmq no longer follows vdd through MV2's DIBL
XMV3 pv pv vdd vdd sg13_lv_pmos w=6u l=12u ad=1.74p as=1.74p pd=12.6u ps=12.6u
XMV4 qhi pv vdd vdd sg13_lv_pmos w=6u l=12u ad=1.74p as=1.74p pd=12.6u ps=12.6u $ 50 nA down the stack
XMV5 fd pv vdd vdd sg13_lv_pmos w=6u l=12u ad=1.74p as=1.74p pd=12.6u ps=12.6u $ 50 nA follower current, long L as its Vds differs from MV4

* VCMQ STACK
XMQ1 qhi qhi vcmq vss sg13_lv_nmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ level shift copied by the follower
XMQ2 vcmq vcmq qlo vss sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two Vgs put vcmq near 0.45 V
XMQ3 qlo qlo vss vss sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XCQ vcmq vss cap_cmim w=20u l=20u $ quiet reference filter

* VCM FOLLOWER
XMF1 fd qhi vcm vss sg13_lv_nmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ matched to MQ1 at the same current, long L against DIBL
XMF2 vcm fd vdd vdd sg13_lv_pmos w=20u l=1u ad=5.8p as=5.8p pd=40.6u ps=40.6u $ wide shunt, low Vsg keeps fd above vcm
XMF3 vcm vb1 vss vss sg13_lv_nmos w=4u l=4u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 200 nA sink
XCF fd cz cap_cmim w=16u l=16u $ dominant pole of the follower loop, 0.39 pF
XRZ cz vdd vss rhigh w=1u l=147u b=0 $ 200 kohm, zero near 2 MHz lifts the margin above 60 deg

* HOLD DRIVE
* While C1 and C2 hang on vcm through the hold switches, vcm is the loop's dominant pole. A
* diode on fd then makes the shunt a mirror of the follower, which moves fd's pole above the
* crossover, and a fivefold sink raises the shunt's gm.
XMFS fd tieb fdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ diode switched in by the hold
XMFD fdd fdd vdd vdd sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 1:20 with MF2 at its L
* The diode's 30 nA would shift MF1's Vgs, so a follower of 3/5 of its width takes it at MQ1's density.
XMF1H fd qhi fds vss sg13_lv_nmos w=6.4u l=16u ad=1.856p as=1.856p pd=13.58u ps=13.58u $ the diode current at MQ1 density
XMFT fds tie vcm vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ in the source, so the device's gate hangs on vcm only in the hold
XMFG gvh tie vb1 vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ bias gate during the hold
XMFO gvh tieb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ gate grounded after it
XMF4 vcm gvh vss vss sg13_lv_nmos w=20u l=4u ng=4 ad=5.8p as=5.8p pd=40.6u ps=40.6u $ 1 uA, ten of MV1
.ends fcs_bc
