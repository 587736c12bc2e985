.subckt fcs_a vdd vss p n z io1 vcmq iba en
* ENABLE
XMIE enb en vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ minimum inverter, static
XMIEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMOFF iba enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ holds bias line low while disabled

* BIAS
XMB iba iba vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ long L, Vds near 0.1 V margin
XMT tail iba vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 1:1 with diode
XMTR tailr iba vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ replica tail, same IBA

* FCS-A PAIR
XM1 d1 p tail vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ Vgs must stay above 3 UT at ff_hot, as the output z sits at the input level
XM2 z n tail vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XM3 d1 d1 vdd vdd sg13_lv_pmos w=4u l=4u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ long L for mirror accuracy
XM4 z d1 vdd vdd sg13_lv_pmos w=4u l=4u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* IO1 REPLICA
XMR1 dr1 vcmq tailr vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ copy of the n half, driven by x
XMR2 io1 n tailr vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMR3 dr1 dr1 vdd vdd sg13_lv_pmos w=4u l=4u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMR4 io1 dr1 vdd vdd sg13_lv_pmos w=4u l=4u ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends fcs_a
