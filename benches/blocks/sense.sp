* sense amplifier into dout: SAE to Q with a 100 mV bitline split
* run with a corner header and the cells in front, e.g. cat header.sp cells/senseamp.spice
* cells/dout.spice THIS > run.sp
*
* The bitlines are ideal sources here, so kickback into a 12 fF bitline is left out.
* Each instance first reads the opposite value with a 300 mV split, then its own with 100 mV:
* r reads a 1 (rising Q), f reads a 0 (falling Q).

.csparam supply={vdd}

vvvdd vvdd 0 {vdd}
vclamp clamp 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

* SAE from a driver as strong as the timing block's, 50 ps edges
vsae sae 0 pwl(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0)

* bitlines
vblr blr 0 pwl(0 {vdd-0.3} 4n {vdd-0.3} 4.1n {vdd})
vblbr blbr 0 pwl(0 {vdd} 4n {vdd} 4.1n {vdd-0.1})
vblf blf 0 pwl(0 {vdd} 4n {vdd} 4.1n {vdd-0.1})
vblbf blbf 0 pwl(0 {vdd-0.3} 4n {vdd-0.3} 4.1n {vdd})

xsar blr blbr sae outr outbr vvdd 0 senseamp
xdoutr outr outbr clamp qr vvdd 0 dout
cqr qr 0 10f
xsaf blf blbf sae outf outbf vvdd 0 senseamp
xdoutf outf outbf clamp qf vvdd 0 dout
cqf qf 0 10f

.control
save sae qr qf outr outbr outf outbf
tran 2p 7n
let half = supply/2
let q90 = 0.9*supply
let q10 = 0.1*supply
meas tran sae_to_q_rise trig v(sae) val=$&half rise=2 targ v(qr) val=$&q90 rise=1 td=5n
meas tran sae_to_q_fall trig v(sae) val=$&half rise=2 targ v(qf) val=$&q10 fall=1 td=5n
let sae_to_q_rise_ns = sae_to_q_rise*1e9
let sae_to_q_fall_ns = sae_to_q_fall*1e9
print sae_to_q_rise_ns sae_to_q_fall_ns
.endc
.end
