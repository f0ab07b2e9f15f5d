* read path: detector, timing, decoder, replica column, four data columns and their output latches
* run with signoff sim on a block configuration that lists the leaf cells and the column
*
* The other twelve columns are lumped into their gate loads, and the top level's wire estimates
* are repeated here. VVDD is ideal.

.csparam supply={vdd}

vvvdd vvdd 0 {vdd}
vvdda vdda 0 {vdd}

* CLAMP released at 1 ns, READY at 2 ns fires the first read (word 0)
vclamp clamp_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vready ready_src 0 pwl(0 0 2n 0 2.1n {vdd})
rclamp clamp_src clamp 1k
rready ready_src ready 1k

* reads of words 0, 15, 6, 13, a write of 5 into word 13 at 24 ns, reads of 8 and 5, then two
* restarts: word 3 replaced by word 12 after 1.5 ns, word 6 by word 9 after 2 ns
va0 a0_src 0 pwl(0 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n 0 18n 0 18.1n {vdd} 30n {vdd} 30.1n 0 36n 0 36.1n {vdd}
+ 42n {vdd} 42.1n {vdd} 43.5n {vdd} 43.6n 0 48n 0 48.1n 0 50n 0 50.1n {vdd})
va1 a1_src 0 pwl(0 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n {vdd} 18n {vdd} 18.1n 0 36n 0 36.1n 0
+ 42n 0 42.1n {vdd} 43.5n {vdd} 43.6n 0 48n 0 48.1n {vdd} 50n {vdd} 50.1n 0)
va2 a2_src 0 pwl(0 0 6n 0 6.1n {vdd} 18n {vdd} 18.1n {vdd} 30n {vdd} 30.1n 0 36n 0 36.1n {vdd}
+ 42n {vdd} 42.1n 0 43.5n 0 43.6n {vdd} 48n {vdd} 48.1n {vdd} 50n {vdd} 50.1n 0)
va3 a3_src 0 pwl(0 0 6n 0 6.1n {vdd} 12n {vdd} 12.1n 0 18n 0 18.1n {vdd} 36n {vdd} 36.1n 0
+ 42n 0 42.1n 0 43.5n 0 43.6n {vdd} 48n {vdd} 48.1n 0 50n 0 50.1n {vdd})
vwe we_src 0 pwl(0 0 24.3n 0 24.4n {vdd} 27.5n {vdd} 27.6n 0)
vd0 d0 0 {vdd}
vd1 d1 0 0
vd2 d2 0 {vdd}
vd3 d3 0 0
ra0 a0_src a0 1k
ra1 a1_src a1 1k
ra2 a2_src a2 1k
ra3 a3_src a3 1k
rwe we_src we 1k
ca0 a0 0 30f
ca1 a1 0 30f
ca2 a2 0 30f
ca3 a3 0 30f

* control, decoder and replica
xatd a0 a1 a2 a3 we ready atp wep vvdd 0 atd
xtim atp wep ready clamp rwl trip pre_n wlen sae strobe wen vvdd 0 timing
xdec a0 a1 a2 a3 wlen clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vvdd 0 rowdec
xrep rwl pre_n rbl trip vdda vvdd 0 replica

* four data columns
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wlen sae wen d0 out0 outb0 vdda vvdd 0 column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wlen sae wen d1 out1 outb1 vdda vvdd 0 column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wlen sae wen d2 out2 outb2 vdda vvdd 0 column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wlen sae wen d3 out3 outb3 vdda vvdd 0 column
xdout0 out0 outb0 strobe clamp q0 vvdd 0 dout
xdout1 out1 outb1 strobe clamp q1 vvdd 0 dout
xdout2 out2 outb2 strobe clamp q2 vvdd 0 dout
xdout3 out3 outb3 strobe clamp q3 vvdd 0 dout
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

* wire estimates of the top level
cw_pre_n pre_n 0 14.25f
cw_wlen wlen 0 15f
cw_sae sae 0 14.25f
cw_strobe strobe 0 13.5f
cw_wen wen 0 13.5f
cw_clamp clamp 0 19.5f
cw_rwl rwl 0 12.75f
cw_trip trip 0 13.5f
cw_rbl rbl 0 4.05f

* gate loads of the twelve columns and output latches left out
cl_pre_n pre_n 0 26f
cl_sae sae 0 46f
cl_wen wen 0 43f
cl_wlen wlen 0 11f
cl_strobe strobe 0 46f
cl_clamp clamp 0 48f
cl_wl0 wl0 0 10f
cl_wl1 wl1 0 10f
cl_wl2 wl2 0 10f
cl_wl3 wl3 0 10f
cl_wl4 wl4 0 10f
cl_wl5 wl5 0 10f
cl_wl6 wl6 0 10f
cl_wl7 wl7 0 10f
cl_wl8 wl8 0 10f
cl_wl9 wl9 0 10f
cl_wl10 wl10 0 10f
cl_wl11 wl11 0 10f
cl_wl12 wl12 0 10f
cl_wl13 wl13 0 10f
cl_wl14 wl14 0 10f
cl_wl15 wl15 0 10f

* array: word w holds w in bits 3..0; bitlines and output latches start high and at 0
.ic v(xcol0.bl)={vdd} v(xcol0.blb)={vdd} v(xcol1.bl)={vdd} v(xcol1.blb)={vdd} v(xcol2.bl)={vdd} v(xcol2.blb)={vdd} v(xcol3.bl)={vdd} v(xcol3.blb)={vdd}
.ic v(xdout0.state)=0 v(xdout0.state_n)={vdd} v(xdout1.state)=0 v(xdout1.state_n)={vdd} v(xdout2.state)=0 v(xdout2.state_n)={vdd} v(xdout3.state)=0 v(xdout3.state_n)={vdd}
.ic v(xcol0.xbit0.q)={vdd*0} v(xcol0.xbit0.qb)={vdd*1} v(xcol0.xbit1.q)={vdd*1} v(xcol0.xbit1.qb)={vdd*0} v(xcol0.xbit2.q)={vdd*0} v(xcol0.xbit2.qb)={vdd*1} v(xcol0.xbit3.q)={vdd*1} v(xcol0.xbit3.qb)={vdd*0}
.ic v(xcol0.xbit4.q)={vdd*0} v(xcol0.xbit4.qb)={vdd*1} v(xcol0.xbit5.q)={vdd*1} v(xcol0.xbit5.qb)={vdd*0} v(xcol0.xbit6.q)={vdd*0} v(xcol0.xbit6.qb)={vdd*1} v(xcol0.xbit7.q)={vdd*1} v(xcol0.xbit7.qb)={vdd*0}
.ic v(xcol0.xbit8.q)={vdd*0} v(xcol0.xbit8.qb)={vdd*1} v(xcol0.xbit9.q)={vdd*1} v(xcol0.xbit9.qb)={vdd*0} v(xcol0.xbit10.q)={vdd*0} v(xcol0.xbit10.qb)={vdd*1} v(xcol0.xbit11.q)={vdd*1} v(xcol0.xbit11.qb)={vdd*0}
.ic v(xcol0.xbit12.q)={vdd*0} v(xcol0.xbit12.qb)={vdd*1} v(xcol0.xbit13.q)={vdd*1} v(xcol0.xbit13.qb)={vdd*0} v(xcol0.xbit14.q)={vdd*0} v(xcol0.xbit14.qb)={vdd*1} v(xcol0.xbit15.q)={vdd*1} v(xcol0.xbit15.qb)={vdd*0}
.ic v(xcol1.xbit0.q)={vdd*0} v(xcol1.xbit0.qb)={vdd*1} v(xcol1.xbit1.q)={vdd*0} v(xcol1.xbit1.qb)={vdd*1} v(xcol1.xbit2.q)={vdd*1} v(xcol1.xbit2.qb)={vdd*0} v(xcol1.xbit3.q)={vdd*1} v(xcol1.xbit3.qb)={vdd*0}
.ic v(xcol1.xbit4.q)={vdd*0} v(xcol1.xbit4.qb)={vdd*1} v(xcol1.xbit5.q)={vdd*0} v(xcol1.xbit5.qb)={vdd*1} v(xcol1.xbit6.q)={vdd*1} v(xcol1.xbit6.qb)={vdd*0} v(xcol1.xbit7.q)={vdd*1} v(xcol1.xbit7.qb)={vdd*0}
.ic v(xcol1.xbit8.q)={vdd*0} v(xcol1.xbit8.qb)={vdd*1} v(xcol1.xbit9.q)={vdd*0} v(xcol1.xbit9.qb)={vdd*1} v(xcol1.xbit10.q)={vdd*1} v(xcol1.xbit10.qb)={vdd*0} v(xcol1.xbit11.q)={vdd*1} v(xcol1.xbit11.qb)={vdd*0}
.ic v(xcol1.xbit12.q)={vdd*0} v(xcol1.xbit12.qb)={vdd*1} v(xcol1.xbit13.q)={vdd*0} v(xcol1.xbit13.qb)={vdd*1} v(xcol1.xbit14.q)={vdd*1} v(xcol1.xbit14.qb)={vdd*0} v(xcol1.xbit15.q)={vdd*1} v(xcol1.xbit15.qb)={vdd*0}
.ic v(xcol2.xbit0.q)={vdd*0} v(xcol2.xbit0.qb)={vdd*1} v(xcol2.xbit1.q)={vdd*0} v(xcol2.xbit1.qb)={vdd*1} v(xcol2.xbit2.q)={vdd*0} v(xcol2.xbit2.qb)={vdd*1} v(xcol2.xbit3.q)={vdd*0} v(xcol2.xbit3.qb)={vdd*1}
.ic v(xcol2.xbit4.q)={vdd*1} v(xcol2.xbit4.qb)={vdd*0} v(xcol2.xbit5.q)={vdd*1} v(xcol2.xbit5.qb)={vdd*0} v(xcol2.xbit6.q)={vdd*1} v(xcol2.xbit6.qb)={vdd*0} v(xcol2.xbit7.q)={vdd*1} v(xcol2.xbit7.qb)={vdd*0}
.ic v(xcol2.xbit8.q)={vdd*0} v(xcol2.xbit8.qb)={vdd*1} v(xcol2.xbit9.q)={vdd*0} v(xcol2.xbit9.qb)={vdd*1} v(xcol2.xbit10.q)={vdd*0} v(xcol2.xbit10.qb)={vdd*1} v(xcol2.xbit11.q)={vdd*0} v(xcol2.xbit11.qb)={vdd*1}
.ic v(xcol2.xbit12.q)={vdd*1} v(xcol2.xbit12.qb)={vdd*0} v(xcol2.xbit13.q)={vdd*1} v(xcol2.xbit13.qb)={vdd*0} v(xcol2.xbit14.q)={vdd*1} v(xcol2.xbit14.qb)={vdd*0} v(xcol2.xbit15.q)={vdd*1} v(xcol2.xbit15.qb)={vdd*0}
.ic v(xcol3.xbit0.q)={vdd*0} v(xcol3.xbit0.qb)={vdd*1} v(xcol3.xbit1.q)={vdd*0} v(xcol3.xbit1.qb)={vdd*1} v(xcol3.xbit2.q)={vdd*0} v(xcol3.xbit2.qb)={vdd*1} v(xcol3.xbit3.q)={vdd*0} v(xcol3.xbit3.qb)={vdd*1}
.ic v(xcol3.xbit4.q)={vdd*0} v(xcol3.xbit4.qb)={vdd*1} v(xcol3.xbit5.q)={vdd*0} v(xcol3.xbit5.qb)={vdd*1} v(xcol3.xbit6.q)={vdd*0} v(xcol3.xbit6.qb)={vdd*1} v(xcol3.xbit7.q)={vdd*0} v(xcol3.xbit7.qb)={vdd*1}
.ic v(xcol3.xbit8.q)={vdd*1} v(xcol3.xbit8.qb)={vdd*0} v(xcol3.xbit9.q)={vdd*1} v(xcol3.xbit9.qb)={vdd*0} v(xcol3.xbit10.q)={vdd*1} v(xcol3.xbit10.qb)={vdd*0} v(xcol3.xbit11.q)={vdd*1} v(xcol3.xbit11.qb)={vdd*0}
.ic v(xcol3.xbit12.q)={vdd*1} v(xcol3.xbit12.qb)={vdd*0} v(xcol3.xbit13.q)={vdd*1} v(xcol3.xbit13.qb)={vdd*0} v(xcol3.xbit14.q)={vdd*1} v(xcol3.xbit14.qb)={vdd*0} v(xcol3.xbit15.q)={vdd*1} v(xcol3.xbit15.qb)={vdd*0}

.control
save xtim.rwl_low xtim.rwl_late xtim.pre_x xtim.ok_n xtim.pre_ready xtim.idle xtim.block xtim.arm xtim.wlen_a xdout0.state xdout0.state_n xdout0.set_n xdout0.reset_n out0 outb0 out1 outb1 xtim.sae_x xtim.sae_on xtim.sae_n xtim.sae_enable xtim.atp_n xtim.sae_keep a0 a1 a2 a3 atp wlen sae strobe pre_n rwl rbl trip q0 q1 q2 q3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ xcol0.bl xcol0.blb xcol1.bl xcol1.blb xcol2.bl xcol2.blb xcol3.bl xcol3.blb
tran 5p 58n 0 20p
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply

* Q at the end of each read: words 0, 15, 6, 13, 13 after the write, 8, 5, and 9 after the restarts
set checks = ( 5.9n 11.9n 17.9n 23.9n 29.9n 35.9n 41.9n 57.9n )
set words = ( 0 15 6 13 13 8 5 9 )
let q_errors = 0
foreach i 1 2 3 4 5 6 7 8
  let word = $words[$i]
  meas tran level0 find v(q0) at=$checks[$i]
  meas tran level1 find v(q1) at=$checks[$i]
  meas tran level2 find v(q2) at=$checks[$i]
  meas tran level3 find v(q3) at=$checks[$i]
  let read = (level0 gt half) + 2*(level1 gt half) + 4*(level2 gt half) + 8*(level3 gt half)
  let q_errors = q_errors + (read ne word)
end

* the read of word 15: wordline to SAE, and the smallest split at SAE
let t_wl = -1
let t_sae = -1
meas tran t_wl when v(wl15)=$&half rise=1 td=6n
meas tran t_sae when v(sae)=$&half rise=1 td=6n
let lost = (t_wl eq -1) + (t_sae eq -1)
if lost gt 0
  echo "wl_to_sae_ns = failed"
  echo "split_mv = failed"
else
  let wl_to_sae_ns = 1e9*(t_sae - t_wl)
  meas tran bl0 find v(xcol0.bl) at=t_sae
  meas tran blb0 find v(xcol0.blb) at=t_sae
  meas tran bl1 find v(xcol1.bl) at=t_sae
  meas tran blb1 find v(xcol1.blb) at=t_sae
  meas tran bl2 find v(xcol2.bl) at=t_sae
  meas tran blb2 find v(xcol2.blb) at=t_sae
  meas tran bl3 find v(xcol3.bl) at=t_sae
  meas tran blb3 find v(xcol3.blb) at=t_sae
  let splits = vector(4)
  let splits[0] = bl0 - blb0
  let splits[1] = bl1 - blb1
  let splits[2] = bl2 - blb2
  let splits[3] = bl3 - blb3
  let split_mv = 1000*vecmin(splits)
  print wl_to_sae_ns split_mv
end

* precharge on while a wordline or the replica wordline is above 10 percent, after CLAMP
let n = length(time)
let open = (v(wl0) gt low) + (v(wl1) gt low) + (v(wl2) gt low) + (v(wl3) gt low) + (v(wl4) gt low) + (v(wl5) gt low) + (v(wl6) gt low) + (v(wl7) gt low) + (v(wl8) gt low) + (v(wl9) gt low) + (v(wl10) gt low) + (v(wl11) gt low) + (v(wl12) gt low) + (v(wl13) gt low) + (v(wl14) gt low) + (v(wl15) gt low) + (v(rwl) gt low)
let x = (v(pre_n) lt half)*(open gt 0)*(time gt 1.5e-9)
let pre_overlap_ps = mean(x[1,n-1]*(time[1,n-1] - time[0,n-2]))*(n-1)*1e12
print q_errors pre_overlap_ps

set wr_singlescale
set wr_vecnames
wrdata read_path.txt v(xtim.rwl_low) v(xtim.rwl_late) v(xtim.pre_x) v(xtim.ok_n) v(xtim.pre_ready) v(xtim.idle) v(xtim.block) v(xtim.arm) v(xtim.wlen_a) v(xdout0.state) v(xdout0.state_n) v(xdout0.set_n) v(xdout0.reset_n) v(out0) v(outb0) v(out1) v(outb1) v(xtim.sae_x) v(xtim.sae_on) v(xtim.sae_n) v(xtim.sae_enable) v(xtim.atp_n) v(xtim.sae_keep) v(atp) v(wlen) v(sae) v(strobe) v(pre_n) v(rwl) v(rbl) v(trip) v(q0) v(q1) v(q2) v(q3) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(a0) v(a1) v(a2) v(a3) v(xcol0.bl) v(xcol0.blb) v(xcol1.bl) v(xcol1.blb) v(xcol2.bl) v(xcol2.blb) v(xcol3.bl) v(xcol3.blb)
.endc
.end
