Loop bias: the smallest IBA copies of the preamplifier's filters and the detector's sinks, and the leakage on their nodes
.include cells/amp_loop.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 10k
Cen en 0 1p
Var aref_src 0 0.6
Rar aref_src aref 10k
Car aref 0 1p
Bibl vdd ibl I=100n*(temper+273.15)/300.15

* FCS BIAS DIODES AT CODE 32
Biba vdd iba I=257n*(temper+273.15)/300.15
XDA iba iba 0 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
Bibb vdd ibb I=257n*(temper+273.15)/300.15
XDB ibb ibb 0 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XDC ibc ibc 0 0 sg13_lv_nmos w=4u l=8u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* VO1 AT 30 MV AROUND A VCMQ REPLICA
Biq vdd vq I=50n*(temper+273.15)/300.15
XQ1 vq vq q 0 sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XQ2 q q 0 0 sg13_lv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u
Cq vq 0 10n
Bsig vo1 vq V=0.03*sin(2*3.14159265*50k*time)

XLOOP vdd 0 vo1 vq aref ibl iba ibb ibc en ena tie tieb amp_loop

.option method=gear reltol=1e-4
.control
set num_threads=1
* Bias currents, each taken at the bottom device of its stack
save v(vo1) v(xloop.xpre.vm) v(xloop.o) v(xloop.om) v(xloop.h1) v(xloop.h2) v(xloop.hold)
save @n.xloop.xpre.xat32.nsg13_lv_nmos[ids] @n.xloop.xpre.xbt32.nsg13_lv_nmos[ids]
save @n.xloop.xms1_40.nsg13_lv_nmos[ids] @n.xloop.xms2_40.nsg13_lv_nmos[ids]
* Leakage into the same nodes: the off hold paths and the gate currents of the devices there
save @n.xloop.xpre.xsvm.nsg13_lv_nmos[ids] @n.xloop.xmsc1_1.nsg13_lv_nmos[ids] @n.xloop.xmsc2_1.nsg13_lv_nmos[ids]
save @n.xloop.xpre.xa1.nsg13_lv_nmos[igs] @n.xloop.xpre.xa1.nsg13_lv_nmos[igd]
save @n.xloop.xpre.xa2.nsg13_lv_nmos[igs] @n.xloop.xpre.xa2.nsg13_lv_nmos[igd]
save @n.xloop.xpre.xb1.nsg13_lv_nmos[igs] @n.xloop.xpre.xb1.nsg13_lv_nmos[igd]
save @n.xloop.xpre.xb2.nsg13_lv_nmos[igs] @n.xloop.xpre.xb2.nsg13_lv_nmos[igd]
save @n.xloop.xmf1.nsg13_lv_nmos[igs] @n.xloop.xmf2.nsg13_lv_nmos[igs]
tran 0.5u 0.5m 0 0.5u

meas tran i_vo1_mean_tail avg @n.xloop.xpre.xat32.nsg13_lv_nmos[ids] from=0.3m to=0.5m
meas tran i_mean_tail avg @n.xloop.xpre.xbt32.nsg13_lv_nmos[ids] from=0.3m to=0.5m
meas tran i_sink1 avg @n.xloop.xms1_40.nsg13_lv_nmos[ids] from=0.3m to=0.5m
meas tran i_sink2 avg @n.xloop.xms2_40.nsg13_lv_nmos[ids] from=0.3m to=0.5m
let tail_a_leak = abs(@n.xloop.xpre.xsvm.nsg13_lv_nmos[ids]) + abs(@n.xloop.xpre.xa1.nsg13_lv_nmos[igs]) + abs(@n.xloop.xpre.xa1.nsg13_lv_nmos[igd]) + abs(@n.xloop.xpre.xa2.nsg13_lv_nmos[igs]) + abs(@n.xloop.xpre.xa2.nsg13_lv_nmos[igd])
let tail_b_leak = abs(@n.xloop.xpre.xb1.nsg13_lv_nmos[igs]) + abs(@n.xloop.xpre.xb1.nsg13_lv_nmos[igd]) + abs(@n.xloop.xpre.xb2.nsg13_lv_nmos[igs]) + abs(@n.xloop.xpre.xb2.nsg13_lv_nmos[igd])
let sink1_leak = abs(@n.xloop.xmsc1_1.nsg13_lv_nmos[ids]) + abs(@n.xloop.xmf1.nsg13_lv_nmos[igs])
let sink2_leak = abs(@n.xloop.xmsc2_1.nsg13_lv_nmos[ids]) + abs(@n.xloop.xmf2.nsg13_lv_nmos[igs])
meas tran leak_vo1_mean_tail avg tail_a_leak from=0.3m to=0.5m
meas tran leak_mean_tail avg tail_b_leak from=0.3m to=0.5m
meas tran leak_sink1 avg sink1_leak from=0.3m to=0.5m
meas tran leak_sink2 avg sink2_leak from=0.3m to=0.5m
let i_min_na = min(min(i_vo1_mean_tail, i_mean_tail), min(i_sink1, i_sink2))*1e9
let ratio_a = i_vo1_mean_tail/leak_vo1_mean_tail
let ratio_b = i_mean_tail/leak_mean_tail
let ratio_1 = i_sink1/leak_sink1
let ratio_2 = i_sink2/leak_sink2
let bias_over_leak = min(min(ratio_a, ratio_b), min(ratio_1, ratio_2))
let i_vo1_mean_tail_na = i_vo1_mean_tail*1e9
let i_mean_tail_na = i_mean_tail*1e9
let i_sink_na = i_sink1*1e9
let leak_vo1_mean_tail_na = leak_vo1_mean_tail*1e9
let leak_mean_tail_na = leak_mean_tail*1e9
let leak_sink_na = max(leak_sink1, leak_sink2)*1e9
echo "i_vo1_mean_tail_na = $&i_vo1_mean_tail_na"
echo "i_mean_tail_na = $&i_mean_tail_na"
echo "i_sink_na = $&i_sink_na"
echo "i_min_na = $&i_min_na"
echo "leak_vo1_mean_tail_na = $&leak_vo1_mean_tail_na"
echo "leak_mean_tail_na = $&leak_mean_tail_na"
echo "leak_sink_na = $&leak_sink_na"
echo "bias_over_leak = $&bias_over_leak"

* Filters: vm and mean against their inputs, and the ripple on mean over out's swing
meas tran vm_v avg v(xloop.xpre.vm) from=0.3m to=0.5m
meas tran vo1_v avg v(vo1) from=0.3m to=0.5m
meas tran mean_v avg v(xloop.om) from=0.3m to=0.5m
meas tran out_v avg v(xloop.o) from=0.3m to=0.5m
meas tran mean_pp pp v(xloop.om) from=0.4m to=0.5m
meas tran out_pp pp v(xloop.o) from=0.4m to=0.5m
let vm_offset_mv = (vm_v-vo1_v)*1000
let mean_offset_mv = (mean_v-out_v)*1000
let mean_ripple_pct = mean_pp/out_pp*100
echo "vm_offset_mv = $&vm_offset_mv"
echo "mean_offset_mv = $&mean_offset_mv"
echo "mean_ripple_pct = $&mean_ripple_pct"
.endc
.end
