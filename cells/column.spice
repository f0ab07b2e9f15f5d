* one bit of the array: 16 cells on a bitline pair with its periphery
.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WLEN SAE WEN D OUT OUTB VDDA VVDD VSS

* cells
xbit0 bl blb WL0 VDDA VSS bitcell
xbit1 bl blb WL1 VDDA VSS bitcell
xbit2 bl blb WL2 VDDA VSS bitcell
xbit3 bl blb WL3 VDDA VSS bitcell
xbit4 bl blb WL4 VDDA VSS bitcell
xbit5 bl blb WL5 VDDA VSS bitcell
xbit6 bl blb WL6 VDDA VSS bitcell
xbit7 bl blb WL7 VDDA VSS bitcell
xbit8 bl blb WL8 VDDA VSS bitcell
xbit9 bl blb WL9 VDDA VSS bitcell
xbit10 bl blb WL10 VDDA VSS bitcell
xbit11 bl blb WL11 VDDA VSS bitcell
xbit12 bl blb WL12 VDDA VSS bitcell
xbit13 bl blb WL13 VDDA VSS bitcell
xbit14 bl blb WL14 VDDA VSS bitcell
xbit15 bl blb WL15 VDDA VSS bitcell

* periphery
xprecharge bl blb PRE_N VVDD precharge
xsenseamp bl blb SAE OUT OUTB VVDD VSS senseamp
xwritedrv bl blb D WLEN WEN VVDD VSS writedrv

.ends column
