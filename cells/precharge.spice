* bitline precharge and equaliser, on while PRE_N is low
.subckt precharge BL BLB PRE_N VVDD

* pull-up
XMP1 BL PRE_N VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ restores a 12 fF bitline well inside the precharge window
XMP2 BLB PRE_N VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ restores a 12 fF bitline well inside the precharge window

* equaliser
XMP3 BL PRE_N BLB VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as the pull-ups, equalises a full write swing in the same window

.ends precharge
