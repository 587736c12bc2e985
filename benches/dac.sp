Trim DAC testbench

.option method=gear reltol=1e-4

* SUPPLY
Vdd vdd 0 {vdd}

* PTAT REFERENCE
Bibias vdd ibsrc I=100n*(temper+273.15)/300.15
Rbias vdd ibsrc 100meg
Cbias vdd ibsrc 1p
Vibias ibsrc ibias 0
Bexpect expect 0 V=100*(temper+273.15)/300.15

* ENABLE AND CODE
Ven ens 0 {vdd}
Ren ens en 10k
Cen en 0 1p
Vt0 t0s 0 0
Rt0 t0s t0 10k
Ct0 t0 0 1p
Vt1 t1s 0 0
Rt1 t1s t1 10k
Ct1 t1 0 1p
Vt2 t2s 0 0
Rt2 t2s t2 10k
Ct2 t2 0 1p
Vt3 t3s 0 0
Rt3 t3s t3 10k
Ct3 t3 0 1p
Vt4 t4s 0 0
Rt4 t4s t4 10k
Ct4 t4 0 1p
Vt5 t5s 0 {vdd}
Rt5 t5s t5 10k
Ct5 t5 0 1p

* DAC
XDAC vdd 0 ibias en t0 t1 t2 t3 t4 t5 iba ibb ibv ibl trim_dac

* CONSUMER DIODES
Va iba loada 0
XLA loada loada 0 0 sg13_lv_nmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Vb ibb loadb 0
XLB loadb loadb 0 0 sg13_lv_nmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Vv ibv loadv 0
XLV loadv loadv 0 0 sg13_lv_nmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
Vl ibl loadl 0
XLL loadl loadl 0 0 sg13_lv_nmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u

.control
set num_threads=1

* CODE 32
op
let supply = v(vdd)
set high = "$&supply"
let expect_na = v(expect)
let pin_na = i(vibias)*1e9
let iba32_na = i(va)*1e9
let ibb32_na = i(vb)*1e9
let ibv_na = i(vv)*1e9
let ibl_na = i(vl)*1e9
let idd_na = -i(vdd)*1e9 - iba32_na - ibb32_na - ibv_na - ibl_na - pin_na
echo ibias_expect_na = $&expect_na
echo ibias_pin_na = $&pin_na
echo iba_code32_na = $&iba32_na
echo ibb_code32_na = $&ibb32_na
echo ibv_na = $&ibv_na
echo ibl_na = $&ibl_na
echo idd_cell_na = $&idd_na
let pin_drop_mv = (v(vdd) - v(ibias))*1000
echo pin_drop_mv = $&pin_drop_mv

* HEADROOM AND SUPPLY AT CODE 32
* The 64 Iu weight sits lowest, the bit weights a switch drop above it.
let weight_vsd_mv = (v(xdac.vdds) - v(xdac.ia))*1000
let cascode_vsd_mv = (v(xdac.ia) - v(iba))*1000
let input_vsd_mv = (v(ibias) - v(xdac.nin))*1000
echo weight_vsd_mv = $&weight_vsd_mv
echo cascode_vsd_mv = $&cascode_vsd_mv
echo input_vsd_mv = $&input_vsd_mv
alter vdd dc=1.08
op
let iba_low_na = i(va)*1e9
set iba_low = "$&iba_low_na"
let pin_low_na = i(vibias)*1e9
set pin_low = "$&pin_low_na"
alter vdd dc=1.32
op
let iba_pct_per_v = (i(va)*1e9/$iba_low - 1)*100/0.24
let pin_pct_per_v = (i(vibias)*1e9/$pin_low - 1)*100/0.24
echo iba_pct_per_v = $&iba_pct_per_v
echo ibias_pin_pct_per_v = $&pin_pct_per_v
alter vdd dc=$high

* END POINTS
alter vt5 dc=0
op
let iba0_na = i(va)*1e9
set first = "$&iba0_na"
foreach bit vt0 vt1 vt2 vt3 vt4 vt5
  alter $bit dc=$high
end
op
let iba63_na = i(va)*1e9
set last = "$&iba63_na"
let ratio = iba63_na/$first
echo iba_code0_na = $first
echo iba_code63_na = $last
echo iba_ratio_63_0 = $&ratio

* DISABLED AT CODE 63
alter ven dc=0
op
let off_na = i(va)*1e9
echo iba_en_low_na = $&off_na
alter ven dc=$high

* CODE SWEEP
* The nested loops count from code 0 to 63 with t5 outermost.
let lsb = ($last - $first)/63
set lsb = "$&lsb"
set previous = $first
set worst = 0
set carry = 0
set started = 0
foreach level5 0 $high
  alter vt5 dc=$level5
  foreach level4 0 $high
    alter vt4 dc=$level4
    foreach level3 0 $high
      alter vt3 dc=$level3
      foreach level2 0 $high
        alter vt2 dc=$level2
        foreach level1 0 $high
          alter vt1 dc=$level1
          foreach level0 0 $high
            alter vt0 dc=$level0
            op
            let now_na = i(va)*1e9
            let dnl = (now_na - $previous)/$lsb - 1
            if $started > 0 & abs(dnl) > abs($worst)
              set worst = "$&dnl"
            end
            if $level5 > 0 & $level4 = 0 & $level3 = 0 & $level2 = 0 & $level1 = 0 & $level0 = 0
              set carry = "$&dnl"
            end
            set started = 1
            set previous = "$&now_na"
          end
        end
      end
    end
  end
end
echo dnl_worst_lsb = $worst
echo carry_step_lsb = $carry
.endc

.end
