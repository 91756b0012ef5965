bias block bench
.include ../circuits/bias.sp
.include ../circuits/mdac_core.sp
.option method=gear reltol=1e-4

* supply ramp with pd asserted, pd release, bit period, gap, early lead, edge, boosted gate level
.param ramp=200n release=500n per=71.4n gap=1.5n lead=0.5n edge=150p boost={1.5*vdd}

* separate supplies so that the bias, the two cores and the bench switches are measured apart
vsupply_bias vdd_bias 0 pwl(0 0 {ramp} {vdd})
vsupply_core vdd_core 0 pwl(0 0 {ramp} {vdd})
vsupply_switch vdd_switch 0 pwl(0 0 {ramp} {vdd})
vcm_source vcm_ideal 0 pwl(0 0 {ramp} {vdd/2})
rcm vcm_ideal vcm 50
vpd pd_ideal 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0)
rpd pd_ideal pd 200
vpdb pdb_ideal 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rpdb pdb_ideal pdb 200

xbias pd vbp vbpc vbn vbnc vcmi vcmfb vdd_bias 0 bias

* phases after release, mdac b samples first
vpa pa_ideal 0 pulse(0 {boost} {release+per+gap} {edge} {edge} {per-gap-edge} {2*per})
vpae pae_ideal 0 pulse(0 {vdd} {release+per+gap-lead} {edge} {edge} {per-gap-edge} {2*per})
vpb pb_ideal 0 pulse(0 {boost} {release+gap} {edge} {edge} {per-gap-edge} {2*per})
vpbe pbe_ideal 0 pulse(0 {vdd} {release+gap-lead} {edge} {edge} {per-gap-edge} {2*per})
vpal pal_ideal 0 pulse(0 {vdd} {release+per+gap} {edge} {edge} {per-gap-edge} {2*per})
vpbl pbl_ideal 0 pulse(0 {vdd} {release+gap} {edge} {edge} {per-gap-edge} {2*per})
rpa pa_ideal pa 200
rpae pae_ideal pae 200
rpb pb_ideal pb 200
rpbe pbe_ideal pbe 200
rpal pal_ideal pal 200
rpbl pbl_ideal pbl 200

* two cores with zero input and the dac at mid-scale
xcore_a atp atn asp asn afp afn aop_core aon_core pal 0 pbl 0 vcm vcmfb vbp vbpc vbn vbnc pd vdd_core 0 mdac_core
xswitch_a atp atn asp asn afp afn aop aon pa pae pb vcm vcmi pd pdb vdd_switch switches
xcore_b btp btn bsp bsn bfp bfn bop_core bon_core pbl 0 pal 0 vcm vcmfb vbp vbpc vbn vbnc pd vdd_core 0 mdac_core
xswitch_b btp btn bsp bsn bfp bfn bop bon pb pbe pa vcm vcmi pd pdb vdd_switch switches

* zero-volt sources carry the current that the output ties push into each core
vout_ap aop aop_core 0
vout_an aon aon_core 0
vout_bp bop bop_core 0
vout_bn bon bon_core 0

* sampling, flip, mid-scale dac, output reset and the power-down output ties of one mdac
.subckt switches tp tn sp sn fp fn outp outn sample early amplify vcm vcmi pd pdb vdd
xsample_sp sp sample vcm 0 sg13_lv_nmos w=14u l=0.13u
xsample_sn sn sample vcm 0 sg13_lv_nmos w=14u l=0.13u
xsample_fp fp sample vcm 0 sg13_lv_nmos w=14u l=0.13u
xsample_fn fn sample vcm 0 sg13_lv_nmos w=14u l=0.13u
xtop_p tp early vcmi 0 sg13_lv_nmos w=16u l=0.13u
xtop_n tn early vcmi 0 sg13_lv_nmos w=16u l=0.13u
xreset_p outp sample vcm 0 sg13_lv_nmos w=4u l=0.13u
xreset_n outn sample vcm 0 sg13_lv_nmos w=4u l=0.13u
xflip_p fp amplify outp 0 sg13_lv_nmos w=16u l=0.13u
xflip_n fn amplify outn 0 sg13_lv_nmos w=16u l=0.13u
xmid_p sp amplify vcm 0 sg13_lv_nmos w=14u l=0.13u
xmid_n sn amplify vcm 0 sg13_lv_nmos w=14u l=0.13u
xtie_p outp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.2u
xtie_n outn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.2u
xtie_tp tp pd 0 0 sg13_lv_nmos w=0.3u l=0.13u
xtie_tn tn pd 0 0 sg13_lv_nmos w=0.3u l=0.13u
xload_p outp 0 cparasitic c=2.6p
xload_n outn 0 cparasitic c=2.6p
.ends switches

.control
save @n.xbias.xref.nsg13_lv_pmos[ids] vcm vdd_bias vdd_core vsupply_bias#branch vsupply_core#branch vout_ap#branch vout_an#branch vout_bp#branch vout_bn#branch vbp vbn vbnc vbpc vcmi vcmfb aop aon bop bon pd
tran 1n 2.7u
rusage time
let ibias_ua = -i(vsupply_bias)*1e6
let icore_ua = (i(vout_ap)+i(vout_an)+i(vout_bp)+i(vout_bn)-i(vsupply_core))*1e6

* power-down current, averaged over the last 100 ns before release, both cores with the
* current that the output ties push into them
meas tran pd_bias_ua avg ibias_ua from=4e-7 to=5e-7
meas tran pd_ota_ua avg icore_ua from=4e-7 to=5e-7

* reference current of the bias core and output common mode of each core, both taken 1 ns
* before the end of every phase, windows of 1 percent and 2 mv against the last samples
let iref_ua = @n.xbias.xref.nsg13_lv_pmos[ids]*1e6
let mode_a = (v(aop)+v(aon))/2
let mode_b = (v(bop)+v(bon))/2
let cycles = 14
let ends_a = vector(cycles)
let ends_b = vector(cycles)
let refs = vector(2*cycles)
let times = vector(cycles)
let k = 0
while k < cycles
  let ta = 5e-7+71.4e-9*(2*k+1)-1e-9
  let tb = ta+71.4e-9
  meas tran sample_a find mode_a at=$&ta
  meas tran sample_b find mode_b at=$&tb
  meas tran ref_a find iref_ua at=$&ta
  meas tran ref_b find iref_ua at=$&tb
  let refs[2*k] = ref_a
  let refs[2*k+1] = ref_b
  let ends_a[k] = sample_a
  let ends_b[k] = sample_b
  let times[k] = tb
  let k = k+1
end
let settle_at = 5e-7
let k = 0
while k < 2*cycles
  if abs(refs[k]/refs[2*cycles-1]-1) > 0.01
    let settle_at = 5e-7+71.4e-9*(k+2)
  end
  let k = k+1
end
let bias_us = (settle_at-5e-7)*1e6
let settle_at = 5e-7
let k = 0
while k < cycles
  if abs(ends_a[k]-ends_a[cycles-1]) > 2e-3
    let settle_at = times[k]+71.4e-9
  end
  if abs(ends_b[k]-ends_b[cycles-1]) > 2e-3
    let settle_at = times[k]+71.4e-9
  end
  let k = k+1
end
let mode_us = (settle_at-5e-7)*1e6
let settle_us = mode_us
if bias_us > settle_us
  let settle_us = bias_us
end

* a core that never started reads as settled, so check the final levels too
meas tran vcm_end find v(vcm) at=2.7e-6
let started = 1
if refs[2*cycles-1] < 1
  let started = 0
end
if abs(ends_a[cycles-1]-vcm_end) > 0.05
  let started = 0
end
if abs(ends_b[cycles-1]-vcm_end) > 0.05
  let started = 0
end
if started = 0
  let settle_us = 99
end

* running supply current and power at the end
meas tran run_bias_ua avg ibias_ua from=2.2e-6 to=2.7e-6
meas tran run_ota_ua avg icore_ua from=2.2e-6 to=2.7e-6
meas tran vdd_end find v(vdd_bias) at=2.7e-6
let bias_uw = run_bias_ua*vdd_end
echo "started = $&started"
echo "bias_us = $&bias_us"
echo "mode_us = $&mode_us"
echo "settle_us = $&settle_us"
echo "pd_bias_ua = $&pd_bias_ua"
echo "pd_ota_ua = $&pd_ota_ua"
echo "run_bias_ua = $&run_bias_ua"
echo "bias_uw = $&bias_uw"
echo "run_ota_ua = $&run_ota_ua"
* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
.end
