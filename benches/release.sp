Release: hold time, tie and kick timing, delay current against its leakage
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en_src 0 pwl(0 0 5u 0 5.01u {vdd} 150u {vdd} 150.01u 0 160u 0 160.01u {vdd})
Ren en_src en 10k
Cen en 0 1p
Biba vdd ibas I=257n*(temper+273.15)/300.15
Viba ibas iba 0
XDA iba iba 0 0 sg13_lv_nmos w=2u l=4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* LOADS
* About 30 gates on ena, a few switches on hold, holdb and tie, and the start capacitor on kick.
Cena ena 0 200f
Chold hold 0 50f
Choldb holdb 0 50f
Ctie tie 0 50f
Ckick kick 0 40f

XREL vdd 0 en iba ena hold holdb tie tieb kick release

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd) v(vdd) v(en) v(ena) v(hold) v(holdb) v(tie) v(kick) v(xrel.d) i(viba)
save @n.xrel.xmhs.nsg13_lv_nmos[ids] @n.xrel.xmbs.nsg13_lv_pmos[ids] @n.xrel.xmts.nsg13_lv_nmos[ids] @n.xrel.xmks.nsg13_lv_pmos[ids] v(xrel.kn)
save @n.xrel.xmhp.nsg13_lv_pmos[ide] @n.xrel.xmbn.nsg13_lv_nmos[ide] @n.xrel.xmtp2.nsg13_lv_pmos[ide] @n.xrel.xmkn1.nsg13_lv_nmos[ide] @n.xrel.xmkn2.nsg13_lv_nmos[ide]
save @n.xrel.xmd1.nsg13_lv_nmos[ids] @n.xrel.xmd1.nsg13_lv_nmos[ijd] @n.xrel.xmrs2.nsg13_lv_pmos[ide]
tran 20n 250u 0 50n
let supply = v(vdd)[0]
let half = supply/2

* FIRST ENABLE
meas tran t_ena when v(ena)=$&half rise=1
meas tran t_hold when v(hold)=$&half fall=1
meas tran t_tie_up when v(tie)=$&half rise=1
meas tran t_tie when v(tie)=$&half fall=1
meas tran t_kick when v(kick)=$&half rise=1
let hold_us = (t_hold-t_ena)*1e6
let tie_rise_ns = (t_tie_up-t_ena)*1e9
let tie_fall_us = (t_tie-t_ena)*1e6
let kick_us = (t_kick-t_ena)*1e6
let kick_after_tie_us = (t_kick-t_tie)*1e6
echo "hold_us = $&hold_us"
echo "tie_rise_ns = $&tie_rise_ns"
echo "tie_fall_us = $&tie_fall_us"
echo "kick_us = $&kick_us"
echo "kick_after_tie_us = $&kick_after_tie_us"

* RELEASE EDGES
let hi = 0.9*supply
let lo = 0.1*supply
meas tran t_h90 when v(hold)=$&hi fall=1
meas tran t_h10 when v(hold)=$&lo fall=1
meas tran t_hb10 when v(holdb)=$&lo rise=1
meas tran t_hb90 when v(holdb)=$&hi rise=1
meas tran t_t90 when v(tie)=$&hi fall=1
meas tran t_t10 when v(tie)=$&lo fall=1
let hold_edge_us = (t_h10-t_h90)*1e6
let holdb_edge_us = (t_hb90-t_hb10)*1e6
let tie_edge_us = (t_t10-t_t90)*1e6
echo "hold_edge_us = $&hold_edge_us"
echo "holdb_edge_us = $&holdb_edge_us"
echo "tie_edge_us = $&tie_edge_us"

* DELAY CURRENT AND LEAKAGE ON ITS NODE
* Read halfway through the hold, where d is near mid-supply. The leakage is the reset
* device's drain current and the stack's drain junction.
let t_mid = t_ena + 0.5*(t_hold-t_ena)
meas tran i_delay find @n.xrel.xmd1.nsg13_lv_nmos[ids] at=t_mid
meas tran i_reset find @n.xrel.xmrs2.nsg13_lv_pmos[ide] at=t_mid
meas tran i_junction find @n.xrel.xmd1.nsg13_lv_nmos[ijd] at=t_mid
meas tran i_ref find i(viba) at=t_mid
let delay_na = i_delay*1e9
let leak_na = (abs(i_reset)+abs(i_junction))*1e9
let iba_na = i_ref*1e9
let delay_over_leak = i_delay/(abs(i_reset)+abs(i_junction))
echo "iba_na = $&iba_na"
echo "delay_na = $&delay_na"
echo "leak_na = $&leak_na"
echo "delay_over_leak = $&delay_over_leak"

* STARVED EDGES AGAINST THE LEAKAGE ON THEIR NODES
* Each copy is read as its node crosses half the supply at the release, and the devices
* that hold the node's other side are read once it has settled.
meas tran i_hold_edge find @n.xrel.xmhs.nsg13_lv_nmos[ids] when v(hold)=$&half fall=1
meas tran i_holdb_edge find @n.xrel.xmbs.nsg13_lv_pmos[ids] when v(holdb)=$&half rise=1
meas tran i_tie_edge find @n.xrel.xmts.nsg13_lv_nmos[ids] when v(tie)=$&half fall=1
meas tran i_kn_edge find @n.xrel.xmks.nsg13_lv_pmos[ids] when v(xrel.kn)=$&half rise=1
meas tran l_hold find @n.xrel.xmhp.nsg13_lv_pmos[ide] at=149u
meas tran l_holdb find @n.xrel.xmbn.nsg13_lv_nmos[ide] at=149u
meas tran l_tie find @n.xrel.xmtp2.nsg13_lv_pmos[ide] at=149u
meas tran l_kn1 find @n.xrel.xmkn1.nsg13_lv_nmos[ide] at=149u
meas tran l_kn2 find @n.xrel.xmkn2.nsg13_lv_nmos[ide] at=149u
let r_hold = abs(i_hold_edge/l_hold)
let r_holdb = abs(i_holdb_edge/l_holdb)
let r_tie = abs(i_tie_edge/l_tie)
let r_kn = abs(i_kn_edge)/(abs(l_kn1)+abs(l_kn2))
let kick_copy_na = abs(i_kn_edge)*1e9
let edge_over_leak = min(min(r_hold, r_holdb), min(r_tie, r_kn))
echo "kick_copy_na = $&kick_copy_na"
echo "edge_over_leak = $&edge_over_leak"

* SUPPLY CURRENT
* The reference current's 257 nA is taken off; iba is not pulled low here while ena is low.
meas tran i_off avg i(vdd) from=1u to=4u
meas tran i_hold avg i(vdd) from=30u to=40u
meas tran i_run avg i(vdd) from=130u to=149u
let idd_off_na = -i_off*1e9-iba_na
let idd_hold_na = -i_hold*1e9-iba_na
let idd_run_na = -i_run*1e9-iba_na
echo "idd_off_na = $&idd_off_na"
echo "idd_hold_na = $&idd_hold_na"
echo "idd_run_na = $&idd_run_na"

* RESET AND SECOND ENABLE
* en is low from 150 to 160 us.
let top = supply-0.05
meas tran t_off when v(ena)=$&half fall=1
meas tran t_full when v(xrel.d)=$&top rise=1
meas tran t_hold_up when v(hold)=$&half rise=1
meas tran t_ena2 when v(ena)=$&half rise=2
meas tran t_hold2 when v(hold)=$&half fall=2
let reset_ns = (t_full-t_off)*1e9
let hold_rise_us = (t_hold_up-t_off)*1e6
let hold2_us = (t_hold2-t_ena2)*1e6
echo "reset_ns = $&reset_ns"
echo "hold_rise_us = $&hold_rise_us"
echo "hold2_us = $&hold2_us"
.endc
.end
