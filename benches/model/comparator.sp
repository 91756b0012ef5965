* comparator pairs on sampled plates, strobes from the bench, thresholds found by successive approximation
* Each pair's plates hang from its source through 150 ohm, as the bottom plates hang from the sampling switch
* while the strobe fires. The search moves each pair's input after every decision of that pair, down after a
* 1 and up after a 0, by the charge that the window pulse puts on a 1 f integrator.

vsupply vdd 0 {vdd}
vground vss 0 0
vcommon cm 0 {vdd/2}

* strobes and power-down, edges of 150 ps behind 200 ohm
rstra strobeasource stra 200
rstrb strobebsource strb 200
xstrobea stra vss cparasitic c=10f
xstrobeb strb vss cparasitic c=10f
rpd pdsource pd 200
vlow lowsource 0 0
rforce lowsource force_en 200
rvalue lowsource force_val 200
rmid midsource mid 200

* search integrators and the plates of each pair
bsearcha 0 searcha i=v(windowa)*(v(dp) > {vdd/2} ? -1 : 1)
csearcha searcha 0 1
rsearcha searcha 0 1e12
bsearchb 0 searchb i=v(windowb)*(v(dp) > {vdd/2} ? -1 : 1)
csearchb searchb 0 1
rsearchb searchb 0 1e12
eplateap apsource cm vol='(v(searcha)+v(stepa))/2'
eplatean ansource cm vol='-(v(searcha)+v(stepa))/2'
eplatebp bpsource cm vol='(v(searchb)+v(stepb))/2'
eplatebn bnsource cm vol='-(v(searchb)+v(stepb))/2'
rplateap apsource ap 150
rplatean ansource an 150
rplatebp bpsource bp 150
rplatebn bnsource bn 150
xplateap ap vss cap_cmim w=28.28u l=28.28u
xplatean an vss cap_cmim w=28.28u l=28.28u
xplatebp bp vss cap_cmim w=28.28u l=28.28u
xplatebn bn vss cap_cmim w=28.28u l=28.28u

* dac bars: pair a's follows dp through an inverter, pair b's rests precharged, so dec reads dp
xbara dacpa_bar dp vss vss sg13_lv_nmos w=1u l=0.13u
xbarap dacpa_bar dp vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xbarb dacpb_bar vss vdd vdd sg13_lv_pmos w=1.5u l=0.13u

xcomp ap an bp bn stra strb force_en force_val mid dp dn dacpa_bar dacpb_bar dec pd vdd vss comparator

* both mdacs' dac decodes on dp and dn, and the logic's input cell on dec
xregisterp dp vss cparasitic c=35f
xregistern dn vss cparasitic c=35f
xdecload dec vss cparasitic c=10f

.option method=gear reltol=1e-4
.save v(searcha) v(searchb) v(stra) v(strb) v(dp) v(dn)
