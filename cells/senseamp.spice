* latch-type voltage sense amplifier, fired by SAE
.subckt senseamp BL BLB SAE OUT OUTB VVDD VSS

* tail
XMN0 tail SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ narrow, the pair runs at low overdrive and high gm per current

* input pair
XMN1 left BL tail VSS sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ area set by the offset budget, small for bitline load and kickback
XMN2 right BLB tail VSS sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ area set by the offset budget, small for bitline load and kickback

* cross-coupled latch
XMN3 OUTB OUT left VSS sg13_lv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long, its mismatch reaches the input with a gain above one
XMN4 OUT OUTB right VSS sg13_lv_nmos w=2u l=0.6u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ long, its mismatch reaches the input with a gain above one
XMP3 OUTB OUT VVDD VVDD sg13_lv_pmos w=0.8u l=0.2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ weaker than the nmos latch, regenerates the high side
XMP4 OUT OUTB VVDD VVDD sg13_lv_pmos w=0.8u l=0.2u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ weaker than the nmos latch, regenerates the high side

* reset while SAE is low
* the inner nodes are reset too, so no charge is left from the last decision
XMP5 OUT SAE VVDD VVDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ resets the output inside the precharge time
XMP6 OUTB SAE VVDD VVDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u $ resets the output inside the precharge time
XMP7 left SAE VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ inner node reset, lighter than the output
XMP8 right SAE VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ inner node reset, lighter than the output

.ends senseamp
