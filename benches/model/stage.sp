* the converter loop as in the top netlist, with the bench in place of the logic
* The clock generator, the comparator and both switch blocks have their own power-down line, so that the bias and
* both cores start from their operating point and the rest from power-down, as after the wake-up wait. With the
* switch blocks on in the operating point the top plates float there (0.62 V at ss_cold), and the first samples
* pull vcmi up, which only its 7 uA sink brings back, so the input pairs start cut off.

* supply behind its package resistance, references and vcm from low-impedance buffers
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 1n
vground vss 0 0
vrefpos refpos 0 {vdd/2+0.205}
rrefpos refpos vrefp 10
crefpos vrefp 0 1n
vrefneg refneg 0 {vdd/2-0.205}
rrefneg refneg vrefn 10
crefneg vrefn 0 1n
vcommon common 0 {vdd/2}
rcommon common vcm 10
ccommon vcm 0 1n

* bit clock, 200 ps edges behind 50 ohm
vclock clocksource 0 pulse(0 {vdd} {tstart} 200p 200p {tbit/2-200p} {tbit})
rclock clocksource clk 50

* differential input and the logic's controls, sources in the generated part
rinputp inputp extp 100
rinputn inputn extn 100
rpd pdsource pd 200
rselect selectsource sel_ext 200
rzero zerosource zero 200
rmid midsource mid 200
rforce forcesource force_en 200
rvalue valuesource force_val 200
rclockpd clockpdsource clockpd 200

xbias pd vbp vbpc vbn vbnc vcmi vcmfb vdd vss bias
xclock clk clockpd p1 p1b p1e p1eb p2 p2b p2e p2eb stra strb ph vdd vss clockgen

* mdac a samples in phase 1
xswa extp extn b_op b_on a_sp a_sn a_fp a_fn a_tp a_tn a_op a_on vrefp vrefn vcm vcmi
+ p1 p1b p1e p1eb p2 p2b sel_ext zero dp dn a_dacp_bar clockpd vdd vss mdac_switches
xcorea a_tp a_tn a_sp a_sn a_fp a_fn a_op a_on p1 p1b p2 p2b vcm vcmfb vbp vbpc vbn vbnc pd vdd vss mdac_core

* mdac b samples in phase 2 and never sees the input
xswb vcm vcm a_op a_on b_sp b_sn b_fp b_fn b_tp b_tn b_op b_on vrefp vrefn vcm vcmi
+ p2 p2b p2e p2eb p1 p1b vss vss dp dn b_dacp_bar clockpd vdd vss mdac_switches
xcoreb b_tp b_tn b_sp b_sn b_fp b_fn b_op b_on p2 p2b p1 p1b vcm vcmfb vbp vbpc vbn vbnc pd vdd vss mdac_core

* each pair sits on the cs bottom plates of the mdac that samples
xcomp a_sp a_sn b_sp b_sn stra strb force_en force_val mid dp dn a_dacp_bar b_dacp_bar dec clockpd vdd vss comparator
xdecload dec vss cparasitic c=10f

* wire loads of the top netlist
xw1 a_op vss cparasitic c=25f
xw2 a_on vss cparasitic c=25f
xw3 b_op vss cparasitic c=25f
xw4 b_on vss cparasitic c=25f
xw5 a_sp vss cparasitic c=10f
xw6 a_sn vss cparasitic c=10f
xw7 b_sp vss cparasitic c=10f
xw8 b_sn vss cparasitic c=10f
xw9 p1 vss cparasitic c=30f
xw10 p2 vss cparasitic c=30f
xw11 p1b vss cparasitic c=30f
xw12 p2b vss cparasitic c=30f
xw13 p1e vss cparasitic c=20f
xw14 p2e vss cparasitic c=20f
xw15 p1eb vss cparasitic c=20f
xw16 p2eb vss cparasitic c=20f
xw17 stra vss cparasitic c=10f
xw18 strb vss cparasitic c=10f
xw19 dp vss cparasitic c=20f
xw20 dn vss cparasitic c=20f
xw21 vbp vss cparasitic c=20f
xw22 vbpc vss cparasitic c=20f
xw23 vbn vss cparasitic c=20f
xw24 vbnc vss cparasitic c=20f
xw25 vcmi vss cparasitic c=30f
xw26 vcmfb vss cparasitic c=20f
xw27 a_dacp_bar vss cparasitic c=10f
xw28 b_dacp_bar vss cparasitic c=10f

.option method=gear reltol=1e-4 chgtol=1e-13 rshunt=1e12
.save v(a_sp) v(a_sn) v(b_sp) v(b_sn) v(p1e) v(p2e) v(p1) v(p2) v(stra) v(strb) v(dec) v(clk)
