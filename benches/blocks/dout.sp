* melwake dout: Q delay after STROBE, a decision without STROBE, and clamp
* run with signoff sim on a block configuration that lists dout

xdut out outb strobe clamp q vvdd 0 dout
Cq q 0 10f

* supplies
* VVDD collapses from 14.5 ns while CLAMP is high.
Vref vref 0 {vdd}
Vvvdd vvdd 0 pwl(0 {vdd} 14.5n {vdd} 15n 0)

* sense amplifier outputs: reads of 0, 1, 1, 0, 1 without STROBE, 1, and 0 under CLAMP
* Both outputs dip together before they split, as the amplifier does, and rise again when SAE
* falls. The read at 5 ns dips to 0.45 vdd for 0.2 ns before it splits.
Vout out 0 pwl(0n {vdd} 1n {vdd} 1.08n {0.6*vdd} 1.18n 0 1.8n 0 1.9n {vdd} 3n {vdd} 3.08n {0.6*vdd} 3.28n {vdd}
+ 5n {vdd} 5.08n {0.45*vdd} 5.28n {0.45*vdd} 5.48n {vdd} 7n {vdd} 7.08n {0.6*vdd} 7.18n 0 7.8n 0 7.9n {vdd}
+ 9n {vdd} 9.08n {0.6*vdd} 9.28n {vdd} 11n {vdd} 11.08n {0.6*vdd} 11.28n {vdd}
+ 13n {vdd} 13.08n {0.6*vdd} 13.18n 0 13.8n 0 13.9n {vdd} 14.5n {vdd} 15n 0)
Voutb outb 0 pwl(0n {vdd} 1n {vdd} 1.08n {0.6*vdd} 1.28n {vdd} 3n {vdd} 3.08n {0.6*vdd} 3.18n 0 3.8n 0 3.9n {vdd}
+ 5n {vdd} 5.08n {0.45*vdd} 5.28n {0.45*vdd} 5.38n 0 5.8n 0 5.9n {vdd} 7n {vdd} 7.08n {0.6*vdd} 7.28n {vdd}
+ 9n {vdd} 9.08n {0.6*vdd} 9.18n 0 9.8n 0 9.9n {vdd} 11n {vdd} 11.08n {0.6*vdd} 11.18n 0 11.8n 0 11.9n {vdd}
+ 13n {vdd} 13.08n {0.6*vdd} 13.28n {vdd} 14.5n {vdd} 15n 0)
Vclamp clamp 0 pwl(0 0 12.5n 0 12.6n {vdd})

* STROBE 0.3 ns after each split, 0.3 ns wide, none for the read at 9 ns
Vstrobe strobe_src 0 pwl(0 0 1.3n 0 1.35n {vdd} 1.6n {vdd} 1.65n 0 3.3n 0 3.35n {vdd} 3.6n {vdd} 3.65n 0
+ 5.5n 0 5.55n {vdd} 5.8n {vdd} 5.85n 0 7.3n 0 7.35n {vdd} 7.6n {vdd} 7.65n 0
+ 11.3n 0 11.35n {vdd} 11.6n {vdd} 11.65n 0 13.3n 0 13.35n {vdd} 13.6n {vdd} 13.65n 0)
Rstrobe strobe_src strobe 100

* output latch starts at 1
.ic v(xdut.state)={vdd} v(xdut.state_n)=0

.control
save out outb clamp q vref strobe
tran 10p 16n
let vh = 0.5*v(vref)[0]
let vlow = 0.1*v(vref)[0]
let vhigh = 0.9*v(vref)[0]

* Q at 90% of its swing after STROBE at 50%
* A measure that finds nothing keeps its -1, and the figure that rests on it prints as failed.
let q_fall = -1
let q_rise = -1
let q_fall2 = -1
let q_rise2 = -1
let clamp_delay = -1
meas tran q_fall trig v(strobe) val=$&vh rise=1 targ v(q) val=$&vlow fall=1
meas tran q_rise trig v(strobe) val=$&vh rise=2 targ v(q) val=$&vhigh rise=1
meas tran q_fall2 trig v(strobe) val=$&vh rise=4 targ v(q) val=$&vlow fall=2
meas tran q_rise2 trig v(strobe) val=$&vh rise=5 targ v(q) val=$&vhigh rise=2
let delays = vector(4)
let delays[0] = q_fall
let delays[1] = q_rise
let delays[2] = q_fall2
let delays[3] = q_rise2
let q_delay_ns = 1e9*vecmax(delays)
meas tran clamp_delay trig v(clamp) val=$&vh rise=1 targ v(q) val=$&vlow fall=1 td=12n
let q_clamp_ns = 1e9*clamp_delay
let missed = (q_fall eq -1) + (q_rise eq -1) + (q_fall2 eq -1) + (q_rise2 eq -1)
if missed gt 0
  echo "q_delay_ns = failed"
else
  print q_delay_ns
end
if clamp_delay eq -1
  echo "q_clamp_ns = failed"
else
  print q_clamp_ns
end

* Q level in each window: 1 high, 0 low
set starts = ( 1.8n 3.8n 6n 7.8n 9n 11.8n 13n )
set stops = ( 2.9n 4.9n 6.9n 8.9n 10.9n 12.5n 16n )
set wants = ( 0 1 1 0 0 1 0 )
let errors = 0
foreach i 1 2 3 4 5 6 7
  let inside = (time ge $starts[$i]) * (time le $stops[$i])
  let top = vecmax(v(q) * inside)
  let bottom = vecmin(v(q) * inside + 10 * (1 - inside))
  if $wants[$i] = 1
    if bottom < vhigh
      let errors = errors + 1
    end
  else
    if top > vlow
      let errors = errors + 1
    end
  end
end
print errors
.endc
