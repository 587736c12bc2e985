.subckt cirquad vdd vss en ibias aref t0 t1 t2 t3 t4 t5 vo1 vo2 io1 io2
* Every enable-gated device takes ena, the release block's filtered enable.
XDAC vdd vss ibias ena t0 t1 t2 t3 t4 t5 iba ibb ibv ibl trim_dac
XCORE vdd vss vo1 vo2 io1 io2 vcmq iba ibb ibc ibv ena tie tieb core
XLOOP vdd vss vo1 vcmq aref ibl iba ibb ibc en ena tie tieb amp_loop

* WIRE LOAD
CWI ibc vss 10f
CWA iba vss 10f
CWB ibb vss 10f
.ends cirquad
