* gull-radix converter loop: bias, clock generator, comparator and two mdacs

.include bias.sp
.include clockgen.sp
.include comparator.sp
.include mdac_core.sp
.include mdac_switches.sp

.subckt gull_radix extp extn vrefp vrefn vcm clk pd sel_ext zero force_en force_val mid dec ph vdd vss

xbias pd vbp vbpc vbn vbnc vcmi vcmfb vdd vss bias
xclock clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb stra strb ph vdd vss clockgen

* mdac a samples in phase 1
xswa extp extn b_op b_on a_sp a_sn a_fp a_fn a_tp a_tn a_op a_on vrefp vrefn vcm vcmi
+ p1 p1b p1e p1eb p2 p2b sel_ext zero dp dn a_dacp_bar pd vdd vss mdac_switches
xcorea a_tp a_tn a_sp a_sn a_fp a_fn a_op a_on p1 p1b p2 p2b vcm vcmfb vbp vbpc vbn vbnc pd vdd vss mdac_core

* mdac b samples in phase 2 and never sees the input
xswb vcm vcm a_op a_on b_sp b_sn b_fp b_fn b_tp b_tn b_op b_on vrefp vrefn vcm vcmi
+ p2 p2b p2e p2eb p1 p1b vss vss dp dn b_dacp_bar pd vdd vss mdac_switches
xcoreb b_tp b_tn b_sp b_sn b_fp b_fn b_op b_on p2 p2b p1 p1b vcm vcmfb vbp vbpc vbn vbnc pd vdd vss mdac_core

* each pair sits on the cs bottom plates of the mdac that samples
xcomp a_sp a_sn b_sp b_sn stra strb force_en force_val mid dp dn a_dacp_bar b_dacp_bar dec pd vdd vss comparator

* estimated wire loads
* residue lines run between the two mdacs, about 150 um each
xw1 a_op vss cparasitic c=25f
xw2 a_on vss cparasitic c=25f
xw3 b_op vss cparasitic c=25f
xw4 b_on vss cparasitic c=25f
* bottom plates to the comparator, about 60 um
xw5 a_sp vss cparasitic c=10f
xw6 a_sn vss cparasitic c=10f
xw7 b_sp vss cparasitic c=10f
xw8 b_sn vss cparasitic c=10f
* phases and strobes fan out to both mdacs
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
* dac state of each mdac back to the comparator's dec gate
xw27 a_dacp_bar vss cparasitic c=10f
xw28 b_dacp_bar vss cparasitic c=10f
* bias lines to both cores
xw21 vbp vss cparasitic c=20f
xw22 vbpc vss cparasitic c=20f
xw23 vbn vss cparasitic c=20f
xw24 vbnc vss cparasitic c=20f
xw25 vcmi vss cparasitic c=30f
xw26 vcmfb vss cparasitic c=20f
.ends gull_radix
