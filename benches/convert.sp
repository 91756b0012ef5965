gull-radix dc levels converted by the whole loop, and its power
.include loop_harness.sp
.include sg13g2_stdcell.spice

* six levels, one a frame from 2.3774 us, each changed mid-frame, away from the sampling in cycle 0; the sixth
* frame is reported 37 ns into the seventh, and power is averaged over the six frames
* their spacing is no whole number of lsbs, so the quantisation error differs from level to level
vinputp inputp 0 pwl(0 {vdd/2-0.19035} 2.8774u {vdd/2-0.19035} 2.8874u {vdd/2-0.11555} 3.8774u {vdd/2-0.11555}
+ 3.8874u {vdd/2-0.03965} 4.8774u {vdd/2-0.03965} 4.8874u {vdd/2+0.0359} 5.8774u {vdd/2+0.0359}
+ 5.8874u {vdd/2+0.11215} 6.8774u {vdd/2+0.11215} 6.8874u {vdd/2+0.18695})
vinputn inputn 0 pwl(0 {vdd/2+0.19035} 2.8774u {vdd/2+0.19035} 2.8874u {vdd/2+0.11555} 3.8774u {vdd/2+0.11555}
+ 3.8874u {vdd/2+0.03965} 4.8774u {vdd/2+0.03965} 4.8874u {vdd/2-0.0359} 5.8774u {vdd/2-0.0359}
+ 5.8874u {vdd/2-0.11215} 6.8774u {vdd/2-0.11215} 6.8874u {vdd/2-0.18695})
vcalibrate calsource 0 0
vrepeat2 repeat2 0 0
vrepeat1 repeat1 0 0
vrepeat0 repeat0 0 {vdd}

.control
set xtrtol=7
tran 2n 8.45u
rusage time traniter tranpoints rejected
let drawn = -(v(supply)*i(vsupply) + v(refpos)*i(vrefpos) + v(refneg)*i(vrefneg) + v(common)*i(vcommon))
meas tran drawn_power avg drawn from=2.3774u to=8.3774u
let power_mw = drawn_power*1e3
print power_mw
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
