* melwake rowdec: wordline delay after WLEN, latched predecode and clamp
* run with a corner header and the cells in front, e.g. cat header.sp cells/*.spice THIS > run.sp

xdut A0 A1 A2 A3 wlen clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vvdd 0 rowdec

* replica wordline: 32 access gates stand as 7 fF, and its 85 um wire estimate
crwl rwl 0 19.75f

* load, sixteen columns with precharge on
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out0 outb0 vdda vvdd 0 column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out1 outb1 vdda vvdd 0 column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out2 outb2 vdda vvdd 0 column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out3 outb3 vdda vvdd 0 column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out4 outb4 vdda vvdd 0 column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out5 outb5 vdda vvdd 0 column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out6 outb6 vdda vvdd 0 column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out7 outb7 vdda vvdd 0 column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out8 outb8 vdda vvdd 0 column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out9 outb9 vdda vvdd 0 column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out10 outb10 vdda vvdd 0 column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out11 outb11 vdda vvdd 0 column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out12 outb12 vdda vvdd 0 column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out13 outb13 vdda vvdd 0 column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out14 outb14 vdda vvdd 0 column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 wlen 0 0 0 out15 outb15 vdda vvdd 0 column

* cells hold 0, so the operating point does not leave them balanced
.ic v(xcol0.xbit0.q)=0 v(xcol0.xbit1.q)=0 v(xcol0.xbit2.q)=0 v(xcol0.xbit3.q)=0 v(xcol0.xbit4.q)=0 v(xcol0.xbit5.q)=0 v(xcol0.xbit6.q)=0 v(xcol0.xbit7.q)=0 v(xcol0.xbit8.q)=0 v(xcol0.xbit9.q)=0 v(xcol0.xbit10.q)=0 v(xcol0.xbit11.q)=0 v(xcol0.xbit12.q)=0 v(xcol0.xbit13.q)=0 v(xcol0.xbit14.q)=0 v(xcol0.xbit15.q)=0
+ v(xcol1.xbit0.q)=0 v(xcol1.xbit1.q)=0 v(xcol1.xbit2.q)=0 v(xcol1.xbit3.q)=0 v(xcol1.xbit4.q)=0 v(xcol1.xbit5.q)=0 v(xcol1.xbit6.q)=0 v(xcol1.xbit7.q)=0 v(xcol1.xbit8.q)=0 v(xcol1.xbit9.q)=0 v(xcol1.xbit10.q)=0 v(xcol1.xbit11.q)=0 v(xcol1.xbit12.q)=0 v(xcol1.xbit13.q)=0 v(xcol1.xbit14.q)=0 v(xcol1.xbit15.q)=0
+ v(xcol2.xbit0.q)=0 v(xcol2.xbit1.q)=0 v(xcol2.xbit2.q)=0 v(xcol2.xbit3.q)=0 v(xcol2.xbit4.q)=0 v(xcol2.xbit5.q)=0 v(xcol2.xbit6.q)=0 v(xcol2.xbit7.q)=0 v(xcol2.xbit8.q)=0 v(xcol2.xbit9.q)=0 v(xcol2.xbit10.q)=0 v(xcol2.xbit11.q)=0 v(xcol2.xbit12.q)=0 v(xcol2.xbit13.q)=0 v(xcol2.xbit14.q)=0 v(xcol2.xbit15.q)=0
+ v(xcol3.xbit0.q)=0 v(xcol3.xbit1.q)=0 v(xcol3.xbit2.q)=0 v(xcol3.xbit3.q)=0 v(xcol3.xbit4.q)=0 v(xcol3.xbit5.q)=0 v(xcol3.xbit6.q)=0 v(xcol3.xbit7.q)=0 v(xcol3.xbit8.q)=0 v(xcol3.xbit9.q)=0 v(xcol3.xbit10.q)=0 v(xcol3.xbit11.q)=0 v(xcol3.xbit12.q)=0 v(xcol3.xbit13.q)=0 v(xcol3.xbit14.q)=0 v(xcol3.xbit15.q)=0
+ v(xcol4.xbit0.q)=0 v(xcol4.xbit1.q)=0 v(xcol4.xbit2.q)=0 v(xcol4.xbit3.q)=0 v(xcol4.xbit4.q)=0 v(xcol4.xbit5.q)=0 v(xcol4.xbit6.q)=0 v(xcol4.xbit7.q)=0 v(xcol4.xbit8.q)=0 v(xcol4.xbit9.q)=0 v(xcol4.xbit10.q)=0 v(xcol4.xbit11.q)=0 v(xcol4.xbit12.q)=0 v(xcol4.xbit13.q)=0 v(xcol4.xbit14.q)=0 v(xcol4.xbit15.q)=0
+ v(xcol5.xbit0.q)=0 v(xcol5.xbit1.q)=0 v(xcol5.xbit2.q)=0 v(xcol5.xbit3.q)=0 v(xcol5.xbit4.q)=0 v(xcol5.xbit5.q)=0 v(xcol5.xbit6.q)=0 v(xcol5.xbit7.q)=0 v(xcol5.xbit8.q)=0 v(xcol5.xbit9.q)=0 v(xcol5.xbit10.q)=0 v(xcol5.xbit11.q)=0 v(xcol5.xbit12.q)=0 v(xcol5.xbit13.q)=0 v(xcol5.xbit14.q)=0 v(xcol5.xbit15.q)=0
+ v(xcol6.xbit0.q)=0 v(xcol6.xbit1.q)=0 v(xcol6.xbit2.q)=0 v(xcol6.xbit3.q)=0 v(xcol6.xbit4.q)=0 v(xcol6.xbit5.q)=0 v(xcol6.xbit6.q)=0 v(xcol6.xbit7.q)=0 v(xcol6.xbit8.q)=0 v(xcol6.xbit9.q)=0 v(xcol6.xbit10.q)=0 v(xcol6.xbit11.q)=0 v(xcol6.xbit12.q)=0 v(xcol6.xbit13.q)=0 v(xcol6.xbit14.q)=0 v(xcol6.xbit15.q)=0
+ v(xcol7.xbit0.q)=0 v(xcol7.xbit1.q)=0 v(xcol7.xbit2.q)=0 v(xcol7.xbit3.q)=0 v(xcol7.xbit4.q)=0 v(xcol7.xbit5.q)=0 v(xcol7.xbit6.q)=0 v(xcol7.xbit7.q)=0 v(xcol7.xbit8.q)=0 v(xcol7.xbit9.q)=0 v(xcol7.xbit10.q)=0 v(xcol7.xbit11.q)=0 v(xcol7.xbit12.q)=0 v(xcol7.xbit13.q)=0 v(xcol7.xbit14.q)=0 v(xcol7.xbit15.q)=0
+ v(xcol8.xbit0.q)=0 v(xcol8.xbit1.q)=0 v(xcol8.xbit2.q)=0 v(xcol8.xbit3.q)=0 v(xcol8.xbit4.q)=0 v(xcol8.xbit5.q)=0 v(xcol8.xbit6.q)=0 v(xcol8.xbit7.q)=0 v(xcol8.xbit8.q)=0 v(xcol8.xbit9.q)=0 v(xcol8.xbit10.q)=0 v(xcol8.xbit11.q)=0 v(xcol8.xbit12.q)=0 v(xcol8.xbit13.q)=0 v(xcol8.xbit14.q)=0 v(xcol8.xbit15.q)=0
+ v(xcol9.xbit0.q)=0 v(xcol9.xbit1.q)=0 v(xcol9.xbit2.q)=0 v(xcol9.xbit3.q)=0 v(xcol9.xbit4.q)=0 v(xcol9.xbit5.q)=0 v(xcol9.xbit6.q)=0 v(xcol9.xbit7.q)=0 v(xcol9.xbit8.q)=0 v(xcol9.xbit9.q)=0 v(xcol9.xbit10.q)=0 v(xcol9.xbit11.q)=0 v(xcol9.xbit12.q)=0 v(xcol9.xbit13.q)=0 v(xcol9.xbit14.q)=0 v(xcol9.xbit15.q)=0
+ v(xcol10.xbit0.q)=0 v(xcol10.xbit1.q)=0 v(xcol10.xbit2.q)=0 v(xcol10.xbit3.q)=0 v(xcol10.xbit4.q)=0 v(xcol10.xbit5.q)=0 v(xcol10.xbit6.q)=0 v(xcol10.xbit7.q)=0 v(xcol10.xbit8.q)=0 v(xcol10.xbit9.q)=0 v(xcol10.xbit10.q)=0 v(xcol10.xbit11.q)=0 v(xcol10.xbit12.q)=0 v(xcol10.xbit13.q)=0 v(xcol10.xbit14.q)=0 v(xcol10.xbit15.q)=0
+ v(xcol11.xbit0.q)=0 v(xcol11.xbit1.q)=0 v(xcol11.xbit2.q)=0 v(xcol11.xbit3.q)=0 v(xcol11.xbit4.q)=0 v(xcol11.xbit5.q)=0 v(xcol11.xbit6.q)=0 v(xcol11.xbit7.q)=0 v(xcol11.xbit8.q)=0 v(xcol11.xbit9.q)=0 v(xcol11.xbit10.q)=0 v(xcol11.xbit11.q)=0 v(xcol11.xbit12.q)=0 v(xcol11.xbit13.q)=0 v(xcol11.xbit14.q)=0 v(xcol11.xbit15.q)=0
+ v(xcol12.xbit0.q)=0 v(xcol12.xbit1.q)=0 v(xcol12.xbit2.q)=0 v(xcol12.xbit3.q)=0 v(xcol12.xbit4.q)=0 v(xcol12.xbit5.q)=0 v(xcol12.xbit6.q)=0 v(xcol12.xbit7.q)=0 v(xcol12.xbit8.q)=0 v(xcol12.xbit9.q)=0 v(xcol12.xbit10.q)=0 v(xcol12.xbit11.q)=0 v(xcol12.xbit12.q)=0 v(xcol12.xbit13.q)=0 v(xcol12.xbit14.q)=0 v(xcol12.xbit15.q)=0
+ v(xcol13.xbit0.q)=0 v(xcol13.xbit1.q)=0 v(xcol13.xbit2.q)=0 v(xcol13.xbit3.q)=0 v(xcol13.xbit4.q)=0 v(xcol13.xbit5.q)=0 v(xcol13.xbit6.q)=0 v(xcol13.xbit7.q)=0 v(xcol13.xbit8.q)=0 v(xcol13.xbit9.q)=0 v(xcol13.xbit10.q)=0 v(xcol13.xbit11.q)=0 v(xcol13.xbit12.q)=0 v(xcol13.xbit13.q)=0 v(xcol13.xbit14.q)=0 v(xcol13.xbit15.q)=0
+ v(xcol14.xbit0.q)=0 v(xcol14.xbit1.q)=0 v(xcol14.xbit2.q)=0 v(xcol14.xbit3.q)=0 v(xcol14.xbit4.q)=0 v(xcol14.xbit5.q)=0 v(xcol14.xbit6.q)=0 v(xcol14.xbit7.q)=0 v(xcol14.xbit8.q)=0 v(xcol14.xbit9.q)=0 v(xcol14.xbit10.q)=0 v(xcol14.xbit11.q)=0 v(xcol14.xbit12.q)=0 v(xcol14.xbit13.q)=0 v(xcol14.xbit14.q)=0 v(xcol14.xbit15.q)=0
+ v(xcol15.xbit0.q)=0 v(xcol15.xbit1.q)=0 v(xcol15.xbit2.q)=0 v(xcol15.xbit3.q)=0 v(xcol15.xbit4.q)=0 v(xcol15.xbit5.q)=0 v(xcol15.xbit6.q)=0 v(xcol15.xbit7.q)=0 v(xcol15.xbit8.q)=0 v(xcol15.xbit9.q)=0 v(xcol15.xbit10.q)=0 v(xcol15.xbit11.q)=0 v(xcol15.xbit12.q)=0 v(xcol15.xbit13.q)=0 v(xcol15.xbit14.q)=0 v(xcol15.xbit15.q)=0

* supplies
* VVDD collapses from 12.5 ns to 14.5 ns while CLAMP is high.
Vref vref 0 {vdd}
Vdda vdda 0 {vdd}
Vvvdd vvdd 0 pwl(0 {vdd} 12.5n {vdd} 13n 0 14n 0 14.5n {vdd})

* addresses through 1 kohm: 0, 5, 10, 15, 3, then 12 while the word of 3 is open
Va0 a0_src 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 9.6n {vdd} 9.7n 0)
Va1 a1_src 0 pwl(0 0 4n 0 4.1n {vdd} 9.6n {vdd} 9.7n 0)
Va2 a2_src 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0 9.6n 0 9.7n {vdd})
Va3 a3_src 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0 9.6n 0 9.7n {vdd})
Ra0 a0_src A0 1k
Ra1 a1_src A1 1k
Ra2 a2_src A2 1k
Ra3 a3_src A3 1k

* wordline enable, the sixth pulse under CLAMP
Vwlen wlen 0 pwl(0 0 1n 0 1.05n {vdd} 1.8n {vdd} 1.85n 0 3n 0 3.05n {vdd} 3.8n {vdd} 3.85n 0
+ 5n 0 5.05n {vdd} 5.8n {vdd} 5.85n 0 7n 0 7.05n {vdd} 7.8n {vdd} 7.85n 0
+ 9n 0 9.05n {vdd} 10.5n {vdd} 10.55n 0 11.5n 0 11.55n {vdd} 12.3n {vdd} 12.35n 0
+ 16.5n 0 16.55n {vdd} 17.3n {vdd} 17.35n 0)
Vclamp clamp 0 pwl(0 0 11n 0 11.1n {vdd} 15.5n {vdd} 15.6n 0)

.control
save wlen clamp vref wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
tran 20p 18n
let vh = 0.5*v(vref)[0]
let vlow = 0.1*v(vref)[0]
let vhigh = 0.9*v(vref)[0]

* wordline at 50% after WLEN at 50%
* A measure that finds nothing keeps its -1, and the figure that rests on it prints as failed.
foreach name wl0_delay wl5_delay wl10_delay wl15_delay wl3_delay wl12_delay wl15_close
  let $name = -1
end
meas tran wl0_delay trig v(wlen) val=$&vh rise=1 targ v(wl0) val=$&vh rise=1
meas tran wl5_delay trig v(wlen) val=$&vh rise=2 targ v(wl5) val=$&vh rise=1
meas tran wl10_delay trig v(wlen) val=$&vh rise=3 targ v(wl10) val=$&vh rise=1
meas tran wl15_delay trig v(wlen) val=$&vh rise=4 targ v(wl15) val=$&vh rise=1
meas tran wl3_delay trig v(wlen) val=$&vh rise=5 targ v(wl3) val=$&vh rise=1
meas tran wl12_delay trig v(wlen) val=$&vh rise=7 targ v(wl12) val=$&vh rise=1
meas tran wl15_close trig v(wlen) val=$&vh fall=4 targ v(wl15) val=$&vh fall=1
let delays = vector(6)
let delays[0] = wl0_delay
let delays[1] = wl5_delay
let delays[2] = wl10_delay
let delays[3] = wl15_delay
let delays[4] = wl3_delay
let delays[5] = wl12_delay
let wl_delay_ns = 1e9*vecmax(delays)
let wl_close_ns = 1e9*wl15_close
if vecmin(delays) eq -1
  echo "wl_delay_ns = failed"
else
  print wl_delay_ns
end
if wl15_close eq -1
  echo "wl_close_ns = failed"
else
  print wl_close_ns
end

* every wordline against its expected level in each window; 16 means none selected
set starts = ( 0n 1.6n 2.45n 3.6n 4.45n 5.6n 6.45n 7.6n 8.45n 9.6n 11.1n 17.1n 17.9n )
set stops = ( 1.0n 1.8n 3.0n 3.8n 5.0n 5.8n 7.0n 7.8n 9.0n 10.5n 16.5n 17.3n 18n )
set picks = ( 16 0 16 5 16 10 16 15 16 3 16 12 16 )
let errors = 0
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13
  foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let inside = (time ge $starts[$i]) * (time le $stops[$i])
    let top = vecmax(v(wl$w) * inside)
    let bottom = vecmin(v(wl$w) * inside + 10 * (1 - inside))
    if $w = $picks[$i]
      if bottom < vhigh
        let errors = errors + 1
      end
    else
      if top > vlow
        let errors = errors + 1
      end
    end
  end
end
print errors
.endc
.end
