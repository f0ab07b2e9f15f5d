* 6T cell, word on WL, data 1 with q high
.subckt bitcell BL BLB WL VDDA VSS

* access
XMA1 BL WL q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, weaker than the pull-down so a read cannot flip the cell
XMA2 BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, weaker than the pull-down so a read cannot flip the cell

* pull-down
XMN1 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twice the access width, 1.4 times its current at tt (dc, Vgs = Vds = 1.2 V, 2026-12-24), for read stability
XMN2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ twice the access width, 1.4 times its current at tt (dc, Vgs = Vds = 1.2 V, 2026-12-24), for read stability

* pull-up
XMP1 q qb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, so the access device wins a write
XMP2 qb q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, so the access device wins a write

.ends bitcell
