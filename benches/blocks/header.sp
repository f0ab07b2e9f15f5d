* melwake header: wake from a collapsed VVDD, inrush and droop in a read
* run with a corner header and the cells in front, e.g. cat header.sp cells/*.spice THIS > run.sp

xdut en0 en1 en2 en3 vddh vvdd vddl 0 header

* supplies
Vref vref 0 {vdd}
Vddh vddh 0 {vdd}
Vddl vddl 0 {vdd}

* the periphery's capacitance on VVDD: 3.03 pF from VDDH's charge over the ramp in the wake
* bench at tt, less the header's own 0.75 pF
Cload vvdd 0 2.3p

* collapsed rail, held by the operating point
.ic v(vvdd)=0

* a read, 1 pC in 1 ns, then a precharge-like 0.2 pC in 0.1 ns
Iread vvdd 0 pwl(0 0 30n 0 30.1n 1.11m 30.9n 1.11m 31n 0 35n 0 35.05n 4m 35.1n 0)

* wake steps 4 ns apart
Ven0 en0 0 pwl(0 0 1n 0 1.1n {vdd} 40n {vdd} 40.1n 0)
Ven1 en1 0 pwl(0 0 5n 0 5.1n {vdd} 40n {vdd} 40.1n 0)
Ven2 en2 0 pwl(0 0 9n 0 9.1n {vdd} 40n {vdd} 40.1n 0)
Ven3 en3 0 pwl(0 0 13n 0 13.1n {vdd} 40n {vdd} 40.1n 0)

.control
save en0 vvdd vref xdut.gate0 vddh#branch vddl#branch
tran 20p 80n
let vh = 0.5*v(vref)[0]
let v95 = 0.95*v(vref)[0]

meas tran wake_time trig v(en0) val=$&vh rise=1 targ v(vvdd) val=$&v95 rise=1
let wake_ns = 1e9*wake_time
meas tran gate_fall trig v(en0) val=$&vh rise=1 targ v(xdut.gate0) val=$&vh fall=1
let gate0_fall_ns = 1e9*gate_fall
let inside = (time le 30n)
let inrush_ma = 1e3*vecmax(-i(vddh) * inside)
meas tran vvdd_before find v(vvdd) at=29.9n
meas tran vvdd_min min v(vvdd) from=30n to=33n
let droop_mv = 1e3*(vvdd_before - vvdd_min)
meas tran vvdd_min_fast min v(vvdd) from=35n to=36n
let droop_fast_mv = 1e3*(vvdd_before - vvdd_min_fast)
print wake_ns gate0_fall_ns inrush_ma droop_mv droop_fast_mv
.endc
.end
