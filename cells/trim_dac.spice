.subckt trim_dac vdd vss ibias en t0 t1 t2 t3 t4 t5 iba ibb ibv ibl

* INPUT
* The reference's own output resistance goes to vdd, so the pin is held a fixed drop below
* vdd rather than at a diode level: the current it adds then does not move with the supply.
* XPCG passes the pin current to the mirror with its gate 0.22 V below a matched diode.
XPCG nin gcg ibias vdd sg13_lv_pmos w=4.5u l=4u ng=9 ad=1.305p as=1.305p pd=9.58u ps=9.58u $ common gate, density of XPG, Vsd above 0.25 V at ss_cold 1.08 V
XPG pg pg vdds vdd sg13_lv_pmos w=1u l=4u ng=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 22 nA, 0.5u fingers as XPCG
XRG pg gcg vss rhigh w=1u l=7350u b=0 $ 10 Mohm, 0.22 V at 22 nA, pin 0.2 to 0.3 V below vdd over the corners
XNG gcg nbias vss vss sg13_lv_nmos w=1u l=16u ng=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2/9 of ibias, not cascoded as it sets only the drop
XNGOFF gcg enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ XPCG fully on while disabled, so the pin current still reaches XNOFF

* INPUT MIRROR
* The long lv NMOS keeps little output resistance in weak inversion, so every mirror
* drain is cascoded to the Vds of the input diode.
XNIN nbias nbias vss vss sg13_lv_nmos w=4.5u l=16u ng=9 ad=1.305p as=1.305p pd=9.58u ps=9.58u $ 0.5/16 fingers, gm/ID about 23 at 100 nA, Vgs above 4 UT at ff 70 C
XNINC nin nin nbias vss sg13_lv_nmos w=4.5u l=16u ng=9 ad=1.305p as=1.305p pd=9.58u ps=9.58u $ cascode diode, same density as XNIN
XNFIX cfix nbias vss vss sg13_lv_nmos w=2u l=16u ng=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 4/9 of ibias for the fixed line
XNFIXC pfix nin cfix vss sg13_lv_nmos w=2u l=16u ng=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ cascode, same density, long L for low DIBL
XNDAC cdac nbias sdac vss sg13_lv_nmos w=2u l=16u ng=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 4/9 of ibias, less the degeneration's 18 %
* A weak-inversion gm/I falls with temperature faster than the PTAT bias rises, which alone
* took the frequency 2 % down at 70 C. About 0.2 nUT across RDAC leaves the DAC line e^-0.2
* of its mirror ratio, and the ratio rises 0.045 %/K as rhigh falls.
XRDAC sdac vss vss rhigh w=1u l=110u b=0 $ 150 kohm
XNDACC pdac nin cdac vss sg13_lv_nmos w=2u l=16u ng=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ cascode, same density, long L for low DIBL

* PMOS REFERENCES
XPFIX pfix pfix vdds vdd sg13_lv_pmos w=4u l=8u ng=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 1u fingers, gm/ID about 24, ibv and ibl are 9/4 of it
XPDAC pdac pdac vdds vdd sg13_lv_pmos w=6.5u l=8u ng=13 ad=1.885p as=1.885p pd=13.58u ps=13.58u $ sets Iu = 37 nA * 0.5u / w (keep w/ng at 0.5u), gm/ID about 28

* FIXED OUTPUTS
XPV ibv pfix vdds vdd sg13_lv_pmos w=9u l=8u ng=9 ad=2.61p as=2.61p pd=18.58u ps=18.58u $ 100 nA, long L for matching
XPL ibl pfix vdds vdd sg13_lv_pmos w=9u l=8u ng=9 ad=2.61p as=2.61p pd=18.58u ps=18.58u $ 100 nA, long L for matching

* OUTPUT CASCODES
* IBA and IBB leave through a cascode whose gate sits two diodes below vdd, so the weights
* and their switches stay at about one Vsg below vdd, as XPDAC is, at every supply.
XPCB1 pc1 pc1 vdds vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ denser than XCA and XCB, so the weights keep Vsd above 0.17 V at ff_hot
XPCB2 vcasp vcasp pc1 vdd sg13_lv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
XNCB ccas nbias vss vss sg13_lv_nmos w=1u l=16u ng=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2/9 of ibias
XNCBC vcasp nin ccas vss sg13_lv_nmos w=1u l=16u ng=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u
XNCOFF vcasp enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ cascode gates parked while disabled
XCA iba vcasp ia vdd sg13_lv_pmos w=16u l=2u ng=8 ad=4.64p as=4.64p pd=32.6u ps=32.6u $ 170 to 340 nA
XCB ibb vcasp ib vdd sg13_lv_pmos w=16u l=2u ng=8 ad=4.64p as=4.64p pd=32.6u ps=32.6u

* DAC A
* Every device on pdac is built of 0.5 um fingers, so the narrow-width shift of Vth
* is the same in every weight. Each weight is cut by a series PMOS rather than steered,
* so an unused weight draws no supply current.
XPA64 ia pdac vdds vdd sg13_lv_pmos w=32u l=8u ng=64 ad=9.28p as=9.28p pd=64.58u ps=64.58u $ 64 Iu offset
XPA0 a0 pdac vdds vdd sg13_lv_pmos w=0.5u l=8u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ 1 Iu, LSB at the 0.5 um floor, long L for matching
XPA1 a1 pdac vdds vdd sg13_lv_pmos w=1u l=8u ng=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2 Iu
XPA2 a2 pdac vdds vdd sg13_lv_pmos w=2u l=8u ng=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 4 Iu
XPA3 a3 pdac vdds vdd sg13_lv_pmos w=4u l=8u ng=8 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 8 Iu
XPA4 a4 pdac vdds vdd sg13_lv_pmos w=8u l=8u ng=16 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 16 Iu
XPA5 a5 pdac vdds vdd sg13_lv_pmos w=16u l=8u ng=32 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ 32 Iu
XSA0 ia t0b a0 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, L=1u keeps off leakage far below 1 Iu
XSA1 ia t1b a1 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, L=1u keeps off leakage far below 1 Iu
XSA2 ia t2b a2 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, L=1u keeps off leakage far below 1 Iu
XSA3 ia t3b a3 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, L=1u keeps off leakage far below 1 Iu
XSA4 ia t4b a4 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, L=1u keeps off leakage far below 1 Iu
XSA5 ia t5b a5 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, under 0.1% error at 32 Iu

* DAC B
XPB64 ib pdac vdds vdd sg13_lv_pmos w=32u l=8u ng=64 ad=9.28p as=9.28p pd=64.58u ps=64.58u $ 64 Iu offset
XPB0 b0 pdac vdds vdd sg13_lv_pmos w=0.5u l=8u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ 1 Iu, LSB at the 0.5 um floor, long L for matching
XPB1 b1 pdac vdds vdd sg13_lv_pmos w=1u l=8u ng=2 ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 2 Iu
XPB2 b2 pdac vdds vdd sg13_lv_pmos w=2u l=8u ng=4 ad=0.58p as=0.58p pd=4.58u ps=4.58u $ 4 Iu
XPB3 b3 pdac vdds vdd sg13_lv_pmos w=4u l=8u ng=8 ad=1.16p as=1.16p pd=8.58u ps=8.58u $ 8 Iu
XPB4 b4 pdac vdds vdd sg13_lv_pmos w=8u l=8u ng=16 ad=2.32p as=2.32p pd=16.58u ps=16.58u $ 16 Iu
XPB5 b5 pdac vdds vdd sg13_lv_pmos w=16u l=8u ng=32 ad=4.64p as=4.64p pd=32.58u ps=32.58u $ 32 Iu
XSB0 ib t0b b0 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, L=1u keeps off leakage far below 1 Iu
XSB1 ib t1b b1 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, L=1u keeps off leakage far below 1 Iu
XSB2 ib t2b b2 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, L=1u keeps off leakage far below 1 Iu
XSB3 ib t3b b3 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, L=1u keeps off leakage far below 1 Iu
XSB4 ib t4b b4 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, L=1u keeps off leakage far below 1 Iu
XSB5 ib t5b b5 vdd sg13_lv_pmos w=0.5u l=1u ad=0.145p as=0.145p pd=1.58u ps=1.58u $ switch, under 0.1% error at 32 Iu

* BIT INVERTERS
* The lv NMOS leaks least at minimum L because of its pocket implant.
XI0P t0b t0 vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, L=1u for low leakage
XI0N t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, minimum L for low leakage
XI1P t1b t1 vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, L=1u for low leakage
XI1N t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, minimum L for low leakage
XI2P t2b t2 vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, L=1u for low leakage
XI2N t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, minimum L for low leakage
XI3P t3b t3 vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, L=1u for low leakage
XI3N t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, minimum L for low leakage
XI4P t4b t4 vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, L=1u for low leakage
XI4N t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, minimum L for low leakage
XI5P t5b t5 vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, L=1u for low leakage
XI5N t5b t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, minimum L for low leakage

* ENABLE
* The PMOS array sits on a switched rail, because with Vgs = 0 alone it still leaks
* about 1.5 nA per output at ff 70 C.
XIEP enb en vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, L=1u for low leakage
XIEN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ static driver, minimum L for low leakage
XPHEAD vdds enb vdd vdd sg13_lv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ rail switch, about 12 mV drop at full current, 80 pA off at ff 70 C
XNOFF nbias enb vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ pulls the diode gate to vss, minimum L for low leakage
XPOFFF pfix en vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ pulls the fixed line to vdd, L=1u for low leakage
XPOFFD pdac en vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u $ pulls the DAC line to vdd, L=1u for low leakage

.ends trim_dac
