cell margin
vsupply vddao 0 {vddao}
vperiphery vdd 0 {vdd}

* WRITE STIMULUS
* Each ramp first writes the start state through the other bitline, restores that line
* to the supply, then lowers its own bitline at 1 mV/ns, slow enough to be static.
vwriteline writeline 0 {vdd}
vtrue true 0 pwl(0 {vdd} 150n {vdd} 1770n 0 1800n 0 1900n {vdd})
vcomplement complement 0 pwl(0 0 20n 0 120n {vdd} 1930n {vdd} 3550n 0)
venable enable 0 1
bwwl wwl 0 v = v(enable)*v(writeline)
bwbl wbl 0 v = v(enable)*v(true)
bwblb wblb 0 v = v(enable)*v(complement)
vrwl rwl 0 0
vrbl rbl 0 0

xcell wwl wbl wblb rwl rbl vddao 0 bitcell

* NODE FORCING
* The latch loop cannot be opened from outside the cell, so the hold test forces one
* storage node at a time through these resistors and reads the other inverter's curve.
vforceq forceq 0 0
vforceqb forceqb 0 0
rforceq forceq xcell.q 1e12
rforceqb forceqb xcell.qb 1e12

.control
set num_threads=1
op
* The cell's own rail sets the start checks and the forcing range, since the bitlines
* and the wordline swing to VDD, which may stand above or below VDDAO.
let top = v(vddao)
set top = "$&top"

* WRITE RAMPS
tran 1n 3600n 0 1n
let split = v(xcell.q) - v(xcell.qb)
meas tran start0 find split at=150n
meas tran start1 find split at=1930n
let write0_v = -1
let write1_v = -1
meas tran write0_v find v(wbl) when split=0 fall=1 from=150n to=1770n
meas tran write1_v find v(wblb) when split=0 rise=1 from=1930n to=3550n
if start0 < 0.8*$top
  echo "cell_margin: write 0 ramp did not start from q=1"
  quit 1
end
if start1 > -0.8*$top
  echo "cell_margin: write 1 ramp did not start from q=0"
  quit 1
end
if write0_v < 0
  echo "cell_margin: write 0 ramp never flipped the cell"
  quit 1
end
if write1_v < 0
  echo "cell_margin: write 1 ramp never flipped the cell"
  quit 1
end
let write0_mv = write0_v*1000
let write1_mv = write1_v*1000
set write0_mv = "$&write0_mv"
set write1_mv = "$&write1_mv"

* HOLD CURVES
alter venable dc=0
alter rforceqb = 0.001
dc vforceqb 0 $top 0.005
set curve_a = $curplot
let cross = v(xcell.qb) - v(xcell.q)
let along = v(xcell.q)
alter rforceqb = 1e12
alter rforceq = 0.001
dc vforceq 0 $top 0.005
let cross = v(xcell.qb) - v(xcell.q)
let along = v(xcell.q)

* LARGEST SQUARES
* Lowering one inverter's input and raising the other's by a noise voltage slides the
* two curves apart along the diagonal, so the cell flips when that voltage equals the
* widest gap between the curves on a 45 degree line (the largest square in the lobe).
let lowest = vecmin(cross) + 0.02
let highest = vecmax(cross) - 0.02
let points = length({$curve_a}.cross)
let gap = vector(points)*0
let index = 0
while index < points
  let level = {$curve_a}.cross[index]
  if level > lowest
    if level < highest
      let above = mean(cross gt level)*length(cross)
      let upper = above - 1
      let height = along[upper] + (along[above] - along[upper])*(level - cross[upper])/(cross[above] - cross[upper])
      let gap[index] = {$curve_a}.along[index] - height
    end
  end
  let index = index + 1
end
let hold1_mv = vecmax(gap*({$curve_a}.cross lt 0))*1000
let hold0_mv = vecmax(-gap*({$curve_a}.cross gt 0))*1000
if hold1_mv <= 0
  echo "cell_margin: hold sweep from q=1 never flipped the cell"
  quit 1
end
if hold0_mv <= 0
  echo "cell_margin: hold sweep from q=0 never flipped the cell"
  quit 1
end

* FIGURES
let write0_mv = $write0_mv
let write1_mv = $write1_mv
let write_mv = write0_mv
if write1_mv < write0_mv
  let write_mv = write1_mv
end
let hold_mv = hold0_mv
if hold1_mv < hold0_mv
  let hold_mv = hold1_mv
end
echo "write0_mv = $&write0_mv"
echo "write1_mv = $&write1_mv"
echo "hold1_mv = $&hold1_mv"
echo "hold0_mv = $&hold0_mv"
echo "write_mv = $&write_mv"
echo "hold_mv = $&hold_mv"
.endc
.end
