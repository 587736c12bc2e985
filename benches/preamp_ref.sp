Preamplifier tail reference: start-up at the enable edge and on a supply ramp
* The reference is self-biased, so its zero-current state is left by its start-up
* trickle alone. Two copies run side by side: one enabled at 20 us with the supply up,
* one on a supply ramp with en tied high.

* ENABLE EDGE
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 20u 0 20.01u {vdd})
Ren en_src en 10k
Cen en 0 1p
Bibl vdd ibl I=100n*(temper+273.15)/300.15*v(en)/{vdd}
XML0 ibl ibl 0 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMLP pl ibl 0 0 sg13_lv_nmos w=1u l=4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMPD pl pl vdd vdd sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Biba vdd iba I=257n*(temper+273.15)/300.15*v(en)/{vdd}
XDA iba iba 0 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Biq vdd vq I=50n*(temper+273.15)/300.15
XQ1 vq vq q 0 sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XQ2 q q 0 0 sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPRE vdd 0 vq vq out mean iba pl en 0 vdd ng pg preamp
XF1 vdd out h1 0 sg13_lv_nmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XF2 vdd mean h2 0 sg13_lv_nmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Ch1 h1 0 3p
Ch2 h2 0 3p
Ih1 h1 0 5n
Ih2 h2 0 5n

* SUPPLY RAMP, EN HIGH
Vramp vdr 0 pwl(0 0 20u 0 30u {vdd})
Renr vdr enr 10k
Cenr enr 0 1p
Biblr vdr iblr I=100n*(temper+273.15)/300.15*min(1, v(vdr)/{vdd})
XML0R iblr iblr 0 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMLPR plr iblr 0 0 sg13_lv_nmos w=1u l=4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XMPDR plr plr vdr vdr sg13_lv_pmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Bibar vdr ibar I=257n*(temper+273.15)/300.15*min(1, v(vdr)/{vdd})
XDAR ibar ibar 0 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Biqr vdr vqr I=50n*(temper+273.15)/300.15*min(1, v(vdr)/{vdd})
XQ1R vqr vqr qr 0 sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XQ2R qr qr 0 0 sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XPRER vdr 0 vqr vqr outr meanr ibar plr enr 0 vdr ngr pgr preamp
XF1R vdr outr h1r 0 sg13_lv_nmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XF2R vdr meanr h2r 0 sg13_lv_nmos w=4u l=16u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Ch1r h1r 0 3p
Ch2r h2r 0 3p
Ih1r h1r 0 5n
Ih2r h2r 0 5n

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1u 200u 0 0.5u
meas tran off_v avg v(xpre.sb) from=10u to=19u
meas tran enable_v avg v(xpre.sb) from=150u to=200u
meas tran ramp_v avg v(xprer.sb) from=150u to=200u
let dvgs_off_mv = off_v*1000
let dvgs_enable_mv = enable_v*1000
let dvgs_ramp_mv = ramp_v*1000
let dvgs_mv = min(dvgs_enable_mv, dvgs_ramp_mv)
echo "dvgs_off_mv = $&dvgs_off_mv"
echo "dvgs_enable_mv = $&dvgs_enable_mv"
echo "dvgs_ramp_mv = $&dvgs_ramp_mv"
echo "dvgs_mv = $&dvgs_mv"
.endc
.end
