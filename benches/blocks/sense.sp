* sense amplifier into dout: SAE to Q with a 100 mV split on floating bitlines
* run with signoff sim on a block configuration that lists precharge, senseamp and dout
*
* Each instance first reads the opposite value with a 300 mV split, then its own with 100 mV:
* r reads a 1 (rising Q), f reads a 0 (falling Q). The bitlines float from the precharge cell,
* and the split is coupled in after precharge ends. STROBE follows SAE by {regen}.

.param regen=0.15n
.param big=0.3 small=0.1
.csparam supply={vdd}

vvvdd vvdd 0 {vdd}
vclamp clamp 0 pwl(0 {vdd} 0.3n {vdd} 0.4n 0)

* precharge off from 0.5 ns and 3.5 ns, on again 0.3 ns after SAE
vpre pre_n 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.3n {vdd} 1.35n 0 3.5n 0 3.55n {vdd} 4.3n {vdd} 4.35n 0)

* SAE and STROBE through the resistance of their drivers, 50 ps edges
vsae sae_drive 0 pwl(0 0 1n 0 1.05n {vdd} 1.6n {vdd} 1.65n 0 4n 0 4.05n {vdd} 4.6n {vdd} 4.65n 0)
rsae sae_drive sae 100
vstrobe strobe_drive 0 pwl(0 0 {1n+regen} 0 {1.05n+regen} {vdd} 1.55n {vdd} 1.6n 0
+ {4n+regen} 0 {4.05n+regen} {vdd} 4.55n {vdd} 4.6n 0)
rstrobe strobe_drive strobe 100

* split sources: the bitline named in the step falls by about the step before SAE
.param scale=4
vkick_big kick_big 0 pwl(0 0 0.6n 0 0.8n {-big*scale} 1.4n {-big*scale} 1.5n 0)
vkick_small kick_small 0 pwl(0 0 3.6n 0 3.8n {-small*scale} 4.4n {-small*scale} 4.5n 0)

* r: BL low first, then BLB low by 100 mV
xprer blr blbr pre_n vvdd precharge
cblr blr kick_big 6f
cblbr blbr kick_small 6f
cwr blr 0 2f
cwbr blbr 0 2f
xsar blr blbr sae outr outbr vvdd 0 senseamp
xdoutr outr outbr strobe clamp qr vvdd 0 dout
cqr qr 0 10f

* f: BLB low first, then BL low by 100 mV
xpref blf blbf pre_n vvdd precharge
cblf blf kick_small 6f
cblbf blbf kick_big 6f
cwf blf 0 2f
cwbf blbf 0 2f
xsaf blf blbf sae outf outbf vvdd 0 senseamp
xdoutf outf outbf strobe clamp qf vvdd 0 dout
cqf qf 0 10f

.control
save sae strobe qr qf outr outbr outf outbf blr blbr blf blbf
tran 2p 6n
let half = supply/2
let q90 = 0.9*supply
let q10 = 0.1*supply
let t_rise = -1
let t_fall = -1
let t_split_r = -1
let t_split_f = -1
let t_sae = -1
meas tran t_sae when v(sae)=$&half rise=2
meas tran t_rise trig v(sae) val=$&half rise=2 targ v(qr) val=$&q90 rise=1 td=3n
meas tran t_fall trig v(sae) val=$&half rise=2 targ v(qf) val=$&q10 fall=1 td=3n
meas tran t_split_r trig v(sae) val=$&half rise=2 targ v(outbr) val=$&q10 fall=1 td=3n
meas tran t_split_f trig v(sae) val=$&half rise=2 targ v(outf) val=$&q10 fall=1 td=3n
meas tran split_r find v(blr) at=t_sae
meas tran split_rb find v(blbr) at=t_sae
meas tran bl_before find v(blr) at=3.95n
meas tran bl_lowest min v(blr) from=3.95n to=4.6n
meas tran out_dip min v(outr) from=3.95n to=4.6n
let split_mv = 1000*(split_r - split_rb)
let kick_mv = 1000*(bl_before - bl_lowest)
let dip_v = out_dip
let sae_to_q_rise_ns = t_rise*1e9
let sae_to_q_fall_ns = t_fall*1e9
let sae_to_split_ns = 1e9*((t_split_r gt t_split_f)*t_split_r + (t_split_r le t_split_f)*t_split_f)
let lost_sae_to_q_rise_ns = (t_rise eq -1) + (t_sae eq -1)
let lost_sae_to_q_fall_ns = (t_fall eq -1) + (t_sae eq -1)
let lost_sae_to_split_ns = (t_split_r eq -1) + (t_split_f eq -1) + (t_sae eq -1)
let lost_split_mv = (t_sae eq -1)
let lost_kick_mv = 0
let lost_dip_v = 0
foreach figure sae_to_q_rise_ns sae_to_q_fall_ns sae_to_split_ns split_mv kick_mv dip_v
  let lost = lost_$figure
  if lost gt 0
    echo "$figure = failed"
  else
    print $figure
  end
end

* Q after each read: low, high for r; high, low for f
meas tran qr1 find v(qr) at=2.9n
meas tran qr2 find v(qr) at=5.9n
meas tran qf1 find v(qf) at=2.9n
meas tran qf2 find v(qf) at=5.9n
let q_errors = (qr1 gt q10) + (qr2 lt q90) + (qf1 lt q90) + (qf2 gt q10)
print q_errors
.endc
.end
