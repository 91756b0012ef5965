* folded-cascode ota with boosted nmos cascodes and switched-capacitor cmfb
* cmfb and cmc are the two sides of the cmfb node, tied in mdac_core, split here so that a
* testbench can break the common-mode loop.
.subckt ota tp tn outp outn cmfb cmc p1 vcmfb vbp vbpc vbnc pd vdd vss

* input pair
xtail tail vbp vdd vdd sg13_lv_pmos w=240u l=0.5u ng=48  ; 120 ua at the bias density of 0.5 ua/um
xinp foldp tp tail vdd sg13_lv_pmos w=240u l=0.15u ng=48  ; wide and short: near weak inversion, small gate load
xinn foldn tn tail vdd sg13_lv_pmos w=240u l=0.15u ng=48  ; as xinp

* folded cascode, p side
xnp foldp cmc sink vss sg13_lv_nmos w=105u l=0.5u ng=42  ; 2.5 um fingers as in the vcmfb replica, l 0.5 for offset, flicker and fold-node gds
xncp outp gnp foldp vss sg13_lv_nmos w=70u l=0.7u ng=14  ; l 0.7 trades cascode gain against booster load
xpcp outp vbpc pcp vdd sg13_lv_pmos w=260u l=0.5u ng=52  ; 0.25 ua/um keeps vdsat low at 0.745 v
xpp pcp vbp vdd vdd sg13_lv_pmos w=130u l=0.5u ng=26  ; more than half the tail, the cascode never cuts off

* folded cascode, n side
xnn foldn cmc sink vss sg13_lv_nmos w=105u l=0.5u ng=42  ; as xnp
xncn outn gnn foldn vss sg13_lv_nmos w=70u l=0.7u ng=14  ; as xncp
xpcn outn vbpc pcn vdd sg13_lv_pmos w=260u l=0.5u ng=52  ; as xpcp
xpn pcn vbp vdd vdd sg13_lv_pmos w=130u l=0.5u ng=26  ; as xpp

* cascode boosters
* Each holds its fold node at vbnc, which the bias makes as a replica of the vdsat of xnp.
xbtp btp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  ; 5 ua, fast enough to follow the slewing fold node
xbap gnp foldp btp vdd sg13_lv_pmos w=10u l=2u  ; long l: booster gain
xbbp bdp vbnc btp vdd sg13_lv_pmos w=10u l=2u  ; matches xbap
xbdp bdp bdp vss vss sg13_lv_nmos w=1u l=2u  ; small gate area keeps the mirror pole high
xbmp gnp bdp vss vss sg13_lv_nmos w=1u l=2u  ; matches xbdp
xbtn btn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  ; as xbtp
xban gnn foldn btn vdd sg13_lv_pmos w=10u l=2u  ; as xbap
xbbn bdn vbnc btn vdd sg13_lv_pmos w=10u l=2u  ; as xbbp
xbdn bdn bdn vss vss sg13_lv_nmos w=1u l=2u  ; as xbdp
xbmn gnn bdn vss vss sg13_lv_nmos w=1u l=2u  ; as xbmp

* common-mode feedback
* The cmfb node is set to vcmfb in every own sampling phase, while the switch block holds both
* outputs at vcm, so the loop keeps no charge from one conversion to the next.
xcfp outp cmfb cap_cmim w=10u l=10u  ; 150 ff against about 0.45 pf of sink gate at cmc (cgg at tt)
xcfn outn cmfb cap_cmim w=10u l=10u  ; as xcfp
xpreset cmfb p1 vcmfb vss sg13_lv_nmos w=0.5u l=0.3u  ; l 0.3 conducts at 0.44 v at ss_cold, small for low injection

* power-down ties
* The switch block holds the outputs high, and vbpc goes low, so the cascode nodes follow them.
* The fold-node sinks return through a short footer that opens in power-down. Without it the
* long nmos stack under each high output leaks about 0.7 ua at ff_hot.
xrun_p run pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; small inverter, static
xrun_n run pd vss vss sg13_lv_nmos w=0.3u l=0.13u  ; as xrun_p
xfooter sink run vss vss sg13_lv_nmos w=40u l=0.13u ng=8  ; 5 mv at 250 ua, short l leaks little when off
xoff_cmc cmc pd vss vss sg13_lv_nmos w=0.15u l=0.13u  ; minimum, leaks little from the held cmfb node
xoff_tail tail pd vss vss sg13_lv_nmos w=0.3u l=0.13u  ; small
xoff_gnp gnp pd vss vss sg13_lv_nmos w=0.3u l=0.13u  ; small
xoff_gnn gnn pd vss vss sg13_lv_nmos w=0.3u l=0.13u  ; small
xoff_btp btp pd vss vss sg13_lv_nmos w=0.3u l=0.13u  ; small
xoff_btn btn pd vss vss sg13_lv_nmos w=0.3u l=0.13u  ; small
.ends ota

* cs and cf of one mdac, each 200 ff unit its own instance for a common-centroid layout
.subckt mdac_array tp tn sbp sbn fbp fbn
xsp1 tp sbp cap_cmim w=11.5u l=11.5u  ; 200 ff unit
xsp2 tp sbp cap_cmim w=11.5u l=11.5u  ; unit
xsp3 tp sbp cap_cmim w=11.5u l=11.5u  ; unit
xsp4 tp sbp cap_cmim w=11.5u l=11.5u  ; unit
xsp5 tp sbp cap_cmim w=11.5u l=11.5u  ; unit
xsp6 tp sbp cap_cmim w=11.5u l=11.5u  ; unit
xfp1 tp fbp cap_cmim w=11.5u l=11.5u  ; unit
xfp2 tp fbp cap_cmim w=11.5u l=11.5u  ; unit
xfp3 tp fbp cap_cmim w=11.5u l=11.5u  ; unit
xfp4 tp fbp cap_cmim w=11.5u l=11.5u  ; unit
xfp5 tp fbp cap_cmim w=11.5u l=11.5u  ; unit
xfp6 tp fbp cap_cmim w=11.5u l=11.5u  ; unit
xfp7 tp fbp cap_cmim w=11.5u l=11.5u  ; unit
xsn1 tn sbn cap_cmim w=11.5u l=11.5u  ; unit
xsn2 tn sbn cap_cmim w=11.5u l=11.5u  ; unit
xsn3 tn sbn cap_cmim w=11.5u l=11.5u  ; unit
xsn4 tn sbn cap_cmim w=11.5u l=11.5u  ; unit
xsn5 tn sbn cap_cmim w=11.5u l=11.5u  ; unit
xsn6 tn sbn cap_cmim w=11.5u l=11.5u  ; unit
xfn1 tn fbn cap_cmim w=11.5u l=11.5u  ; unit
xfn2 tn fbn cap_cmim w=11.5u l=11.5u  ; unit
xfn3 tn fbn cap_cmim w=11.5u l=11.5u  ; unit
xfn4 tn fbn cap_cmim w=11.5u l=11.5u  ; unit
xfn5 tn fbn cap_cmim w=11.5u l=11.5u  ; unit
xfn6 tn fbn cap_cmim w=11.5u l=11.5u  ; unit
xfn7 tn fbn cap_cmim w=11.5u l=11.5u  ; unit
.ends mdac_array

.subckt mdac_core tp tn sbp sbn fbp fbn outp outn p1 p1b p2 p2b vcm vcmfb vbp vbpc vbn vbnc pd vdd vss
xamp tp tn outp outn cm cm p1 vcmfb vbp vbpc vbnc pd vdd vss ota
xcaps tp tn sbp sbn fbp fbn mdac_array
.ends mdac_core
