gull-radix phase margin of the drawn mdac core in its amplify phase, next stage as load
.include ../circuits/bias.sp
.include ../circuits/mdac_core.sp
.option method=gear reltol=1e-4

* The flip, dac and next-stage sampling switches are kit transistors of the switch block's sizes held on at
* its boosted level, about vcm + 0.9 vdd, because an ac analysis has no dc level for the charge pumps.
.param boost={1.4*vdd}

vsupply vdd 0 {vdd}
vcm_source vcm_ideal 0 {vdd/2}
rcm vcm_ideal vcm 50
vrefp_source vrefp_ideal 0 {vdd/2+0.205}
rrefp vrefp_ideal vrefp 20
vrefn_source vrefn_ideal 0 {vdd/2-0.205}
rrefn vrefn_ideal vrefn 20
vpd pd 0 0
vgate_on gate_on 0 {boost}

xbias pd vbp vbpc vbn vbnc vcmi vcmfb vdd 0 bias

* core under test
* The differential loop is broken at the feedback plates, between the flip switches and the cell, by Tian's
* voltage and current injection. The top plates get their dc level from servos behind 1e12 h inductors.
* The cmfb node is internal, so its dc level comes through the preset switch, held on, from a servo on the
* vcmfb port behind the same kind of inductor. Above a few hz both float as in the amplify phase.
xcore tp tn sp sn fp fn op on vdd 0 0 vdd vcm vcmfb_core vbp vbpc vbn vbnc pd vdd 0 mdac_core
xflip_p flip_p gate_on op 0 sg13_lv_nmos w=16u l=0.13u
xflip_n flip_n gate_on on 0 sg13_lv_nmos w=16u l=0.13u
xdac_p sp gate_on vrefp 0 sg13_lv_nmos w=14u l=0.13u
xdac_n sn gate_on vrefn 0 sg13_lv_nmos w=4u l=0.13u
xnext op on gate_on vcmi vdd next_stage
vinj_p fp flip_p 0 ac 0
vinj_n fn flip_n 0 ac 0
iinj_p 0 fp 0 ac 0
iinj_n 0 fn 0 ac 0

* dc servos
vtarget target 0 {vdd/2}
eservo_p servo_p vcmi op target 1
eservo_n servo_n vcmi on target 1
lservo_p tp servo_p 1e12
lservo_n tn servo_n 1e12
rsense_p op outcm 1g
rsense_n on outcm 1g
eservo_c servo_c vcmfb outcm vcm 1
lservo_c vcmfb_core servo_c 1e12
.nodeset v(op)={vdd/2} v(on)={vdd/2} v(tp)=0.35 v(tn)=0.35 v(fp)={vdd/2} v(fn)={vdd/2}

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
set num_threads=1
op
print v(op) v(on) v(tp) v(tn) v(vcmfb_core) v(vcmi)

* differential loop, voltage injection then current injection
alter vinj_p acmag=0.5
alter vinj_n acmag=-0.5
ac dec 20 100 2g
let vx = v(fp)-v(fn)
let ix = i(vinj_p)-i(vinj_n)
alter vinj_p acmag=0
alter vinj_n acmag=0
alter iinj_p acmag=0.5
alter iinj_n acmag=-0.5
ac dec 20 100 2g
let tdm = -1/(1-1/(2*(ac1.ix*(v(fp)-v(fn))-ac1.vx*(i(vinj_p)-i(vinj_n)))+ac1.vx+i(vinj_p)-i(vinj_n)))
let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
meas ac loop_gain_db find tdm_db at=1k
meas ac ugf_hz when tdm_db=0 from=1e5
meas ac tdm_phase find tdm_deg when tdm_db=0 from=1e5
let pm_deg = 180+tdm_phase
let ugf_mhz = ugf_hz/1e6
set pm_deg = "$&pm_deg"
set ugf_mhz = "$&ugf_mhz"
set loop_gain_db = "$&loop_gain_db"
rusage time

echo "pm_deg = $pm_deg"
echo "ugf_mhz = $ugf_mhz"
echo "loop_gain_db = $loop_gain_db"
* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
.end
