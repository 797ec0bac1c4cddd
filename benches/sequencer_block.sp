sequencer block, synthesised kit cells through reset, power-down and release

.include build/sequencer/sequencer.spice

* SUPPLY
vsupply vddao 0 {vddao}
vground vss 0 0

* INPUT DRIVERS
vclk_source clk_source 0 pulse(0 {vddao} 21n 100p 100p 4.9n 10n)
rclk clk_source clk 1k

* PD is launched 0.3 ns after a CLK rise, RST_N asynchronously
vpd_source pd_source 0 pwl(0 0
+ 51.3n 0 51.4n {vddao} 231.3n {vddao} 231.4n 0
+ 261.3n 0 261.4n {vddao} 271.3n {vddao} 271.4n 0
+ 301.3n 0 301.4n {vddao} 321.3n {vddao} 321.4n 0
+ 361.3n 0 361.4n {vddao} 391.3n {vddao} 391.4n 0)
rpd pd_source pd 1k
vrst_source rst_source 0 pwl(0 0 15n 0 15.1n {vddao} 353.3n {vddao} 353.4n 0 373.3n 0 373.4n {vddao})
rrst rst_source rst_n 1k

* DEVICE UNDER TEST
xseq clk pd rst_n ready guard clamp hdr_n hdr_weak_n vddao vss sequencer

* LOADS
cready ready vss 10f
cguard guard vss 60f
cclamp clamp vss 60f
chdr hdr_n vss 200f
chdr_weak hdr_weak_n vss 200f

.control
set num_threads=1
save v(vddao) v(clk) v(ready) v(guard) v(clamp) v(hdr_n) v(hdr_weak_n) v(xseq.sequencer_clock) i(vsupply)
tran 10p 415n

let supply = v(vddao)[0]
let failures = 0

* EXPECTED LEVELS

* Each code reads as the table row hdr_weak_n hdr_n clamp ready guard.
compose times_reset values 10n 16.5n 20.5n 23n 25.5n 28n 33n
compose codes_reset values 11100 01100 01100 00100 00100 00011 00011
compose times_entry values 59n 63n 70.5n 73n 80.5n 84.5n 120n 200n 230.5n
compose codes_entry values 00011 00001 00001 00100 00100 11100 11100 11100 11100
compose times_release values 232.8n 240.5n 243n 245.5n 248n 253n
compose codes_release values 01100 01100 00100 00100 00011 00011
compose times_single values 263n 273n 280.5n 283n 288n 293n
compose codes_single values 00011 00001 00001 00011 00011 00011
compose times_double values 303n 313n 323n 330.5n 333n 335.5n 338n 343n
compose codes_double values 00011 00001 00100 00100 00100 00100 00011 00011
compose times_reset_high values 352.5n 356.3n 365n 376n 390.5n 392.8n 400.5n 403n 405.5n 408n 413n
compose codes_reset_high values 00011 11100 11100 11100 11100 01100 01100 00100 00100 00011 00011

* SAMPLE CHECKS
foreach phase reset entry release single double reset_high
  let times = times_$phase
  let codes = codes_$phase
  let index = 0
  while index < length(times)
    let t = times[index]
    let code = codes[index]
    let sample = nint(mean(time le t) * length(time)) - 1
    let place = 10000
    foreach out hdr_weak_n hdr_n clamp ready guard
      let expected = floor(code / place) - 10 * floor(code / (10 * place))
      let level = v($out)[sample]
      let wrong = expected * (level lt 0.8 * supply) + (1 - expected) * (level gt 0.2 * supply)
      if wrong > 0
        echo wrong $out in $phase at $&t s: $&level V
      end
      let failures = failures + wrong
      let place = place / 10
    end
    let index = index + 1
  end
end

* EDGE COUNTS

* Crossings of half the supply, so a glitch that reaches it shows as extra edges.
let last = length(time) - 1
compose edge_counts values 5 5 7 9 7
let index = 0
foreach out hdr_weak_n hdr_n clamp ready guard
  let high = v($out) gt supply / 2
  let edges = nint(mean(abs(high[1,last] - high[0,last-1])) * last)
  if edges ne edge_counts[index]
    echo wrong edge count on $out: $&edges
    let failures = failures + abs(edges - edge_counts[index])
  end
  let index = index + 1
end

* The gated clock must stay high through both sleeps.
let high = v(xseq.sequencer_clock) gt supply / 2
let asleep = (time[1,last] gt 83n) * (time[1,last] lt 230n) + (time[1,last] gt 355n) * (time[1,last] lt 390n)
let edges = nint(mean(abs(high[1,last] - high[0,last-1]) * asleep) * last)
if edges > 0
  echo gated clock toggled $&edges times while asleep
  let failures = failures + edges
end

* SLEEP CURRENT

* Ten cycles of CLK while asleep, well after the headers opened.
let charge = integ(i(vsupply))
let start = nint(mean(time le 121n) * length(time)) - 1
let stop = nint(mean(time le 221n) * length(time)) - 1
let sleep_current_na = -1e9 * (charge[stop] - charge[start]) / (time[stop] - time[start])

echo failures = $&failures
echo sleep_current_na = $&sleep_current_na
.endc

.end
