mdac_switches block bench
.include ../circuits/mdac_switches.sp
.include ../circuits/bias.sp
.option method=gear reltol=1e-4

* bit period, non-overlap gap (3 ns at 1.08 v down to 1 ns at 1.32 v), early-phase lead, edge
.param per=71.4n gap={3n-(vdd-1.08)*2n/0.24} lead=0.5n edge=150p test=100u start={8*per} sleep={start+8*per+5n}
.param vcm={vdd/2} swing=0.205

* supply and references
vsupply vdd 0 {vdd}
vss vss 0 0
vcm_source vcm_ideal 0 {vcm}
rcm vcm_ideal vcm 50
vrefp_source vrefp_ideal 0 {vcm+swing}
rrefp vrefp_ideal vrefp 20
vrefn_source vrefn_ideal 0 {vcm-swing}
rrefn vrefn_ideal vrefn 20
* vcmi from the bias block on its own supply, tied to vss by it in power-down
vbias_supply vdd_bias 0 {vdd}
xbias pd vbp vbpc vbn vbnc vcmi_bias vcmfb vdd_bias vss bias
vcmi_meter vcmi_bias vcmi 0
xvbp vbp vss cparasitic c=20f
xvbpc vbpc vss cparasitic c=20f
xvbn vbn vss cparasitic c=20f
xvbnc vbnc vss cparasitic c=20f
xvcmfb vcmfb vss cparasitic c=20f
xvcmi vcmi vss cparasitic c=30f

* phases of mdac a, p1e, p1, gap, p2 in each pair of bit cycles
* The phases are held low in power-down, as the clock generator does, so the first phase 1
* pulse starts at wake-up and the last one ends at power-down entry.
vp1 p1_pulse 0 pulse(0 {vdd} {gap} {edge} {edge} {per-gap-edge} {2*per} 9)
vp1_cut p1_ideal p1_pulse pwl(0 0 {gap} 0 {gap+edge} {-vdd} {per/2} {-vdd} {per/2+edge} 0
+ {start+8*per+gap} 0 {start+8*per+gap+edge} {vdd} {sleep} {vdd} {sleep+edge} 0)
vp1b p1b_pulse 0 pulse({vdd} 0 {gap} {edge} {edge} {per-gap-edge} {2*per} 9)
vp1b_cut p1b_ideal p1b_pulse pwl(0 0 {gap} 0 {gap+edge} {vdd} {per/2} {vdd} {per/2+edge} 0
+ {start+8*per+gap} 0 {start+8*per+gap+edge} {-vdd} {sleep} {-vdd} {sleep+edge} 0)
vp1e p1e_pulse 0 pulse(0 {vdd} 0.15n {edge} {edge} {per-lead-0.15n-edge} {2*per} 9)
vp1e_cut p1e_ideal p1e_pulse pwl(0 0 0.15n 0 {0.15n+edge} {-vdd} {per/2} {-vdd} {per/2+edge} 0
+ {start+8*per+0.15n} 0 {start+8*per+0.15n+edge} {vdd} {sleep} {vdd} {sleep+edge} 0)
vp1eb p1eb_pulse 0 pulse({vdd} 0 0.15n {edge} {edge} {per-lead-0.15n-edge} {2*per} 9)
vp1eb_cut p1eb_ideal p1eb_pulse pwl(0 0 0.15n 0 {0.15n+edge} {vdd} {per/2} {vdd} {per/2+edge} 0
+ {start+8*per+0.15n} 0 {start+8*per+0.15n+edge} {-vdd} {sleep} {-vdd} {sleep+edge} 0)
vp2 p2_ideal 0 pulse(0 {vdd} {per+gap} {edge} {edge} {per-gap-edge} {2*per} 9)
vp2b p2b_ideal 0 pulse({vdd} 0 {per+gap} {edge} {edge} {per-gap-edge} {2*per} 9)
rp1 p1_ideal p1 200
rp1b p1b_ideal p1b 200
rp1e p1e_ideal p1e 200
rp1eb p1eb_ideal p1eb 200
rp2 p2_ideal p2 200
rp2b p2b_ideal p2b 200

* controls: four pairs of wake-up while the bias settles, then ext sampled in the first test pair,
* loop in the second and third, zero in the fourth, then power-down
* dp set after the strobe for the first and third test pairs, dn for the second, mid for the fourth
vsel sel_ideal 0 pwl(0 {vdd} {start+1.5*per} {vdd} {start+1.5*per+edge} 0)
vzero zero_ideal 0 pwl(0 0 {start+5.5*per} 0 {start+5.5*per+edge} {vdd} {start+7.5*per} {vdd} {start+7.5*per+edge} 0)
vdp dp_ideal 0 pwl(0 0 {start+per-lead+1n} 0 {start+per-lead+1n+edge} {vdd} {start+3*per-lead+1n} {vdd} {start+3*per-lead+1n+edge} 0
+ {start+5*per-lead+1n} 0 {start+5*per-lead+1n+edge} {vdd} {start+7*per-lead+1n} {vdd} {start+7*per-lead+1n+edge} 0)
vdn dn_ideal 0 pwl(0 0 {start+3*per-lead+1n} 0 {start+3*per-lead+1n+edge} {vdd} {start+5*per-lead+1n} {vdd} {start+5*per-lead+1n+edge} 0)
vpd pd_ideal 0 pwl(0 {vdd} {per/2} {vdd} {per/2+edge} 0 {sleep} 0 {sleep+edge} {vdd})
rsel sel_ideal sel_ext 200
rzero zero_ideal zero 200
rdp dp_ideal dp 200
rdn dn_ideal dn 200
rpd pd_ideal pd 200

* external input at the top of the range, loop input at the bottom in the second and third test pairs
vextp extp_ideal 0 {vcm+swing}
vextn extn_ideal 0 {vcm-swing}
rextp extp_ideal extp 100
rextn extn_ideal extn 100
vloopp loopp_ideal 0 pwl(0 {vcm+0.1} {start+2*per} {vcm+0.1} {start+2*per+edge} {vcm-swing} {start+6*per} {vcm-swing} {start+6*per+edge} {vcm})
vloopn loopn_ideal 0 pwl(0 {vcm-0.1} {start+2*per} {vcm-0.1} {start+2*per+edge} {vcm+swing} {start+6*per} {vcm+swing} {start+6*per+edge} {vcm})
rloopp loopp_ideal loopp 100
rloopn loopn_ideal loopn 100

* ota outputs: the residue while amplifying and through the gap, a weak push while reset, high with the tie in power-down
voutp outp_ideal 0 pwl(0 {vcm+0.05} {start+per+gap} {vcm+0.05} {start+per+gap+edge} {vcm+swing} {start+2*per+gap} {vcm+swing}
+ {start+2*per+gap+edge} {vcm+0.05} {start+3*per+gap} {vcm+0.05} {start+3*per+gap+edge} {vcm-swing} {start+4*per+gap} {vcm-swing}
+ {start+4*per+gap+edge} {vcm+0.05} {start+5*per+gap} {vcm+0.05} {start+5*per+gap+edge} {vcm+swing} {start+6*per+gap} {vcm+swing}
+ {start+6*per+gap+edge} {vcm+0.05} {start+7*per+gap} {vcm+0.05} {start+7*per+gap+edge} {vcm} {start+8*per+5n} {vcm} {start+8*per+5n+edge} {vdd})
voutn outn_ideal 0 pwl(0 {vcm-0.05} {start+per+gap} {vcm-0.05} {start+per+gap+edge} {vcm-swing} {start+2*per+gap} {vcm-swing}
+ {start+2*per+gap+edge} {vcm-0.05} {start+3*per+gap} {vcm-0.05} {start+3*per+gap+edge} {vcm+swing} {start+4*per+gap} {vcm+swing}
+ {start+4*per+gap+edge} {vcm-0.05} {start+5*per+gap} {vcm-0.05} {start+5*per+gap+edge} {vcm-swing} {start+6*per+gap} {vcm-swing}
+ {start+6*per+gap+edge} {vcm-0.05} {start+7*per+gap} {vcm-0.05} {start+7*per+gap+edge} {vcm} {start+8*per+5n} {vcm} {start+8*per+5n+edge} {vdd})
routp outp_ideal outp 100
routn outn_ideal outn 100

* test currents in mid-phase for on-resistance, a tenth of it through the mid-scale short
isbp sbp 0 pwl(0 0 {start+25n} 0 {start+25n+edge} {test} {start+45n} {test} {start+45n+edge} 0
+ {start+per+25n} 0 {start+per+25n+edge} {test} {start+per+45n} {test} {start+per+45n+edge} 0
+ {start+2*per+25n} 0 {start+2*per+25n+edge} {test} {start+2*per+45n} {test} {start+2*per+45n+edge} 0
+ {start+3*per+25n} 0 {start+3*per+25n+edge} {test} {start+3*per+45n} {test} {start+3*per+45n+edge} 0
+ {start+7*per+25n} 0 {start+7*per+25n+edge} {test/10} {start+7*per+45n} {test/10} {start+7*per+45n+edge} 0)
isbn sbn 0 pwl(0 0 {start+25n} 0 {start+25n+edge} {test} {start+45n} {test} {start+45n+edge} 0
+ {start+per+25n} 0 {start+per+25n+edge} {test} {start+per+45n} {test} {start+per+45n+edge} 0
+ {start+2*per+25n} 0 {start+2*per+25n+edge} {test} {start+2*per+45n} {test} {start+2*per+45n+edge} 0
+ {start+3*per+25n} 0 {start+3*per+25n+edge} {test} {start+3*per+45n} {test} {start+3*per+45n+edge} 0
+ {start+7*per+25n} 0 {start+7*per+25n+edge} {-test/10} {start+7*per+45n} {-test/10} {start+7*per+45n+edge} 0)
ifbp fbp 0 pwl(0 0 {start+per+25n} 0 {start+per+25n+edge} {test} {start+per+45n} {test} {start+per+45n+edge} 0
+ {start+3*per+25n} 0 {start+3*per+25n+edge} {test} {start+3*per+45n} {test} {start+3*per+45n+edge} 0)
ifbn fbn 0 pwl(0 0 {start+per+25n} 0 {start+per+25n+edge} {test} {start+per+45n} {test} {start+per+45n+edge} 0
+ {start+3*per+25n} 0 {start+3*per+25n+edge} {test} {start+3*per+45n} {test} {start+3*per+45n+edge} 0)

* capacitor array stand-in, ota input and comparator loads
xcsp sbp tp cap_cmim w=28.28u l=28.28u
xcsn sbn tn cap_cmim w=28.28u l=28.28u
xcfp fbp tp cap_cmim w=30.55u l=30.55u
xcfn fbn tn cap_cmim w=30.55u l=30.55u
xinp tp vss cparasitic c=60f
xinn tn vss cparasitic c=60f
xcmpp sbp vss cparasitic c=20f
xcmpn sbn vss cparasitic c=20f
xdecload dacp_bar vss cparasitic c=10f
xoutp outp vss cparasitic c=100f
xoutn outn vss cparasitic c=100f

xsw extp extn loopp loopn sbp sbn fbp fbn tp tn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1e p1eb p2 p2b sel_ext zero dp dn dacp_bar pd vdd vss mdac_switches

.save v(sbp) v(sbn) v(fbp) v(fbn) v(tp) v(tn) v(outp) v(outn) v(extp) v(extn) v(loopp) v(loopn)
+ v(vrefp) v(vrefn) v(vcm) v(p1) v(p2) v(vdd)
+ v(xsw.ext_gate) v(xsw.loop_gate) v(xsw.reset_gate) v(xsw.flip_gate) v(xsw.short_gate)
+ v(xsw.dacp_gate) v(xsw.dacn_gate) v(xsw.mid_enable)
+ v(xsw.ext_boost) v(xsw.loop_boost) v(xsw.reset_boost) v(xsw.flip_boost) v(xsw.short_boost)
+ v(xsw.dacp_boost) v(xsw.dacn_boost)
+ v(xsw.xboot_ext.drop) v(xsw.xboot_loop.drop) v(xsw.xboot_reset.drop) v(xsw.xboot_flip.drop)
+ v(xsw.xboot_short.drop) v(xsw.xboot_dacp.drop) v(xsw.xboot_dacn.drop)
+ i(vsupply) i(vcm_source) i(vrefp_source) i(vrefn_source) i(vcmi_meter) v(vcmi)
+ i(vextp) i(vextn) i(vloopp) i(vloopn)
.tran 1n {start+36*per}

.control
run
let supply = v(vdd)[0]
let half = supply/2
let per = 71.4e-9
let lead = 0.5e-9
let gap = 3e-9-(supply-1.08)*2e-9/0.24
let test = 100e-6
let start = 8*per
let sample_diff = v(sbp)-v(sbn)
let feedback_diff = v(fbp)-v(fbn)
let top_diff = v(tp)-v(tn)
let gap_ns = gap*1e9
echo "supply_v = $&supply"
echo "gap_ns = $&gap_ns"
meas tran vcmi_level find v(vcmi) at=$&start > /dev/null
echo "vcmi_v = $&vcmi_level"

* on-resistance at the range ends, from the test currents
let at_ext = start+44e-9
let at_flip = start+per+44e-9
let at_loop = start+2*per+44e-9
meas tran ext_top find v(extp) at=$&at_ext > /dev/null
meas tran sb_top find v(sbp) at=$&at_ext > /dev/null
meas tran ext_bottom find v(extn) at=$&at_ext > /dev/null
meas tran sb_bottom find v(sbn) at=$&at_ext > /dev/null
meas tran loop_bottom find v(loopp) at=$&at_loop > /dev/null
meas tran sb_loop_bottom find v(sbp) at=$&at_loop > /dev/null
meas tran loop_top find v(loopn) at=$&at_loop > /dev/null
meas tran sb_loop_top find v(sbn) at=$&at_loop > /dev/null
meas tran out_top find v(outp) at=$&at_flip > /dev/null
meas tran fb_top find v(fbp) at=$&at_flip > /dev/null
meas tran out_bottom find v(outn) at=$&at_flip > /dev/null
meas tran fb_bottom find v(fbn) at=$&at_flip > /dev/null
meas tran refp find v(vrefp) at=$&at_flip > /dev/null
meas tran sb_refp find v(sbp) at=$&at_flip > /dev/null
meas tran refn find v(vrefn) at=$&at_flip > /dev/null
meas tran sb_refn find v(sbn) at=$&at_flip > /dev/null
meas tran cm_reset find v(vcm) at=$&at_loop > /dev/null
meas tran out_reset find v(outp) at=$&at_loop > /dev/null
let r_ext_top = (ext_top-sb_top)/test
let r_ext_bottom = (ext_bottom-sb_bottom)/test
let r_loop_top = (loop_top-sb_loop_top)/test
let r_loop_bottom = (loop_bottom-sb_loop_bottom)/test
let r_flip_top = (out_top-fb_top)/test
let r_flip_bottom = (out_bottom-fb_bottom)/test
let r_dac_vrefp = (refp-sb_refp)/test
let r_dac_vrefn = (refn-sb_refn)/test
let r_reset = 100*(out_reset-cm_reset)/(half+0.05-out_reset)
echo "r_sample_ext_top_ohm = $&r_ext_top"
echo "r_sample_ext_bottom_ohm = $&r_ext_bottom"
echo "r_sample_loop_top_ohm = $&r_loop_top"
echo "r_sample_loop_bottom_ohm = $&r_loop_bottom"
echo "r_flip_top_ohm = $&r_flip_top"
echo "r_flip_bottom_ohm = $&r_flip_bottom"
echo "r_dac_vrefp_ohm = $&r_dac_vrefp"
echo "r_dac_vrefn_ohm = $&r_dac_vrefn"
echo "r_reset_ohm = $&r_reset"

* sampling settling to 0.1 mv, and the offset left when p1e falls
let at_sample_ext = start+per-lead
let at_sample_loop = start+3*per-lead
let loop_start = start+2*per
meas tran sample_ext find sample_diff at=$&at_sample_ext > /dev/null
meas tran sample_ext_feedback find feedback_diff at=$&at_sample_ext > /dev/null
meas tran sample_loop find sample_diff at=$&at_sample_loop > /dev/null
meas tran p1_ext when v(p1)=$&half rise=1 from=$&start > /dev/null
meas tran ext_settled when sample_diff=0.4099 rise=1 from=$&p1_ext > /dev/null
meas tran p1_loop when v(p1)=$&half rise=1 from=$&loop_start > /dev/null
meas tran loop_settled when sample_diff=-0.4099 fall=1 from=$&p1_loop > /dev/null
let offset_ext = (sample_ext-0.41)*1e6
let offset_ext_feedback = (sample_ext_feedback-0.41)*1e6
let offset_loop = (sample_loop+0.41)*1e6
let settle_ext = (ext_settled-p1_ext)*1e9
let settle_loop = (loop_settled-p1_loop)*1e9
echo "sample_offset_ext_uv = $&offset_ext"
echo "sample_offset_ext_cf_uv = $&offset_ext_feedback"
echo "sample_offset_loop_uv = $&offset_loop"
echo "sample_settle_ext_ns = $&settle_ext"
echo "sample_settle_loop_ns = $&settle_loop"

* top-plate charge injection when p1e falls, read before p1 falls, as the change of the
* charge held on the top plates (0.1 pf of parasitics assumed), referred to the input
let before_ext = at_sample_ext-0.2e-9
let after_ext = at_sample_ext+0.4e-9
let before_loop = at_sample_loop-0.2e-9
let after_loop = at_sample_loop+0.4e-9
let held_diff = (2.7e-12*top_diff-1.2e-12*sample_diff-1.4e-12*feedback_diff)/2.6e-12
let held_cm = (2.7e-12*(v(tp)+v(tn))-1.2e-12*(v(sbp)+v(sbn))-1.4e-12*(v(fbp)+v(fbn)))/5.2e-12
meas tran held_before_ext find held_diff at=$&before_ext > /dev/null
meas tran held_after_ext find held_diff at=$&after_ext > /dev/null
meas tran held_before_loop find held_diff at=$&before_loop > /dev/null
meas tran held_after_loop find held_diff at=$&after_loop > /dev/null
meas tran held_cm_before find held_cm at=$&before_ext > /dev/null
meas tran held_cm_after find held_cm at=$&after_ext > /dev/null
let injection_plus = (held_after_ext-held_before_ext)*1e6
let injection_minus = (held_after_loop-held_before_loop)*1e6
let injection_cm = (held_cm_after-held_cm_before)*1e3
echo "top_injection_diff_plus_uv = $&injection_plus"
echo "top_injection_diff_minus_uv = $&injection_minus"
echo "top_injection_cm_mv = $&injection_cm"

* gap reset from the plus residue, then from the minus residue
* differential charge on the array, (qp-qn)/2 with q = cs*(sb-t)+cf*(fb-t)
let charge_diff = (1.2e-12*(sample_diff-top_diff)+1.4e-12*(feedback_diff-top_diff))/2
let gap_plus = start+2*per
let gap_plus_end = gap_plus+gap
let gap_minus = start+4*per
let gap_minus_end = gap_minus+gap
meas tran start_plus find charge_diff at=$&gap_plus > /dev/null
meas tran left_plus find charge_diff at=$&gap_plus_end > /dev/null
meas tran start_minus find charge_diff at=$&gap_minus > /dev/null
meas tran left_minus find charge_diff at=$&gap_minus_end > /dev/null
let fc_start_plus = start_plus*1e15
let fc_start_minus = start_minus*1e15
let fc_left_plus = left_plus*1e15
let fc_left_minus = left_minus*1e15
let pct_left_plus = 100*left_plus/start_plus
let pct_left_minus = 100*left_minus/start_minus
echo "gap_start_plus_fc = $&fc_start_plus"
echo "gap_start_minus_fc = $&fc_start_minus"
echo "gap_left_plus_fc = $&fc_left_plus"
echo "gap_left_minus_fc = $&fc_left_minus"
echo "gap_left_plus_pct = $&pct_left_plus"
echo "gap_left_minus_pct = $&pct_left_minus"

* old sample left at the end of sampling: the same loop input sampled after the plus residue
* and after the minus residue, as the held charge referred to the input
let at_sample_again = start+5*per-lead-0.2e-9
meas tran held_after_plus find held_diff at=$&before_loop > /dev/null
meas tran held_after_minus find held_diff at=$&at_sample_again > /dev/null
let old_sample_uv = (held_after_minus-held_after_plus)/2*1e6
let old_sample_pct = 100*(held_after_minus-held_after_plus)/0.82
echo "old_sample_uv = $&old_sample_uv"
echo "old_sample_pct = $&old_sample_pct"

* input short, and the mid-scale short under a tenth of the test current
let at_zero = start+7*per-lead
let at_mid = start+7*per+44e-9
meas tran zero_sb find sample_diff at=$&at_zero > /dev/null
meas tran zero_fb find feedback_diff at=$&at_zero > /dev/null
meas tran mid_sb find sample_diff at=$&at_mid > /dev/null
let zero_sb_uv = zero_sb*1e6
let zero_fb_uv = zero_fb*1e6
let r_mid = -mid_sb/(test/10)
echo "zero_sb_uv = $&zero_sb_uv"
echo "zero_fb_uv = $&zero_fb_uv"
echo "r_mid_short_ohm = $&r_mid"

* dac switch gate within 10 percent of its final boost after the p2 edge
meas tran p2_rise when v(p2)=$&half rise=1 from=$&start > /dev/null
meas tran dac_final find v(xsw.dacp_gate) at=$&at_flip > /dev/null
let dac_level = 0.9*dac_final
meas tran dac_up when v(xsw.dacp_gate)=$&dac_level rise=1 from=$&p2_rise > /dev/null
let dac_on = (dac_up-p2_rise)*1e9
echo "dac_on_ns = $&dac_on"

* mid short gate within 10 percent of vdd after the p2 edge, and its bump in a dp cycle
let mid_cycle = start+7*per
let mid_level = 0.9*supply
let dp_cycle_end = p2_rise+5e-9
meas tran p2_mid when v(p2)=$&half rise=1 from=$&mid_cycle > /dev/null
meas tran mid_up when v(xsw.mid_enable)=$&mid_level rise=1 from=$&p2_mid > /dev/null
meas tran mid_bump max v(xsw.mid_enable) from=$&p2_rise to=$&dp_cycle_end > /dev/null
let mid_on = (mid_up-p2_mid)*1e9
echo "mid_on_ns = $&mid_on"
echo "mid_bump_v = $&mid_bump"

* boosted gates, and the gate against the switch source at the top of the range
meas tran gate_ext find v(xsw.ext_gate) at=$&at_ext > /dev/null
meas tran gate_loop find v(xsw.loop_gate) at=$&at_loop > /dev/null
meas tran gate_reset find v(xsw.reset_gate) at=$&at_loop > /dev/null
meas tran gate_flip find v(xsw.flip_gate) at=$&at_flip > /dev/null
meas tran gate_dac find v(xsw.dacp_gate) at=$&at_flip > /dev/null
meas tran gate_short max v(xsw.short_gate) from=$&gap_plus to=$&gap_plus_end > /dev/null
let vgs_ext = gate_ext-ext_top
let vgs_loop = gate_loop-loop_top
let vgs_flip = gate_flip-out_top
let vgs_dac = gate_dac-refp
let vgs_reset = gate_reset-cm_reset
echo "gate_ext_v = $&gate_ext"
echo "gate_loop_v = $&gate_loop"
echo "gate_reset_v = $&gate_reset"
echo "gate_flip_v = $&gate_flip"
echo "gate_dac_v = $&gate_dac"
echo "gate_short_v = $&gate_short"
echo "vgs_ext_top_v = $&vgs_ext"
echo "vgs_loop_top_v = $&vgs_loop"
echo "vgs_flip_top_v = $&vgs_flip"
echo "vgs_dac_vrefp_v = $&vgs_dac"
echo "vgs_reset_v = $&vgs_reset"

* largest gate to source or drain voltage on the boosted switches, over the whole run
* (wake-up and power-down entry included) and while converting
let run_end = start+8*per
let worst_switch = 0
let worst_switch_run = 0
foreach node extp sbp fbp extn sbn fbn
  let stress = abs(v(xsw.ext_gate)-v({$node}))
  meas tran stress_run max stress from=$&start to=$&run_end > /dev/null
  let worst_switch = max(worst_switch, vecmax(stress))
  let worst_switch_run = max(worst_switch_run, stress_run)
end
foreach node loopp sbp fbp loopn sbn fbn
  let stress = abs(v(xsw.loop_gate)-v({$node}))
  meas tran stress_run max stress from=$&start to=$&run_end > /dev/null
  let worst_switch = max(worst_switch, vecmax(stress))
  let worst_switch_run = max(worst_switch_run, stress_run)
end
foreach node outp fbp outn fbn
  let stress = abs(v(xsw.flip_gate)-v({$node}))
  meas tran stress_run max stress from=$&start to=$&run_end > /dev/null
  let worst_switch = max(worst_switch, vecmax(stress))
  let worst_switch_run = max(worst_switch_run, stress_run)
end
foreach node vcm outp outn
  let stress = abs(v(xsw.reset_gate)-v({$node}))
  meas tran stress_run max stress from=$&start to=$&run_end > /dev/null
  let worst_switch = max(worst_switch, vecmax(stress))
  let worst_switch_run = max(worst_switch_run, stress_run)
end
foreach node sbp sbn fbp fbn
  let stress = abs(v(xsw.short_gate)-v({$node}))
  meas tran stress_run max stress from=$&start to=$&run_end > /dev/null
  let worst_switch = max(worst_switch, vecmax(stress))
  let worst_switch_run = max(worst_switch_run, stress_run)
end
foreach node vrefp vrefn sbp sbn
  let stress = abs(v(xsw.dacp_gate)-v({$node}))
  meas tran stress_run max stress from=$&start to=$&run_end > /dev/null
  let worst_switch = max(worst_switch, vecmax(stress))
  let worst_switch_run = max(worst_switch_run, stress_run)
  let stress = abs(v(xsw.dacn_gate)-v({$node}))
  meas tran stress_run max stress from=$&start to=$&run_end > /dev/null
  let worst_switch = max(worst_switch, vecmax(stress))
  let worst_switch_run = max(worst_switch_run, stress_run)
end
echo "worst_switch_gate_v = $&worst_switch"
echo "worst_switch_gate_converting_v = $&worst_switch_run"

* the same inside the boosters, over the whole run
let worst_booster = 0
foreach booster ext loop reset flip short dacp dacn
  let worst_booster = max(worst_booster, vecmax(abs(v(xsw.{$booster}_boost)-v(vcm))))
  let worst_booster = max(worst_booster, vecmax(abs(v(xsw.{$booster}_gate)-v(vcm))))
  let worst_booster = max(worst_booster, vecmax(abs(v(xsw.{$booster}_gate)-v(vdd))))
  let worst_booster = max(worst_booster, vecmax(abs(v(xsw.{$booster}_gate)-v(xsw.{$booster}_boost))))
end
foreach booster ext loop reset short
  let worst_booster = max(worst_booster, vecmax(abs(v(xsw.flip_boost)-v(xsw.{$booster}_boost))))
end
foreach booster flip dacp dacn
  let worst_booster = max(worst_booster, vecmax(abs(v(xsw.reset_boost)-v(xsw.{$booster}_boost))))
end
echo "worst_booster_device_v = $&worst_booster"

* release stack and well of each booster, over the whole run: drain to source of both release
* devices and of the pass device, and forward bias of the pass drain (the gate) and of the hold
* source (vcm) into the well
let worst_release = 0
let worst_forward = 0
let worst_pass = 0
foreach booster ext loop reset flip short dacp dacn
  let upper = vecmax(v(xsw.{$booster}_gate)-v(xsw.xboot_{$booster}.drop))
  let lower = vecmax(v(xsw.xboot_{$booster}.drop))
  let forward = vecmax(v(xsw.{$booster}_gate)-v(xsw.{$booster}_boost))
  let hold_forward = vecmax(v(vcm)-v(xsw.{$booster}_boost))
  let pass_vds = vecmax(v(xsw.{$booster}_boost)-v(xsw.{$booster}_gate))
  echo "release_upper_{$booster}_v = $&upper"
  echo "release_lower_{$booster}_v = $&lower"
  echo "pass_forward_{$booster}_v = $&forward"
  echo "hold_forward_{$booster}_v = $&hold_forward"
  echo "pass_vds_{$booster}_v = $&pass_vds"
  let worst_release = max(worst_release, max(upper, lower))
  let worst_pass = max(worst_pass, pass_vds)
  let worst_forward = max(worst_forward, max(forward, hold_forward))
end
echo "worst_release_vds_v = $&worst_release"
echo "worst_well_forward_v = $&worst_forward"
echo "worst_pass_vds_v = $&worst_pass"

* power while converting, then power-down currents with the phases held low
let pd_start = start+16*per
let pd_end = start+36*per
meas tran i_run avg i(vsupply) from=$&start to=$&run_end > /dev/null
meas tran icm_run avg i(vcm_source) from=$&start to=$&run_end > /dev/null
meas tran pd_vdd avg i(vsupply) from=$&pd_start to=$&pd_end > /dev/null
meas tran pd_vcm avg i(vcm_source) from=$&pd_start to=$&pd_end > /dev/null
meas tran pd_vrefp avg i(vrefp_source) from=$&pd_start to=$&pd_end > /dev/null
meas tran pd_vrefn avg i(vrefn_source) from=$&pd_start to=$&pd_end > /dev/null
meas tran pd_vcmi avg i(vcmi_meter) from=$&pd_start to=$&pd_end > /dev/null
meas tran pd_extp avg i(vextp) from=$&pd_start to=$&pd_end > /dev/null
meas tran pd_extn avg i(vextn) from=$&pd_start to=$&pd_end > /dev/null
meas tran pd_loopp avg i(vloopp) from=$&pd_start to=$&pd_end > /dev/null
meas tran pd_loopn avg i(vloopn) from=$&pd_start to=$&pd_end > /dev/null
let pd_last = pd_end-1e-9
meas tran pd_plate find v(sbp) at=$&pd_last > /dev/null
meas tran pd_top_plate find v(tp) at=$&pd_last > /dev/null
meas tran pd_gate max v(xsw.loop_gate) from=$&pd_start to=$&pd_end > /dev/null
meas tran pd_short_gate max v(xsw.short_gate) from=$&pd_start to=$&pd_end > /dev/null
meas tran run_short_gate max v(xsw.short_gate) from=$&at_flip to=$&gap_minus > /dev/null
let power_vdd = -i_run*supply*1e6
let power_vcm = -icm_run*half*1e6
let na_vdd = -pd_vdd*1e9
let na_vcm = -pd_vcm*1e9
let na_vrefp = -pd_vrefp*1e9
let na_vrefn = -pd_vrefn*1e9
let na_vcmi = pd_vcmi*1e9
let na_ext = -(pd_extp+pd_extn)*1e9
let na_loop = -(pd_loopp+pd_loopn)*1e9
let na_total = abs(na_vdd)+abs(na_vcm)+abs(na_vrefp)+abs(na_vrefn)+abs(na_vcmi)+abs(pd_extp*1e9)+abs(pd_extn*1e9)+abs(pd_loopp*1e9)+abs(pd_loopn*1e9)
echo "power_vdd_uw = $&power_vdd"
echo "power_vcm_uw = $&power_vcm"
echo "pd_vdd_na = $&na_vdd"
echo "pd_vcm_na = $&na_vcm"
echo "pd_vrefp_na = $&na_vrefp"
echo "pd_vrefn_na = $&na_vrefn"
echo "pd_vcmi_na = $&na_vcmi"
echo "pd_ext_na = $&na_ext"
echo "pd_loop_na = $&na_loop"
echo "pd_total_na = $&na_total"
echo "pd_plate_v = $&pd_plate"
echo "pd_top_plate_v = $&pd_top_plate"
echo "pd_gate_max_v = $&pd_gate"
echo "pd_short_gate_max_v = $&pd_short_gate"
echo "short_gate_idle_max_v = $&run_short_gate"
let points = length(time)
echo "time_points = $&points"
rusage time traniter tranpoints rejected
* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
.end
