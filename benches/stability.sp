gull-radix stability of an mdac in its amplify phase, next stage and comparator as load
.include ../circuits/bias.sp
.include ../circuits/mdac_core.sp
.option method=gear reltol=1e-4

* An ac analysis has no dc level for the boosted switch gates, which are charge pumps, so the flip, dac and
* next-stage sampling switches are kit transistors of the switch block's sizes held on at its boosted level,
* which is about vcm + 0.9 vdd.
.param boost={1.4*vdd}

vsupply vdd 0 {vdd}
vcm_source vcm_ideal 0 {vdd/2}
rcm vcm_ideal vcm 50
vrefp_source vrefp_ideal 0 {vdd/2+0.205} ac 0
rrefp vrefp_ideal vrefp 20
vrefn_source vrefn_ideal 0 {vdd/2-0.205}
rrefn vrefn_ideal vrefn 20
vpd pd 0 0

xbias pd vbp vbpc vbn vbnc vcmi vcmfb vdd 0 bias

* loop copy, held in its amplify phase
* The loop is broken at the ota inputs (differential) and at the cmfb node (common mode) by
* Tian's voltage and current injection. Each loop is measured in two ac runs. The dc point is
* held by servos through 1e12 h inductors, which leave every loop open above a few hz.
vgate_on gate_on 0 {boost}
xamp_l ltp ltn lop lon lcmf lcmc 0 vcmfb vbp vbpc vbnc pd vdd 0 ota
xcaps_l ltpa ltna lsp lsn lfp lfn mdac_array
xflip_lp lfp gate_on lop 0 sg13_lv_nmos w=16u l=0.13u
xflip_ln lfn gate_on lon 0 sg13_lv_nmos w=16u l=0.13u
xdac_lp lsp gate_on vrefp 0 sg13_lv_nmos w=14u l=0.13u
xdac_ln lsn gate_on vrefn 0 sg13_lv_nmos w=4u l=0.13u
xnext_l lop lon gate_on vcmi vdd next_stage
vinj_p ltp ltpa 0 ac 0
vinj_n ltn ltna 0 ac 0
iinj_p 0 ltp 0 ac 0
iinj_n 0 ltn 0 ac 0
vinj_c lcmc lcmf 0 ac 0
iinj_c 0 lcmc 0 ac 0
vtarget_p target_p 0 {vdd/2}
vtarget_n target_n 0 {vdd/2}
eservo_p servo_p vcmi lop target_p 1
eservo_n servo_n vcmi lon target_n 1
lservo_p ltpa servo_p 1e12
lservo_n ltna servo_n 1e12
rsense_p lop lcm 1g
rsense_n lon lcm 1g
eservo_c servo_c vcmfb lcm vcm 1
lservo_c lcmc servo_c 1e12
.nodeset v(lop)={vdd/2} v(lon)={vdd/2} v(ltp)=0.35 v(ltn)=0.35 v(ltpa)=0.35 v(ltna)=0.35 v(lcmc)=0.33 v(lcmf)=0.33
+ v(xamp_l.foldp)=0.15 v(xamp_l.foldn)=0.15 v(xamp_l.gnp)=0.45 v(xamp_l.gnn)=0.45 v(xamp_l.tail)=0.75

* next stage: the other mdac sampling through its switches, the comparator input (65 ff while
* the other pair strobes) and wire loads
.subckt next_stage outp outn gate vcmi vdd
xcaps tp tn bp bn bp bn mdac_array
xsample_p outp gate bp 0 sg13_lv_nmos w=14u l=0.13u
xsample_n outn gate bn 0 sg13_lv_nmos w=14u l=0.13u
xtop_p vcmi vdd tp 0 sg13_lv_nmos w=16u l=0.13u
xtop_n vcmi vdd tn 0 sg13_lv_nmos w=16u l=0.13u
xcomp_p bp 0 cparasitic c=65f
xcomp_n bn 0 cparasitic c=65f
xwire_p outp 0 cparasitic c=25f
xwire_n outn 0 cparasitic c=25f
.ends next_stage

.control
save all
op
let ota_ua = (@n.xamp_l.xtail.nsg13_lv_pmos[ids] + @n.xamp_l.xpp.nsg13_lv_pmos[ids] + @n.xamp_l.xpn.nsg13_lv_pmos[ids] + @n.xamp_l.xbtp.nsg13_lv_pmos[ids] + @n.xamp_l.xbtn.nsg13_lv_pmos[ids])*1e6
set ota_ua = "$&ota_ua"
print ota_ua v(vbp) v(vbpc) v(vbnc) v(vcmi) v(vcmfb) v(lcmc) v(xamp_l.foldp) v(xamp_l.pcp)
let mid = v(vcm)
let hi = mid+0.205
let lo = mid-0.205
set mid = "$&mid"
set hi = "$&hi"
set lo = "$&lo"

* differential loop
alter vinj_p acmag=0.5
alter vinj_n acmag=-0.5
ac dec 20 100 2g
let vx = v(ltp)-v(ltn)
let ix = i(vinj_p)-i(vinj_n)
let aol = db((v(lop)-v(lon))/(v(ltp)-v(ltn)))
meas ac gain_mid_db find aol at=1k
set gain_mid_db = "$&gain_mid_db"
alter vinj_p acmag=0
alter vinj_n acmag=0
alter iinj_p acmag=0.5
alter iinj_n acmag=-0.5
ac dec 20 100 2g
let tdm = -1/(1-1/(2*(ac1.ix*(v(ltp)-v(ltn))-ac1.vx*(i(vinj_p)-i(vinj_n)))+ac1.vx+i(vinj_p)-i(vinj_n)))
let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
meas ac ugf_hz when tdm_db=0 from=1e5
meas ac tdm_phase find tdm_deg when tdm_db=0 from=1e5
let pm_deg = 180+tdm_phase
let ugf_mhz = ugf_hz/1e6
set pm_deg = "$&pm_deg"
set ugf_mhz = "$&ugf_mhz"
alter iinj_p acmag=0
alter iinj_n acmag=0

* common-mode loop
alter vinj_c acmag=1
ac dec 20 100 2g
let vxc = v(lcmc)
let ixc = i(vinj_c)
alter vinj_c acmag=0
alter iinj_c acmag=1
ac dec 20 100 2g
let tcm = -1/(1-1/(2*(ac3.ixc*v(lcmc)-ac3.vxc*i(vinj_c))+ac3.vxc+i(vinj_c)))
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac cm_ugf_hz when tcm_db=0 from=1e5
meas ac tcm_phase find tcm_deg when tcm_db=0 from=1e5
let cm_pm_deg = 180+tcm_phase
let cm_ugf_mhz = cm_ugf_hz/1e6
set cm_pm_deg = "$&cm_pm_deg"
set cm_ugf_mhz = "$&cm_ugf_mhz"
alter iinj_c acmag=0

* open-loop gain at the ends of the output range
alter vinj_p acmag=0.5
alter vinj_n acmag=-0.5
alter vtarget_p dc=$hi
alter vtarget_n dc=$lo
op
print v(lop) v(lon)
ac dec 10 100 10k
let aol = db((v(lop)-v(lon))/(v(ltp)-v(ltn)))
meas ac gain_hi_db find aol at=1k
set gain_hi_db = "$&gain_hi_db"
alter vtarget_p dc=$lo
alter vtarget_n dc=$hi
op
print v(lop) v(lon)
ac dec 10 100 10k
let aol = db((v(lop)-v(lon))/(v(ltp)-v(ltn)))
meas ac gain_lo_db find aol at=1k
set gain_lo_db = "$&gain_lo_db"
alter vtarget_p dc=$mid
alter vtarget_n dc=$mid
alter vinj_p acmag=0
alter vinj_n acmag=0

* noise of the amplify configuration, an estimate from .noise because the transient carries no
* device noise, input referred through the stage gain of 13/7
noise v(lop,lon) vrefp_source dec 20 1k 2g
print onoise_total
let noise_uv = onoise_total/(13/7)*1e6
set noise_uv = "$&noise_uv"


echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "cm_pm_deg = $cm_pm_deg"
echo "cm_ugf_mhz = $cm_ugf_mhz"
echo "gain_mid_db = $gain_mid_db"
echo "gain_hi_db = $gain_hi_db"
echo "gain_lo_db = $gain_lo_db"
echo "noise_estimate_uv = $noise_uv"
echo "ota_ua = $ota_ua"
.endc
.end
