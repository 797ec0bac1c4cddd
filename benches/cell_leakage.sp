cell leakage
vsupply vddao 0 {vddao}

* PERIPHERY DRIVE
* The periphery writes a 1, then a 0, and collapses to 0 V after each write, so the
* bitlines and wordlines sit at ground through its off drivers for the rest of the phase.
vwwl wwl_drive 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 100n 0 101n 0 101.1n {vdd} 103n {vdd} 103.1n 0)
vwbl wbl_drive 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 100n 0)
vwblb wblb_drive 0 pwl(0 0 100n 0 100.1n {vdd} 104n {vdd} 104.1n 0)
vrwl rwl_drive 0 0
vrbl rbl_drive 0 0
rwwl wwl_drive wwl 1k
rwbl wbl_drive wbl 1k
rwblb wblb_drive wblb 1k
rrwl rwl_drive rwl 1k
rrbl rbl_drive rbl 1k

xcell wwl wbl wblb rwl rbl vddao 0 bitcell

.control
set num_threads=1
tran 0.1n 200n 0 0.5n

* STORED STATES
meas tran state1 find v(xcell.q) at=90n
meas tran state0 find v(xcell.q) at=190n
meas tran leak1 avg i(vsupply) from=50n to=100n
meas tran leak0 avg i(vsupply) from=150n to=200n
if state1 < 0.9*v(vddao)[0]
  echo "cell_leakage: the cell did not hold a 1"
  quit 1
end
if state0 > 0.1*v(vddao)[0]
  echo "cell_leakage: the cell did not hold a 0"
  quit 1
end

* FIGURES
let leak1_na = -leak1*1e9
let leak0_na = -leak0*1e9
let leak_na = leak1_na
if leak0_na > leak1_na
  let leak_na = leak0_na
end
echo "leak1_na = $&leak1_na"
echo "leak0_na = $&leak0_na"
echo "leak_na = $&leak_na"
.endc
.end
