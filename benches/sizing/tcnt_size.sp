* bl_tcnt_1 sizing, counter bit at a fanout of four

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param period=1.6n
.param wn_clk=0.64u
.param wp_clk=0.84u
.param wn_nor=0.50u
.param wp_nor=1.00u
.param wn_aoi=0.80u
.param wn_aoi_nr=0.50u
.param wp_aoi=1.20u
.param wn_tg=0.50u
.param wp_tg=0.70u
.param wn_fwd=0.64u
.param wp_fwd=0.84u
.param wn_fb=0.42u
.param wp_fb=0.42u
.param wn_nand=0.64u
.param wp_nand=0.84u
.param wn_out=0.74u
.param wp_out=1.45u
.param wn_y=0.42u
.param wp_y=0.84u
.param t0=0.5n

.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
.ends

* The device names and nets are those of cells/bl_tcnt_1.cdl.
.subckt counter_bit t clk reset_b q q_n vdd vss
* clock pair
xmn0 cn clk vss vss sg13_lv_nmos w={wn_clk} l=0.13u ng=1 m=1
xmp0 cn clk vdd vdd sg13_lv_pmos w={wp_clk} l=0.13u ng=1 m=1
xmn1 cp cn vss vss sg13_lv_nmos w={wn_clk} l=0.13u ng=1 m=1
xmp1 cp cn vdd vdd sg13_lv_pmos w={wp_clk} l=0.13u ng=1 m=1
* d = t ^ s2 from a NOR2 and an AOI21
xmn2 nr t vss vss sg13_lv_nmos w={wn_nor} l=0.13u ng=1 m=1
xmn3 nr s2 vss vss sg13_lv_nmos w={wn_nor} l=0.13u ng=1 m=1
xmp2 x1 t vdd vdd sg13_lv_pmos w={wp_nor} l=0.13u ng=1 m=1
xmp3 nr s2 x1 vdd sg13_lv_pmos w={wp_nor} l=0.13u ng=1 m=1
xmn4 d t x2 vss sg13_lv_nmos w={wn_aoi} l=0.13u ng=1 m=1
xmn5 x2 s2 vss vss sg13_lv_nmos w={wn_aoi} l=0.13u ng=1 m=1
xmn6 d nr vss vss sg13_lv_nmos w={wn_aoi_nr} l=0.13u ng=1 m=1
xmp4 x3 t vdd vdd sg13_lv_pmos w={wp_aoi} l=0.13u ng=1 m=1
xmp5 x3 s2 vdd vdd sg13_lv_pmos w={wp_aoi} l=0.13u ng=1 m=1
xmp6 d nr x3 vdd sg13_lv_pmos w={wp_aoi} l=0.13u ng=1 m=1
* master
xmn7 d cn m1 vss sg13_lv_nmos w={wn_tg} l=0.13u ng=1 m=1
xmp7 d cp m1 vdd sg13_lv_pmos w={wp_tg} l=0.13u ng=1 m=1
xmn8 m2 m1 vss vss sg13_lv_nmos w={wn_fwd} l=0.13u ng=1 m=1
xmp8 m2 m1 vdd vdd sg13_lv_pmos w={wp_fwd} l=0.13u ng=1 m=1
xmn9 m1 cp a1 vss sg13_lv_nmos w={wn_fb} l=0.13u ng=1 m=1
xmn10 a1 m2 a2 vss sg13_lv_nmos w={wn_fb} l=0.13u ng=1 m=1
xmn11 a2 reset_b vss vss sg13_lv_nmos w={wn_fb} l=0.13u ng=1 m=1
xmp9 m1 cn b1 vdd sg13_lv_pmos w={wp_fb} l=0.13u ng=1 m=1
xmp10 b1 m2 vdd vdd sg13_lv_pmos w={wp_fb} l=0.13u ng=1 m=1
xmp11 b1 reset_b vdd vdd sg13_lv_pmos w={wp_fb} l=0.13u ng=1 m=1
* slave
xmn12 m2 cp s1 vss sg13_lv_nmos w={wn_tg} l=0.13u ng=1 m=1
xmp12 m2 cn s1 vdd sg13_lv_pmos w={wp_tg} l=0.13u ng=1 m=1
xmn13 s2 s1 a3 vss sg13_lv_nmos w={wn_nand} l=0.13u ng=1 m=1
xmn14 a3 reset_b vss vss sg13_lv_nmos w={wn_nand} l=0.13u ng=1 m=1
xmp13 s2 s1 vdd vdd sg13_lv_pmos w={wp_nand} l=0.13u ng=1 m=1
xmp14 s2 reset_b vdd vdd sg13_lv_pmos w={wp_nand} l=0.13u ng=1 m=1
xmn15 s1 cn a4 vss sg13_lv_nmos w={wn_fb} l=0.13u ng=1 m=1
xmn16 a4 s2 vss vss sg13_lv_nmos w={wn_fb} l=0.13u ng=1 m=1
xmp15 s1 cp b4 vdd sg13_lv_pmos w={wp_fb} l=0.13u ng=1 m=1
xmp16 b4 s2 vdd vdd sg13_lv_pmos w={wp_fb} l=0.13u ng=1 m=1
* outputs, both from s2
xmn17 q s2 vss vss sg13_lv_nmos w={wn_out} l=0.13u ng=1 m=1
xmp17 q s2 vdd vdd sg13_lv_pmos w={wp_out} l=0.13u ng=1 m=1
xmn19 y s2 vss vss sg13_lv_nmos w={wn_y} l=0.13u ng=1 m=1
xmp19 y s2 vdd vdd sg13_lv_pmos w={wp_y} l=0.13u ng=1 m=1
xmn18 q_n y vss vss sg13_lv_nmos w={wn_out} l=0.13u ng=1 m=1
xmp18 q_n y vdd vdd sg13_lv_pmos w={wp_out} l=0.13u ng=1 m=1
.ends

* WRITE FIGHT
* The master of the counter bit with T and RESET_B high, its transmission gate held open
* and its feedback held on, so the feedback fights every write. mfb is the feedback's m2
* input, tied to m2 for a closed loop or held at the old m2 to read the fight level.
.subckt master_fight s2 m1 m2 mfb vdd vss
xmn2 nr vdd vss vss sg13_lv_nmos w={wn_nor} l=0.13u ng=1 m=1
xmn3 nr s2 vss vss sg13_lv_nmos w={wn_nor} l=0.13u ng=1 m=1
xmp2 x1 vdd vdd vdd sg13_lv_pmos w={wp_nor} l=0.13u ng=1 m=1
xmp3 nr s2 x1 vdd sg13_lv_pmos w={wp_nor} l=0.13u ng=1 m=1
xmn4 d vdd x2 vss sg13_lv_nmos w={wn_aoi} l=0.13u ng=1 m=1
xmn5 x2 s2 vss vss sg13_lv_nmos w={wn_aoi} l=0.13u ng=1 m=1
xmn6 d nr vss vss sg13_lv_nmos w={wn_aoi_nr} l=0.13u ng=1 m=1
xmp4 x3 vdd vdd vdd sg13_lv_pmos w={wp_aoi} l=0.13u ng=1 m=1
xmp5 x3 s2 vdd vdd sg13_lv_pmos w={wp_aoi} l=0.13u ng=1 m=1
xmp6 d nr x3 vdd sg13_lv_pmos w={wp_aoi} l=0.13u ng=1 m=1
xmn7 d vdd m1 vss sg13_lv_nmos w={wn_tg} l=0.13u ng=1 m=1
xmp7 d vss m1 vdd sg13_lv_pmos w={wp_tg} l=0.13u ng=1 m=1
xmn8 m2 m1 vss vss sg13_lv_nmos w={wn_fwd} l=0.13u ng=1 m=1
xmp8 m2 m1 vdd vdd sg13_lv_pmos w={wp_fwd} l=0.13u ng=1 m=1
xmn9 m1 vdd a1 vss sg13_lv_nmos w={wn_fb} l=0.13u ng=1 m=1
xmn10 a1 mfb a2 vss sg13_lv_nmos w={wn_fb} l=0.13u ng=1 m=1
xmn11 a2 vdd vss vss sg13_lv_nmos w={wn_fb} l=0.13u ng=1 m=1
xmp9 m1 vss b1 vdd sg13_lv_pmos w={wp_fb} l=0.13u ng=1 m=1
xmp10 b1 mfb vdd vdd sg13_lv_pmos w={wp_fb} l=0.13u ng=1 m=1
xmp11 b1 vdd vdd vdd sg13_lv_pmos w={wp_fb} l=0.13u ng=1 m=1
.ends

* The slave in the same way, written from m1 through the master's inverter
.subckt slave_fight m1 s1 s2 sfb vdd vss
xmn8 m2 m1 vss vss sg13_lv_nmos w={wn_fwd} l=0.13u ng=1 m=1
xmp8 m2 m1 vdd vdd sg13_lv_pmos w={wp_fwd} l=0.13u ng=1 m=1
xmn12 m2 vdd s1 vss sg13_lv_nmos w={wn_tg} l=0.13u ng=1 m=1
xmp12 m2 vss s1 vdd sg13_lv_pmos w={wp_tg} l=0.13u ng=1 m=1
xmn13 s2 s1 a3 vss sg13_lv_nmos w={wn_nand} l=0.13u ng=1 m=1
xmn14 a3 vdd vss vss sg13_lv_nmos w={wn_nand} l=0.13u ng=1 m=1
xmp13 s2 s1 vdd vdd sg13_lv_pmos w={wp_nand} l=0.13u ng=1 m=1
xmp14 s2 vdd vdd vdd sg13_lv_pmos w={wp_nand} l=0.13u ng=1 m=1
xmn15 s1 vdd a4 vss sg13_lv_nmos w={wn_fb} l=0.13u ng=1 m=1
xmn16 a4 sfb vss vss sg13_lv_nmos w={wn_fb} l=0.13u ng=1 m=1
xmp15 s1 vss b4 vdd sg13_lv_pmos w={wp_fb} l=0.13u ng=1 m=1
xmp16 b4 sfb vdd vdd sg13_lv_pmos w={wp_fb} l=0.13u ng=1 m=1
.ends

* switching thresholds of the stages after m1 and s1, input tied to output
.subckt thresholds m1 s1 vdd vss
xmn8 m1 m1 vss vss sg13_lv_nmos w={wn_fwd} l=0.13u ng=1 m=1
xmp8 m1 m1 vdd vdd sg13_lv_pmos w={wp_fwd} l=0.13u ng=1 m=1
xmn13 s1 s1 a3 vss sg13_lv_nmos w={wn_nand} l=0.13u ng=1 m=1
xmn14 a3 vdd vss vss sg13_lv_nmos w={wn_nand} l=0.13u ng=1 m=1
xmp13 s1 s1 vdd vdd sg13_lv_pmos w={wp_nand} l=0.13u ng=1 m=1
xmp14 s1 vdd vdd vdd sg13_lv_pmos w={wp_nand} l=0.13u ng=1 m=1
.ends

* A ramp through two bl_inv_1 stages, each at a fanout of four
.subckt shaper ramp drive vdd vss
xshape1 ramp first vdd vss inverter
xfirst1 first first1 vdd vss inverter
xfirst2 first first2 vdd vss inverter
xfirst3 first first3 vdd vss inverter
xshape2 first drive vdd vss inverter
xdrive1 drive drive1 vdd vss inverter
xdrive2 drive drive2 vdd vss inverter
xdrive3 drive drive3 vdd vss inverter
.ends

* SUPPLY AND INPUTS
* Clock edge k starts at t0 + (k - 1) period. T and RESET_B pass through shapers of their
* own, so at the cell they keep their place in the clock cycle. RESET_B is released in
* cycle 2, T is 1 for the 17 toggles of edges 3 to 19, 0 for edges 20 and 21, 1 for edge
* 22, 0 for edges 23 and 24 and 1 after. RESET_B falls in the high phase of cycle 25, is
* released in the low phase of cycle 26 and falls again in the low phase of cycle 27.
vdd vdd 0 {vdd}
vss vss 0 0
vclock clock 0 pulse(0 {vdd} {t0} 50p 50p {period/2-50p} {period})
vtoggle toggle 0 pwl(0 {vdd}
+ {t0+18.75*period} {vdd} {t0+18.75*period+50p} 0 {t0+20.75*period} 0 {t0+20.75*period+50p} {vdd}
+ {t0+21.75*period} {vdd} {t0+21.75*period+50p} 0 {t0+23.75*period} 0 {t0+23.75*period+50p} {vdd})
vreset reset 0 pwl(0 0 {t0+1.75*period} 0 {t0+1.75*period+50p} {vdd}
+ {t0+24.4*period} {vdd} {t0+24.4*period+50p} 0 {t0+25.75*period} 0 {t0+25.75*period+50p} {vdd}
+ {t0+26.6*period} {vdd} {t0+26.6*period+50p} 0)

xshapeclk clock clk_drive vdd vss shaper
vsenseclk clk_drive clk 0
xshapet toggle t vdd vss shaper
xshapereset reset reset_b vdd vss shaper

xbit t clk reset_b q q_n vdd vss counter_bit
xql1 q ql1 vdd vss inverter
xql2 q ql2 vdd vss inverter
xql3 q ql3 vdd vss inverter
xql4 q ql4 vdd vss inverter
xqnl1 q_n qnl1 vdd vss inverter
xqnl2 q_n qnl2 vdd vss inverter
xqnl3 q_n qnl3 vdd vss inverter
xqnl4 q_n qnl4 vdd vss inverter

* write fight, one edge at 0.2 ns and one at 3.2 ns
vfight fight 0 pwl(0 0 0.2n 0 0.25n {vdd} 3.2n {vdd} 3.25n 0)
xshapefight fight fight_drive vdd vss shaper
xmaster_loop fight_drive mloop1 mloop2 mloop2 vdd vss master_fight
xslave_loop fight_drive sloop1 sloop2 sloop2 vdd vss slave_fight
xmaster_write0 vdd mw01 mw02 vss vdd vss master_fight
xmaster_write1 vss mw11 mw12 vdd vdd vss master_fight
xslave_write0 vdd sw01 sw02 vss vdd vss slave_fight
xslave_write1 vss sw11 sw12 vdd vdd vss slave_fight
xthresholds m1_threshold s1_threshold vdd vss thresholds

.tran 1p {t0+28.75*period+0.5n} 0 10p

* CLOCK TO OUTPUT
* Q rises on edge 3 and falls on edge 4
.meas tran clk_q_rise trig v(clk) val={vdd/2} rise=3 targ v(q) val={vdd/2} rise=1 td={t0+2*period}
.meas tran clk_q_fall trig v(clk) val={vdd/2} rise=4 targ v(q) val={vdd/2} fall=1 td={t0+3*period}
.meas tran clk_qn_fall trig v(clk) val={vdd/2} rise=3 targ v(q_n) val={vdd/2} fall=1 td={t0+2*period}
.meas tran clk_qn_rise trig v(clk) val={vdd/2} rise=4 targ v(q_n) val={vdd/2} rise=1 td={t0+3*period}
.meas tran q_rise_slew trig v(q) val={0.2*vdd} rise=1 td={t0+2*period} targ v(q) val={0.8*vdd} rise=1 td={t0+2*period}
.meas tran q_fall_slew trig v(q) val={0.8*vdd} fall=1 td={t0+3*period} targ v(q) val={0.2*vdd} fall=1 td={t0+3*period}
.meas tran qn_fall_slew trig v(q_n) val={0.8*vdd} fall=1 td={t0+2*period} targ v(q_n) val={0.2*vdd} fall=1 td={t0+2*period}
.meas tran qn_rise_slew trig v(q_n) val={0.2*vdd} rise=1 td={t0+3*period} targ v(q_n) val={0.8*vdd} rise=1 td={t0+3*period}
.meas tran clk_rise_slew trig v(clk) val={0.2*vdd} rise=3 targ v(clk) val={0.8*vdd} rise=3
.meas tran clk_fall_slew trig v(clk) val={0.8*vdd} fall=3 targ v(clk) val={0.2*vdd} fall=3

* CLOCK CHARGE
* over the rising and the falling edge of cycle 1
.meas tran charge_clk_rise integ i(vsenseclk) from=0 to={t0+period/2}
.meas tran charge_clk_fall integ i(vsenseclk) from={t0+period/2} to={t0+period}
.meas tran cin_clk param='(charge_clk_rise-charge_clk_fall)/(2*vdd)'

* SAMPLES
* Q and Q_N at the clock's half swing, at the end of a high phase (fall) or low phase (rise)
.meas tran q_fall1 find v(q) when v(clk)={vdd/2} fall=1
.meas tran qn_fall1 find v(q_n) when v(clk)={vdd/2} fall=1
.meas tran q_rise2 find v(q) when v(clk)={vdd/2} rise=2
.meas tran qn_rise2 find v(q_n) when v(clk)={vdd/2} rise=2
.meas tran q_fall2 find v(q) when v(clk)={vdd/2} fall=2
.meas tran qn_fall2 find v(q_n) when v(clk)={vdd/2} fall=2
.meas tran q_rise3 find v(q) when v(clk)={vdd/2} rise=3
.meas tran qn_rise3 find v(q_n) when v(clk)={vdd/2} rise=3
.meas tran q_rise4 find v(q) when v(clk)={vdd/2} rise=4
.meas tran qn_rise4 find v(q_n) when v(clk)={vdd/2} rise=4
.meas tran q_rise5 find v(q) when v(clk)={vdd/2} rise=5
.meas tran qn_rise5 find v(q_n) when v(clk)={vdd/2} rise=5
.meas tran q_rise6 find v(q) when v(clk)={vdd/2} rise=6
.meas tran qn_rise6 find v(q_n) when v(clk)={vdd/2} rise=6
.meas tran q_rise7 find v(q) when v(clk)={vdd/2} rise=7
.meas tran qn_rise7 find v(q_n) when v(clk)={vdd/2} rise=7
.meas tran q_rise8 find v(q) when v(clk)={vdd/2} rise=8
.meas tran qn_rise8 find v(q_n) when v(clk)={vdd/2} rise=8
.meas tran q_rise9 find v(q) when v(clk)={vdd/2} rise=9
.meas tran qn_rise9 find v(q_n) when v(clk)={vdd/2} rise=9
.meas tran q_rise10 find v(q) when v(clk)={vdd/2} rise=10
.meas tran qn_rise10 find v(q_n) when v(clk)={vdd/2} rise=10
.meas tran q_rise11 find v(q) when v(clk)={vdd/2} rise=11
.meas tran qn_rise11 find v(q_n) when v(clk)={vdd/2} rise=11
.meas tran q_rise12 find v(q) when v(clk)={vdd/2} rise=12
.meas tran qn_rise12 find v(q_n) when v(clk)={vdd/2} rise=12
.meas tran q_rise13 find v(q) when v(clk)={vdd/2} rise=13
.meas tran qn_rise13 find v(q_n) when v(clk)={vdd/2} rise=13
.meas tran q_rise14 find v(q) when v(clk)={vdd/2} rise=14
.meas tran qn_rise14 find v(q_n) when v(clk)={vdd/2} rise=14
.meas tran q_rise15 find v(q) when v(clk)={vdd/2} rise=15
.meas tran qn_rise15 find v(q_n) when v(clk)={vdd/2} rise=15
.meas tran q_rise16 find v(q) when v(clk)={vdd/2} rise=16
.meas tran qn_rise16 find v(q_n) when v(clk)={vdd/2} rise=16
.meas tran q_rise17 find v(q) when v(clk)={vdd/2} rise=17
.meas tran qn_rise17 find v(q_n) when v(clk)={vdd/2} rise=17
.meas tran q_rise18 find v(q) when v(clk)={vdd/2} rise=18
.meas tran qn_rise18 find v(q_n) when v(clk)={vdd/2} rise=18
.meas tran q_rise19 find v(q) when v(clk)={vdd/2} rise=19
.meas tran qn_rise19 find v(q_n) when v(clk)={vdd/2} rise=19
.meas tran q_rise20 find v(q) when v(clk)={vdd/2} rise=20
.meas tran qn_rise20 find v(q_n) when v(clk)={vdd/2} rise=20
.meas tran q_rise21 find v(q) when v(clk)={vdd/2} rise=21
.meas tran qn_rise21 find v(q_n) when v(clk)={vdd/2} rise=21
.meas tran q_rise22 find v(q) when v(clk)={vdd/2} rise=22
.meas tran qn_rise22 find v(q_n) when v(clk)={vdd/2} rise=22
.meas tran q_rise23 find v(q) when v(clk)={vdd/2} rise=23
.meas tran qn_rise23 find v(q_n) when v(clk)={vdd/2} rise=23
.meas tran q_rise24 find v(q) when v(clk)={vdd/2} rise=24
.meas tran qn_rise24 find v(q_n) when v(clk)={vdd/2} rise=24
.meas tran q_rise25 find v(q) when v(clk)={vdd/2} rise=25
.meas tran qn_rise25 find v(q_n) when v(clk)={vdd/2} rise=25
.meas tran q_rise26 find v(q) when v(clk)={vdd/2} rise=26
.meas tran qn_rise26 find v(q_n) when v(clk)={vdd/2} rise=26
.meas tran q_fall26 find v(q) when v(clk)={vdd/2} fall=26
.meas tran qn_fall26 find v(q_n) when v(clk)={vdd/2} fall=26
.meas tran q_rise27 find v(q) when v(clk)={vdd/2} rise=27
.meas tran qn_rise27 find v(q_n) when v(clk)={vdd/2} rise=27
.meas tran q_fall27 find v(q) when v(clk)={vdd/2} fall=27
.meas tran qn_fall27 find v(q_n) when v(clk)={vdd/2} fall=27
.meas tran q_rise28 find v(q) when v(clk)={vdd/2} rise=28
.meas tran qn_rise28 find v(q_n) when v(clk)={vdd/2} rise=28
.meas tran q_fall28 find v(q) when v(clk)={vdd/2} fall=28
.meas tran qn_fall28 find v(q_n) when v(clk)={vdd/2} fall=28
.meas tran q_rise29 find v(q) when v(clk)={vdd/2} rise=29
.meas tran qn_rise29 find v(q_n) when v(clk)={vdd/2} rise=29

* RESET LOW
* Q_N over the clock edges while RESET_B is low: edges 1 and 2, edge 26, and the fall of
* cycle 28 with edge 29. Edge 28 is left out because at ss Q_N is still rising from the
* reset of cycle 27 when it arrives. The run goes on for most of cycle 29 to cover edge 29.
.meas tran qn_reset1_min min v(q_n) from={t0} to={t0+1.75*period}
.meas tran qn_reset2_min min v(q_n) from={t0+25*period} to={t0+25.75*period}
.meas tran qn_reset3_min min v(q_n) from={t0+27.5*period} to={t0+28.75*period}

* WRITE LEVELS
* closed loop after each fight edge
.meas tran mloop1_low find v(mloop1) at=3.0n
.meas tran mloop2_high find v(mloop2) at=3.0n
.meas tran mloop1_high find v(mloop1) at=6.0n
.meas tran mloop2_low find v(mloop2) at=6.0n
.meas tran sloop1_low find v(sloop1) at=3.0n
.meas tran sloop2_high find v(sloop2) at=3.0n
.meas tran sloop1_high find v(sloop1) at=6.0n
.meas tran sloop2_low find v(sloop2) at=6.0n
* held loop and thresholds
.meas tran master_write0 find v(mw01) at=3.0n
.meas tran master_write1 find v(mw11) at=3.0n
.meas tran slave_write0 find v(sw01) at=3.0n
.meas tran slave_write1 find v(sw11) at=3.0n
.meas tran m1_threshold find v(m1_threshold) at=3.0n
.meas tran s1_threshold find v(s1_threshold) at=3.0n

.end
