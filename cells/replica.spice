.subckt replica vdd vss iba ibb rep en
* ENABLE
XMOFP rep en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ output gate parked at vdd

* R1 REPLICA
* A quarter of IBA through a quarter of R1 puts 15 to 20 mV on the pair, in its linear range.
* Fractions are stacks of the diode's own device, since in this kit the weak-inversion
* current does not scale as 1/L.
XNA1 pa iba na1 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ IBA/4, four in series
XNA2 na1 iba na2 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XNA3 na2 iba na3 vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XNA4 na3 iba vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XPA pa pa vdd vdd sg13_lv_pmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XPC rt pa vdd vdd sg13_lv_pmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRR rt rb vss rhigh w=1u l=165.5u b=0 $ R1/4, same width as R1
XND1 rb rb q vss sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ two Vgs, near vcmq like the vcmq stack
XND2 q q vss vss sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* FCS-B REPLICA
XMT1 tr ibb nt vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ IBB/2, two in series
XMT2 nt ibb vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XM1 rep rt tr vss sg13_lv_nmos w=8u l=16u ad=2.32p as=2.32p pd=16.6u ps=16.6u $ FCS-B density, large for offset
XM2 d2 rb tr vss sg13_lv_nmos w=8u l=16u ad=2.32p as=2.32p pd=16.6u ps=16.6u
XP2 d2 d2 vdd vdd sg13_lv_pmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long L, its error is scaled up in the difference
XP2C rep d2 vdd vdd sg13_lv_pmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XPR rep rep vdd vdd sg13_lv_pmos w=2u l=8u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ carries the pair's difference current, the unit of IBC

* WIRE LOAD
CWR rep vss 5f
.ends replica
