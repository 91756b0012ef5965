gull-radix power-down current with the bit clock running
.include loop_harness.sp
.include sg13g2_stdcell.spice

* active until en falls at 0.6 us, then 5 us in power-down before 20 bit cycles are averaged
* the input sits at positive full scale, where the off switches see the most voltage
.param enable_off=0.6u
vinputp inputp 0 {vdd/2+0.2}
vinputn inputn 0 {vdd/2-0.2}
vcalibrate calsource 0 0
vrepeat2 repeat2 0 0
vrepeat1 repeat1 0 0
vrepeat0 repeat0 0 {vdd}
.save i(vinputp) i(vinputn)

.control
set xtrtol=7
tran 2n 7.2u
rusage time traniter tranpoints rejected
meas tran supply_current avg i(vsupply) from=5.7u to=7.1286u
meas tran refpos_current avg i(vrefpos) from=5.7u to=7.1286u
meas tran refneg_current avg i(vrefneg) from=5.7u to=7.1286u
meas tran common_current avg i(vcommon) from=5.7u to=7.1286u
meas tran inputp_current avg i(vinputp) from=5.7u to=7.1286u
meas tran inputn_current avg i(vinputn) from=5.7u to=7.1286u
let supply_ua = -supply_current*1e6
let refpos_ua = -refpos_current*1e6
let refneg_ua = -refneg_current*1e6
let common_ua = -common_current*1e6
let inputs_ua = -(inputp_current+inputn_current)*1e6
let idd_ua = abs(supply_ua)+abs(refpos_ua)+abs(refneg_ua)+abs(common_ua)+abs(inputp_current*1e6)+abs(inputn_current*1e6)
print supply_ua refpos_ua refneg_ua common_ua inputs_ua idd_ua
* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
.end
