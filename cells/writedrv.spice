* write driver with a data latch, open while WLEN and WEN are both low
.subckt writedrv BL BLB D WLEN WEN VVDD VSS

* latch enable, high while WLEN and WEN are both low
XMP1 open_mid WLEN VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two in series, light load
XMP2 open WEN open_mid VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two in series, light load
XMN1 open WLEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, light load
XMN2 open WEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, light load
XMP3 open_n open VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ light load
XMN3 open_n open VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, light load

* input buffer
* D meets only gates here, so a pin left high in power-down cannot feed the collapsed rail
XMP9 d_n D VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ minimum pin load
XMN9 d_n D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum pin load
XMP14 d_buf d_n VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the transmission gate and overdrives the keeper
XMN14 d_buf d_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the transmission gate and overdrives the keeper

* input transmission gate
XMN4 d_buf open data VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes D into the latch within the open time
XMP4 d_buf open_n data VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ passes D into the latch within the open time

* storage
XMP5 data_n data VVDD VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the keeper and the gate driver
XMN5 data_n data VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the keeper and the gate driver
XMP6 hold_p open VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper, overdriven by the transmission gate
XMP7 data data_n hold_p VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak keeper, overdriven by the transmission gate
XMN7 data data_n hold_n VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overdriven by the transmission gate
XMN6 hold_n open_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, overdriven by the transmission gate

* gate drive for the pull-down of BLB
XMP8 data_p data_n VVDD VVDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the 1.5 um pull-down gate
XMN8 data_p data_n VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives the 1.5 um pull-down gate

* bitline pull-down pairs, enable at the bitline
XMN10 BL WEN bl_mid VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ two in series, flip the cell 0.09 ns after its wordline on the extracted column at ss_cold and sf_hot (column block bench, 2026-12-24)
XMN11 bl_mid data_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ two in series, flip the cell 0.09 ns after its wordline on the extracted column at ss_cold and sf_hot (column block bench, 2026-12-24)
XMN12 BLB WEN blb_mid VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ two in series, flip the cell 0.09 ns after its wordline on the extracted column at ss_cold and sf_hot (column block bench, 2026-12-24)
XMN13 blb_mid data_p VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ two in series, flip the cell 0.09 ns after its wordline on the extracted column at ss_cold and sf_hot (column block bench, 2026-12-24)

.ends writedrv
