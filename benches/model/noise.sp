* noise of sampling and amplifying, and the output swing, on the stage's own devices at their operating point
* A small-signal analysis has no dc level for the boosted switch gates, which are charge pumps, so the switches are
* kit transistors of the switch block's sizes held on at its boosted level, about vcm + 0.9 vdd.
.param boost={1.4*vdd}

vsupply vdd 0 {vdd}
vcm_source vcm_ideal 0 {vdd/2}
rcm vcm_ideal vcm 50
vrefp_source vrefp_ideal 0 {vdd/2+0.205} ac 0
rrefp vrefp_ideal vrefp 20
vrefn_source vrefn_ideal 0 {vdd/2-0.205}
rrefn vrefn_ideal vrefn 20
vpd pd 0 0
vgate_on gate_on 0 {boost}

xbias pd vbp vbpc vbn vbnc vcmi vcmfb vdd 0 bias

* sampling: the input through 100 ohm per side and the sampling switches onto a core's array, top plates on
* vcmi, outputs held at vcm by the reset switches
vinput_p input_p 0 {vdd/2} ac 0
vinput_n input_n 0 {vdd/2}
rinput_p input_p ext_p 100
rinput_n input_n ext_n 100
xcore_s stp stn ssp ssn ssp ssn sop son vdd 0 0 vdd vcm vcmfb vbp vbpc vbn vbnc pd vdd 0 mdac_core
xsample_sp ext_p gate_on ssp 0 sg13_lv_nmos w=14u l=0.13u
xsample_fp ext_p gate_on ssp 0 sg13_lv_nmos w=14u l=0.13u
xsample_sn ext_n gate_on ssn 0 sg13_lv_nmos w=14u l=0.13u
xsample_fn ext_n gate_on ssn 0 sg13_lv_nmos w=14u l=0.13u
xtop_sp vcmi gate_on stp 0 sg13_lv_nmos w=16u l=0.13u
xtop_sn vcmi gate_on stn 0 sg13_lv_nmos w=16u l=0.13u
xreset_sp vcm gate_on sop 0 sg13_lv_nmos w=4u l=0.13u
xreset_sn vcm gate_on son 0 sg13_lv_nmos w=4u l=0.13u
xcomp_sp ssp 0 cparasitic c=65f
xcomp_sn ssn 0 cparasitic c=65f
* the charge held is the voltage across the array, bottom plate less top plate, on each side
eacross_p across_p 0 ssp stp 1
eacross_n across_n 0 ssn stn 1

* amplifying: a core with its dac on the references and its output flipped onto the feedback plates, the
* next core sampling it through its own switches
* The dc point is held by servos through 1e12 h inductors, which leave every loop open above a few hz. The cmfb
* node is internal, so its dc level comes through the preset switch, held on, from a servo on the vcmfb port.
xcore tp tn sp sn fp fn op on vdd 0 0 vdd vcm vcmfb_core vbp vbpc vbn vbnc pd vdd 0 mdac_core
xflip_p fp gate_on op 0 sg13_lv_nmos w=16u l=0.13u
xflip_n fn gate_on on 0 sg13_lv_nmos w=16u l=0.13u
xdac_p sp gate_on vrefp 0 sg13_lv_nmos w=14u l=0.13u
xdac_n sn gate_on vrefn 0 sg13_lv_nmos w=4u l=0.13u
vtarget_p target_p 0 {vdd/2}
vtarget_n target_n 0 {vdd/2}
eservo_p servo_p vcmi op target_p 1
eservo_n servo_n vcmi on target_n 1
lservo_p tp servo_p 1e12
lservo_n tn servo_n 1e12
rsense_p op outcm 1g
rsense_n on outcm 1g
eservo_c servo_c vcmfb outcm vcm 1
lservo_c vcmfb_core servo_c 1e12
.nodeset v(op)={vdd/2} v(on)={vdd/2} v(tp)=0.35 v(tn)=0.35 v(fp)={vdd/2} v(fn)={vdd/2}

xcore_n ntp ntn nbp nbn nbp nbn nop non vdd 0 0 vdd vcm vcmfb vbp vbpc vbn vbnc pd vdd 0 mdac_core
xnext_sp op gate_on nbp 0 sg13_lv_nmos w=14u l=0.13u
xnext_fp op gate_on nbp 0 sg13_lv_nmos w=14u l=0.13u
xnext_sn on gate_on nbn 0 sg13_lv_nmos w=14u l=0.13u
xnext_fn on gate_on nbn 0 sg13_lv_nmos w=14u l=0.13u
xnext_tp vcmi gate_on ntp 0 sg13_lv_nmos w=16u l=0.13u
xnext_tn vcmi gate_on ntn 0 sg13_lv_nmos w=16u l=0.13u
xnext_rp vcm gate_on nop 0 sg13_lv_nmos w=4u l=0.13u
xnext_rn vcm gate_on non 0 sg13_lv_nmos w=4u l=0.13u
xnext_cp nbp 0 cparasitic c=65f
xnext_cn nbn 0 cparasitic c=65f
xwire_p op 0 cparasitic c=25f
xwire_n on 0 cparasitic c=25f

.option method=gear reltol=1e-4

.control
op
let high = v(vcm)*2
let low = 0
set high = "$&high"
set low = "$&low"

* sampled noise across the array, integrated well past the switches' bandwidth
noise v(across_p,across_n) vinput_p dec 20 1k 100g
let sample_uv = onoise_total*1e6
echo "noise_sample_uv = $&sample_uv"

* amplify noise referred to the stage input through the stage gain of 13/7, without the next stage's sampling
* switches, whose kT/C is the next stage's sampling noise
noise v(op,on) vrefp_source dec 20 1k 2g 1
let next_sq = 0
foreach device xnext_sp.nsg13_lv_nmos xnext_fp.nsg13_lv_nmos xnext_sn.nsg13_lv_nmos xnext_fn.nsg13_lv_nmos xnext_tp.nsg13_lv_nmos xnext_tn.nsg13_lv_nmos
  foreach generator idid ididedge igig igs igd ibs ibd rgate rbulk rdrain rjund rjuns rsource rwell flicker
    let next_sq = next_sq + onoise_total_n.{$device}_{$generator}^2
  end
end
let amplify_uv = sqrt(onoise_total^2-next_sq)/(13/7)*1e6
echo "noise_amplify_uv = $&amplify_uv"

* output swing: the servos ask for the rails, and the output stops where the ota does
alter vtarget_p dc=$high
alter vtarget_n dc=$low
op
let swing_high_mv = (v(op)-v(on))*1e3
echo "swing_high_mv = $&swing_high_mv"
alter vtarget_p dc=$low
alter vtarget_n dc=$high
op
let swing_low_mv = (v(on)-v(op))*1e3
echo "swing_low_mv = $&swing_low_mv"
rusage time
.endc
