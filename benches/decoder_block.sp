read decoder alone, decode time and unselected wordlines

.include cells/rdecoder.sp

.subckt bench_inverter a y vddp vss n=0.42 p=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={n} l=0.15 ad={n*0.29} as={n*0.29} pd={2*(n+0.29)} ps={2*(n+0.29)}
xp y a vddp vddp sky130_fd_pr__pfet_01v8 w={p} l=0.15 ad={p*0.29} as={p*0.29} pd={2*(p+0.29)} ps={2*(p+0.29)}
.ends bench_inverter

.subckt bench_nand2 a b y vddp vss n=0.84 p=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={n} l=0.15 ad={n*0.29} as={n*0.21} pd={2*(n+0.29)} ps=0.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={n} l=0.15 ad=0 as={n*0.29} pd=0 ps={2*(n+0.29)}
xpa y a vddp vddp sky130_fd_pr__pfet_01v8 w={p} l=0.15 ad={p*0.29} as={p*0.29} pd={2*(p+0.29)} ps={2*(p+0.29)}
xpb y b vddp vddp sky130_fd_pr__pfet_01v8 w={p} l=0.15 ad={p*0.29} as={p*0.29} pd={2*(p+0.29)} ps={2*(p+0.29)}
.ends bench_nand2

* Sixteen read access gates at the upper agreed width, source and drain grounded so each shows its full channel.
.subckt read_row_load wl vss
xaccess0 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess1 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess2 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess3 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess4 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess5 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess6 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess7 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess8 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess9 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess10 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess11 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess12 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess13 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess14 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaccess15 vss wl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends read_row_load

* SUPPLY AND SOURCES
vsupply vddp 0 {vdd}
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

* LITERALS
xliteral0b address0_in a0b vddp 0 bench_inverter n=1.0 p=2.0
xliteral0 a0b a0 vddp 0 bench_inverter n=1.0 p=2.0
xliteral1b address1_in a1b vddp 0 bench_inverter n=1.0 p=2.0
xliteral1 a1b a1 vddp 0 bench_inverter n=1.0 p=2.0
xliteral2b address2_in a2b vddp 0 bench_inverter n=1.0 p=2.0
xliteral2 a2b a2 vddp 0 bench_inverter n=1.0 p=2.0
xliteral3b address3_in a3b vddp 0 bench_inverter n=1.0 p=2.0
xliteral3 a3b a3 vddp 0 bench_inverter n=1.0 p=2.0
xenable_b enable_in enable_b vddp 0 bench_inverter
xenable enable_b en vddp 0 bench_inverter n=1.0 p=2.0

* PHASE STAND-IN
* ph is CLK after four inverters. pre_n is the NAND of CLK inverted once and seven times,
* so it rises two gates before ph and falls four gates after it.
xclock1 clk clock1 vddp 0 bench_inverter n=1.5 p=3.0
xclock2 clock1 clock2 vddp 0 bench_inverter n=2.0 p=4.0
xclock3 clock2 clock3 vddp 0 bench_inverter n=1.5 p=3.0
xclock4 clock3 ph vddp 0 bench_inverter n=4.0 p=8.0 $ ten feet and two wlen gates, about 40 fF
xlate3 clock2 late3 vddp 0 bench_inverter
xlate4 late3 late4 vddp 0 bench_inverter
xlate5 late4 late5 vddp 0 bench_inverter
xlate6 late5 late6 vddp 0 bench_inverter
xlate7 late6 late7 vddp 0 bench_inverter n=0.84 p=1.68
xprecharge clock1 late7 pre_n vddp 0 bench_nand2 n=2.0 p=3.0 $ ten precharge gates, about 12 fF

* DECODER
xdut a0 a0b a1 a1b a2 a2b a3 a3b ph pre_n en clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vddp 0 rdecoder

* WORDLINE LOADS
xload0 wl0 0 read_row_load
xload1 wl1 0 read_row_load
xload2 wl2 0 read_row_load
xload3 wl3 0 read_row_load
xload4 wl4 0 read_row_load
xload5 wl5 0 read_row_load
xload6 wl6 0 read_row_load
xload7 wl7 0 read_row_load
xload8 wl8 0 read_row_load
xload9 wl9 0 read_row_load
xload10 wl10 0 read_row_load
xload11 wl11 0 read_row_load
xload12 wl12 0 read_row_load
xload13 wl13 0 read_row_load
xload14 wl14 0 read_row_load
xload15 wl15 0 read_row_load

.control
set num_threads=1
save clk ph pre_n xdut.wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 xdut.pa0 xdut.pa1 xdut.pa2 xdut.pa3 xdut.pb0 xdut.pb1 xdut.pb2 xdut.pb3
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
  if peak lt 0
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
  if peak lt 0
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
  if peak lt 0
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
  if peak lt 0
    let failures = failures + 1
  end
  let glitch = glitch + (peak - glitch)*(peak gt glitch)
end

* IDLE CYCLE
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = -1
  meas tran peak max v(wl$r) from=41n to=51n
  if peak lt 0
    let failures = failures + 1
  end
  let glitch = glitch + (peak - glitch)*(peak gt glitch)
end
let idle_wlen = -1
meas tran idle_wlen max v(xdut.wlen) from=41n to=51n
if idle_wlen lt 0
  let failures = failures + 1
end

* FIGURES
* A failed measure turns every timing figure into 9999 ns, so no limit can pass it.
if failures gt 0
  let decode = 9999e-9
  let wlen_delay = 9999e-9
  let ph_to_wl = 9999e-9
  let glitch = 9999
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
echo "measure_failures = $&failures"
.endc
.end
