* read static noise margin of the bitcell

* read condition
vsup vdda 0 dc {vdd}
vword wl 0 dc {vdd}
vbit bl 0 dc {vdd}
vbitb blb 0 dc {vdd}

* one copy per half of the butterfly
xforward bl blb wl vdda 0 bitcell
xreverse bl blb wl vdda 0 bitcell
vq xforward.q 0 dc 0
vqb xreverse.qb 0 dc 0

.csparam vsweep={vdd}

.control
set wr_singlescale
set noaskquit
dc vq 0 $&vsweep 2m
wrdata rsnm_forward.txt v(xforward.qb)
dc vqb 0 $&vsweep 2m
wrdata rsnm_reverse.txt v(xreverse.q)
rusage
quit
.endc

.end
