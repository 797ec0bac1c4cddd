gate delay tables for logical effort

* SUPPLY AND SOURCES
vsupply vddp 0 {vdd}
vstatic static_source 0 pulse(0 {vdd} 1n 100p 100p 2.9n 6n)
vdata data_source 0 pulse(0 {vdd} 1.5n 100p 100p 1.9n 6n)
vprecharge precharge_source 0 pulse(0 {vdd} 1n 100p 100p 3.9n 6n)
rstatic static_source static_in 1k
rdata data_source data_in 1k
rprecharge precharge_source pre_n 1k

* SHARED PREDRIVERS
xpre_inv static_in inv_drive vddp 0 sizing_inv
xpre_nand3 static_in nand3_drive vddp 0 sizing_inv
xpre_dynamic data_in dynamic_drive vddp 0 sizing_inv

* INV AT EACH FANOUT
xinv_driver1 inv_drive inv_in1 vddp 0 sizing_inv
xinv_1 inv_in1 inv_out1 vddp 0 sizing_inv
xinv_1_load0 inv_out1 inv_1_far0 vddp 0 sizing_inv
xinv_driver2 inv_drive inv_in2 vddp 0 sizing_inv
xinv_2 inv_in2 inv_out2 vddp 0 sizing_inv
xinv_2_load0 inv_out2 inv_2_far0 vddp 0 sizing_inv
xinv_2_load1 inv_out2 inv_2_far1 vddp 0 sizing_inv
xinv_driver4 inv_drive inv_in4 vddp 0 sizing_inv
xinv_4 inv_in4 inv_out4 vddp 0 sizing_inv
xinv_4_load0 inv_out4 inv_4_far0 vddp 0 sizing_inv
xinv_4_load1 inv_out4 inv_4_far1 vddp 0 sizing_inv
xinv_4_load2 inv_out4 inv_4_far2 vddp 0 sizing_inv
xinv_4_load3 inv_out4 inv_4_far3 vddp 0 sizing_inv
xinv_driver6 inv_drive inv_in6 vddp 0 sizing_inv
xinv_6 inv_in6 inv_out6 vddp 0 sizing_inv
xinv_6_load0 inv_out6 inv_6_far0 vddp 0 sizing_inv
xinv_6_load1 inv_out6 inv_6_far1 vddp 0 sizing_inv
xinv_6_load2 inv_out6 inv_6_far2 vddp 0 sizing_inv
xinv_6_load3 inv_out6 inv_6_far3 vddp 0 sizing_inv
xinv_6_load4 inv_out6 inv_6_far4 vddp 0 sizing_inv
xinv_6_load5 inv_out6 inv_6_far5 vddp 0 sizing_inv
xinv_driver8 inv_drive inv_in8 vddp 0 sizing_inv
xinv_8 inv_in8 inv_out8 vddp 0 sizing_inv
xinv_8_load0 inv_out8 inv_8_far0 vddp 0 sizing_inv
xinv_8_load1 inv_out8 inv_8_far1 vddp 0 sizing_inv
xinv_8_load2 inv_out8 inv_8_far2 vddp 0 sizing_inv
xinv_8_load3 inv_out8 inv_8_far3 vddp 0 sizing_inv
xinv_8_load4 inv_out8 inv_8_far4 vddp 0 sizing_inv
xinv_8_load5 inv_out8 inv_8_far5 vddp 0 sizing_inv
xinv_8_load6 inv_out8 inv_8_far6 vddp 0 sizing_inv
xinv_8_load7 inv_out8 inv_8_far7 vddp 0 sizing_inv

* NAND3 AT EACH FANOUT
xnand3_driver1 nand3_drive nand3_in1 vddp 0 sizing_inv
xnand3_1 vddp vddp nand3_in1 nand3_out1 vddp 0 sizing_nand3
xnand3_1_load0 vddp vddp nand3_out1 nand3_1_far0 vddp 0 sizing_nand3
xnand3_driver2 nand3_drive nand3_in2 vddp 0 sizing_inv
xnand3_2 vddp vddp nand3_in2 nand3_out2 vddp 0 sizing_nand3
xnand3_2_load0 vddp vddp nand3_out2 nand3_2_far0 vddp 0 sizing_nand3
xnand3_2_load1 vddp vddp nand3_out2 nand3_2_far1 vddp 0 sizing_nand3
xnand3_driver4 nand3_drive nand3_in4 vddp 0 sizing_inv
xnand3_4 vddp vddp nand3_in4 nand3_out4 vddp 0 sizing_nand3
xnand3_4_load0 vddp vddp nand3_out4 nand3_4_far0 vddp 0 sizing_nand3
xnand3_4_load1 vddp vddp nand3_out4 nand3_4_far1 vddp 0 sizing_nand3
xnand3_4_load2 vddp vddp nand3_out4 nand3_4_far2 vddp 0 sizing_nand3
xnand3_4_load3 vddp vddp nand3_out4 nand3_4_far3 vddp 0 sizing_nand3
xnand3_driver6 nand3_drive nand3_in6 vddp 0 sizing_inv
xnand3_6 vddp vddp nand3_in6 nand3_out6 vddp 0 sizing_nand3
xnand3_6_load0 vddp vddp nand3_out6 nand3_6_far0 vddp 0 sizing_nand3
xnand3_6_load1 vddp vddp nand3_out6 nand3_6_far1 vddp 0 sizing_nand3
xnand3_6_load2 vddp vddp nand3_out6 nand3_6_far2 vddp 0 sizing_nand3
xnand3_6_load3 vddp vddp nand3_out6 nand3_6_far3 vddp 0 sizing_nand3
xnand3_6_load4 vddp vddp nand3_out6 nand3_6_far4 vddp 0 sizing_nand3
xnand3_6_load5 vddp vddp nand3_out6 nand3_6_far5 vddp 0 sizing_nand3
xnand3_driver8 nand3_drive nand3_in8 vddp 0 sizing_inv
xnand3_8 vddp vddp nand3_in8 nand3_out8 vddp 0 sizing_nand3
xnand3_8_load0 vddp vddp nand3_out8 nand3_8_far0 vddp 0 sizing_nand3
xnand3_8_load1 vddp vddp nand3_out8 nand3_8_far1 vddp 0 sizing_nand3
xnand3_8_load2 vddp vddp nand3_out8 nand3_8_far2 vddp 0 sizing_nand3
xnand3_8_load3 vddp vddp nand3_out8 nand3_8_far3 vddp 0 sizing_nand3
xnand3_8_load4 vddp vddp nand3_out8 nand3_8_far4 vddp 0 sizing_nand3
xnand3_8_load5 vddp vddp nand3_out8 nand3_8_far5 vddp 0 sizing_nand3
xnand3_8_load6 vddp vddp nand3_out8 nand3_8_far6 vddp 0 sizing_nand3
xnand3_8_load7 vddp vddp nand3_out8 nand3_8_far7 vddp 0 sizing_nand3

* DYNAMIC AT EACH FANOUT
xdynamic_driver1 dynamic_drive dynamic_in1 vddp 0 sizing_inv
xdynamic_1 dynamic_in1 0 vddp pre_n dynamic_out1 vddp 0 sizing_dynamic
xdynamic_1_load0 dynamic_out1 0 vddp vddp dynamic_1_far0 vddp 0 sizing_dynamic
xdynamic_driver2 dynamic_drive dynamic_in2 vddp 0 sizing_inv
xdynamic_2 dynamic_in2 0 vddp pre_n dynamic_out2 vddp 0 sizing_dynamic
xdynamic_2_load0 dynamic_out2 0 vddp vddp dynamic_2_far0 vddp 0 sizing_dynamic
xdynamic_2_load1 dynamic_out2 0 vddp vddp dynamic_2_far1 vddp 0 sizing_dynamic
xdynamic_driver4 dynamic_drive dynamic_in4 vddp 0 sizing_inv
xdynamic_4 dynamic_in4 0 vddp pre_n dynamic_out4 vddp 0 sizing_dynamic
xdynamic_4_load0 dynamic_out4 0 vddp vddp dynamic_4_far0 vddp 0 sizing_dynamic
xdynamic_4_load1 dynamic_out4 0 vddp vddp dynamic_4_far1 vddp 0 sizing_dynamic
xdynamic_4_load2 dynamic_out4 0 vddp vddp dynamic_4_far2 vddp 0 sizing_dynamic
xdynamic_4_load3 dynamic_out4 0 vddp vddp dynamic_4_far3 vddp 0 sizing_dynamic
xdynamic_driver6 dynamic_drive dynamic_in6 vddp 0 sizing_inv
xdynamic_6 dynamic_in6 0 vddp pre_n dynamic_out6 vddp 0 sizing_dynamic
xdynamic_6_load0 dynamic_out6 0 vddp vddp dynamic_6_far0 vddp 0 sizing_dynamic
xdynamic_6_load1 dynamic_out6 0 vddp vddp dynamic_6_far1 vddp 0 sizing_dynamic
xdynamic_6_load2 dynamic_out6 0 vddp vddp dynamic_6_far2 vddp 0 sizing_dynamic
xdynamic_6_load3 dynamic_out6 0 vddp vddp dynamic_6_far3 vddp 0 sizing_dynamic
xdynamic_6_load4 dynamic_out6 0 vddp vddp dynamic_6_far4 vddp 0 sizing_dynamic
xdynamic_6_load5 dynamic_out6 0 vddp vddp dynamic_6_far5 vddp 0 sizing_dynamic
xdynamic_driver8 dynamic_drive dynamic_in8 vddp 0 sizing_inv
xdynamic_8 dynamic_in8 0 vddp pre_n dynamic_out8 vddp 0 sizing_dynamic
xdynamic_8_load0 dynamic_out8 0 vddp vddp dynamic_8_far0 vddp 0 sizing_dynamic
xdynamic_8_load1 dynamic_out8 0 vddp vddp dynamic_8_far1 vddp 0 sizing_dynamic
xdynamic_8_load2 dynamic_out8 0 vddp vddp dynamic_8_far2 vddp 0 sizing_dynamic
xdynamic_8_load3 dynamic_out8 0 vddp vddp dynamic_8_far3 vddp 0 sizing_dynamic
xdynamic_8_load4 dynamic_out8 0 vddp vddp dynamic_8_far4 vddp 0 sizing_dynamic
xdynamic_8_load5 dynamic_out8 0 vddp vddp dynamic_8_far5 vddp 0 sizing_dynamic
xdynamic_8_load6 dynamic_out8 0 vddp vddp dynamic_8_far6 vddp 0 sizing_dynamic
xdynamic_8_load7 dynamic_out8 0 vddp vddp dynamic_8_far7 vddp 0 sizing_dynamic

* INPUT CAPACITANCE
vcharge_inv charge_inv 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)
rcharge_inv charge_inv inv_cin 1k
vcharge_nand3 charge_nand3 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)
rcharge_nand3 charge_nand3 nand3_cin 1k
vcharge_dynamic charge_dynamic 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)
rcharge_dynamic charge_dynamic dynamic_cin 1k
xinv_cin0 inv_cin inv_cin_far0 vddp 0 sizing_inv
xinv_cin1 inv_cin inv_cin_far1 vddp 0 sizing_inv
xinv_cin2 inv_cin inv_cin_far2 vddp 0 sizing_inv
xinv_cin3 inv_cin inv_cin_far3 vddp 0 sizing_inv
xinv_cin4 inv_cin inv_cin_far4 vddp 0 sizing_inv
xinv_cin5 inv_cin inv_cin_far5 vddp 0 sizing_inv
xinv_cin6 inv_cin inv_cin_far6 vddp 0 sizing_inv
xinv_cin7 inv_cin inv_cin_far7 vddp 0 sizing_inv
xinv_cin8 inv_cin inv_cin_far8 vddp 0 sizing_inv
xinv_cin9 inv_cin inv_cin_far9 vddp 0 sizing_inv
xnand3_cin0 vddp vddp nand3_cin nand3_cin_far0 vddp 0 sizing_nand3
xnand3_cin1 vddp vddp nand3_cin nand3_cin_far1 vddp 0 sizing_nand3
xnand3_cin2 vddp vddp nand3_cin nand3_cin_far2 vddp 0 sizing_nand3
xnand3_cin3 vddp vddp nand3_cin nand3_cin_far3 vddp 0 sizing_nand3
xnand3_cin4 vddp vddp nand3_cin nand3_cin_far4 vddp 0 sizing_nand3
xnand3_cin5 vddp vddp nand3_cin nand3_cin_far5 vddp 0 sizing_nand3
xnand3_cin6 vddp vddp nand3_cin nand3_cin_far6 vddp 0 sizing_nand3
xnand3_cin7 vddp vddp nand3_cin nand3_cin_far7 vddp 0 sizing_nand3
xnand3_cin8 vddp vddp nand3_cin nand3_cin_far8 vddp 0 sizing_nand3
xnand3_cin9 vddp vddp nand3_cin nand3_cin_far9 vddp 0 sizing_nand3
xdynamic_cin0 dynamic_cin 0 vddp vddp dynamic_cin_far0 vddp 0 sizing_dynamic
xdynamic_cin1 dynamic_cin 0 vddp vddp dynamic_cin_far1 vddp 0 sizing_dynamic
xdynamic_cin2 dynamic_cin 0 vddp vddp dynamic_cin_far2 vddp 0 sizing_dynamic
xdynamic_cin3 dynamic_cin 0 vddp vddp dynamic_cin_far3 vddp 0 sizing_dynamic
xdynamic_cin4 dynamic_cin 0 vddp vddp dynamic_cin_far4 vddp 0 sizing_dynamic
xdynamic_cin5 dynamic_cin 0 vddp vddp dynamic_cin_far5 vddp 0 sizing_dynamic
xdynamic_cin6 dynamic_cin 0 vddp vddp dynamic_cin_far6 vddp 0 sizing_dynamic
xdynamic_cin7 dynamic_cin 0 vddp vddp dynamic_cin_far7 vddp 0 sizing_dynamic
xdynamic_cin8 dynamic_cin 0 vddp vddp dynamic_cin_far8 vddp 0 sizing_dynamic
xdynamic_cin9 dynamic_cin 0 vddp vddp dynamic_cin_far9 vddp 0 sizing_dynamic

.control
set num_threads=1
save inv_in1 inv_in2 inv_in4 inv_in6 inv_in8 inv_out1 inv_out2 inv_out4 inv_out6 inv_out8
save nand3_in1 nand3_in2 nand3_in4 nand3_in6 nand3_in8 nand3_out1 nand3_out2 nand3_out4 nand3_out6 nand3_out8
save dynamic_in1 dynamic_in2 dynamic_in4 dynamic_in6 dynamic_in8 dynamic_out1 dynamic_out2 dynamic_out4 dynamic_out6 dynamic_out8
save vddp vcharge_inv#branch vcharge_nand3#branch vcharge_dynamic#branch
tran 1p 12n
let half = 0.5*v(vddp)[0]
let failures = 0

* STATIC GATES
foreach gate inv nand3
  foreach h 1 2 4 6 8
    let fall = -1
    let rise = -1
    meas tran fall trig v({$gate}_in{$h}) val=$&half rise=2 targ v({$gate}_out{$h}) val=$&half fall=2
    meas tran rise trig v({$gate}_in{$h}) val=$&half fall=2 targ v({$gate}_out{$h}) val=$&half rise=2
    if fall lt 0 | rise lt 0
      let failures = failures + 1
      let delay = 9999
    else
      let delay = 0.5*(fall + rise)*1e12
    end
    echo "{$gate}_h{$h}_ps = $&delay"
  end
end

* DYNAMIC GATE
foreach h 1 2 4 6 8
  let fall = -1
  meas tran fall trig v(dynamic_in{$h}) val=$&half rise=2 targ v(dynamic_out{$h}) val=$&half fall=2
  if fall lt 0
    let failures = failures + 1
    let delay = 9999
  else
    let delay = fall*1e12
  end
  echo "dynamic_h{$h}_ps = $&delay"
end

* INPUT CAPACITANCE
foreach gate inv nand3 dynamic
  let charge = 0
  meas tran charge integ vcharge_{$gate}#branch from=0.9n to=4.5n
  if charge ge 0
    let failures = failures + 1
    let cin = 9999
  else
    let cin = -charge/v(vddp)[0]/10*1e15
  end
  echo "{$gate}_cin_ff = $&cin"
end

echo "measure_failures = $&failures"
.endc
.end
