read decoder under mismatch, replica margin and unselected wordlines

* SUPPLY AND SOURCES
vsupply vddp 0 {vdd}
vsupply_decoder decoder_supply 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclock clock_source clk 1k
vclamp clamp_source 0 0
rclamp clamp_source clamp 1k
venable enable_source 0 pwl(0 {vdd} 18.5n {vdd} 18.6n 0)
renable enable_source enable_in 1k
* Address 0x0, then 0x5, then an idle cycle. Between them every predecode line of both groups
* is unselected with exactly one mismatching literal, its slowest discharge.
vaddress0 address0_source 0 pwl(0 0 8.5n 0 8.6n {vdd})
vaddress1 address1_source 0 0
vaddress2 address2_source 0 pwl(0 0 8.5n 0 8.6n {vdd})
vaddress3 address3_source 0 0
raddress0 address0_source address0_in 1k
raddress1 address1_source address1_in 1k
raddress2 address2_source address2_in 1k
raddress3 address3_source address3_in 1k

* LITERALS, PHASE STAND-IN, DECODER AND LOADS
.include benches/decoder_fixture.sp

.control
set num_threads=1
save vddp xdut.wlen xdut.pa0 xdut.pa1 xdut.pa2 xdut.pa3 xdut.pb0 xdut.pb1 xdut.pb2 xdut.pb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15

* Steps of at most 10 ps keep the margin within 0.5 ps of a 2 ps run, at a third of the time.
tran 10p 31n
let half = 0.5*vecmax(v(vddp))
let failures = 0
let margin = 1
let highest = -1

* CYCLE 0, ADDRESS 0x0
let t_wlen = -1
meas tran t_wlen when v(xdut.wlen)=$&half rise=1 td=1n
if t_wlen lt 0
  let failures = failures + 1
end
let t_selected = -1
meas tran t_selected when v(wl0)=$&half rise=1 td=1n
if t_selected lt 0
  let failures = failures + 1
end
let t_lines = 0
foreach line pa1 pa2 pa3 pb1 pb2 pb3
  let t_line = -1
  meas tran t_line when v(xdut.$line)=$&half fall=1 td=1n
  if t_line lt 0
    let failures = failures + 1
  end
  let t_lines = t_lines + (t_line - t_lines)*(t_line gt t_lines)
end
let x = t_wlen - t_lines
let margin = margin + (x - margin)*(x lt margin)
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = -1
  meas tran peak max v(wl$r) from=1n to=11n
  if peak lt -0.5
    let failures = failures + 1
  end
  let highest = highest + (peak - highest)*(peak gt highest)
end

* CYCLE 1, ADDRESS 0x5
let t_wlen = -1
meas tran t_wlen when v(xdut.wlen)=$&half rise=1 td=11n
if t_wlen lt 0
  let failures = failures + 1
end
let t_selected = -1
meas tran t_selected when v(wl5)=$&half rise=1 td=11n
if t_selected lt 0
  let failures = failures + 1
end
let t_lines = 0
foreach line pa0 pa2 pa3 pb0 pb2 pb3
  let t_line = -1
  meas tran t_line when v(xdut.$line)=$&half fall=1 td=11n
  if t_line lt 0
    let failures = failures + 1
  end
  let t_lines = t_lines + (t_line - t_lines)*(t_line gt t_lines)
end
let x = t_wlen - t_lines
let margin = margin + (x - margin)*(x lt margin)
foreach r 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
  let peak = -1
  meas tran peak max v(wl$r) from=11n to=21n
  if peak lt -0.5
    let failures = failures + 1
  end
  let highest = highest + (peak - highest)*(peak gt highest)
end

* IDLE CYCLE
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = -1
  meas tran peak max v(wl$r) from=21n to=31n
  if peak lt -0.5
    let failures = failures + 1
  end
  let highest = highest + (peak - highest)*(peak gt highest)
end

* FIGURES
* A failed measure turns the margin to -9999 ps and the wordline to 9999 mV, so neither row can pass.
if failures gt 0
  let margin = -9999e-12
  let highest = 9999e-3
end
let value = margin*1e12
echo "margin_ps = $&value"
let value = highest*1e3
echo "unselected_wl_mv = $&value"
echo "measure_failures = $&failures"
.endc
.end
