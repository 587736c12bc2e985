Core alone at 50 kHz, phase from vo2 to vo1, biased as in the macro
* SUPPLY AND ENABLE
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 10k
Cen en 0 1p

* BIAS AS IN THE MACRO, PTAT EXCEPT IBC
Biba vdd iba I=100n*(temper+273.15)/300.15*2.13
Riba vdd iba 100Meg
Ciba vdd iba 1p
Bibb vdd ibb I=100n*(temper+273.15)/300.15*2.13
Ribb vdd ibb 100Meg
Cibb vdd ibb 1p
Bibv vdd ibv I=100n*(temper+273.15)/300.15
Ribv vdd ibv 100Meg
Cibv vdd ibv 1p
Iibc vdd ibc 350n
Ribc vdd ibc 100Meg
Cibc vdd ibc 1p

* CORE WITH ITS SERVICE LOADS
XDUT vdd 0 vo1 vo2 io1 io2 vcmq iba ibb ibc ibv en 0 vdd core
Cvo1 vo1 0 0.5p
Cvo2 vo2 0 0.5p
Vio1 io1 0 0.6
Vio2 io2 0 0.6

* SMALL-SIGNAL DRIVE
Iac 0 vo1 dc 0 ac 1n

.control
set num_threads=1
op
ac lin 1 50k 50k
let phase_deg = 180/pi*ph(v(vo1)/v(vo2))
echo "phase_deg = $&phase_deg"
.endc
.end
