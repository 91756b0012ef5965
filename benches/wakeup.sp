gull-radix wake-up: supply ramp in power-down, then release by the logic
.include loop_harness.sp
.include sg13g2_stdcell.spice

* every node starts discharged, the supply rises in 0.3 us with power-down asserted, and en rises at 0.5 us
.param ramp_from=0
.param ramp_time=0.3u
.param enable_on=0.5u
vinputp inputp 0 pwl(0 0 0.3u {vdd/2})
vinputn inputn 0 pwl(0 0 0.3u {vdd/2})
vcalibrate calsource 0 0
vrepeat2 repeat2 0 0
vrepeat1 repeat1 0 0
vrepeat0 repeat0 0 {vdd}
.save v(pd) v(xdut.vbn) v(xdut.vbp) v(xdut.vbnc) v(xdut.vbpc) v(xdut.vcmi) v(xdut.vcmfb)

.control
set xtrtol=7
tran 2n 3.6u
rusage time traniter tranpoints rejected
set wr_singlescale
set wr_vecnames
let powerdown = v(pd)
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vbnc = v(xdut.vbnc)
let vbpc = v(xdut.vbpc)
let vcmi = v(xdut.vcmi)
let vcmfb = v(xdut.vcmfb)
let a_common = (v(xdut.a_op)+v(xdut.a_on))/2
let b_common = (v(xdut.b_op)+v(xdut.b_on))/2
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
wrdata waves.txt powerdown vbn vbp vbnc vbpc vcmi vcmfb a_common b_common p1e p2e
* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
.end
