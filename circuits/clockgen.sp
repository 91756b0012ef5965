* gull-radix clock generator

.subckt clockgen clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb stra strb ph vdd vss

* clock input, stopped in power-down
xclk clk clkn vdd vss cg_inv
xgate clkn pd ck vdd vss cg_nor2
xckb ck ckb vdd vss cg_inv

* divide by two, ph = q, reset low by pd so that the first cycle after release is phase 1
* master transparent while ck is low, slave while ck is high
xtma qb a ckb ck vdd vss cg_tg
xima a ab vdd vss cg_inv
xkma ab af vdd vss cg_inv
xtka af a ck ckb vdd vss cg_tg
xtsl ab s ck ckb vdd vss cg_tg
xnsl s pd q vdd vss cg_nor2
xisl q qb vdd vss cg_inv
xtks qb s ckb ck vdd vss cg_tg
xphn q phn vdd vss cg_inv wn=0.3u wp=0.6u $ small, light load on the slave latch
xph phn ph vdd vss cg_inv

* phase 1: p1 waits for the delayed p2, p1e only for p2 itself
xn1 qb p2d pd n1 vdd vss cg_nor3
xa1 n1 a1 vdd vss cg_inv
xr1 a1 a1r vss rppd w=0.5u l=5u b=0
* lead rc, 2.6 kohm and 63 ff with the driver's own resistance: 0.3 to 1 ns over corners
xc1 a1r vss cap_cmim w=6.5u l=6.5u
xb1 a1r b1 vdd vss cg_inv
xd1 b1 p1b vdd vss cg_inv wn=1u wp=2u $ taper of two into xo1
xo1 p1b p1 vdd vss cg_inv wn=2u wp=4u $ drives the phase-1 switch gates and 30 ff of wire
xe1 qb p2 pd e1 vdd vss cg_nor3
xf1 e1 p1eb vdd vss cg_inv wn=1u wp=2u $ p1eb also has loads of its own
xg1 p1eb p1e vdd vss cg_inv wn=2u wp=4u $ top-plate switches open first, on a sharp edge

* phase 2, the mirror image
xn2 q p1d pd n2 vdd vss cg_nor3
xa2 n2 a2 vdd vss cg_inv
xr2 a2 a2r vss rppd w=0.5u l=5u b=0
xc2 a2r vss cap_cmim w=6.5u l=6.5u
xb2 a2r b2 vdd vss cg_inv
xd2 b2 p2b vdd vss cg_inv wn=1u wp=2u $ as xd1
xo2 p2b p2 vdd vss cg_inv wn=2u wp=4u $ as xo1
xe2 q p1 pd e2 vdd vss cg_nor3
xf2 e2 p2eb vdd vss cg_inv wn=1u wp=2u $ as xf1
xg2 p2eb p2e vdd vss cg_inv wn=2u wp=4u $ as xg1

* gap delay, passives rather than gates so that the gap tracks r and c corners only
xgi1 p1 g1 vdd vss cg_inv
xgr1 g1 g1r vss rppd w=0.5u l=11u b=0
xgc1 g1r vss cap_cmim w=7u l=7u
xgo1 g1r p1d vdd vss cg_inv
xgi2 p2 g2 vdd vss cg_inv
xgr2 g2 g2r vss rppd w=0.5u l=11u b=0
xgc2 g2r vss cap_cmim w=7u l=7u
xgo2 g2r p2d vdd vss cg_inv

* strobes, first half of the cycle after the early phase opens
* the master node a turns over at mid-cycle and never together with q, so the strobes cannot glitch at a cycle edge
xsa a q p1e sa vdd vss cg_nor3
xsab sa sab vdd vss cg_inv
xsao sab stra vdd vss cg_inv wn=1u wp=2u $ drives both strobe trees of the comparator
xsb ab qb p2e sb vdd vss cg_nor3
xsbb sb sbb vdd vss cg_inv
xsbo sbb strb vdd vss cg_inv wn=1u wp=2u $ as xsao
.ends clockgen

* pmos twice as wide for about equal edges
.subckt cg_inv a y vdd vss wn=0.5u wp=1u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends cg_inv

.subckt cg_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
* series pmos twice as wide
xpa m a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b m vdd sg13_lv_pmos w=2u l=0.13u
.ends cg_nor2

.subckt cg_nor3 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u
* three in series, three times as wide
xpa m1 a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w=3u l=0.13u
xpc y c m2 vdd sg13_lv_pmos w=3u l=0.13u
.ends cg_nor3

* minimum gates, the latch nodes are light
.subckt cg_tg a b on onb vdd vss
xn a on b vss sg13_lv_nmos w=0.3u l=0.13u
xp a onb b vdd sg13_lv_pmos w=0.6u l=0.13u
.ends cg_tg
