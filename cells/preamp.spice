.subckt preamp vdd vss in ref out mean iba pl en hold holdb ng pg
* ENABLE
XMIEN enb en vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ static inverter
XMIEP enb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XMOFN ng enb vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ both reference gates parked
XMOFP pg en vdd vdd sg13_lv_pmos w=0.5u l=0.5u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* TAIL REFERENCE
* The tail is 8 nUT ln K / RB with K = 8, so the gain 2 ln K RL / RB is a resistor ratio.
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
XRL1 top out vss rhigh w=0.5u l=472u b=0 $ 1.4 Mohm, gain near 3 at 50 kHz, output pole well above it
XRL2 top outr vss rhigh w=0.5u l=472u b=0

* MEAN OF THE OUTPUT
* The follower's offset enters h1 - h2 directly, so its pair and mirror are large. The pair
* is long because it is diode-connected on the mean side, and at ff_hot a wide one had
* 40 mV of Vgs and left that side out of saturation.
XBT1 bt iba bt1 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ IBA/32, eight quarter-width units, ripple about 4 % of out's swing with CM
XBT2 bt1 iba bt2 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XBT3 bt2 iba bt3 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XBT4 bt3 iba bt4 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XBT5 bt4 iba bt5 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XBT6 bt5 iba bt6 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XBT7 bt6 iba bt7 vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XBT8 bt7 iba vss vss sg13_lv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XB1 bd out bt vss sg13_lv_nmos w=4u l=64u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 256 um2, 0.35 mV of pair offset at one sigma
XB2 mean mean bt vss sg13_lv_nmos w=4u l=64u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XBP1 bd bd vdd vdd sg13_lv_pmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u $ Vsg near vdd - mean at tt
XBP2 mean bd vdd vdd sg13_lv_pmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XCM mean vss cap_cmim w=54u l=54u $ 4.5 pF

* HOLD
* M1 reads ref and mean is tied to out, so out sits at its own DC level and mean starts there
* at the release.
XSIN g1 holdb in vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSRF g1 hold ref vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSRM out hold mean vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* WIRE LOAD
CWO out vss 5f
CWN ng vss 5f
.ends preamp
