* melwake column: write margin, write data latch and read disturb
* run with a corner header and the cells in front, e.g. cat header.sp cells/*.spice THIS > run.sp

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wlen sae wen d out outb vdda vvdd 0 column

* timing as the macro drives it, stretched with the corner
* The corner is known here by its supply only, so sf_hot takes the ss_cold stretch and fs_cold
* the ff_hot one. The wordline of a latch cycle stays open 0.55 ns after WLEN falls, the longest
* the row decoder allows.
.param scale={vdd < 1.1 ? 1.6 : (vdd > 1.3 ? 0.75 : 1)}
.param window={1.3n*scale} period={3n*scale} first={1.5n*scale}
.param wordline_delay={0.25n*scale} sae_delay={0.65n*scale} sae_width={0.7n*scale} wen_delay={40p*scale}
.param pre_delay={0.18n*scale} pre_lead={0.11n*scale} linger=0.55n late=0.1n setup={0.5n*scale}
.param start0={first} start1={first+period} start2={first+2*period} start3={first+3*period}
.param start4={first+4*period} start5={first+5*period} start6={first+6*period} start7={first+7*period}
.param start8={first+8*period} start9={first+9*period} stop={first+10*period}
.csparam supply={vdd}
.csparam first={first}
.csparam period={period}
.csparam window={window}
.csparam stop={stop}

* supplies
Vref vref 0 {vdd}
Vdda vdda 0 {vdd}
Vvvdd vvdd 0 {vdd}

* cycles: write 1 to cell 0, write 0 to cell 1, read both, latch writes to cells 2 and 3, read both,
* then reads of cells 4 and 5 as loaded
Vwlen wlen_src 0 pulse(0 {vdd} {start0-40p} 80p 80p {window-80p} {period})
Vpre pre_src 0 pulse(0 {vdd} {start0+pre_delay-40p} 80p 80p {window-pre_delay-pre_lead-80p} {period})
Vwen wen_src 0 pwl(0 0
+ {start0+wen_delay-40p} 0 {start0+wen_delay+40p} {vdd} {start0+window+wen_delay-40p} {vdd} {start0+window+wen_delay+40p} 0
+ {start1+wen_delay-40p} 0 {start1+wen_delay+40p} {vdd} {start1+window+wen_delay-40p} {vdd} {start1+window+wen_delay+40p} 0
+ {start4+wen_delay-40p} 0 {start4+wen_delay+40p} {vdd} {start4+window+wen_delay-40p} {vdd} {start4+window+wen_delay+40p} 0
+ {start5+wen_delay-40p} 0 {start5+wen_delay+40p} {vdd} {start5+window+wen_delay-40p} {vdd} {start5+window+wen_delay+40p} 0)
Vsae sae_src 0 pwl(0 0
+ {start2+sae_delay-40p} 0 {start2+sae_delay+40p} {vdd} {start2+sae_delay+sae_width-40p} {vdd} {start2+sae_delay+sae_width+40p} 0
+ {start3+sae_delay-40p} 0 {start3+sae_delay+40p} {vdd} {start3+sae_delay+sae_width-40p} {vdd} {start3+sae_delay+sae_width+40p} 0
+ {start6+sae_delay-40p} 0 {start6+sae_delay+40p} {vdd} {start6+sae_delay+sae_width-40p} {vdd} {start6+sae_delay+sae_width+40p} 0
+ {start7+sae_delay-40p} 0 {start7+sae_delay+40p} {vdd} {start7+sae_delay+sae_width-40p} {vdd} {start7+sae_delay+sae_width+40p} 0
+ {start8+sae_delay-40p} 0 {start8+sae_delay+40p} {vdd} {start8+sae_delay+sae_width-40p} {vdd} {start8+sae_delay+sae_width+40p} 0
+ {start9+sae_delay-40p} 0 {start9+sae_delay+40p} {vdd} {start9+sae_delay+sae_width-40p} {vdd} {start9+sae_delay+sae_width+40p} 0)

* D moves 0.1 ns after the wordline opens in both latch cycles
Vd d_src 0 pwl(0 {vdd} {start1-setup-40p} {vdd} {start1-setup+40p} 0
+ {start4-setup-40p} 0 {start4-setup+40p} {vdd}
+ {start4+wordline_delay+late-40p} {vdd} {start4+wordline_delay+late+40p} 0
+ {start5+wordline_delay+late-40p} 0 {start5+wordline_delay+late+40p} {vdd})

* wordlines
Vwl0 wl0_src 0 pwl(0 0
+ {start0+wordline_delay-40p} 0 {start0+wordline_delay+40p} {vdd} {start0+window+wordline_delay-40p} {vdd} {start0+window+wordline_delay+40p} 0
+ {start2+wordline_delay-40p} 0 {start2+wordline_delay+40p} {vdd} {start2+window+wordline_delay-40p} {vdd} {start2+window+wordline_delay+40p} 0)
Vwl1 wl1_src 0 pwl(0 0
+ {start1+wordline_delay-40p} 0 {start1+wordline_delay+40p} {vdd} {start1+window+wordline_delay-40p} {vdd} {start1+window+wordline_delay+40p} 0
+ {start3+wordline_delay-40p} 0 {start3+wordline_delay+40p} {vdd} {start3+window+wordline_delay-40p} {vdd} {start3+window+wordline_delay+40p} 0)
Vwl2 wl2_src 0 pwl(0 0
+ {start4+wordline_delay-40p} 0 {start4+wordline_delay+40p} {vdd} {start4+window+linger-40p} {vdd} {start4+window+linger+40p} 0
+ {start6+wordline_delay-40p} 0 {start6+wordline_delay+40p} {vdd} {start6+window+wordline_delay-40p} {vdd} {start6+window+wordline_delay+40p} 0)
Vwl3 wl3_src 0 pwl(0 0
+ {start5+wordline_delay-40p} 0 {start5+wordline_delay+40p} {vdd} {start5+window+linger-40p} {vdd} {start5+window+linger+40p} 0
+ {start7+wordline_delay-40p} 0 {start7+wordline_delay+40p} {vdd} {start7+window+wordline_delay-40p} {vdd} {start7+window+wordline_delay+40p} 0)
Vwl4 wl4_src 0 pwl(0 0
+ {start8+wordline_delay-40p} 0 {start8+wordline_delay+40p} {vdd} {start8+window+wordline_delay-40p} {vdd} {start8+window+wordline_delay+40p} 0)
Vwl5 wl5_src 0 pwl(0 0
+ {start9+wordline_delay-40p} 0 {start9+wordline_delay+40p} {vdd} {start9+window+wordline_delay-40p} {vdd} {start9+window+wordline_delay+40p} 0)

* drivers, 100 ohm each
Rwlen wlen_src wlen 100
Rpre pre_src pre_n 100
Rwen wen_src wen 100
Rsae sae_src sae 100
Rd d_src d 100
Rwl0 wl0_src wl0 100
Rwl1 wl1_src wl1 100
Rwl2 wl2_src wl2 100
Rwl3 wl3_src wl3 100
Rwl4 wl4_src wl4 100
Rwl5 wl5_src wl5 100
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

* loads of the other 15 columns, the decoder and the dout latch
Cwlen wlen 0 70f
Cpre pre_n 0 60f
Cwen wen 0 80f
Csae sae 0 90f
Cwl0 wl0 0 9f
Cwl1 wl1 0 9f
Cwl2 wl2 0 9f
Cwl3 wl3 0 9f
Cwl4 wl4 0 9f
Cwl5 wl5 0 9f
Cout out 0 3f
Coutb outb 0 3f

* cells 1, 3, 5 and the odd unused cells hold 1, the others 0, bitlines start at 0 V
.ic v(xdut.bl)=0 v(xdut.blb)=0
+ v(xdut.xbit0.q)=0 v(xdut.xbit0.qb)={vdd} v(xdut.xbit1.q)={vdd} v(xdut.xbit1.qb)=0
+ v(xdut.xbit2.q)=0 v(xdut.xbit2.qb)={vdd} v(xdut.xbit3.q)={vdd} v(xdut.xbit3.qb)=0
+ v(xdut.xbit4.q)=0 v(xdut.xbit4.qb)={vdd} v(xdut.xbit5.q)={vdd} v(xdut.xbit5.qb)=0
+ v(xdut.xbit6.q)=0 v(xdut.xbit6.qb)={vdd} v(xdut.xbit7.q)={vdd} v(xdut.xbit7.qb)=0
+ v(xdut.xbit8.q)=0 v(xdut.xbit8.qb)={vdd} v(xdut.xbit9.q)={vdd} v(xdut.xbit9.qb)=0
+ v(xdut.xbit10.q)=0 v(xdut.xbit10.qb)={vdd} v(xdut.xbit11.q)={vdd} v(xdut.xbit11.qb)=0
+ v(xdut.xbit12.q)=0 v(xdut.xbit12.qb)={vdd} v(xdut.xbit13.q)={vdd} v(xdut.xbit13.qb)=0
+ v(xdut.xbit14.q)=0 v(xdut.xbit14.qb)={vdd} v(xdut.xbit15.q)={vdd} v(xdut.xbit15.qb)=0

.control
save wlen sae wl0 wl1 wl2 wl3 wl4 wl5 out outb xdut.bl xdut.blb
+ xdut.xbit0.q xdut.xbit0.qb xdut.xbit1.q xdut.xbit1.qb xdut.xbit2.q xdut.xbit2.qb
+ xdut.xbit3.q xdut.xbit3.qb xdut.xbit4.q xdut.xbit4.qb xdut.xbit5.q xdut.xbit5.qb
+ xdut.xbit6.q xdut.xbit6.qb xdut.xbit7.q xdut.xbit7.qb xdut.xbit8.q xdut.xbit8.qb
+ xdut.xbit9.q xdut.xbit9.qb xdut.xbit10.q xdut.xbit10.qb xdut.xbit11.q xdut.xbit11.qb
+ xdut.xbit12.q xdut.xbit12.qb xdut.xbit13.q xdut.xbit13.qb xdut.xbit14.q xdut.xbit14.qb
+ xdut.xbit15.q xdut.xbit15.qb
tran 5p $&stop
let half = supply/2
let half_window = window/2
let bl_diff = v(xdut.bl) - v(xdut.blb)
let out_diff = v(out) - v(outb)
let out_split = abs(out_diff)

* one entry a cycle: case, cell, kind (0 read, 1 write, 2 latch write) and the bit expected after it
set groups = ( 1 1 1 1 2 2 2 2 3 3 )
set cells = ( 0 1 0 1 2 3 2 3 4 5 )
set kinds = ( 1 1 0 0 2 2 0 0 0 0 )
set bits = ( 1 0 1 0 1 0 1 0 0 1 )
let write_errors = 0
let latch_errors = 0
let disturb_errors = 0
let t_flip = 0
let t_split = 0
let diff_min = 10
let bump_max = 0
let hold_min = 10
let lost_t_flip_ns = 0
let lost_bl_diff_mv = 0
let lost_sa_split_ns = 0

foreach i 1 2 3 4 5 6 7 8 9 10
  let begin = first + ($i - 1)*period
  let from = begin - 0.1e-9
  let group = $groups[$i]
  let sign = 2*$bits[$i] - 1
  let cell = v(xdut.xbit$cells[$i].q) - v(xdut.xbit$cells[$i].qb)
  let bad = 0

  if $kinds[$i] = 0
    * the cell must keep its bit through the read, and the amplifier must resolve it
    let inside = (time ge from) * (time le begin + period - 0.2e-9)
    let bad = bad + (vecmin(sign*cell*inside + 10*(1 - inside)) lt 0)
    if $bits[$i] = 1
      let bump = vecmax(v(xdut.xbit$cells[$i].qb)*inside)
    else
      let bump = vecmax(v(xdut.xbit$cells[$i].q)*inside)
    end
    if bump gt bump_max
      let bump_max = bump
    end
    let t_sense = -1
    meas tran t_sense when v(sae)=$&half rise=1 td=$&from
    let diff = 0
    let resolved = 0
    let split = -1
    if t_sense gt 0
      let t_after = t_sense + period/6
      meas tran diff find bl_diff at=$&t_sense
      meas tran resolved find out_diff at=$&t_after
      meas tran split trig v(sae) val=$&half rise=1 td=$&from targ out_split val=$&half rise=1 td=$&from
    end
    let lost_bl_diff_mv = lost_bl_diff_mv + (t_sense eq -1)
    let lost_sa_split_ns = lost_sa_split_ns + (split eq -1)
    if split gt t_split
      let t_split = split
    end
    let diff = sign*diff
    if diff lt diff_min
      let diff_min = diff
    end
    let bad = bad + (diff le 0) + (sign*resolved lt half) + (split lt 0)
  else
    * the cell must flip within half the wordline window and hold its new bit
    let flip = -1
    meas tran flip trig v(wl$cells[$i]) val=$&half rise=1 td=$&from targ cell val=0 cross=1 td=$&from
    let bad = bad + (flip lt 0) + (flip gt half_window)
    let lost_t_flip_ns = lost_t_flip_ns + (flip eq -1)
    if flip gt t_flip
      let t_flip = flip
    end
    let closed = begin + window
    let after = 0
    meas tran after find cell at=$&closed
    let bad = bad + (sign*after lt half)
    if $kinds[$i] = 2
      * D reaches the driver once WLEN and WEN fall, with the wordline still open
      let inside = (time ge closed) * (time le begin + period - 0.2e-9)
      let hold = vecmin(sign*cell*inside + 10*(1 - inside))
      if hold lt hold_min
        let hold_min = hold
      end
      let bad = bad + (hold lt 0)
    end
  end

  let bad = (bad gt 0)
  let write_errors = write_errors + bad*(group eq 1)
  let latch_errors = latch_errors + bad*(group eq 2)
  let disturb_errors = disturb_errors + bad*(group eq 3)
end

* the cells read as loaded and those never opened end with their bits
set others = ( 4 5 6 7 8 9 10 11 12 13 14 15 )
set finals = ( 0 1 0 1 0 1 0 1 0 1 0 1 )
foreach j 1 2 3 4 5 6 7 8 9 10 11 12
  let sign = 2*$finals[$j] - 1
  let last = v(xdut.xbit$others[$j].q)[length(time) - 1] - v(xdut.xbit$others[$j].qb)[length(time) - 1]
  let disturb_errors = disturb_errors + (sign*last lt half)
end

let t_flip_ns = 1e9*t_flip
let half_window_ns = 1e9*half_window
let sa_split_ns = 1e9*t_split
let bl_diff_mv = 1e3*diff_min
let read_bump_mv = 1e3*bump_max
let latch_hold_mv = 1e3*hold_min
let errors = write_errors + latch_errors + disturb_errors
let lost_half_window_ns = 0
let lost_read_bump_mv = 0
let lost_latch_hold_mv = 0

* a figure that rests on a measure that found nothing prints as failed, not as its start value
foreach figure t_flip_ns half_window_ns bl_diff_mv sa_split_ns read_bump_mv latch_hold_mv
  let lost = lost_$figure
  if lost gt 0
    echo "$figure = failed"
  else
    print $figure
  end
end
print write_errors latch_errors disturb_errors errors
.endc
.end
