* melwake header: off-current of the segments and their drivers in power-down
* run with a corner header and the cells in front, e.g. cat header.sp cells/*.spice THIS > run.sp

xdut en0 en1 en2 en3 vddh vvdd vddl 0 header

* supplies, and VVDD held at 0 V, where the segments see the whole supply
Vddh vddh 0 {vdd}
Vddl vddl 0 {vdd}
Vvvdd vvdd 0 0

* every segment off
Ven0 en0 0 0
Ven1 en1 0 0
Ven2 en2 0 0
Ven3 en3 0 0

.control
op
let i_off_na = -1e9*i(vddh)
let i_drivers_na = -1e9*i(vddl)
print i_off_na i_drivers_na
.endc
.end
