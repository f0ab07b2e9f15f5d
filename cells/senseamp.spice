* latch-type sense amplifier, isolated from the bitlines while SAE is high
.subckt senseamp BL BLB SAE OUT OUTB VVDD VSS

* isolation
* the sense nodes follow the bitlines while SAE is low; SAE's rise cuts them off
XMP1 OUT SAE BL VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ follows a 200 mV split in well under the wordline time
XMP2 OUTB SAE BLB VVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ follows a 200 mV split in well under the wordline time

* cross-coupled latch
XMN1 OUT OUTB tail VSS sg13_lv_nmos w=2.4u l=0.36u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ area set by the offset budget, it alone regenerates at first
XMN2 OUTB OUT tail VSS sg13_lv_nmos w=2.4u l=0.36u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ area set by the offset budget, it alone regenerates at first
XMP3 OUT OUTB VVDD VVDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ turns on late in the decision, so its mismatch counts less
XMP4 OUTB OUT VVDD VVDD sg13_lv_pmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ turns on late in the decision, so its mismatch counts less

* tail
XMN0 tail SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ wide, so the latch and not the tail sets the regeneration

.ends senseamp
