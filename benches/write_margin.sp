* bitline write margin of the bitcell: BL pulled down under an open wordline until the cell flips

* write condition, the cell holding 1 on q
vsup vdda 0 dc {vdd}
vword wl 0 dc {vdd}
vbit bl 0 dc {vdd}
vbitb blb 0 dc {vdd}

xcell bl blb wl vdda 0 bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0

.csparam vsweep={vdd}

.control
set noaskquit
dc vbit $&vsweep 0 -1m
let half = vsweep / 2
* the bitline level at which q falls through half the supply; a cell that never flips leaves
* the measure unset and the run fails
meas dc flip when v(xcell.q)=$&half fall=1
let write_margin_mv = flip * 1e3
echo "write_margin_mv = $&write_margin_mv"
rusage
quit
.endc

.end
