clock generator alone, bit clock from the bench, phases loaded as in the loop
.include ../circuits/clockgen.sp

vsup vdd 0 {vdd}
vgnd vss 0 0
* bench clock, 14 MHz, 200 ps edges behind 50 ohm
vclk clkin 0 pulse(0 {vdd} 20n 200p 200p 35.5n 71.4n)
rclk clkin clk 50
vpd pdin 0 pwl(0 {vdd} 127.5n {vdd} 127.7n 0 1200n 0 1200.2n {vdd})
rpd pdin pd 200

xdut clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb stra strb ph vdd vss clockgen
* estimated loads: both switch blocks' phase inputs and wiring
xl1 p1 vss cparasitic c=60f
xl2 p2 vss cparasitic c=60f
xl3 p1e vss cparasitic c=40f
xl4 p2e vss cparasitic c=40f
xl5 p1b vss cparasitic c=40f
xl6 p2b vss cparasitic c=40f
xl7 p1eb vss cparasitic c=20f
xl8 p2eb vss cparasitic c=20f
xl9 stra vss cparasitic c=15f
xl10 strb vss cparasitic c=15f
xl11 ph vss cparasitic c=10f

.option method=gear reltol=1e-4 rshunt=1e12
.tran 1n 1800n
.save v(p1) v(p2) v(p1e) v(p2e) v(stra) v(strb) v(ph) i(vsup)

* phase 1 to phase 2 at the edge near 571.4 ns, phase 2 to phase 1 near 642.8 ns
.meas tran t_p1e_fall when v(p1e)={vdd/2} fall=1 td=560n
.meas tran t_p1_fall when v(p1)={vdd/2} fall=1 td=560n
.meas tran t_p2e_rise when v(p2e)={vdd/2} rise=1 td=560n
.meas tran t_p2_rise when v(p2)={vdd/2} rise=1 td=560n
.meas tran t_stra_rise when v(stra)={vdd/2} rise=1 td=560n
.meas tran t_stra_fall when v(stra)={vdd/2} fall=1 td=560n
.meas tran t_p2e_fall when v(p2e)={vdd/2} fall=1 td=630n
.meas tran t_p2_fall when v(p2)={vdd/2} fall=1 td=630n
.meas tran t_p1e_rise when v(p1e)={vdd/2} rise=1 td=630n
.meas tran t_p1_rise when v(p1)={vdd/2} rise=1 td=630n
.meas tran t_strb_rise when v(strb)={vdd/2} rise=1 td=630n
.meas tran lead_ns param='(t_p1_fall-t_p1e_fall)*1e9'
.meas tran gap12_ns param='(t_p2_rise-t_p1_fall)*1e9'
.meas tran gap21_ns param='(t_p1_rise-t_p2_fall)*1e9'
.meas tran reset_ns param='(t_p1_rise-t_p1e_rise)*1e9'
.meas tran strobe_after_early_ns param='(t_stra_rise-t_p1e_fall)*1e9'
.meas tran strobe_ns param='(t_stra_fall-t_stra_rise)*1e9'
.meas tran strb_after_early_ns param='(t_strb_rise-t_p2e_fall)*1e9'
.meas tran idd_run_ua avg i(vsup) from=500n to=1071.4n
.meas tran idd_pd_ua avg i(vsup) from=1414.2n to=1771.4n
.meas tran run_ua param='-idd_run_ua*1e6'
.meas tran pd_ua param='-idd_pd_ua*1e6'
.meas tran ph_first when v(ph)={vdd/2} rise=1
.end
