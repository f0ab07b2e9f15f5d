* bitline precharge and equaliser, on while PRE_N is low
.subckt precharge BL BLB PRE_N VVDD

* pull-up
XMP1 BL PRE_N VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ brings the bitline and its sense node (28 fF at tt, extracted) from 0 V to 95% in 0.54 ns at ss_cold (column_read, 2026-12-24)
XMP2 BLB PRE_N VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ brings the bitline and its sense node (28 fF at tt, extracted) from 0 V to 95% in 0.54 ns at ss_cold (column_read, 2026-12-24)

* equaliser
XMP3 BL PRE_N BLB VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as the pull-ups, equalises a full write swing in the same window

.ends precharge
