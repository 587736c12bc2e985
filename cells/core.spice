.subckt core vdd vss vo1 vo2 io1 io2 vcmq iba ibb ibc ibv en tie tieb
XA vdd vss w vo2 vo1 io1 vcmq iba en fcs_a
XBC vdd vss vo1 vo2 w io2 vcmq vcm ibb ibc ibv en tie tieb fcs_bc

* START FROM THE COMMON MODE
* Through the hold both resonator nodes sit on vcm, so the enable edge rings nothing.
XSV1 vo1 tie vcm vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u $ 10 pF to vcm well within a cycle at ss_cold, 0.1 mV of charge on release
XSV2 vo2 tie vcm vss sg13_lv_nmos w=1u l=0.5u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* RESONATOR
XR1 vo1 vcm vss rhigh w=1u l=662u b=0 $ about 0.9 Mohm, Q near 2.7, IBC as before RF left vo1
XC1A vo1 vss cap_cmim w=57.26u l=57.26u $ C1 and C2 are 10 pF each, split in two because MIM.g allows 5625 um2 a device
XC1B vo1 vss cap_cmim w=57.26u l=57.26u
XC2A vo2 vss cap_cmim w=57.26u l=57.26u
XC2B vo2 vss cap_cmim w=57.26u l=57.26u
.ends core
