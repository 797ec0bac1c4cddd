abalone_file model blocks, retention and header leakage

* SUPPLIES
vvdd vdd 0 {vdd}
vvddao_one vddao_one 0 {vddao}
vvddao_zero vddao_zero 0 {vddao}
vvddao_header vddao_header 0 {vddao}

* COLLAPSED PERIPHERY
* The periphery's drivers are off, so every wordline and bitline sits at ground through them.
vperiphery periphery_source 0 0
rwwl periphery_source wwl 1k
rrwl periphery_source rwl 1k
rwbl periphery_source wbl 1k
rwblb periphery_source wblb 1k
rrbl periphery_source rbl 1k

* RETAINING CELLS
xcell_one wwl wbl wblb rwl rbl vddao_one 0 bitcell
xcell_zero wwl wbl wblb rwl rbl vddao_zero 0 bitcell

* HEADERS OFF
* VDDP is held at 0 V, which gives the banks their full drain voltage, as in the powerdown bench.
vsleep sleep_source 0 {vddao}
rweak sleep_source hdr_weak_n 1k
rstrong sleep_source hdr_n 1k
vvddp vddp 0 0
xheader hdr_weak_n hdr_n vdd vddp vddao_header 0 header

* The leakages are picoamperes, below the default current tolerance of 1 pA.
.options abstol=1e-16

.ic v(xcell_one.q)={vddao} v(xcell_one.qb)=0 v(xcell_zero.q)=0 v(xcell_zero.qb)={vddao}

.control
set num_threads=1
save v(vddao_one) v(xcell_one.q) v(xcell_zero.q) i(vvdd) i(vvddao_one) i(vvddao_zero)
tran 0.1n 400n 0 0.1n uic

* STATES HELD
let rail = v(vddao_one)[0]
let failures = 0
meas tran one_state find v(xcell_one.q) at=399n
meas tran zero_state find v(xcell_zero.q) at=399n
let failures = failures + (one_state lt 0.9*rail) + (zero_state gt 0.1*rail)

* FIGURES
* Each leakage is averaged over the last 100 ns. A larger step, or a shorter wait, left
* the picoampere figures moving by a factor of two with the step history.
meas tran one avg i(vvddao_one) from=300n to=400n
meas tran zero avg i(vvddao_zero) from=300n to=400n
meas tran header avg i(vvdd) from=300n to=400n
let cell_one_na = -one*1e9
let cell_zero_na = -zero*1e9
let header_vdd_na = -header*1e9
if failures > 0
  echo "leakage not measured, failures = $&failures"
  let void = cell_lost_its_state
end
echo "cell_one_na = $&cell_one_na"
echo "cell_zero_na = $&cell_zero_na"
echo "header_vdd_na = $&header_vdd_na"
echo "failures = $&failures"
.endc
.end
