* gate booster
* The gate goes to a fixed level near vcm + vdd instead of tracking the switch source. The cap
* is refilled by an nmos whose gate is the boost node of a booster in the other phase, because a
* pmos from vcm has no gate drive at ss_cold. The small hold pmos ties the cap to vcm while the
* gate is low, so that it rests there in power-down.
* The gate is released through two nmos in series, the upper with its gate at vdd, by a clock
* (release) that rises no later than the enable falls. The gate then falls with or ahead of the
* boost node, so the drain of xpass stays within a few tenths of a volt of its well, and no
* device sees more than the supply while it conducts. xprecharge lifts the gate from the enable
* while phase is high, as the single release to the enable did, which keeps the boosted level
* and limits the voltage across xpass while the boost starts.
.subckt booster enable phase release gate boost pump vcm vdd vss params: side=20u pass=2u length=0.5u stack=2u
xcap boost enable cap_cmim w={side} l={side}  ; about twelve times the gate load it drives
xpass gate vcm boost boost sg13_lv_pmos w={pass} l={length}  ; long l: little leakage from vcm in power-down
xrefill boost pump vcm vss sg13_lv_nmos w=1u l=0.13u  ; refills the cap within one phase
xhold boost gate vcm boost sg13_lv_pmos w=0.3u l=0.5u  ; minimum, small loss at the start of each boost
xprecharge enable phase gate vss sg13_lv_nmos w=2u l=0.13u  ; gate to a threshold below vdd before the boost, off once the gate passes the enable
xcascode gate vdd drop vss sg13_lv_nmos w={1.5*stack} l=0.13u  ; wider than xrelease, so drop stays up while the gate is high
xrelease drop release vss vss sg13_lv_nmos w={stack} l=0.13u  ; sets the gate fall

* plate, well and wire loads
xplate enable vss cparasitic c={side*side*1.5e-5}
xwell boost vss cparasitic c=5f
xwire gate vss cparasitic c=5f
.ends booster

.subckt mdac_switches extp extn loopp loopn sbp sbn fbp fbn tp tn outp outn vrefp vrefn vcm vcmi
+ p1 p1b p1e p1eb p2 p2b sel_ext zero dp dn dacp_bar pd vdd vss

* static controls
xrun_on run pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; static
xrun_off run pd vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static
xselect_on select_bar sel_ext vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; static
xselect_off select_bar sel_ext vss vss sg13_lv_nmos w=0.3u l=0.13u  ; static

* phase drivers
* The clock generator holds every phase low in power-down and the comparator holds dp and dn
* low, so no driver needs a power-down input. The three phase drivers source every enable, and
* one series device in their supply cuts their leakage in power-down.
xawake awake pd vdd vdd sg13_lv_pmos w=24u l=0.13u  ; one driver switches at a time and pulls the supply down 0.16 v at most
xreset_on reset_enable p1b awake vdd sg13_lv_pmos w=6u l=0.13u  ; feeds the reset booster and the input select
xreset_off reset_enable p1b vss vss sg13_lv_nmos w=3u l=0.13u  ; half the pull-up, the boost follows the gate down

* input select
xlive live zero reset_enable vdd sg13_lv_pmos w=8u l=0.13u  ; in series with the select, fast rise of the input gates
xlive_off live p1b vss vss sg13_lv_nmos w=1u l=0.13u  ; full low in the gap, where the short enable reads it
xlive_zero live zero vss vss sg13_lv_nmos w=0.5u l=0.13u  ; static, keeps the short closed during an input short
xext_on ext_enable select_bar live vdd sg13_lv_pmos w=8u l=0.13u  ; as xlive
xloop_on loop_enable sel_ext live vdd sg13_lv_pmos w=8u l=0.13u  ; as xlive
xext_off ext_enable p1b vss vss sg13_lv_nmos w=0.4u l=0.13u  ; slow, the boost falls after the released gate
xloop_off loop_enable p1b vss vss sg13_lv_nmos w=0.4u l=0.13u  ; as xext_off

* top plates and the bottom-plate reset
* The short closes when p1e rises and opens when the selected input switch starts to close.
xtop_on top_enable p1eb awake vdd sg13_lv_pmos w=4u l=0.13u  ; drives both top-plate gates
xtop_off top_enable p1eb vss vss sg13_lv_nmos w=3u l=0.13u  ; fast fall sets the sampling instant
xshort_on1 short_a live awake vdd sg13_lv_pmos w=8u l=0.13u  ; precharged while the input is idle
xshort_on2 short_enable p1eb short_a vdd sg13_lv_pmos w=8u l=0.13u  ; clocked device last, fast rise at the start of the gap
xshort_off1 short_enable p1eb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; small
xshort_off2 short_enable live vss vss sg13_lv_nmos w=0.5u l=0.13u  ; opens the tp-tn short before the input switches close, the boost after the released gate
* With the input shorted (zero) live stays low, so the short's booster is never released by it.
* This second release, as in the booster, opens the short when p1e falls.
xshort_cascode short_gate vdd short_drop vss sg13_lv_nmos w=3u l=0.13u  ; as the booster's cascode
xshort_release short_drop p1eb vss vss sg13_lv_nmos w=2u l=0.13u  ; as the booster's release

* amplify phase and dac decode
* The two bar nodes are precharged while p2 is low and one of them discharges once p2 rises.
* Each bar's path runs through a device gated by the other bar, and the keepers hold the losing
* bar at vdd, so a decision that changes after the p2 edge leaves the first one in the dac
* until p2 ends. dacp_bar goes to the comparator, which reports it as the decision.
xflip_on flip_enable p2b awake vdd sg13_lv_pmos w=8u l=0.13u  ; flip booster and the mid driver
xflip_off flip_enable p2b vss vss sg13_lv_nmos w=1u l=0.13u  ; after the released gate, but flip_boost must be low early in the gap, where it refills the short
xdacp_pre dacp_bar p2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; precharge within the gap
xdacn_pre dacn_bar p2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u  ; precharge within the gap
xdacp_eval dacp_bar dp dacp_lock vss sg13_lv_nmos w=2u l=0.13u  ; three in series, dac on within 1 ns at ss_hot
xdacn_eval dacn_bar dn dacn_lock vss sg13_lv_nmos w=2u l=0.13u  ; as xdacp_eval
xdacp_lock dacp_lock dacn_bar foot vss sg13_lv_nmos w=2u l=0.13u  ; opens once dacn_bar has fallen
xdacn_lock dacn_lock dacp_bar foot vss sg13_lv_nmos w=2u l=0.13u  ; opens once dacp_bar has fallen
xdacp_keep dacp_bar dacn_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; minimum, restores a bar that lost a race
xdacn_keep dacn_bar dacp_bar vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; minimum, restores a bar that lost a race
xdacp_hold dacp_bar dacp_enable dacp_lock vss sg13_lv_nmos w=1u l=0.13u  ; a bar that has started to fall finishes when dp drops
xdacn_hold dacn_bar dacn_enable dacn_lock vss sg13_lv_nmos w=1u l=0.13u  ; a bar that has started to fall finishes when dn drops
xfoot foot p2 vss vss sg13_lv_nmos w=3u l=0.13u  ; shared, only one branch discharges
xdacp_on dacp_enable dacp_bar awake vdd sg13_lv_pmos w=4u l=0.13u  ; dac booster within 1 ns
xdacp_off dacp_enable dacp_bar vss vss sg13_lv_nmos w=1u l=0.13u  ; fall is not timing critical
xdacn_on dacn_enable dacn_bar awake vdd sg13_lv_pmos w=4u l=0.13u  ; dac booster within 1 ns
xdacn_off dacn_enable dacn_bar vss vss sg13_lv_nmos w=1u l=0.13u  ; fall is not timing critical

* mid-scale short
* When a decision flips, the comparator's output register lets dp and dn both sit low for about
* 0.4 ns, which at the phase edge would read as mid-scale. mid_ready therefore rises through long,
* weak devices that ignore that gap, and either dac enable holds it low once a set is chosen.
xmid_ready1 mid_ready_a dp vdd vdd sg13_lv_pmos w=0.3u l=0.5u  ; weak, mid_ready_bar falls 0.45 ns (ff_hot) to 0.7 ns (ss_cold) after dp and dn
xmid_ready2 mid_ready dn mid_ready_a vdd sg13_lv_pmos w=0.3u l=0.5u  ; as xmid_ready1
xmid_dp mid_ready dp vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum
xmid_dn mid_ready dn vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum
xmid_dacp mid_ready dacp_enable vss vss sg13_lv_nmos w=0.3u l=0.13u  ; overrides the weak pull-up
xmid_dacn mid_ready dacn_enable vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xmid_dacp
xmid_bar_on mid_ready_bar mid_ready awake vdd sg13_lv_pmos w=1u l=0.13u  ; small inverter, drives only the gates of xmid_on and xmid_off2
xmid_bar_off mid_ready_bar mid_ready vss vss sg13_lv_nmos w=0.5u l=0.13u  ; as xmid_bar_on
xmid_on mid_enable mid_ready_bar flip_enable vdd sg13_lv_pmos w=4u l=0.13u  ; mid short gate within 1 ns
xmid_off1 mid_enable p2b vss vss sg13_lv_nmos w=0.5u l=0.13u  ; small
xmid_off2 mid_enable mid_ready_bar vss vss sg13_lv_nmos w=0.5u l=0.13u  ; small
xmid_offp mid_enable dacp_enable vss vss sg13_lv_nmos w=2u l=0.13u  ; holds the gate low while a dac set is closed
xmid_offn mid_enable dacn_enable vss vss sg13_lv_nmos w=2u l=0.13u  ; as xmid_offp

* boosters, phase 1 ones refilled in phase 2 and the other way round
xboot_ext ext_enable p1 p1b ext_gate ext_boost flip_boost vcm vdd vss booster side=29u pass=5u  ; four 14 um switches
xboot_loop loop_enable p1 p1b loop_gate loop_boost flip_boost vcm vdd vss booster side=29u pass=5u  ; four 14 um switches
xboot_reset reset_enable p1 p1b reset_gate reset_boost flip_boost vcm vdd vss booster side=13u pass=2u  ; two 4 um switches
xboot_flip flip_enable p2 p2b flip_gate flip_boost reset_boost vcm vdd vss booster side=24u pass=4u  ; two 16 um switches
xboot_short short_enable p1e live short_gate short_boost flip_boost vcm vdd vss booster side=23u pass=9u length=0.3u  ; two 12 um shorts, fast pass for the 1 ns gap
xboot_dacp dacp_enable p2 dacp_bar dacp_gate dacp_boost reset_boost vcm vdd vss booster side=18u pass=3u length=0.3u  ; 14 and 4 um switches, fast pass
xboot_dacn dacn_enable p2 dacn_bar dacn_gate dacn_boost reset_boost vcm vdd vss booster side=18u pass=3u length=0.3u  ; as above

* sampling
xext_sp extp ext_gate sbp vss sg13_lv_nmos w=14u l=0.13u  ; below 200 ohm at 0.745 v, ss_cold
xext_fp extp ext_gate fbp vss sg13_lv_nmos w=14u l=0.13u  ; as above
xext_sn extn ext_gate sbn vss sg13_lv_nmos w=14u l=0.13u  ; as above
xext_fn extn ext_gate fbn vss sg13_lv_nmos w=14u l=0.13u  ; as above
xloop_sp loopp loop_gate sbp vss sg13_lv_nmos w=14u l=0.13u  ; below 200 ohm at 0.745 v, ss_cold
xloop_fp loopp loop_gate fbp vss sg13_lv_nmos w=14u l=0.13u  ; as above
xloop_sn loopn loop_gate sbn vss sg13_lv_nmos w=14u l=0.13u  ; as above
xloop_fn loopn loop_gate fbn vss sg13_lv_nmos w=14u l=0.13u  ; as above
xtop_p vcmi top_enable tp vss sg13_lv_nmos w=16u l=0.13u  ; below 200 ohm at vcmi, ss_cold
xtop_n vcmi top_enable tn vss sg13_lv_nmos w=16u l=0.13u  ; as above
xtop_short tp short_enable tn vss sg13_lv_nmos w=32u l=0.13u  ; the top plates carry most of the differential charge left in the 1 ns gap at ff_hot

* output reset and flip
xreset_p vcm reset_gate outp vss sg13_lv_nmos w=4u l=0.13u  ; 400 ohm at ss_cold is ample for a reset
xreset_n vcm reset_gate outn vss sg13_lv_nmos w=4u l=0.13u  ; as above
xflip_p outp flip_gate fbp vss sg13_lv_nmos w=16u l=0.13u  ; below 200 ohm at 0.745 v, ss_cold
xflip_n outn flip_gate fbn vss sg13_lv_nmos w=16u l=0.13u  ; as above

* p to n shorts
xshort_s sbp short_gate sbn vss sg13_lv_nmos w=12u l=0.13u  ; erases 1.3 pf within the 1 ns gap at ff_hot
xshort_f fbp short_gate fbn vss sg13_lv_nmos w=12u l=0.13u  ; as above
xmid sbp mid_enable sbn vss sg13_lv_nmos w=20u l=0.6u  ; long l conducts at mid-rail without a booster, 600 ohm across is 300 per side

* dac
xdacp_p vrefp dacp_gate sbp vss sg13_lv_nmos w=14u l=0.13u  ; below 300 ohm at vrefp, ss_cold
xdacp_n vrefn dacp_gate sbn vss sg13_lv_nmos w=4u l=0.13u  ; below 300 ohm at vrefn, ss_cold
xdacn_p vrefp dacn_gate sbn vss sg13_lv_nmos w=14u l=0.13u  ; below 300 ohm at vrefp, ss_cold
xdacn_n vrefn dacn_gate sbp vss sg13_lv_nmos w=4u l=0.13u  ; below 300 ohm at vrefn, ss_cold

* power-down ties
* The plates rest at vcm, so that no switch leaks and the top plates see no common-mode step
* when the plates return to the inputs after wake-up. The outputs are held high for the core.
xtie_sp vcm pd sbp vss sg13_lv_nmos w=0.3u l=0.6u  ; small, long l conducts at vcm without a boost
xtie_sn vcm pd sbn vss sg13_lv_nmos w=0.3u l=0.6u  ; as above
xtie_fp vcm pd fbp vss sg13_lv_nmos w=0.3u l=0.6u  ; as above
xtie_fn vcm pd fbn vss sg13_lv_nmos w=0.3u l=0.6u  ; as above
xtie_op outp run vdd vdd sg13_lv_pmos w=0.5u l=0.2u  ; small, l 0.2 for leakage
xtie_on outn run vdd vdd sg13_lv_pmos w=0.5u l=0.2u  ; as above
xtie_tp tp pd vss vss sg13_lv_nmos w=0.3u l=0.13u  ; minimum, leaks little into the top plate
xtie_tn tn pd vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as above
.ends mdac_switches
