gull-radix slow ramp converted by the whole loop
.include loop_harness.sp
.include sg13g2_stdcell.spice

* frames start at 2.3774 us and repeat every 1 us, and each is reported 37 ns into the next, the 16th at 18.41 us
* The ramp rises by 52 mV (66.6 LSB) once a frame, in the middle of it, and is held while the input is sampled.
* The loop samples it once a frame, so it sees the ramp's own samples, and a held input lets ngspice bypass the
* devices that a moving one would couple into, which halves the run time.
vinputp inputp 0 pwl(0 {vdd/2-0.19500} 2.8774u {vdd/2-0.19500} 2.8874u {vdd/2-0.16900} 3.8774u {vdd/2-0.16900}
+ 3.8874u {vdd/2-0.14300} 4.8774u {vdd/2-0.14300} 4.8874u {vdd/2-0.11700} 5.8774u {vdd/2-0.11700}
+ 5.8874u {vdd/2-0.09100} 6.8774u {vdd/2-0.09100} 6.8874u {vdd/2-0.06500} 7.8774u {vdd/2-0.06500}
+ 7.8874u {vdd/2-0.03900} 8.8774u {vdd/2-0.03900} 8.8874u {vdd/2-0.01300} 9.8774u {vdd/2-0.01300}
+ 9.8874u {vdd/2+0.01300} 10.8774u {vdd/2+0.01300} 10.8874u {vdd/2+0.03900} 11.8774u {vdd/2+0.03900}
+ 11.8874u {vdd/2+0.06500} 12.8774u {vdd/2+0.06500} 12.8874u {vdd/2+0.09100} 13.8774u {vdd/2+0.09100}
+ 13.8874u {vdd/2+0.11700} 14.8774u {vdd/2+0.11700} 14.8874u {vdd/2+0.14300} 15.8774u {vdd/2+0.14300}
+ 15.8874u {vdd/2+0.16900} 16.8774u {vdd/2+0.16900} 16.8874u {vdd/2+0.19500} 17.8774u {vdd/2+0.19500}
+ 17.8874u {vdd/2+0.19500})
vinputn inputn 0 pwl(0 {vdd/2+0.19500} 2.8774u {vdd/2+0.19500} 2.8874u {vdd/2+0.16900} 3.8774u {vdd/2+0.16900}
+ 3.8874u {vdd/2+0.14300} 4.8774u {vdd/2+0.14300} 4.8874u {vdd/2+0.11700} 5.8774u {vdd/2+0.11700}
+ 5.8874u {vdd/2+0.09100} 6.8774u {vdd/2+0.09100} 6.8874u {vdd/2+0.06500} 7.8774u {vdd/2+0.06500}
+ 7.8874u {vdd/2+0.03900} 8.8774u {vdd/2+0.03900} 8.8874u {vdd/2+0.01300} 9.8774u {vdd/2+0.01300}
+ 9.8874u {vdd/2-0.01300} 10.8774u {vdd/2-0.01300} 10.8874u {vdd/2-0.03900} 11.8774u {vdd/2-0.03900}
+ 11.8874u {vdd/2-0.06500} 12.8774u {vdd/2-0.06500} 12.8874u {vdd/2-0.09100} 13.8774u {vdd/2-0.09100}
+ 13.8874u {vdd/2-0.11700} 14.8774u {vdd/2-0.11700} 14.8874u {vdd/2-0.14300} 15.8774u {vdd/2-0.14300}
+ 15.8874u {vdd/2-0.16900} 16.8774u {vdd/2-0.16900} 16.8874u {vdd/2-0.19500} 17.8774u {vdd/2-0.19500}
+ 17.8874u {vdd/2-0.19500})
vcalibrate calsource 0 0
vrepeat2 repeat2 0 0
vrepeat1 repeat1 0 0
vrepeat0 repeat0 0 {vdd}

.control
set xtrtol=7
tran 2n 18.45u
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
