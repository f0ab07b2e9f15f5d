* control path: the write request and cycle latches power up set, and WE rises before READY
* run with signoff sim on benches/blocks/blocks.toml
*
* A latch on VVDD may settle either way when the rail comes up; ngspice settles it the same way
* every time, so the latches start set here (.ic). CLAMP must clear them before READY, and WE
* raised while CLAMP is high must not set the request: the READY cycle is a read, and only the
* next rising edge of WE writes.

.csparam supply={vdd}

* supplies: VVDD is up, CLAMP still high, as between the header's last step and READY
vvvdd vvdd 0 {vdd}
vvdda vdda 0 {vdd}

* pins through 1 kohm with 100 ps edges
* CLAMP falls at 4 ns, READY rises at 5 ns
* WE rises at 1 ns under CLAMP and stays high through the READY cycle, falls at 12 ns and
* rises again at 14 ns for a write
vclamp clamp_src 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
vready ready_src 0 pwl(0 0 5n 0 5.1n {vdd})
vwe we_src 0 pwl(0 0 1n 0 1.1n {vdd} 12n {vdd} 12.1n 0 14n 0 14.1n {vdd} 17n {vdd} 17.1n 0)

rclamp clamp_src clamp 1k
rready ready_src ready 1k
rwe we_src we 1k

* address pins held, with the row decoder's input load
ca0 a0 0 10f
ca1 a1 0 10f
ca2 a2 0 10f
ca3 a3 0 10f
ra0 a0 0 1k
ra1 a1 0 1k
ra2 a2 0 1k
ra3 a3 0 1k

* the read's sense request comes back from the replica column through the decoder's RWL
xatd a0 a1 a2 a3 we ready atp wep vvdd 0 atd
xtiming atp wep ready clamp rwl trip pre_n wlen sae strobe wen vvdd 0 timing
xdec a0 a1 a2 a3 wlen clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vvdd 0 rowdec
xrep rwl pre_n rbl trip vdda vvdd 0 replica

* estimated loads of 16 columns and output latches, as in control.sp
cpre pre_n 0 50f
cwlen wlen 0 29f
csae sae 0 75f
cstrobe strobe 0 75f
cwen wen 0 71f
crwl rwl 0 12.75f
ctrip trip 0 13.5f
crbl rbl 0 4.05f
cwl0 wl0 0 14f
cwl1 wl1 0 14f
cwl2 wl2 0 14f
cwl3 wl3 0 14f
cwl4 wl4 0 14f
cwl5 wl5 0 14f
cwl6 wl6 0 14f
cwl7 wl7 0 14f
cwl8 wl8 0 14f
cwl9 wl9 0 14f
cwl10 wl10 0 14f
cwl11 wl11 0 14f
cwl12 wl12 0 14f
cwl13 wl13 0 14f
cwl14 wl14 0 14f
cwl15 wl15 0 14f

* the unsafe power-up state, held through the operating point and released at 0 s
.ic v(xtiming.wrq)={vdd} v(xtiming.wrq_n)=0 v(xtiming.arm)={vdd} v(xtiming.arm_n)=0

.control
save we ready clamp atp wep wlen sae wen xtiming.arm xtiming.wrq xtiming.wflag
tran 5p 22n
let half = supply/2
let low = 0.1*supply

let n = length(time)
let t = time[1,n-1]
let m = length(t)
let x = v(wlen) gt half
let wlen_edge = x[1,n-1] gt x[0,n-2]
let x = v(sae) gt half
let sae_edge = x[1,n-1] gt x[0,n-2]
let x = v(wen) gt half
let wen_edge = x[1,n-1] gt x[0,n-2]

* under CLAMP, from 0.5 ns: both latches cleared and nothing fires
let clamped = (time gt 0.5e-9)*(time lt 4e-9)
let in_clamp = (t lt 4e-9)
let errors_clamp = (vecmax((v(xtiming.wrq)+v(xtiming.arm))*clamped) gt low) + (floor(mean((wlen_edge+sae_edge+wen_edge)*in_clamp)*m+0.5) ne 0)

* READY's cycle reads: one window, one SAE, no WEN, and the request stays clear
let in_ready = (t gt 5e-9)*(t lt 11e-9)
let before_we = (time gt 5e-9)*(time lt 14e-9)
let errors_ready = (floor(mean(wlen_edge*in_ready)*m+0.5) ne 1) + (floor(mean(sae_edge*in_ready)*m+0.5) ne 1) + (floor(mean(wen_edge*in_ready)*m+0.5) ne 0) + (vecmax(v(xtiming.wrq)*before_we) gt low)

* the next rising edge of WE writes: one window, one WEN, no SAE
let in_write = (t gt 14e-9)*(t lt 20e-9)
let errors_write = (floor(mean(wlen_edge*in_write)*m+0.5) ne 1) + (floor(mean(sae_edge*in_write)*m+0.5) ne 0) + (floor(mean(wen_edge*in_write)*m+0.5) ne 1)

meas tran wrq_clear when v(xtiming.wrq)=$&low fall=1
let wrq_clear_ns = wrq_clear*1e9
let wrq_powerup_errors = errors_clamp + errors_ready + errors_write
print wrq_clear_ns errors_clamp errors_ready errors_write wrq_powerup_errors
.endc
.end
