* constant-gm bias for both mdac cores
.subckt bias pd vbp vbpc vbn vbnc vcmi vcmfb vdd vss

* power-down inverter
* pdb also feeds the cascode and vcmi branches, so they draw nothing in power-down.
xinv_p pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u  ; carries 12 ua of branch current with a few mv of drop
xinv_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u  ; small

* constant-gm core
* The pmos pair sets the current, so the gm of the ota input pair follows 1/r across corners.
xref vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2  ; 5 ua at 0.5 ua/um, the density of every ota source
xref_cas vbp vcas ref_low vss sg13_lv_nmos w=5u l=0.5u  ; same density as the vcas replica
xref_sink ref_low vbn vss vss sg13_lv_nmos w=20u l=2u ng=4  ; long l: mirror matching at 0.13 v of vds
xdeg vdd deg_top vss rppd w=0.5u l=23u  ; 12 kohm sets about 5 ua
xwide vbn vbp deg_top vdd sg13_lv_pmos w=40u l=0.5u ng=8  ; four times xref
xdiode_cas vbn vcas diode_low vss sg13_lv_nmos w=5u l=0.5u  ; matches xref_cas
xdiode diode_low vbn vss vss sg13_lv_nmos w=20u l=2u ng=4  ; matches xref_sink

* start-up
* xstart pulls vbp down until vbn rises. Its sense node sits at vss in power-down because the
* weak pull-up hangs from pdb.
xstart vbp start vss vss sg13_lv_nmos w=0.3u l=0.13u  ; small: a harder kick overshoots the 5 pf on vbp
xstart_up start vss pdb vdd sg13_lv_pmos w=0.15u l=20u  ; weak, about 0.3 ua
xstart_off start vbn vss vss sg13_lv_nmos w=4u l=0.5u  ; outruns xstart_up once the core runs

* fold-node reference and nmos cascode gate
* vbnc = i*r is ptat like the vdsat of the fold-node sinks, vcas sits one replica vgs above it.
xfold_src vcas vbp vdd vdd sg13_lv_pmos w=5u l=0.5u  ; 2.5 ua
xfold_gate vcas vcas vbnc vss sg13_lv_nmos w=2.5u l=0.5u  ; 1 ua/um, as xref_cas and xdiode_cas
xfold_res vbnc vss vss rppd w=0.5u l=98u  ; 51 kohm: vbnc 0.13 v at tt, 0.16 v at ss_hot

* pmos cascode gate
* vbpc = vdd - i*r - vsg of a replica of the ota pmos cascode, so the sources keep i*r of vds.
xcas_res pdb cas_top vss rppd w=0.5u l=85u  ; 44 kohm: 0.17 v of source vds at tt, 0.19 v at ss_hot
xcas_gate vbpc vbpc cas_top vdd sg13_lv_pmos w=10u l=0.5u ng=2  ; about the density of the ota pmos cascodes
xcas_sink vbpc vbn vss vss sg13_lv_nmos w=10u l=2u ng=2  ; about 3 ua

* cmfb reference
* A 4/42 replica of one ota half with its fold node held at vbnc. vcmfb is the cmc voltage at
* which the ota output common mode sits at vcm.
xcm_src cm_top vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6  ; half the tail plus one pmos source, times 4/42
xcm_cas vcmfb vbpc cm_top vdd sg13_lv_pmos w=40u l=0.5u ng=8  ; gives xcm_src the vds of the ota sources
xcm_fold vcmfb vcas cm_low vss sg13_lv_nmos w=10u l=0.5u ng=4  ; holds cm_low at vbnc
xcm_sink cm_low vcmfb cm_foot vss sg13_lv_nmos w=10u l=0.5u ng=4  ; four fingers of the ota fold-node sink, for matching
xcm_foot cm_foot pdb vss vss sg13_lv_nmos w=2u l=0.15u  ; stands for the ota footer, a few mv at 12 ua

* top-plate common mode
* vcmi = i*r through a follower whose vgs cancels that of a replica. It is ptat, which keeps the
* ota tail source in saturation as the input pair vsg falls with temperature.
xcmi_src cmi_gate vbp vdd vdd sg13_lv_pmos w=5u l=0.5u  ; 2.5 ua
xcmi_rep cmi_gate cmi_gate cmi_low vss sg13_lv_nmos w=2u l=0.5u  ; replica of the follower at its density
xcmi_res cmi_low vss vss rppd w=0.5u l=231u  ; 120 kohm: 0.3 v at tt
xcmi_follow pdb cmi_gate vcmi vss sg13_lv_nmos w=5u l=0.5u  ; drain on pdb: no leakage in power-down
xcmi_sink vcmi vbn vss vss sg13_lv_nmos w=25u l=2u ng=5  ; 7 ua: the follower stays near 7 kohm
xcmi_cap vcmi vss cap_cmim w=50u l=50u  ; 3.8 pf reservoir for the top-plate charge

* power-down ties
xoff_vbp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u  ; turns every pmos source off
xoff_vbn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u  ; small
xoff_vbpc vbpc pd vss vss sg13_lv_nmos w=1u l=0.13u  ; low vbpc ties the ota cascode nodes to the held outputs
xoff_vcmfb vcmfb pd vss vss sg13_lv_nmos w=1u l=0.13u  ; small
xoff_vcmi vcmi pd vss vss sg13_lv_nmos w=1u l=0.13u  ; small
xvcmfb_cap vcmfb vss cap_cmim w=30u l=30u  ; 1.4 pf absorbs the cmfb preset charge
.ends bias
