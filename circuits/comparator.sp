.subckt comparator ap an bp bn stra strb force_en force_val mid dp dn dacpa_bar dacpb_bar dec pd vdd vss

* strobe combination
xprea prech stra vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xpreb prech strb vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xprec prech pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xprep1 prechm1 pd vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ three in series
xprep2 prechm2 stra prechm1 vdd sg13_lv_pmos w=0.9u l=0.13u $ three in series
xprep3 prech strb prechm2 vdd sg13_lv_pmos w=0.9u l=0.13u $ three in series
xevn1 eval prech vss vss sg13_lv_nmos w=0.4u l=0.13u $ minimum
xevn2 eval pd vss vss sg13_lv_nmos w=0.4u l=0.13u $ minimum
xevp1 evalm pd vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, fast start of evaluation
xevp2 eval prech evalm vdd sg13_lv_pmos w=1.2u l=0.13u $ two in series, fast start of evaluation
xian1 stran stra vss vss sg13_lv_nmos w=0.5u l=0.13u $ turns the idle cascodes off before eval rises
xian2 stran pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xiap1 stranm pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series
xiap2 stran stra stranm vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series
xibn1 strbn strb vss vss sg13_lv_nmos w=0.5u l=0.13u $ turns the idle cascodes off before eval rises
xibn2 strbn pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xibp1 strbnm pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series
xibp2 strbn strb strbnm vdd sg13_lv_pmos w=1.5u l=0.13u $ two in series
xpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xpdp pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum

* input pairs
* Each pair reaches the drain nodes through a cascode that is on except while the other pair
* is strobed. The idle pair is cut off from the drain nodes, so the levels on the other
* mdac's plates cannot move the threshold, and the pair drains stay precharged.
xap pairap ap tail vss sg13_lv_nmos w=10u l=0.5u $ area for 2.5 mv pair offset, wide for gm/id at low current
xan pairan an tail vss sg13_lv_nmos w=10u l=0.5u $ area for 2.5 mv pair offset, wide for gm/id at low current
xbp pairbp bp tail vss sg13_lv_nmos w=10u l=0.5u $ area for 2.5 mv pair offset, wide for gm/id at low current
xbn pairbn bn tail vss sg13_lv_nmos w=10u l=0.5u $ area for 2.5 mv pair offset, wide for gm/id at low current
xcap drainp strbn pairap vss sg13_lv_nmos w=1u l=0.13u $ small, adds little to the drain node
xcan drainn strbn pairan vss sg13_lv_nmos w=1u l=0.13u $ small, adds little to the drain node
xcbp drainp stran pairbp vss sg13_lv_nmos w=1u l=0.13u $ small, adds little to the drain node
xcbn drainn stran pairbn vss sg13_lv_nmos w=1u l=0.13u $ small, adds little to the drain node
xfoot tail eval vss vss sg13_lv_nmos w=1u l=0.5u $ limits the current for gain

* latch stage
* The drain nodes hold both latch outputs low until they have fallen to about one threshold
* above ground, so the first stage integrates over most of the supply before the latch
* regenerates.
xrdp drainp eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ recovers well within the strobe low time
xrdn drainn eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ recovers well within the strobe low time
xrsp firep drainp vss vss sg13_lv_nmos w=1u l=0.5u $ matching, low vth releases late
xrsn firen drainn vss vss sg13_lv_nmos w=1u l=0.5u $ matching, low vth releases late
xxnp firep firen vss vss sg13_lv_nmos w=1u l=0.13u $ regeneration
xxnn firen firep vss vss sg13_lv_nmos w=1u l=0.13u $ regeneration
xxpp firep firen top vdd sg13_lv_pmos w=1u l=0.3u $ matching, weak enough to let the first stage gain
xxpn firen firep top vdd sg13_lv_pmos w=1u l=0.3u $ matching, weak enough to let the first stage gain
xtp1 topm pd vdd vdd sg13_lv_pmos w=2u l=0.13u $ two in series, small drop
xtp2 top prech topm vdd sg13_lv_pmos w=2u l=0.13u $ two in series, small drop

* forced decisions
* The force paths pull a drain node while the latch is still open, so a change of force_en,
* force_val or mid after the latch has resolved has no effect. Mid tips the negative side to
* resolve a zero input quickly, and the output register masks that decision.
xfep drainp force_en forcep vss sg13_lv_nmos w=1u l=0.13u $ beats a full-scale input
xfvp forcep force_val tail vss sg13_lv_nmos w=1u l=0.13u $ beats a full-scale input
xfen drainn force_en forcen vss sg13_lv_nmos w=1u l=0.13u $ beats a full-scale input
xfvn forcen valuen tail vss sg13_lv_nmos w=1u l=0.13u $ beats a full-scale input
xfmid drainn mid tail vss sg13_lv_nmos w=0.5u l=0.13u $ only has to tip a zero input
xfdum drainp vss tail vss sg13_lv_nmos w=0.5u l=0.13u $ same as the mid device, balances the drain nodes
xvn valuen force_val vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xvp valuen force_val vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum

* resolution detect
xidn1 idle firep vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xidn2 idle firen vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xidp1 idlem firep vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ two in series
xidp2 idle firen idlem vdd sg13_lv_pmos w=0.6u l=0.13u $ two in series
xren resolved idle vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xrep resolved idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum

* mid register
* The clocked inverters are clocked by the resolution, not by the strobe, because mid changes
* at the falling clock edge while the strobe is still high. The held bit is dynamic between
* resolved strobes, which is enough while the strobes run.
xmmp1 mastm mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xmmp2 master resolved mastm vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xmmn2 master idle mastn vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xmmn1 mastn mid vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xmsp1 slavm master vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xmsp2 midheld idle slavm vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xmsn2 midheld resolved slavn vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xmsn1 slavn master vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xmpd midheld pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum

* output register
* Mid held high clears both outputs. It is set in power-down and stays set after wake-up
* until the first resolved strobe.
xdpn1 dp firen vss vss sg13_lv_nmos w=0.8u l=0.13u $ fast fall into both switch blocks
xdpn2 dp dn vss vss sg13_lv_nmos w=0.8u l=0.13u $ fast fall into both switch blocks
xdpn3 dp midheld vss vss sg13_lv_nmos w=0.8u l=0.13u $ fast fall into both switch blocks
xdpp1 dpm1 midheld vdd vdd sg13_lv_pmos w=2u l=0.13u $ three in series driving both switch blocks
xdpp2 dpm2 firen dpm1 vdd sg13_lv_pmos w=2u l=0.13u $ three in series driving both switch blocks
xdpp3 dp dn dpm2 vdd sg13_lv_pmos w=2u l=0.13u $ three in series driving both switch blocks
xdnn1 dn firep vss vss sg13_lv_nmos w=0.8u l=0.13u $ fast fall into both switch blocks
xdnn2 dn dp vss vss sg13_lv_nmos w=0.8u l=0.13u $ fast fall into both switch blocks
xdnn3 dn midheld vss vss sg13_lv_nmos w=0.8u l=0.13u $ fast fall into both switch blocks
xdnp1 dnm1 midheld vdd vdd sg13_lv_pmos w=2u l=0.13u $ three in series driving both switch blocks
xdnp2 dnm2 firep dnm1 vdd sg13_lv_pmos w=2u l=0.13u $ three in series driving both switch blocks
xdnp3 dn dp dnm2 vdd sg13_lv_pmos w=2u l=0.13u $ three in series driving both switch blocks

* reported decision
* dec is read from the dac of the mdac that amplifies, not from dp, because a decision that
* resolves after the phase edge leaves the earlier one in that dac. The other mdac's bar is
* precharged high, and both are high in power-down and at mid-scale, which read as 0.
xden1 dec dacpa_bar decm vss sg13_lv_nmos w=0.6u l=0.13u $ two in series, one standard-cell input
xden2 decm dacpb_bar vss vss sg13_lv_nmos w=0.6u l=0.13u $ two in series, one standard-cell input
xdep1 dec dacpa_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small load on the dynamic bar node
xdep2 dec dacpb_bar vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small load on the dynamic bar node

.ends comparator
