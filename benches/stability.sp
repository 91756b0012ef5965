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
* Each booster holds its fold node at its reference, so from the reference port (vbnc, driven
* through vinj_b) to the fold node it is a unity follower with the main loops closed, and its
* loop gain is h/(1-h). Both boosters share vbnc, so this excites their loops in common mode.
* The differential case, with the fold nodes moving apart, is not measured apart.
vgate_on gate_on 0 {boost}
xamp_l ltp ltn lop lon lcmf lcmc 0 vcmfb vbp vbpc lvbnc pd vdd 0 ota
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
vinj_b lvbnc vbnc 0 ac 0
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

* booster loops
alter vinj_b acmag=1
ac dec 20 1k 10g
let hbp = v(xamp_l.foldp)/v(lvbnc)
let hbn = v(xamp_l.foldn)/v(lvbnc)
let tbp = hbp/(1-hbp)
let tbn = hbn/(1-hbn)
let tbp_db = db(tbp)
let tbn_db = db(tbn)
let tbp_deg = 180/pi*cph(tbp)
let tbn_deg = 180/pi*cph(tbn)
meas ac boost_p_ugf_hz when tbp_db=0 fall=last
meas ac boost_n_ugf_hz when tbn_db=0 fall=last
meas ac boost_p_phase find tbp_deg when tbp_db=0 fall=last
meas ac boost_n_phase find tbn_deg when tbn_db=0 fall=last
meas ac boost_p_gain_db find tbp_db at=1e4
let boost_p_pm = 180+boost_p_phase
let boost_n_pm = 180+boost_n_phase
let booster_pm_deg = min(boost_p_pm, boost_n_pm)
let booster_ugf_mhz = boost_p_ugf_hz/1e6
set booster_pm_deg = "$&booster_pm_deg"
set booster_ugf_mhz = "$&booster_ugf_mhz"
set booster_gain_db = "$&boost_p_gain_db"
alter vinj_b acmag=0

* noise of the amplify configuration
* An estimate from .noise, because the transient carries no device noise: v(lop,lon) integrated
* from 1 khz to 2 ghz, referred to the input through the stage gain of 13/7. The integrated
* value of each noise generator is summed in power by device group, since the per-device totals
* that ngspice gives for osdi devices are not their power sums. Flicker is each device's flicker
* generator, thermal every other one (channel, induced gate, gate and junction shot noise,
* series resistances). The rest is the bias, the references and the power-down ties. The
* switches include the next stage's sampling and top-plate switches, whose kT/C is budgeted
* as sampling noise, so the total is also printed without them.
noise v(lop,lon) vrefp_source dec 20 1k 2g 1
let gain_in = 13/7
let groups_sq = 0

* input pair
let thermal_sq = 0
let flicker_sq = 0
foreach device xamp_l.xinp.nsg13_lv_pmos xamp_l.xinn.nsg13_lv_pmos
  foreach generator idid ididedge igig igs igd ibs ibd rgate rbulk rdrain rjund rjuns rsource rwell
    let thermal_sq = thermal_sq + onoise_total_n.{$device}_{$generator}^2
  end
  let flicker_sq = flicker_sq + onoise_total_n.{$device}_flicker^2
end
let groups_sq = groups_sq + thermal_sq + flicker_sq
let input_pair_thermal_uv = sqrt(thermal_sq)/gain_in*1e6
let input_pair_flicker_uv = sqrt(flicker_sq)/gain_in*1e6

* fold-node sinks and their footer
let thermal_sq = 0
let flicker_sq = 0
foreach device xamp_l.xnp.nsg13_lv_nmos xamp_l.xnn.nsg13_lv_nmos xamp_l.xfooter.nsg13_lv_nmos
  foreach generator idid ididedge igig igs igd ibs ibd rgate rbulk rdrain rjund rjuns rsource rwell
    let thermal_sq = thermal_sq + onoise_total_n.{$device}_{$generator}^2
  end
  let flicker_sq = flicker_sq + onoise_total_n.{$device}_flicker^2
end
let groups_sq = groups_sq + thermal_sq + flicker_sq
let sinks_thermal_uv = sqrt(thermal_sq)/gain_in*1e6
let sinks_flicker_uv = sqrt(flicker_sq)/gain_in*1e6

* pmos sources and tail
let thermal_sq = 0
let flicker_sq = 0
foreach device xamp_l.xtail.nsg13_lv_pmos xamp_l.xpp.nsg13_lv_pmos xamp_l.xpn.nsg13_lv_pmos
  foreach generator idid ididedge igig igs igd ibs ibd rgate rbulk rdrain rjund rjuns rsource rwell
    let thermal_sq = thermal_sq + onoise_total_n.{$device}_{$generator}^2
  end
  let flicker_sq = flicker_sq + onoise_total_n.{$device}_flicker^2
end
let groups_sq = groups_sq + thermal_sq + flicker_sq
let sources_thermal_uv = sqrt(thermal_sq)/gain_in*1e6
let sources_flicker_uv = sqrt(flicker_sq)/gain_in*1e6

* cascodes
let thermal_sq = 0
let flicker_sq = 0
foreach device xamp_l.xncp.nsg13_lv_nmos xamp_l.xncn.nsg13_lv_nmos xamp_l.xpcp.nsg13_lv_pmos xamp_l.xpcn.nsg13_lv_pmos
  foreach generator idid ididedge igig igs igd ibs ibd rgate rbulk rdrain rjund rjuns rsource rwell
    let thermal_sq = thermal_sq + onoise_total_n.{$device}_{$generator}^2
  end
  let flicker_sq = flicker_sq + onoise_total_n.{$device}_flicker^2
end
let groups_sq = groups_sq + thermal_sq + flicker_sq
let cascodes_thermal_uv = sqrt(thermal_sq)/gain_in*1e6
let cascodes_flicker_uv = sqrt(flicker_sq)/gain_in*1e6

* boosters
let thermal_sq = 0
let flicker_sq = 0
foreach device xamp_l.xbtp.nsg13_lv_pmos xamp_l.xbap.nsg13_lv_pmos xamp_l.xbbp.nsg13_lv_pmos xamp_l.xbdp.nsg13_lv_nmos xamp_l.xbmp.nsg13_lv_nmos xamp_l.xbtn.nsg13_lv_pmos xamp_l.xban.nsg13_lv_pmos xamp_l.xbbn.nsg13_lv_pmos xamp_l.xbdn.nsg13_lv_nmos xamp_l.xbmn.nsg13_lv_nmos
  foreach generator idid ididedge igig igs igd ibs ibd rgate rbulk rdrain rjund rjuns rsource rwell
    let thermal_sq = thermal_sq + onoise_total_n.{$device}_{$generator}^2
  end
  let flicker_sq = flicker_sq + onoise_total_n.{$device}_flicker^2
end
let groups_sq = groups_sq + thermal_sq + flicker_sq
let boosters_thermal_uv = sqrt(thermal_sq)/gain_in*1e6
let boosters_flicker_uv = sqrt(flicker_sq)/gain_in*1e6

* cmfb preset and tie
let thermal_sq = 0
let flicker_sq = 0
foreach device xamp_l.xpreset.nsg13_lv_nmos xamp_l.xoff_cmc.nsg13_lv_nmos
  foreach generator idid ididedge igig igs igd ibs ibd rgate rbulk rdrain rjund rjuns rsource rwell
    let thermal_sq = thermal_sq + onoise_total_n.{$device}_{$generator}^2
  end
  let flicker_sq = flicker_sq + onoise_total_n.{$device}_flicker^2
end
let groups_sq = groups_sq + thermal_sq + flicker_sq
let cmfb_thermal_uv = sqrt(thermal_sq)/gain_in*1e6
let cmfb_flicker_uv = sqrt(flicker_sq)/gain_in*1e6

* flip, dac and next-stage switches
let thermal_sq = 0
let flicker_sq = 0
foreach device xflip_lp.nsg13_lv_nmos xflip_ln.nsg13_lv_nmos xdac_lp.nsg13_lv_nmos xdac_ln.nsg13_lv_nmos xnext_l.xsample_p.nsg13_lv_nmos xnext_l.xsample_n.nsg13_lv_nmos xnext_l.xtop_p.nsg13_lv_nmos xnext_l.xtop_n.nsg13_lv_nmos
  foreach generator idid ididedge igig igs igd ibs ibd rgate rbulk rdrain rjund rjuns rsource rwell
    let thermal_sq = thermal_sq + onoise_total_n.{$device}_{$generator}^2
  end
  let flicker_sq = flicker_sq + onoise_total_n.{$device}_flicker^2
end
let groups_sq = groups_sq + thermal_sq + flicker_sq
let switches_thermal_uv = sqrt(thermal_sq)/gain_in*1e6
let switches_flicker_uv = sqrt(flicker_sq)/gain_in*1e6
let ota_only_uv = sqrt(onoise_total^2-thermal_sq-flicker_sq)/gain_in*1e6

let rest_uv = sqrt(abs(onoise_total^2-groups_sq))/gain_in*1e6
let noise_uv = onoise_total/gain_in*1e6
set noise_uv = "$&noise_uv"

echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "cm_pm_deg = $cm_pm_deg"
echo "cm_ugf_mhz = $cm_ugf_mhz"
echo "gain_mid_db = $gain_mid_db"
echo "gain_hi_db = $gain_hi_db"
echo "gain_lo_db = $gain_lo_db"
echo "booster_pm_deg = $booster_pm_deg"
echo "booster_ugf_mhz = $booster_ugf_mhz"
echo "booster_gain_db = $booster_gain_db"
echo "noise_estimate_1k_2g_uv = $noise_uv"
echo "noise_estimate_1k_2g_without_switches_uv = $&ota_only_uv"
echo "noise_estimate_1k_2g_input_pair_thermal_uv = $&input_pair_thermal_uv"
echo "noise_estimate_1k_2g_input_pair_flicker_uv = $&input_pair_flicker_uv"
echo "noise_estimate_1k_2g_sinks_thermal_uv = $&sinks_thermal_uv"
echo "noise_estimate_1k_2g_sinks_flicker_uv = $&sinks_flicker_uv"
echo "noise_estimate_1k_2g_sources_thermal_uv = $&sources_thermal_uv"
echo "noise_estimate_1k_2g_sources_flicker_uv = $&sources_flicker_uv"
echo "noise_estimate_1k_2g_cascodes_thermal_uv = $&cascodes_thermal_uv"
echo "noise_estimate_1k_2g_cascodes_flicker_uv = $&cascodes_flicker_uv"
echo "noise_estimate_1k_2g_boosters_thermal_uv = $&boosters_thermal_uv"
echo "noise_estimate_1k_2g_boosters_flicker_uv = $&boosters_flicker_uv"
echo "noise_estimate_1k_2g_cmfb_thermal_uv = $&cmfb_thermal_uv"
echo "noise_estimate_1k_2g_cmfb_flicker_uv = $&cmfb_flicker_uv"
echo "noise_estimate_1k_2g_switches_thermal_uv = $&switches_thermal_uv"
echo "noise_estimate_1k_2g_switches_flicker_uv = $&switches_flicker_uv"
echo "noise_estimate_1k_2g_rest_uv = $&rest_uv"
echo "ota_ua = $ota_ua"
rusage time
* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
.end
