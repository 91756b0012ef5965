gull-radix analog macro power converting a sine at 1 MS/s
.include loop_harness.sp
.include sg13g2_stdcell.spice

* -1 dBFS at 490 kHz, 0.713 Vpp differential; two frames from 2.3774 us, after the wake-up wait
* the calibration is left out, because its captures run the loop as a conversion does and take 35 us
vinputp inputp 0 sin({vdd/2} 0.17825 490k)
vinputn inputn 0 sin({vdd/2} -0.17825 490k)
vcalibrate calsource 0 0
vrepeat2 repeat2 0 {vdd}
vrepeat1 repeat1 0 0
vrepeat0 repeat0 0 0

.control
set xtrtol=7
tran 2n 4.45u
rusage time traniter tranpoints rejected
let drawn = -(v(supply)*i(vsupply) + v(refpos)*i(vrefpos) + v(refneg)*i(vrefneg) + v(common)*i(vcommon))
meas tran drawn_power avg drawn from=2.3774u to=4.3774u
let macro_mw = drawn_power*1e3
print macro_mw
echo "macro_mw $&macro_mw" > macro_power.txt
* cpu time of this ngspice run; the analysis time that it prints is elapsed time
shell python3 -c "import os; up = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); spice = int(up(os.getppid())[1]); name = open('/proc/%d/comm' % spice).read().strip(); ticks = up(spice); print('spice_cpu_s = %.1f' % ((int(ticks[11]) + int(ticks[12])) / os.sysconf('SC_CLK_TCK')) if name == 'ngspice' else 'spice_cpu_s unread, the shell runs under ' + name)"
.endc
.end
