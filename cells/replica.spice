* replica bitline: 16 cell positions, three of them pulling while RWL is open
.subckt replica RWL PRE_N RBL TRIP VDDA VVDD VSS

* replica cells, qb tied high so that each pulls RBL as a cell reading 0
XMA0 RBL RWL q0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMN0 q0 VDDA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ the bitcell's pull-down
XMA1 RBL RWL q1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMN1 q1 VDDA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ the bitcell's pull-down
XMA2 RBL RWL q2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMN2 q2 VDDA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ the bitcell's pull-down

* idle cells, each holding 1 so that it draws no current from RBL
XMA3 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA4 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA5 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA6 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA7 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA8 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA9 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA10 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA11 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA12 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA13 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA14 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device
XMA15 RBL VSS VDDA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ the bitcell's access device

* wordline load, as the access gates of 16 columns
XMG0 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG1 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG2 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG3 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG4 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG5 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG6 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG7 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG8 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG9 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG10 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG11 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG12 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG13 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG14 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG15 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG16 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG17 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG18 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG19 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG20 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG21 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG22 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG23 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG24 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG25 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG26 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG27 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device
XMG28 VSS RWL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate of an access device

* precharge, as a data column's pull-up and equaliser
XMP1 RBL PRE_N VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ the precharge pull-up
XMP2 RBL PRE_N VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ in place of the equaliser

* sense amplifier and write driver loads
* one side of a sense amplifier with SAE low, its other sense node held at VVDD
* The latch nmos and the tail are left out, which leaves RBL a little lighter than a data bitline.
XMP3 sense VSS RBL VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ the isolation device, on as before SAE
XMP4 sense VVDD VVDD VVDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ the latch pmos on this side
XMP5 VVDD sense VVDD VVDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ the latch pmos on the other side
XMP6 VVDD sense VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ the output latch's buffer pmos
XMN6 VSS sense VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ the output latch's buffer nmos
XMN7 RBL VSS VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ the write driver's pull-down, off

* trip inverter, about half the supply
XMP10 TRIP RBL VVDD VVDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=4.16u ps=4.16u $ drives the line back to the timing block, trips near half the supply
XMN10 TRIP RBL VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the line back to the timing block, trips near half the supply

.ends replica
