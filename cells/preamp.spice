.subckt preamp vdd vss in ref out mean pl en hold holdb ng pg
* ENABLE
XMIEN enb en vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static inverter
XMIEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMOFN ng enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ both reference gates parked
XMOFP pg en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* TAIL REFERENCE
* The tail is 8 nUT ln K / RB with K = 8, so the gain 2 ln K (RL || RM) / RB is a resistor ratio.
XMA ng ng vss vss sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 23 to 60 nA, weak inversion
XMB mbc ng sb vss sg13_lv_nmos w=32u l=8u ng=8 ad=9.28p as=9.28p pd=64.58u ps=64.58u $ K = 8, fingers of MA's width
XMBC pg ncas mbc vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=16.58u $ cascode: MB's DIBL made the gain rise 16 %/V
XPNC ncas pl vdd vdd sg13_lv_pmos w=1u l=4u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 25 nA from the bias line, so the cascode is up as soon as the bias is
XNC1 ncas ncas nc vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u $ two Vgs for the cascode gate
XNC2 nc nc vss vss sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XRB sb vss vss rhigh w=1u l=1317u b=0 $ 1.79 Mohm, the tail as before the cascode took MB's DIBL out
XPA ng pg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XPB pg pg vdd vdd sg13_lv_pmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* START-UP
* A trickle from the bias line keeps the loop off its zero-current state. It adds 1.4 to
* 3 nA, about 6 % of MA's current, which raises the tail by 2 to 3 %.
XPSU ng pl vdd vdd sg13_lv_pmos w=0.5u l=40u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* GAIN STAGE
XMT tail ng vss vss sg13_lv_nmos w=32u l=8u ng=8 ad=9.28p as=9.28p pd=64.6u ps=64.6u $ 8x MA, 210 to 560 nA, fingers of MA's width
XM1 out g1 tail vss sg13_lv_nmos w=16u l=8u ad=4.64p as=4.64p pd=32.6u ps=32.6u $ weak inversion at every corner
XM2 outr ref tail vss sg13_lv_nmos w=16u l=8u ad=4.64p as=4.64p pd=32.6u ps=32.6u
* Narrow loads, because their own capacitance sets the output pole.
XRC vdd top vss rhigh w=1u l=353u b=0 $ 0.5 Mohm, 0.15 V common drop keeps the followers in the OTA's input range at ff_hot
XRL1 top out vss rhigh w=0.5u l=507u b=0 $ 1.5 Mohm, gain near 3 at 50 kHz, output pole well above it
XRL2 top outr vss rhigh w=0.5u l=507u b=0

* MEAN OF THE OUTPUT
* RM is part of the load at 50 kHz, so the gain is still a ratio of rhigh resistors.
XRM out mean vss rhigh w=0.5u l=6765u b=0 $ 20 Mohm, 5 % of the signal left on mean
XCM mean vss cap_cmim w=44u l=44u $ 3 pF

* HOLD
* M1 reads ref and RM is shorted, so out sits at its own DC level and mean starts there
* at the release.
XSIN g1 holdb in vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSRF g1 hold ref vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSRM out hold mean vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* WIRE LOAD
CWO out vss 5f
CWN ng vss 5f
.ends preamp
