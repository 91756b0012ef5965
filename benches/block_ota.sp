mdac_core ota block bench
.include ../circuits/bias.sp
.include ../circuits/mdac_core.sp
.option method=gear reltol=1e-4

* bit period, gap, early lead, edge, boosted gate level, step input
.param per=71.4n gap=1.5n lead=0.5n edge=150p boost={1.5*vdd} step=0.2

* supply, references and input through source impedance
vsupply vdd 0 {vdd}
vcm_source vcm_ideal 0 {vdd/2}
rcm vcm_ideal vcm 50
vrefp_source vrefp_ideal 0 {vdd/2+0.205} ac 0
rrefp vrefp_ideal vrefp 20
vrefn_source vrefn_ideal 0 {vdd/2-0.205}
rrefn vrefn_ideal vrefn 20
vinp_source inp_ideal 0 {vdd/2+step}
rinp inp_ideal inp 100
vinn_source inn_ideal 0 {vdd/2-step}
rinn inn_ideal inn 100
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

* step copy, one sampling phase and one amplify phase
* The input of 0.4 v differential is sampled and amplified with the dac at vrefp - vrefn, which
* gives 0.39 v at the output, close to full range.
vp1 p1_ideal 0 pwl(0 {vdd} {per-gap} {vdd} {per-gap+edge} 0)
vp1e p1e_ideal 0 pwl(0 {vdd} {per-gap-lead} {vdd} {per-gap-lead+edge} 0)
vb1 b1_ideal 0 pwl(0 {boost} {per-gap} {boost} {per-gap+edge} 0)
vb2 b2_ideal 0 pwl(0 0 {per} 0 {per+edge} {boost})
rp1 p1_ideal p1 200
rp1e p1e_ideal p1e 200
rb1 b1_ideal b1 200
rb2 b2_ideal b2 200
xamp_s stp stn sop son scm scm p1 vcmfb vbp vbpc vbnc pd vdd 0 ota
xcaps_s stp stn ssp ssn sfp sfn mdac_array
xsample_sp inp b1 ssp 0 sg13_lv_nmos w=14u l=0.13u
xsample_fp inp b1 sfp 0 sg13_lv_nmos w=14u l=0.13u
xsample_sn inn b1 ssn 0 sg13_lv_nmos w=14u l=0.13u
xsample_fn inn b1 sfn 0 sg13_lv_nmos w=14u l=0.13u
xtop_sp vcmi p1e stp 0 sg13_lv_nmos w=16u l=0.13u
xtop_sn vcmi p1e stn 0 sg13_lv_nmos w=16u l=0.13u
xreset_sp vcm b1 sop 0 sg13_lv_nmos w=4u l=0.13u
xreset_sn vcm b1 son 0 sg13_lv_nmos w=4u l=0.13u
xflip_sp sfp b2 sop 0 sg13_lv_nmos w=16u l=0.13u
xflip_sn sfn b2 son 0 sg13_lv_nmos w=16u l=0.13u
xdac_sp ssp b2 vrefp 0 sg13_lv_nmos w=14u l=0.13u
xdac_sn ssn b2 vrefn 0 sg13_lv_nmos w=4u l=0.13u
xnext_s sop son gate_on vcmi vdd next_stage

* next stage: the other mdac sampling through its switches, comparator and wire loads
.subckt next_stage outp outn gate vcmi vdd
xcaps tp tn bp bn bp bn mdac_array
xsample_p outp gate bp 0 sg13_lv_nmos w=14u l=0.13u
xsample_n outn gate bn 0 sg13_lv_nmos w=14u l=0.13u
xtop_p vcmi vdd tp 0 sg13_lv_nmos w=16u l=0.13u
xtop_n vcmi vdd tn 0 sg13_lv_nmos w=16u l=0.13u
xcomp_p bp 0 cparasitic c=20f
xcomp_n bn 0 cparasitic c=20f
xwire_p outp 0 cparasitic c=25f
xwire_n outn 0 cparasitic c=25f
.ends next_stage

.control
save all
op
let ota_ua = (@n.xamp_l.xtail.nsg13_lv_pmos[ids] + @n.xamp_l.xpp.nsg13_lv_pmos[ids] + @n.xamp_l.xpn.nsg13_lv_pmos[ids] + @n.xamp_l.xbtp.nsg13_lv_pmos[ids] + @n.xamp_l.xbtn.nsg13_lv_pmos[ids])*1e6
set ota_ua = "$&ota_ua"
* offset of the loop copy, which the servos null at its inputs
* It reaches the output through the noise gain of 13/7. The ota's own input capacitance, left
* out here, adds a few percent.
let offset_in_mv = (v(ltp)-v(ltn))*1e3
let offset_out_mv = offset_in_mv*13/7
set offset_in_mv = "$&offset_in_mv"
set offset_out_mv = "$&offset_out_mv"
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
meas ac ugf_mhz when tdm_db=0 from=1e5
meas ac tdm_phase find tdm_deg when tdm_db=0 from=1e5
let pm_deg = 180+tdm_phase
let ugf_mhz = ugf_mhz/1e6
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
meas ac cm_ugf_mhz when tcm_db=0 from=1e5
meas ac tcm_phase find tcm_deg when tcm_db=0 from=1e5
let cm_pm_deg = 180+tcm_phase
let cm_ugf_mhz = cm_ugf_mhz/1e6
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

* step response
* The 1e12 h servo inductors upset the first transient step, and 1e3 h still holds the loop copy
* static over 220 ns. reltol 1e-5 resolves the 10 uv settling, which at 1e-4 sits below the
* tolerance of a 0.39 v step. At 1e-5 the step stopped on a too small timestep at the bias's
* power-down node, which rshunt 1e12 cures. A slow doublet from a booster loop shows as a late
* 10 uv time and an error at 40 and 60 ns that does not fall by the closed-loop time constant.
alter lservo_p 1e3
alter lservo_n 1e3
alter lservo_c 1e3
option reltol=1e-5 rshunt=1e12
tran 20p 221.4n
let vod = v(sop)-v(son)
let vocm = (v(sop)+v(son))/2
meas tran vod_final find vod at=220.4n
meas tran vod_window find vod at=131.4n
let err = abs(vod-vod_final)
meas tran t_settle when err=1e-4 fall=last
meas tran t_settle_fine when err=1e-5 fall=last
meas tran vod_40 find vod at=111.4n
let settle_ns = (t_settle-71.4e-9)*1e9
let settle_10uv_ns = (t_settle_fine-71.4e-9)*1e9
let err40_uv = abs(vod_40-vod_final)*1e6
let err60_uv = abs(vod_window-vod_final)*1e6
let vod_final_mv = vod_final*1e3
meas tran ocm_final find vocm at=220.4n
let ocm_mv = ocm_final*1e3-$mid*1e3

echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "cm_pm_deg = $cm_pm_deg"
echo "cm_ugf_mhz = $cm_ugf_mhz"
echo "gain_mid_db = $gain_mid_db"
echo "gain_hi_db = $gain_hi_db"
echo "gain_lo_db = $gain_lo_db"
echo "noise_estimate_uv = $noise_uv"
echo "settle_ns = $&settle_ns"
echo "settle_10uv_ns = $&settle_10uv_ns"
echo "err40_uv = $&err40_uv"
echo "err60_uv = $&err60_uv"
echo "vod_final_mv = $&vod_final_mv"
echo "ocm_mv = $&ocm_mv"
echo "offset_in_mv = $offset_in_mv"
echo "offset_out_mv = $offset_out_mv"
echo "ota_ua = $ota_ua"
rusage time traniter tranpoints rejected
* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
.end
