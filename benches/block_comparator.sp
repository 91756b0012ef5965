comparator block testbench
.include ../circuits/comparator.sp

* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vcm cm 0 {vdd/2}

* strobes, 14 mhz bit clock, one decision every 71.4 ns
vsa stra_src 0 pulse(0 {vdd} 20n 150p 150p 35.55n 142.8n)
rsa stra_src stra 200
xcsa stra vss cparasitic c=10f
vsb strb_src 0 pulse(0 {vdd} 91.4n 150p 150p 35.55n 142.8n)
rsb strb_src strb 200
xcsb strb vss cparasitic c=10f

* pair a drive, +20 mv, +1 mv, -20 mv and +410 mv with mid at its strobes
* The sampling switch opens 1 ns after the strobe, as p1 falls after stra in the loop, so the
* kickback stays on the floating plates. Its gate is boosted like a bootstrapped switch. The
* dc sources in series are offset trims set by the control script.
vtap trimap cm dc 0
vtan triman cm dc 0
vsap apsrc trimap pwl(0 10m 60n 10m 61n 0.5m 202.8n 0.5m 203.8n -10m 345.6n -10m 346.6n 205m 488.4n 205m 489.4n 0)
vsan ansrc triman pwl(0 -10m 60n -10m 61n -0.5m 202.8n -0.5m 203.8n 10m 345.6n 10m 346.6n -205m 488.4n -205m 489.4n 0)
rap apsrc apsw 150
ran ansrc answ 150
vswa swa_src 0 pulse({vdd+0.6} 0 21n 150p 150p 29n 142.8n)
rswa swa_src swa 200
xswap apsw swa ap vss sg13_lv_nmos w=10u l=0.13u
xswan answ swa an vss sg13_lv_nmos w=10u l=0.13u
xcap ap vss cap_cmim w=41.6u l=41.6u
xcan an vss cap_cmim w=41.6u l=41.6u

* pair b drive, -1 mv, +20 mv, -410 mv forced positive and +20 mv at its strobes
vtbp trimbp cm dc 0
vtbn trimbn cm dc 0
vsbp bpsrc trimbp pwl(0 -0.5m 131.4n -0.5m 132.4n 10m 274.2n 10m 275.2n -205m 417n -205m 418n 10m 559.8n 10m 560.8n 0)
vsbn bnsrc trimbn pwl(0 0.5m 131.4n 0.5m 132.4n -10m 274.2n -10m 275.2n 205m 417n 205m 418n -10m 559.8n -10m 560.8n 0)
rbp bpsrc bpsw 150
rbn bnsrc bnsw 150
vswb swb_src 0 pulse({vdd+0.6} 0 92.4n 150p 150p 29n 142.8n)
rswb swb_src swb 200
xswbp bpsw swb bp vss sg13_lv_nmos w=10u l=0.13u
xswbn bnsw swb bn vss sg13_lv_nmos w=10u l=0.13u
xcbp bp vss cap_cmim w=41.6u l=41.6u
xcbn bn vss cap_cmim w=41.6u l=41.6u

* logic controls, launched 0.5 ns before the strobe of the previous decision falls
vfe fe_src 0 pwl(0 0 340.8n 0 340.95n {vdd} 412.2n {vdd} 412.35n 0)
rfe fe_src force_en 200
vfv fv_src 0 pwl(0 0 340.8n 0 340.95n {vdd} 412.2n {vdd} 412.35n 0)
rfv fv_src force_val 200
vmid mid_src 0 pwl(0 0 412.2n 0 412.35n {vdd} 483.6n {vdd} 483.75n 0)
rmid mid_src mid 200
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.15n 0 560n 0 560.15n {vdd})
rpd pd_src pd 200

* dac bars: a's from dp through an inverter, b's precharged, so that dec reads as dp
xbara dacpa_bar dp vss vss sg13_lv_nmos w=1u l=0.13u
xbarap dacpa_bar dp vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xbarb dacpb_bar vss vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xdut ap an bp bn stra strb force_en force_val mid dp dn dacpa_bar dacpb_bar dec pd vdd vss comparator
xcdp dp vss cparasitic c=25f
xcdn dn vss cparasitic c=25f
xcdec dec vss cparasitic c=10f

.option method=gear reltol=1e-4
.save v(ap) v(an) v(bp) v(bn) v(stra) v(strb) v(dp) v(dn) v(dec) v(vdd) i(vsup)

.control
* offset by bisection, one strobe per pair from a precharged start
op
let half = v(vdd)/2
set half = "$&half"
set lo_a = -0.03
set hi_a = 0.03
set lo_b = -0.03
set hi_b = 0.03
repeat 10
  let try_a = ($lo_a + $hi_a)/2
  let try_b = ($lo_b + $hi_b)/2
  set try_a = "$&try_a"
  set try_b = "$&try_b"
  let trim = (try_a - 0.02)/2
  set trim_p = "$&trim"
  let trim = -trim
  set trim_n = "$&trim"
  alter vtap $trim_p
  alter vtan $trim_n
  let trim = (try_b + 0.001)/2
  set trim_p = "$&trim"
  let trim = -trim
  set trim_n = "$&trim"
  alter vtbp $trim_p
  alter vtbn $trim_n
  tran 50p 102n
  meas tran da find v(dp) at=30n
  meas tran db find v(dp) at=101.4n
  if da > $half
    set hi_a = $try_a
  else
    set lo_a = $try_a
  end
  if db > $half
    set hi_b = $try_b
  else
    set lo_b = $try_b
  end
end
let offset_bisection_a_mv = 1e3*($lo_a + $hi_a)/2
let offset_bisection_b_mv = 1e3*($lo_b + $hi_b)/2
print offset_bisection_a_mv offset_bisection_b_mv

* the sequence below runs with the offsets trimmed out, so 1 mv is the overdrive
let trim = ($lo_a + $hi_a)/4
set trim_p = "$&trim"
let trim = -trim
set trim_n = "$&trim"
alter vtap $trim_p
alter vtan $trim_n
let trim = ($lo_b + $hi_b)/4
set trim_p = "$&trim"
let trim = -trim
set trim_n = "$&trim"
alter vtbp $trim_p
alter vtbn $trim_n

tran 50p 743n
let half = v(vdd)[0]/2
let vdd_v = v(vdd)[0]

* decisions, one line per strobe, against the expected sequence
compose want_dp values 1 0 1 1 0 1 0 1
compose want_dn values 0 1 0 0 1 0 0 0
let errors = 0
let tk = vector(8)*71.4e-9 + 20e-9
let k = 0
repeat 8
  let ts = tk[k] + 10e-9
  meas tran dpk find v(dp) at=$&ts
  meas tran dnk find v(dn) at=$&ts
  meas tran deck find v(dec) at=$&ts
  let dp_$&k = dpk gt half
  let dn_$&k = dnk gt half
  let dec_$&k = deck gt half
  print dp_$&k dn_$&k dec_$&k
  let errors = errors + (dp_$&k ne want_dp[k]) + (dn_$&k ne want_dn[k]) + (dec_$&k ne want_dp[k])
  let k = k + 1
end

* outputs held until the next resolved strobe
meas tran dp_before_forced find v(dp) at=376n
meas tran dn_before_forced find v(dn) at=376n
meas tran dp_before_mid find v(dp) at=447.4n
meas tran dn_before_mid find v(dn) at=447.4n
meas tran dp_after_mid find v(dp) at=518.8n
meas tran dn_after_mid find v(dn) at=518.8n
let errors = errors + (dp_before_forced gt half) + (dn_before_forced lt half)
let errors = errors + (dp_before_mid lt half) + (dn_before_mid gt half)
let errors = errors + (dp_after_mid gt half) + (dn_after_mid gt half)

* decision time at 1 mv
meas tran tsb when v(strb)=$&half rise=1
meas tran tdn when v(dn)=$&half rise=1 td=91n
meas tran tsa when v(stra)=$&half rise=2
meas tran tdp when v(dp)=$&half rise=1 td=162n
let t_decide_b_ns = (tdn - tsb)*1e9
let t_decide_a_ns = (tdp - tsa)*1e9
let t_decide_ns = t_decide_a_ns
if t_decide_b_ns > t_decide_a_ns
  let t_decide_ns = t_decide_b_ns
end
print t_decide_a_ns t_decide_b_ns t_decide_ns

* kickback on pair a during the 1 mv decision
let vin = v(ap) - v(an)
meas tran vd_before find vin at=162.6n
meas tran vd_max max vin from=162.8n to=166n
meas tran vd_min min vin from=162.8n to=166n
meas tran vd_after find vin at=166n
meas tran vp_before find v(ap) at=162.6n
meas tran vp_min min v(ap) from=162.8n to=166n
let kick_mv = 1e3*abs(vd_max - vd_before)
if abs(vd_min - vd_before) > abs(vd_max - vd_before)
  let kick_mv = 1e3*abs(vd_min - vd_before)
end
let kick_left_mv = 1e3*(vd_after - vd_before)
let kick_cm_mv = 1e3*(vp_min - vp_before)
print kick_mv kick_left_mv kick_cm_mv

* supply current over four decisions, and in power-down over one strobe of each pair
meas tran idd_run avg i(vsup) from=15n to=300.6n
meas tran idd_pd avg i(vsup) from=600n to=742.8n
let idd_ua = -idd_run*1e6
let power_uw = idd_ua*vdd_v
let idd_pd_ua = -idd_pd*1e6
meas tran dp_pd max v(dp) from=600n to=742.8n
meas tran dn_pd max v(dn) from=600n to=742.8n
meas tran dec_pd max v(dec) from=600n to=742.8n
let errors = errors + (dp_pd gt half) + (dn_pd gt half) + (dec_pd gt half)
print errors
print idd_ua power_uw idd_pd_ua
rusage time traniter tranpoints rejected

* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
