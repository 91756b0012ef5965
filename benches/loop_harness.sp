* gull-radix loop harness: supply, references, bit clock and the logic around the converter
.include ../circuits/gull_radix.sp

.param tbit={1/14e6}
.param tstart=20n
* the loop starts discharged, as after a long power-down, and the supply rises before the logic releases it
.param ramp_from=0
.param ramp_time=40n
.param enable_on=10n
.param enable_off=1
.param logic_delay=1p

* supply behind its package resistance, references and vcm from low-impedance buffers
vsupply supply 0 pwl(0 {ramp_from*vdd} {ramp_time} {vdd})
rsupply supply vdd 0.5
cdecouple vdd 0 1n
vground vss 0 0
* the logic's cells sit on their own supply so that the loop's current is measured alone
vlogicsupply dvdd 0 pwl(0 {ramp_from*vdd} {ramp_time} {vdd})
vrefpos refpos 0 pwl(0 {ramp_from*(vdd/2+0.205)} {ramp_time} {vdd/2+0.205})
rrefpos refpos vrefp 10
crefpos vrefp 0 1n
vrefneg refneg 0 pwl(0 {ramp_from*(vdd/2-0.205)} {ramp_time} {vdd/2-0.205})
rrefneg refneg vrefn 10
crefneg vrefn 0 1n
vcommon common 0 pwl(0 {ramp_from*vdd/2} {ramp_time} {vdd/2})
rcommon common vcm 10
ccommon vcm 0 1n

* differential input behind 100 ohm per side, sources in each deck
rinputp inputp insp 100
rinputn inputn insn 100

* bit clock, 200 ps edges behind 50 ohm
vclock clocksource 0 pulse(0 {vdd} {tstart} 200p 200p {tbit/2-200p} {tbit})
rclock clocksource clk 50

xdut insp insn vrefp vrefn vcm clk pd sel_ext zero force_en force_val mid dec ph vdd vss gull_radix

* logic: standard-cell loads on its inputs, standard-cell drivers on its outputs
xclockin clkbuf clk dvdd vss sg13g2_buf_1
xdecin decbuf dec dvdd vss sg13g2_buf_1
xphin phbuf ph dvdd vss sg13g2_buf_1
vreset resetsource 0 pwl(0 0 {tstart/2} 0 {tstart/2+200p} {vdd})
venable enablesource 0 pwl(0 0 {enable_on} 0 {enable_on+200p} {vdd} {enable_off} {vdd} {enable_off+200p} 0)
vlow lowsource 0 0
atobits [clkbuf resetsource enablesource lowsource calsource repeat2 repeat1 repeat0 decbuf phbuf]
+ [d_clk d_rst d_en d_rate d_cal d_rep2 d_rep1 d_rep0 d_dec d_ph] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
alogic [d_clk d_rst d_en d_rate d_cal d_rep2 d_rep1 d_rep0 d_dec d_ph]
+ [r_pd r_sel r_zero r_force r_value r_mid] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/logic_cosim.vvp"]
* clock to output of the routed logic; the delay sweep sets it from the flow's range
adelay_pd r_pd d_pd routed
adelay_sel r_sel d_sel routed
adelay_zero r_zero d_zero routed
adelay_force r_force d_force routed
adelay_value r_value d_value routed
adelay_mid r_mid d_mid routed
.model routed d_buffer rise_delay={logic_delay} fall_delay={logic_delay}
atoanalog [d_pd d_sel d_zero d_force d_value d_mid] [l_pd l_sel l_zero l_force l_value l_mid] toanalog
.model toanalog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xpdout pd l_pd dvdd vss sg13g2_buf_1
xselout sel_ext l_sel dvdd vss sg13g2_buf_1
xzeroout zero l_zero dvdd vss sg13g2_buf_1
xforceout force_en l_force dvdd vss sg13g2_buf_1
xvalueout force_val l_value dvdd vss sg13g2_buf_1
xmidout mid l_mid dvdd vss sg13g2_buf_1

* reltol and chgtol are as loose as a run at half of each shows harmless to the fitted radices
.option method=gear reltol=1e-4 chgtol=1e-13 rshunt=1e12
* klu takes the same time points as the default solver here at 12 % less cpu; the loop decks run no .noise
.option klu
.save v(insp) v(insn) v(xdut.a_sp) v(xdut.a_sn) v(xdut.b_sp) v(xdut.b_sn) v(xdut.a_op) v(xdut.a_on)
+ v(xdut.b_op) v(xdut.b_on) v(xdut.p1e) v(xdut.p2e) v(xdut.p1) v(xdut.p2)
+ v(supply) v(refpos) v(refneg) v(common) i(vsupply) i(vrefpos) i(vrefneg) i(vcommon)
