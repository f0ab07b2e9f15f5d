melwake column: wordline to sense decision in a read of one cell

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wlen sae wen d out outb vdda vvdd 0 column

* wordline to SAE as the timing block's budget, stretched with the corner
* The corner is known here by its supply only: 0.35 ns at 1.2 V, 0.56 ns at 1.08 V, 0.26 ns at 1.32 V.
.param scale={vdd < 1.1 ? 1.6 : (vdd > 1.3 ? 0.75 : 1)}
.param t_pre=2n t_wl=2.2n edge=80p
.param t_sae={t_wl + 0.35n*scale}
.param t_stop={t_sae + 1.5n}
.csparam supply={vdd}
.csparam t_pre={t_pre}
.csparam t_wl={t_wl}
.csparam t_stop={t_stop}

* supplies
Vdda vdda 0 {vdd}
Vvvdd vvdd 0 {vdd}

* precharge from 0 V until just before the wordline, then word 0 and SAE
* The wordline closes as SAE fires, as in a read of the macro.
Vpre pre_src 0 pwl(0 0 {t_pre} 0 {t_pre+edge} {vdd})
Vwl0 wl0_src 0 pwl(0 0 {t_wl} 0 {t_wl+edge} {vdd} {t_sae} {vdd} {t_sae+edge} 0)
Vwlen wlen_src 0 pwl(0 0 {t_wl} 0 {t_wl+edge} {vdd} {t_sae} {vdd} {t_sae+edge} 0)
Vsae sae_src 0 pwl(0 0 {t_sae} 0 {t_sae+edge} {vdd})
Vwen wen 0 0
Vd d 0 0

* drivers, 100 ohm each
Rpre pre_src pre_n 100
Rwl0 wl0_src wl0 100
Rwlen wlen_src wlen 100
Rsae sae_src sae 100
Vwl1 wl1 0 0
Vwl2 wl2 0 0
Vwl3 wl3 0 0
Vwl4 wl4 0 0
Vwl5 wl5 0 0
Vwl6 wl6 0 0
Vwl7 wl7 0 0
Vwl8 wl8 0 0
Vwl9 wl9 0 0
Vwl10 wl10 0 0
Vwl11 wl11 0 0
Vwl12 wl12 0 0
Vwl13 wl13 0 0
Vwl14 wl14 0 0
Vwl15 wl15 0 0

* the dout input gates on each sense node
XMPout vvdd out vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMNout 0 out 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMPoutb vvdd outb vvdd vvdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMNoutb 0 outb 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* cell 0 holds 0 and is read, the others alternate, bitlines and sense nodes start at 0 V
.ic v(xdut.bl)=0 v(xdut.blb)=0 v(out)=0 v(outb)=0
+ v(xdut.xbit0.q)=0 v(xdut.xbit0.qb)={vdd} v(xdut.xbit1.q)={vdd} v(xdut.xbit1.qb)=0
+ v(xdut.xbit2.q)=0 v(xdut.xbit2.qb)={vdd} v(xdut.xbit3.q)={vdd} v(xdut.xbit3.qb)=0
+ v(xdut.xbit4.q)=0 v(xdut.xbit4.qb)={vdd} v(xdut.xbit5.q)={vdd} v(xdut.xbit5.qb)=0
+ v(xdut.xbit6.q)=0 v(xdut.xbit6.qb)={vdd} v(xdut.xbit7.q)={vdd} v(xdut.xbit7.qb)=0
+ v(xdut.xbit8.q)=0 v(xdut.xbit8.qb)={vdd} v(xdut.xbit9.q)={vdd} v(xdut.xbit9.qb)=0
+ v(xdut.xbit10.q)=0 v(xdut.xbit10.qb)={vdd} v(xdut.xbit11.q)={vdd} v(xdut.xbit11.qb)=0
+ v(xdut.xbit12.q)=0 v(xdut.xbit12.qb)={vdd} v(xdut.xbit13.q)={vdd} v(xdut.xbit13.qb)=0
+ v(xdut.xbit14.q)=0 v(xdut.xbit14.qb)={vdd} v(xdut.xbit15.q)={vdd} v(xdut.xbit15.qb)=0
+ v(xdut.xwritedrv.data)=0 v(xdut.xwritedrv.data_n)={vdd}

.control
save wl0 sae pre_n out outb xdut.bl xdut.blb xdut.xbit0.q xdut.xbit0.qb
tran 2p $&t_stop
let half = supply/2
let high = 0.95*supply
let split = v(outb) - v(out)
let bl_split = v(xdut.blb) - v(xdut.bl)
let bitline_low = (v(xdut.bl) lt v(xdut.blb))*v(xdut.bl) + (v(xdut.bl) ge v(xdut.blb))*v(xdut.blb)

* precharge from 0 V: both bitlines at 95% of the supply
let t_restore = -1
meas tran t_restore when bitline_low=$&high rise=1
let restore_ns = 1e9*t_restore

* split at SAE and the decision, which must be the cell's 0 (OUT low)
let t_word = -1
let t_sense = -1
let t_decide = -1
meas tran t_word when v(wl0)=$&half rise=1
meas tran t_sense when v(sae)=$&half rise=1
meas tran t_decide when split=$&half rise=1 td=$&t_word
let at_sense = 0
if t_sense gt 0
  meas tran at_sense find bl_split at=$&t_sense
end
let bl_split_mv = 1e3*at_sense
let settled = split[length(time) - 1]
let kept = v(xdut.xbit0.qb)[length(time) - 1] - v(xdut.xbit0.q)[length(time) - 1]
let errors = (settled lt 0.8*supply) + (kept lt half) + (t_decide lt 0) + (t_sense lt 0)
let wl_to_decision_ns = 1e9*(t_decide - t_word)

* a figure that rests on a measure that found nothing prints as failed
if (errors gt 0) or (t_word lt 0)
  echo "wl_to_decision_ns = failed"
  echo "bl_split_mv = failed"
else
  print wl_to_decision_ns bl_split_mv
end
if t_restore lt 0
  echo "restore_ns = failed"
else
  print restore_ns
end
print errors
.endc
.end
