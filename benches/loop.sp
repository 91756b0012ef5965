gull-radix calibration captures by the logic on the whole loop
.include loop_harness.sp
.include sg13g2_stdcell.spice

* one pass of the four captures, 80 cycles from 2.3774 us; the last is reported in the first conversion frame
vinputp inputp 0 {vdd/2+0.1}
vinputn inputn 0 {vdd/2-0.1}
vcalibrate calsource 0 {vdd}
vrepeat2 repeat2 0 0
vrepeat1 repeat1 0 0
vrepeat0 repeat0 0 {vdd}

.control
set xtrtol=7
tran 2n 8.15u
rusage time traniter tranpoints rejected
set wr_singlescale
set wr_vecnames
let input = v(insp)-v(insn)
let a_bottom = v(xdut.a_sp)-v(xdut.a_sn)
let b_bottom = v(xdut.b_sp)-v(xdut.b_sn)
let a_out = v(xdut.a_op)-v(xdut.a_on)
let b_out = v(xdut.b_op)-v(xdut.b_on)
let p1e = v(xdut.p1e)
let p2e = v(xdut.p2e)
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
wrdata waves.txt input a_bottom b_bottom a_out b_out p1e p2e p1 p2
* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
.end
