gull-radix late decision: clock generator, comparator and mdac a's switch block
.include ../circuits/bias.sp
.include ../circuits/clockgen.sp
.include ../circuits/comparator.sp
.include ../circuits/mdac_core.sp
.include ../circuits/mdac_switches.sp
.option method=gear reltol=1e-4 rshunt=1e12
.option klu

* Mdac a samples the input in phase 1, the strobe of pair a decides on it, and a's dac uses the
* decision in phase 2. Pair b decides at the end of every phase 2, and its sign sets the old
* decision in a's dac path. Each step takes a pair of bit cycles: two settling steps at +-20 mV,
* fourteen steps of a successive approximation of the threshold that dec steers, with the old
* decision held at 0 so that the search closes on the threshold of a decision that overturns
* it (the last ones resolve after the phase edge), and then steps of +-1, 0.3, 0.1 and 0.03 mV
* around that threshold, each with the old decision opposite.
.param tbit={1/14e6} tstart=20n release=56n settle=20m span=512u
.param first={tstart+tbit}
.param vcm={vdd/2}

* supply behind its package resistance, references and vcm from low-impedance buffers
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 1n
vground vss 0 0
vrefpos refpos 0 {vcm+0.205}
rrefpos refpos vrefp 10
crefpos vrefp 0 1n
vrefneg refneg 0 {vcm-0.205}
rrefneg refneg vrefn 10
crefneg vrefn 0 1n
vcommon common 0 {vcm}
rcommon common vcm 10
ccommon vcm 0 1n

* bit clock, 200 ps edges behind 50 ohm
vclock clocksource 0 pulse(0 {vdd} {tstart} 200p 200p {tbit/2-200p} {tbit})
rclock clocksource clk 50

* logic outputs through 200 ohm, released at a falling edge as the logic does
vpd pdsource 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpd pdsource pd 200
vlow lowsource 0 0
rforce lowsource force_en 200
rvalue lowsource force_val 200
rmid lowsource mid 200
vselect selectsource 0 {vdd}
rselect selectsource sel_ext 200
rzero lowsource zero 200
* the logic's input cell on dec, on its own supply
vlogicsupply dvdd 0 {vdd}
xdecin decbuf dec dvdd vss sg13g2_buf_1

* step k is sampled in phase 1 of pair k, which starts at first+2*k*tbit; the steps move in the
* middle of the phase 2 before it, and pair b's input in the middle of the phase 1 before that.
.param change={first-tbit/2} bchange={first-3*tbit/2}
vstep stepsource 0 pwl(0 {settle} {change+2*tbit} {settle} {change+2*tbit+100p} {-settle}
+ {change+4*tbit} {-settle} {change+4*tbit+100p} {0} {change+32*tbit} {0} {change+32*tbit+100p} {1m}
+ {change+34*tbit} {1m} {change+34*tbit+100p} {-1m}
+ {change+36*tbit} {-1m} {change+36*tbit+100p} {0.3m}
+ {change+38*tbit} {0.3m} {change+38*tbit+100p} {-0.3m}
+ {change+40*tbit} {-0.3m} {change+40*tbit+100p} {0.1m}
+ {change+42*tbit} {0.1m} {change+42*tbit+100p} {-0.1m}
+ {change+44*tbit} {-0.1m} {change+44*tbit+100p} {0.03m}
+ {change+46*tbit} {0.03m} {change+46*tbit+100p} {-0.03m})

* search: in the middle of each phase 2 of the search, while dec holds the dac's value, the
* threshold estimate moves by span/2, span/4 and so on, down after a 1 and up after a 0
vwindow window 0 pwl(0 0
+ {first+5.5*tbit+2n} 0 {first+5.5*tbit+2.1n} {span/2/10n} {first+5.5*tbit+12n} {span/2/10n} {first+5.5*tbit+12.1n} 0
+ {first+7.5*tbit+2n} 0 {first+7.5*tbit+2.1n} {span/4/10n} {first+7.5*tbit+12n} {span/4/10n} {first+7.5*tbit+12.1n} 0
+ {first+9.5*tbit+2n} 0 {first+9.5*tbit+2.1n} {span/8/10n} {first+9.5*tbit+12n} {span/8/10n} {first+9.5*tbit+12.1n} 0
+ {first+11.5*tbit+2n} 0 {first+11.5*tbit+2.1n} {span/16/10n} {first+11.5*tbit+12n} {span/16/10n} {first+11.5*tbit+12.1n} 0
+ {first+13.5*tbit+2n} 0 {first+13.5*tbit+2.1n} {span/32/10n} {first+13.5*tbit+12n} {span/32/10n} {first+13.5*tbit+12.1n} 0
+ {first+15.5*tbit+2n} 0 {first+15.5*tbit+2.1n} {span/64/10n} {first+15.5*tbit+12n} {span/64/10n} {first+15.5*tbit+12.1n} 0
+ {first+17.5*tbit+2n} 0 {first+17.5*tbit+2.1n} {span/128/10n} {first+17.5*tbit+12n} {span/128/10n} {first+17.5*tbit+12.1n} 0
+ {first+19.5*tbit+2n} 0 {first+19.5*tbit+2.1n} {span/256/10n} {first+19.5*tbit+12n} {span/256/10n} {first+19.5*tbit+12.1n} 0
+ {first+21.5*tbit+2n} 0 {first+21.5*tbit+2.1n} {span/512/10n} {first+21.5*tbit+12n} {span/512/10n} {first+21.5*tbit+12.1n} 0
+ {first+23.5*tbit+2n} 0 {first+23.5*tbit+2.1n} {span/1024/10n} {first+23.5*tbit+12n} {span/1024/10n} {first+23.5*tbit+12.1n} 0
+ {first+25.5*tbit+2n} 0 {first+25.5*tbit+2.1n} {span/2048/10n} {first+25.5*tbit+12n} {span/2048/10n} {first+25.5*tbit+12.1n} 0
+ {first+27.5*tbit+2n} 0 {first+27.5*tbit+2.1n} {span/4096/10n} {first+27.5*tbit+12n} {span/4096/10n} {first+27.5*tbit+12.1n} 0
+ {first+29.5*tbit+2n} 0 {first+29.5*tbit+2.1n} {span/8192/10n} {first+29.5*tbit+12n} {span/8192/10n} {first+29.5*tbit+12.1n} 0
+ {first+31.5*tbit+2n} 0 {first+31.5*tbit+2.1n} {span/16384/10n} {first+31.5*tbit+12n} {span/16384/10n} {first+31.5*tbit+12.1n} 0)
bsearch 0 search i=v(window)*(v(dec) > {vdd/2} ? -1 : 1)
csearch search 0 1
rsearch search 0 1e12
einputp inputp_src vcm vol='(v(search)+v(stepsource))/2'
einputn inputn_src vcm vol='-(v(search)+v(stepsource))/2'
rinputp inputp_src extp 100
rinputn inputn_src extn 100
vold oldsource 0 pwl(0 {-settle} {bchange+2*tbit} {-settle} {bchange+2*tbit+100p} {settle}
+ {bchange+4*tbit} {settle} {bchange+4*tbit+100p} {-settle}
+ {bchange+34*tbit} {-settle} {bchange+34*tbit+100p} {settle}
+ {bchange+36*tbit} {settle} {bchange+36*tbit+100p} {-settle}
+ {bchange+38*tbit} {-settle} {bchange+38*tbit+100p} {settle}
+ {bchange+40*tbit} {settle} {bchange+40*tbit+100p} {-settle}
+ {bchange+42*tbit} {-settle} {bchange+42*tbit+100p} {settle}
+ {bchange+44*tbit} {settle} {bchange+44*tbit+100p} {-settle}
+ {bchange+46*tbit} {-settle} {bchange+46*tbit+100p} {settle})
eoldp oldp_src vcm oldsource 0 0.5
eoldn oldn_src vcm oldsource 0 -0.5
roldp oldp_src b_sp 150
roldn oldn_src b_sn 150
xbsp b_sp vss cap_cmim w=28.28u l=28.28u
xbsn b_sn vss cap_cmim w=28.28u l=28.28u

* blocks, wired as in the top netlist
xbias pd vbp vbpc vbn vbnc vcmi vcmfb vdd vss bias
xclock clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb stra strb ph vdd vss clockgen
xsw extp extn vcm vcm a_sp a_sn a_fp a_fn a_tp a_tn a_op a_on vrefp vrefn vcm vcmi
+ p1 p1b p1e p1eb p2 p2b sel_ext zero dp dn a_dacp_bar pd vdd vss mdac_switches
xcore a_tp a_tn a_sp a_sn a_fp a_fn a_op a_on p1 p1b p2 p2b vcm vcmfb vbp vbpc vbn vbnc pd vdd vss mdac_core
xcomp a_sp a_sn b_sp b_sn stra strb force_en force_val mid dp dn a_dacp_bar b_dacp_bar dec pd vdd vss comparator

* mdac b as load: its dac bar precharged while its amplify phase (p1) is low, its gates on the
* phases and decision lines (about 2.4 ff per um of gate width), and its array sampling a's output
xbprecharge b_dacp_bar p1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xbbar b_dacp_bar vss cparasitic c=10f
xbp1 p1 vss cparasitic c=25f
xbp1b p1b vss cparasitic c=45f
xbp2 p2 vss cparasitic c=20f
xbp2b p2b vss cparasitic c=45f
xbp2e p2e vss cparasitic c=5f
xbp2eb p2eb vss cparasitic c=40f
xbdp dp vss cparasitic c=15f
xbdn dn vss cparasitic c=15f
vnextgate nextgate 0 {1.4*vdd}
xnext a_op a_on nextgate vcmi next_stage

* wire loads of the top netlist
xw1 a_op vss cparasitic c=25f
xw2 a_on vss cparasitic c=25f
xw5 a_sp vss cparasitic c=10f
xw6 a_sn vss cparasitic c=10f
xw7 b_sp vss cparasitic c=10f
xw8 b_sn vss cparasitic c=10f
xw9 p1 vss cparasitic c=30f
xw10 p2 vss cparasitic c=30f
xw11 p1b vss cparasitic c=30f
xw12 p2b vss cparasitic c=30f
xw13 p1e vss cparasitic c=20f
xw14 p2e vss cparasitic c=20f
xw15 p1eb vss cparasitic c=20f
xw16 p2eb vss cparasitic c=20f
xw17 stra vss cparasitic c=10f
xw18 strb vss cparasitic c=10f
xw19 dp vss cparasitic c=20f
xw20 dn vss cparasitic c=20f
xw21 vbp vss cparasitic c=20f
xw22 vbpc vss cparasitic c=20f
xw23 vbn vss cparasitic c=20f
xw24 vbnc vss cparasitic c=20f
xw25 vcmi vss cparasitic c=30f
xw26 vcmfb vss cparasitic c=20f
xw27 a_dacp_bar vss cparasitic c=10f
xw28 dec vss cparasitic c=10f

* next stage held in its sampling phase: b's array through its loop switches, top plates at vcmi
.subckt next_stage outp outn gate vcmi
xcaps tp tn bp bn bp bn mdac_array
xsample_p outp gate bp 0 sg13_lv_nmos w=14u l=0.13u
xsample_n outn gate bn 0 sg13_lv_nmos w=14u l=0.13u
xtop_p vcmi gate tp 0 sg13_lv_nmos w=16u l=0.13u
xtop_n vcmi gate tn 0 sg13_lv_nmos w=16u l=0.13u
.ends next_stage

.save v(search) v(clk) v(p2) v(stra) v(dec) v(dp) v(dn) v(a_sp) v(a_sn) v(vdd)
+ v(xsw.dacp_enable) v(xsw.dacn_enable) v(xsw.dacp_gate) v(xsw.dacn_gate) v(xsw.mid_enable) v(xcomp.resolved)
.tran 2n {first+48*tbit+5n}

.control
run
let supply = v(vdd)[0]
let half = supply/2
let both_enables = (v(xsw.dacp_enable)+v(xsw.dacn_enable)-abs(v(xsw.dacp_enable)-v(xsw.dacn_enable)))/2
let input = v(a_sp)-v(a_sn)
compose step_size values 20000 20000 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1000 1000 300 300 100 100 30 30

* per step: strobe, the phase that follows, the latch's resolution, and dec and the dac's enables
* at the falling clock edge, where the logic reads dec
let double_enables = 0
let dec_mismatches = 0
let late_decisions = 0
let idle_gate_max = 0
let mid_enable_max = 0
let strobe_to_phase_min = 1e3
let k = 0
repeat 24
  let count = k+1
  meas tran strobe when v(stra)=$&half rise=$&count > /dev/null
  meas tran phase_start when v(p2)=$&half rise=1 from=$&strobe > /dev/null
  meas tran phase_end when v(p2)=$&half fall=1 from=$&phase_start > /dev/null
  meas tran resolve when v(xcomp.resolved)=$&half rise=1 from=$&strobe > /dev/null
  meas tran sample when v(clk)=$&half fall=1 from=$&phase_start > /dev/null
  meas tran at_strobe find input at=$&strobe > /dev/null
  meas tran dec_read find v(dec) at=$&sample > /dev/null
  meas tran dacp_read find v(xsw.dacp_enable) at=$&sample > /dev/null
  meas tran dacn_read find v(xsw.dacn_enable) at=$&sample > /dev/null
  meas tran decided find v(dp) at=$&sample > /dev/null
  meas tran overlap max both_enables from=$&phase_start to=$&phase_end > /dev/null
  meas tran idle_p max v(xsw.dacp_gate) from=$&phase_start to=$&phase_end > /dev/null
  meas tran idle_n max v(xsw.dacn_gate) from=$&phase_start to=$&phase_end > /dev/null
  meas tran mid_peak max v(xsw.mid_enable) from=$&phase_start to=$&phase_end > /dev/null
  let dac_value = dacp_read gt half
  let dec_value = dec_read gt half
  let comparator_value = decided gt half
  let used_one = (dacp_read gt half) ne (dacn_read gt half)
  let double_enables = double_enables + (overlap gt half) + (used_one eq 0)
  let dec_mismatches = dec_mismatches + (dec_value ne dac_value)
  let late_decisions = late_decisions + (comparator_value ne dac_value)
  let idle_gate = idle_n
  if dac_value eq 0
    let idle_gate = idle_p
  end
  let idle_gate_max = max(idle_gate_max, idle_gate)
  let mid_enable_max = max(mid_enable_max, mid_peak)
  let strobe_to_phase = (phase_start-strobe)*1e9
  let strobe_to_phase_min = min(strobe_to_phase_min, strobe_to_phase)
  let decision_ns = (resolve-strobe)*1e9
  let input_uv = at_strobe*1e6
  let size = step_size[k]
  echo "step $&k: step $&size uv, input at the strobe $&input_uv uv, resolved in $&decision_ns ns, phase $&strobe_to_phase ns after the strobe, comparator $&comparator_value, dac $&dac_value, dec $&dec_value, mid enable $&mid_peak v"
  if k ge 16
    if k eq 2*floor(k/2)
      echo "decision_{$&size}uv_up_ns = $&decision_ns"
    else
      echo "decision_{$&size}uv_down_ns = $&decision_ns"
    end
  end
  let k = k+1
end
let threshold_uv = v(search)[length(time)-1]*1e6
echo "threshold_uv = $&threshold_uv"
echo "double_enables = $&double_enables"
echo "dec_mismatches = $&dec_mismatches"
echo "late_decisions = $&late_decisions"
echo "idle_dac_gate_max_v = $&idle_gate_max"
echo "mid_enable_max_v = $&mid_enable_max"
echo "strobe_to_phase_ns = $&strobe_to_phase_min"
rusage time traniter tranpoints rejected
* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
.end
