Transconductors FCS-A, FCS-B and FCS-C, gm and tanh fit
* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iba vdd iba 213n
Ibb vdd ibb 213n
Ibc vdd ibc 350n
Ibv vdd ibv 100n

* DRIVE AND SENSE AROUND VCMQ
Vd vd 0 0
Bp p 0 V=v(vcmq)+v(vd)
Bz zs 0 V=v(vcmq)
Bzin zin 0 V=v(vcmq)+v(vd)*v(selb)
Bw ws 0 V=v(vcmq)+v(vd)*v(selc)
Vselb selb 0 0
Vselc selc 0 0
Bq qs 0 V=v(vcmq)
Vz z zs 0
Vx x qs 0
Vw w ws 0

XA vdd 0 p qs z io1 vcmq iba en fcs_a
XBC vdd 0 zin x w io2 vcmq vcm ibb ibc ibv en 0 vdd fcs_bc
Vio1 io1 0 0.6
Vio2 io2 0 0.6

.control
set num_threads=1
* FCS-A, p against n
dc Vd -0.2 0.2 0.002
meas dc ia_p find i(vz) at=0.004
meas dc ia_n find i(vz) at=-0.004
meas dc ia_hi find i(vz) at=0.2
meas dc ia_lo find i(vz) at=-0.2
meas dc ia_30 find i(vz) at=0.03
meas dc ia_m30 find i(vz) at=-0.03
let gm_a_us = (ia_p-ia_n)/0.008*1e6
let isat_a_na = (ia_hi-ia_lo)/2*1e9
let compress_a_30mv = (ia_30-ia_m30)/(0.06*gm_a_us*1e-6)
echo "gm_a_us = $&gm_a_us"
echo "isat_a_na = $&isat_a_na"
echo "compress_a_30mv = $&compress_a_30mv"

* FCS-B, z against vcmq into x
alter Vselb dc=1
dc Vd -0.2 0.2 0.002
meas dc ib_p find i(vx) at=0.004
meas dc ib_n find i(vx) at=-0.004
meas dc ib_hi find i(vx) at=0.2
meas dc ib_lo find i(vx) at=-0.2
meas dc ib_30 find i(vx) at=0.03
meas dc ib_m30 find i(vx) at=-0.03
let gm_b_us = (ib_p-ib_n)/0.008*1e6
let isat_b_na = (ib_hi-ib_lo)/2*1e9
let compress_b_30mv = (ib_30-ib_m30)/(0.06*gm_b_us*1e-6)
echo "gm_b_us = $&gm_b_us"
echo "isat_b_na = $&isat_b_na"
echo "compress_b_30mv = $&compress_b_30mv"

* FCS-C, current drawn by w
alter Vselb dc=0
alter Vselc dc=1
dc Vd -0.05 0.05 0.001
meas dc ic_p find i(vw) at=0.004
meas dc ic_n find i(vw) at=-0.004
let gm_c_us = (ic_n-ic_p)/0.008*1e6
echo "gm_c_us = $&gm_c_us"
.endc
.end
