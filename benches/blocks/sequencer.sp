* melwake sequencer: wake, sleep, rest current and short PD pulses on the synthesised cells
* run with a corner header and the cells in front, e.g. cat header.sp cells/*.spice THIS > run.sp

Xseq PD WCLK RST_N EN0 EN1 EN2 EN3 CLAMP READY vddl 0 sequencer
Vddl vddl 0 {vdd}

* estimated loads: header gate drivers, clamp nor gates, ready detector
Cen0 EN0 0 30f
Cen1 EN1 0 30f
Cen2 EN2 0 30f
Cen3 EN3 0 30f
Cclamp CLAMP 0 150f
Cready READY 0 10f

* wake clock through its driver
Vwclk wclk_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 1.9n 4n)
Rwclk wclk_source WCLK 200

* reset for the first 2 ns
Vrst_n rst_n_source 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst_n rst_n_source RST_N 1k

* power-down request
* A wake at 35.5 ns and a sleep at 95.5 ns come first. Then each short pulse gets a 72 ns slot,
* with low pulses from 121 ns while asleep, a wake at 1131.5 ns and high pulses from 1169 ns. The
* widths are 1, 3, 4.5, 6, 9, 14 and 18 ns, each starting 1 ns and 2.6 ns after a WCLK edge, so
* pulses end in the high phase, in the low phase, on the falling edge and on the rising edge.
Vpd pd_source 0 pwl(0 {vdd} 35.5n {vdd} 35.6n 0 95.5n 0 95.6n {vdd}
+ 122n {vdd} 122.1n 0 123n 0 123.1n {vdd}
+ 195.6n {vdd} 195.7n 0 196.6n 0 196.7n {vdd}
+ 266n {vdd} 266.1n 0 269n 0 269.1n {vdd}
+ 339.6n {vdd} 339.7n 0 342.6n 0 342.7n {vdd}
+ 410n {vdd} 410.1n 0 414.5n 0 414.6n {vdd}
+ 483.6n {vdd} 483.7n 0 488.1n 0 488.2n {vdd}
+ 554n {vdd} 554.1n 0 560n 0 560.1n {vdd}
+ 627.6n {vdd} 627.7n 0 633.6n 0 633.7n {vdd}
+ 698n {vdd} 698.1n 0 707n 0 707.1n {vdd}
+ 771.6n {vdd} 771.7n 0 780.6n 0 780.7n {vdd}
+ 842n {vdd} 842.1n 0 856n 0 856.1n {vdd}
+ 915.6n {vdd} 915.7n 0 929.6n 0 929.7n {vdd}
+ 986n {vdd} 986.1n 0 1004n 0 1004.1n {vdd}
+ 1059.6n {vdd} 1059.7n 0 1077.6n 0 1077.7n {vdd}
+ 1131.5n {vdd} 1131.6n 0
+ 1170n 0 1170.1n {vdd} 1171n {vdd} 1171.1n 0
+ 1243.6n 0 1243.7n {vdd} 1244.6n {vdd} 1244.7n 0
+ 1314n 0 1314.1n {vdd} 1317n {vdd} 1317.1n 0
+ 1387.6n 0 1387.7n {vdd} 1390.6n {vdd} 1390.7n 0
+ 1458n 0 1458.1n {vdd} 1462.5n {vdd} 1462.6n 0
+ 1531.6n 0 1531.7n {vdd} 1536.1n {vdd} 1536.2n 0
+ 1602n 0 1602.1n {vdd} 1608n {vdd} 1608.1n 0
+ 1675.6n 0 1675.7n {vdd} 1681.6n {vdd} 1681.7n 0
+ 1746n 0 1746.1n {vdd} 1755n {vdd} 1755.1n 0
+ 1819.6n 0 1819.7n {vdd} 1828.6n {vdd} 1828.7n 0
+ 1890n 0 1890.1n {vdd} 1904n {vdd} 1904.1n 0
+ 1963.6n 0 1963.7n {vdd} 1977.6n {vdd} 1977.7n 0
+ 2034n 0 2034.1n {vdd} 2052n {vdd} 2052.1n 0
+ 2107.6n 0 2107.7n {vdd} 2125.6n {vdd} 2125.7n 0)
Rpd pd_source PD 1k

.control
save v(vddl) v(PD) v(WCLK) v(EN0) v(EN1) v(EN2) v(EN3) v(CLAMP) v(READY) v(xseq.gated_clock) i(vddl)

* rest current, five whole clock periods each
* The clock edges couple under a femtocoulomb into the closed gate, and at the default charge
* tolerance the averages carry several nA of integration error. The tight tolerance triples the
* run time, so only the first wake and sleep are run with it.
option chgtol=1e-17
tran 50p 95n
meas tran asleep_average avg i(vddl) from=11n to=31n
meas tran awake_average avg i(vddl) from=71n to=91n
let i_rest_asleep_na = -asleep_average * 1e9
let i_rest_awake_na = -awake_average * 1e9
print i_rest_asleep_na i_rest_awake_na

option chgtol=1e-14
tran 50p 2177n
let supply = v(vddl)[0]
let half = supply / 2
let quarter = supply / 4
let three_quarters = 3 * supply / 4

* edge and level vectors, aligned on time[1..]
let last = length(time) - 1
let before = last - 1
let times = time[1,$&last]
let phase = (times - 1n) - 4n * floor((times - 1n) / 4n)
let late = phase gt 2.5n
let settled = (phase gt 2.5n) and (phase lt 3.9n)

let level = v(WCLK) gt half
let wclk_rise = (level[1,$&last] - level[0,$&before]) gt 0.5
let level = v(xseq.gated_clock) gt half
let gated_rise = (level[1,$&last] - level[0,$&before]) gt 0.5
let gated_fall = (level[0,$&before] - level[1,$&last]) gt 0.5

foreach signal EN0 EN1 EN2 EN3 CLAMP READY
  let level = v($signal) gt half
  let at_{$signal} = level[1,$&last]
  let cross_{$signal} = abs(level[1,$&last] - level[0,$&before])
  let level = v($signal) gt quarter
  let low_{$signal} = abs(level[1,$&last] - level[0,$&before])
  let level = v($signal) gt three_quarters
  let high_{$signal} = abs(level[1,$&last] - level[0,$&before])
end
let any_late = late * (cross_EN0 + cross_EN1 + cross_EN2 + cross_EN3 + cross_CLAMP + cross_READY)
let illegal = (at_EN1 gt at_EN0) + (at_EN2 gt at_EN1) + (at_EN3 gt at_EN2)
let illegal = settled * (illegal + (1 - at_CLAMP) * (1 - at_EN3) + at_READY * at_CLAMP)

* wake and sleep order, as WCLK edges after PD moved
* Counts are sums taken as mean times length, so they are rounded before any comparison.
* A measure that finds nothing keeps its -1 and counts as an order error.
let wake_pd = -1
let sleep_pd = -1
meas tran wake_pd when v(PD)=$&half fall=1
meas tran sleep_pd when v(PD)=$&half rise=1
let window = (times gt wake_pd) and (times lt wake_pd + 40n)
let wake_gated_edges = floor(mean(gated_rise * window) * length(window) + 0.5)
let window = (times gt sleep_pd) and (times lt sleep_pd + 40n)
let sleep_gated_edges = floor(mean(gated_rise * window) * length(window) + 0.5)
let wake_order_errors = (wake_gated_edges ne 8) + (wake_pd lt 0)
let sleep_order_errors = (sleep_gated_edges ne 4) + (sleep_pd lt 0)

compose wake_expect values 3 4 5 6 7 8
compose sleep_expect values 4 4 4 4 3 2
let wake_edges = -1
let lost_wake_edges = 1
let index = 0
foreach signal EN0 EN1 EN2 EN3 CLAMP READY
  let event = -1
  meas tran event when v($signal)=$&half cross=1
  let window = (times gt wake_pd) and (times lt event)
  let edges = floor(mean(wclk_rise * window) * length(window) + 0.5)
  let wake_order_errors = wake_order_errors + ((event lt 0) or (edges ne wake_expect[index]))
  if index = 5
    let wake_edges = edges
    let lost_wake_edges = (wake_pd lt 0) + (event lt 0)
  end
  let event = -1
  meas tran event when v($signal)=$&half cross=2
  let window = (times gt sleep_pd) and (times lt event)
  let edges = floor(mean(wclk_rise * window) * length(window) + 0.5)
  let sleep_order_errors = sleep_order_errors + ((event lt 0) or (edges ne sleep_expect[index]))
  let index = index + 1
end
if lost_wake_edges gt 0
  echo "wake_edges = failed"
else
  print wake_edges
end
print wake_order_errors sleep_order_errors

* short pd pulses, one slot each
let pulse_misses = 0
let case = 0
while case < 28
  let awake = case ge 14
  let start = 121n + 72n * case + 40n * awake
  let slot = (times ge start) and (times lt start + 72n)
  let tail = (times ge start + 68.5n) and (times lt start + 71.5n)
  let quiet = (times ge start + 56.5n) and (times lt start + 72n)

  let wrong = 0
  foreach signal EN0 EN1 EN2 EN3 READY
    let wrong = wrong + (abs(mean(at_{$signal} * tail) / mean(tail) - awake) gt 0.01)
  end
  let wrong = wrong + (abs(mean(at_CLAMP * tail) / mean(tail) - (1 - awake)) gt 0.01)
  let open = floor(mean(gated_fall * quiet) * length(quiet) + 0.5)
  let glitches = floor(mean((any_late + illegal) * slot) * length(slot) + 0.5)
  foreach signal EN0 EN1 EN2 EN3 CLAMP READY
    let runts = floor(mean((low_{$signal} - high_{$signal}) * slot) * length(slot) + 0.5)
    let glitches = glitches + (runts ne 0)
  end
  if wrong + open + glitches > 0
    let pulse_misses = pulse_misses + 1
    echo "pulse case $&case at $&start s: wrong outputs $&wrong, gate edges at rest $&open, glitch samples $&glitches"
  end
  let case = case + 1
end
print pulse_misses
.endc
.end
