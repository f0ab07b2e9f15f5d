* sense amplifier input offset, one mismatch sample

.param dv=0
.param bl_drop={max(0, -dv)}
.param blb_drop={max(0, dv)}

vsup vvdd 0 dc {vdd}

* bitlines settle at the trial differential, then sense enable rises
vbl bl_drive 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd - bl_drop})
vblb blb_drive 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd - blb_drop})
rbl bl_drive bl 5k
rblb blb_drive blb 5k
cbl bl 0 12f
cblb blb 0 12f
vsae sae_drive 0 pwl(0 0 0.8n 0 0.9n {vdd})
rsae sae_drive sae 100

xsa bl blb sae out outb vvdd 0 senseamp

* dout inputs
cout out 0 2f
coutb outb 0 2f

.csparam vsupply={vdd}

.control
set noaskquit
let settled = 0.5 * vsupply

* bracket first; bitline differential in volts
set low = -0.1
set high = 0.1
set found = 1

alterparam dv = $low
reset
tran 2p 1.4n
let decision = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
if decision > -settled
  set found = 0
end

alterparam dv = $high
reset
tran 2p 1.4n
let decision = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
if decision < settled
  set found = 0
end

* bisection, ten steps of a fixed count
if $found = 1
  repeat 10
    let trial = ($low + $high) / 2
    set middle = "$&trial"
    alterparam dv = $middle
    reset
    tran 2p 1.4n
    let decision = v(out)[length(v(out)) - 1] - v(outb)[length(v(outb)) - 1]
    if decision > 0
      set high = $middle
    else
      set low = $middle
    end
  end
  let offset_mv = 500 * ($low + $high)
  print offset_mv
else
  echo "search failed: the outputs do not flip inside the bracket"
end
rusage
quit
.endc

.end
