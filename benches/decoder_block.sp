read decoder alone, decode time and unselected wordlines

* SUPPLY AND SOURCES
vsupply vddp 0 {vdd}
vsupply_decoder decoder_supply 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclock clock_source clk 1k
vclamp clamp_source 0 0
rclamp clamp_source clamp 1k
venable enable_source 0 pwl(0 {vdd} 38.5n {vdd} 38.6n 0)
renable enable_source enable_in 1k
* Rows 0, 15, 5 and 10 in turn, then an idle cycle. Addresses move 1.5 ns after CLK falls, while the latches are open.
vaddress0 address0_source 0 pwl(0 0 8.5n 0 8.6n {vdd} 28.5n {vdd} 28.6n 0)
vaddress1 address1_source 0 pwl(0 0 8.5n 0 8.6n {vdd} 18.5n {vdd} 18.6n 0 28.5n 0 28.6n {vdd} 38.5n {vdd} 38.6n 0)
vaddress2 address2_source 0 pwl(0 0 8.5n 0 8.6n {vdd} 28.5n {vdd} 28.6n 0)
vaddress3 address3_source 0 pwl(0 0 8.5n 0 8.6n {vdd} 18.5n {vdd} 18.6n 0 28.5n 0 28.6n {vdd} 38.5n {vdd} 38.6n 0)
raddress0 address0_source address0_in 1k
raddress1 address1_source address1_in 1k
raddress2 address2_source address2_in 1k
raddress3 address3_source address3_in 1k

* LITERALS, PHASE STAND-IN, DECODER AND LOADS
.include benches/decoder_fixture.sp

.control
set num_threads=1
save clk ph pre_n vsupply_decoder#branch decoder_supply xdut.wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 xdut.pa0 xdut.pa1 xdut.pa2 xdut.pa3 xdut.pb0 xdut.pb1 xdut.pb2 xdut.pb3
tran 2p 51n
let half = 0.5*vecmax(v(ph))
let failures = 0
let decode = 0
let wlen_delay = 0
let ph_to_wl = 0
let predecode = 0
let replica = 0
let row = 0
let margin = 1
let glitch = 0

* CYCLE 0, ROW 0
let t_clk = -1
meas tran t_clk when v(clk)=$&half rise=1 td=1n
if t_clk lt 0
  let failures = failures + 1
end
let t_ph = -1
meas tran t_ph when v(ph)=$&half rise=1 td=1n
if t_ph lt 0
  let failures = failures + 1
end
let t_wlen = -1
meas tran t_wlen when v(xdut.wlen)=$&half rise=1 td=1n
if t_wlen lt 0
  let failures = failures + 1
end
let t_wl = -1
meas tran t_wl when v(wl0)=$&half rise=1 td=1n
if t_wl lt 0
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
let x = t_wl - t_clk
let decode = decode + (x - decode)*(x gt decode)
let x = t_wlen - t_clk
let wlen_delay = wlen_delay + (x - wlen_delay)*(x gt wlen_delay)
let x = t_wl - t_ph
let ph_to_wl = ph_to_wl + (x - ph_to_wl)*(x gt ph_to_wl)
let x = t_lines - t_ph
let predecode = predecode + (x - predecode)*(x gt predecode)
let x = t_wlen - t_lines
let replica = replica + (x - replica)*(x gt replica)
let margin = margin + (x - margin)*(x lt margin)
let x = t_wl - t_wlen
let row = row + (x - row)*(x gt row)
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = -1
  meas tran peak max v(wl$r) from=1n to=11n
  if peak lt -0.5
    let failures = failures + 1
  end
  let glitch = glitch + (peak - glitch)*(peak gt glitch)
end

* CYCLE 1, ROW 15
let t_clk = -1
meas tran t_clk when v(clk)=$&half rise=1 td=11n
if t_clk lt 0
  let failures = failures + 1
end
let t_ph = -1
meas tran t_ph when v(ph)=$&half rise=1 td=11n
if t_ph lt 0
  let failures = failures + 1
end
let t_wlen = -1
meas tran t_wlen when v(xdut.wlen)=$&half rise=1 td=11n
if t_wlen lt 0
  let failures = failures + 1
end
let t_wl = -1
meas tran t_wl when v(wl15)=$&half rise=1 td=11n
if t_wl lt 0
  let failures = failures + 1
end
let t_lines = 0
foreach line pa0 pa1 pa2 pb0 pb1 pb2
  let t_line = -1
  meas tran t_line when v(xdut.$line)=$&half fall=1 td=11n
  if t_line lt 0
    let failures = failures + 1
  end
  let t_lines = t_lines + (t_line - t_lines)*(t_line gt t_lines)
end
let x = t_wl - t_clk
let decode = decode + (x - decode)*(x gt decode)
let x = t_wlen - t_clk
let wlen_delay = wlen_delay + (x - wlen_delay)*(x gt wlen_delay)
let x = t_wl - t_ph
let ph_to_wl = ph_to_wl + (x - ph_to_wl)*(x gt ph_to_wl)
let x = t_lines - t_ph
let predecode = predecode + (x - predecode)*(x gt predecode)
let x = t_wlen - t_lines
let replica = replica + (x - replica)*(x gt replica)
let margin = margin + (x - margin)*(x lt margin)
let x = t_wl - t_wlen
let row = row + (x - row)*(x gt row)
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let peak = -1
  meas tran peak max v(wl$r) from=11n to=21n
  if peak lt -0.5
    let failures = failures + 1
  end
  let glitch = glitch + (peak - glitch)*(peak gt glitch)
end

* CYCLE 2, ROW 5
let t_clk = -1
meas tran t_clk when v(clk)=$&half rise=1 td=21n
if t_clk lt 0
  let failures = failures + 1
end
let t_ph = -1
meas tran t_ph when v(ph)=$&half rise=1 td=21n
if t_ph lt 0
  let failures = failures + 1
end
let t_wlen = -1
meas tran t_wlen when v(xdut.wlen)=$&half rise=1 td=21n
if t_wlen lt 0
  let failures = failures + 1
end
let t_wl = -1
meas tran t_wl when v(wl5)=$&half rise=1 td=21n
if t_wl lt 0
  let failures = failures + 1
end
let t_lines = 0
foreach line pa0 pa2 pa3 pb0 pb2 pb3
  let t_line = -1
  meas tran t_line when v(xdut.$line)=$&half fall=1 td=21n
  if t_line lt 0
    let failures = failures + 1
  end
  let t_lines = t_lines + (t_line - t_lines)*(t_line gt t_lines)
end
let x = t_wl - t_clk
let decode = decode + (x - decode)*(x gt decode)
let x = t_wlen - t_clk
let wlen_delay = wlen_delay + (x - wlen_delay)*(x gt wlen_delay)
let x = t_wl - t_ph
let ph_to_wl = ph_to_wl + (x - ph_to_wl)*(x gt ph_to_wl)
let x = t_lines - t_ph
let predecode = predecode + (x - predecode)*(x gt predecode)
let x = t_wlen - t_lines
let replica = replica + (x - replica)*(x gt replica)
let margin = margin + (x - margin)*(x lt margin)
let x = t_wl - t_wlen
let row = row + (x - row)*(x gt row)
foreach r 0 1 2 3 4 6 7 8 9 10 11 12 13 14 15
  let peak = -1
  meas tran peak max v(wl$r) from=21n to=31n
  if peak lt -0.5
    let failures = failures + 1
  end
  let glitch = glitch + (peak - glitch)*(peak gt glitch)
end

* CYCLE 3, ROW 10
let t_clk = -1
meas tran t_clk when v(clk)=$&half rise=1 td=31n
if t_clk lt 0
  let failures = failures + 1
end
let t_ph = -1
meas tran t_ph when v(ph)=$&half rise=1 td=31n
if t_ph lt 0
  let failures = failures + 1
end
let t_wlen = -1
meas tran t_wlen when v(xdut.wlen)=$&half rise=1 td=31n
if t_wlen lt 0
  let failures = failures + 1
end
let t_wl = -1
meas tran t_wl when v(wl10)=$&half rise=1 td=31n
if t_wl lt 0
  let failures = failures + 1
end
let t_lines = 0
foreach line pa0 pa1 pa3 pb0 pb1 pb3
  let t_line = -1
  meas tran t_line when v(xdut.$line)=$&half fall=1 td=31n
  if t_line lt 0
    let failures = failures + 1
  end
  let t_lines = t_lines + (t_line - t_lines)*(t_line gt t_lines)
end
let x = t_wl - t_clk
let decode = decode + (x - decode)*(x gt decode)
let x = t_wlen - t_clk
let wlen_delay = wlen_delay + (x - wlen_delay)*(x gt wlen_delay)
let x = t_wl - t_ph
let ph_to_wl = ph_to_wl + (x - ph_to_wl)*(x gt ph_to_wl)
let x = t_lines - t_ph
let predecode = predecode + (x - predecode)*(x gt predecode)
let x = t_wlen - t_lines
let replica = replica + (x - replica)*(x gt replica)
let margin = margin + (x - margin)*(x lt margin)
let x = t_wl - t_wlen
let row = row + (x - row)*(x gt row)
foreach r 0 1 2 3 4 5 6 7 8 9 11 12 13 14 15
  let peak = -1
  meas tran peak max v(wl$r) from=31n to=41n
  if peak lt -0.5
    let failures = failures + 1
  end
  let glitch = glitch + (peak - glitch)*(peak gt glitch)
end

* IDLE CYCLE
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = -1
  meas tran peak max v(wl$r) from=41n to=51n
  if peak lt -0.5
    let failures = failures + 1
  end
  let glitch = glitch + (peak - glitch)*(peak gt glitch)
end
let idle_wlen = -1
meas tran idle_wlen max v(xdut.wlen) from=41n to=51n
if idle_wlen lt -0.5
  let failures = failures + 1
end

* ENERGY PER READ
* Reads 1 to 3 only, since the first cycle starts from the operating point. The decoder's
* inputs are charged by the fixture and are not counted.
let charge = 0
meas tran charge integ i(vsupply_decoder) from=11n to=41n
if charge ge 0
  let failures = failures + 1
end
let read_energy = -charge*vecmax(v(decoder_supply))/3

* FIGURES
* A failed measure turns every figure into 9999, or the margin into -9999 ns, so no limit can pass it.
if failures gt 0
  let decode = 9999e-9
  let wlen_delay = 9999e-9
  let ph_to_wl = 9999e-9
  let predecode = 9999e-9
  let replica = 9999e-9
  let row = 9999e-9
  let margin = -9999e-9
  let glitch = 9999
  let idle_wlen = 9999
  let read_energy = 9999e-12
end
let value = decode*1e9
echo "decode_ns = $&value"
let value = wlen_delay*1e9
echo "wlen_ns = $&value"
let value = ph_to_wl*1e9
echo "ph_to_wl_ns = $&value"
let value = predecode*1e9
echo "predecode_ns = $&value"
let value = replica*1e9
echo "replica_ns = $&value"
let value = row*1e9
echo "row_ns = $&value"
let value = margin*1e9
echo "wlen_margin_ns = $&value"
echo "glitch_v = $&glitch"
let value = glitch/vecmax(v(ph))
echo "glitch_fraction = $&value"
echo "idle_wlen_v = $&idle_wlen"
let value = read_energy*1e12
echo "read_energy_pj = $&value"
echo "measure_failures = $&failures"
.endc
.end
