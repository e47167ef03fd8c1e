* cla2 sizing, fanout of four on C1 and C2

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param wn_x=0.60u
.param wn_x_g0=0.40u
.param wp_x=0.80u
.param wn_y=0.60u
.param wn_y_g1=0.30u
.param wp_y=1.50u
.param wp_y_p1=0.40u
.param wn_inv=1.00u
.param wp_inv=1.50u

.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
.ends

* The device names and nets are those of tests/cases/cla2.cdl. X is !C1 and Y is !C2. The
* stage that makes Y repeats the G0, P0 and C0 network of the stage that makes X, so that C2
* does not wait for C1.
.subckt cla2 g0 p0 g1 p1 c0 c1 c2 vdd vss
* x = !(g0 | p0 & c0)
xmn0 x g0 vss vss sg13_lv_nmos w={wn_x_g0} l=0.13u ng=1 m=1
xmn1 x c0 n1 vss sg13_lv_nmos w={wn_x} l=0.13u ng=1 m=1
xmn2 n1 p0 vss vss sg13_lv_nmos w={wn_x} l=0.13u ng=1 m=1
xmp0 up1 p0 vdd vdd sg13_lv_pmos w={wp_x} l=0.13u ng=1 m=1
xmp1 up1 c0 vdd vdd sg13_lv_pmos w={wp_x} l=0.13u ng=1 m=1
xmp2 x g0 up1 vdd sg13_lv_pmos w={wp_x} l=0.13u ng=1 m=1
* c1 inverter
xmn3 c1 x vss vss sg13_lv_nmos w={wn_inv} l=0.13u ng=1 m=1
xmp3 c1 x vdd vdd sg13_lv_pmos w={wp_inv} l=0.13u ng=1 m=1
* y = !(g1 | p1 & (g0 | p0 & c0))
xmn4 y g1 vss vss sg13_lv_nmos w={wn_y_g1} l=0.13u ng=1 m=1
xmn5 y p1 n2 vss sg13_lv_nmos w={wn_y} l=0.13u ng=1 m=1
xmn6 n2 g0 vss vss sg13_lv_nmos w={wn_y} l=0.13u ng=1 m=1
xmn7 n2 c0 n3 vss sg13_lv_nmos w={wn_y} l=0.13u ng=1 m=1
xmn8 n3 p0 vss vss sg13_lv_nmos w={wn_y} l=0.13u ng=1 m=1
xmp4 up2 g1 vdd vdd sg13_lv_pmos w={wp_y} l=0.13u ng=1 m=1
xmp5 y p1 up2 vdd sg13_lv_pmos w={wp_y_p1} l=0.13u ng=1 m=1
xmp6 up3 g0 up2 vdd sg13_lv_pmos w={wp_y} l=0.13u ng=1 m=1
xmp7 y c0 up3 vdd sg13_lv_pmos w={wp_y} l=0.13u ng=1 m=1
xmp8 y p0 up3 vdd sg13_lv_pmos w={wp_y} l=0.13u ng=1 m=1
* c2 inverter
xmn9 c2 y vss vss sg13_lv_nmos w={wn_inv} l=0.13u ng=1 m=1
xmp9 c2 y vdd vdd sg13_lv_pmos w={wp_inv} l=0.13u ng=1 m=1
.ends

* A 100 ps ramp through two bl_inv_1 stages, each at a fanout of four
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

* four bl_inv_1 on each output
.subckt loads c1 c2 vdd vss
xc1l1 c1 c1l1 vdd vss inverter
xc1l2 c1 c1l2 vdd vss inverter
xc1l3 c1 c1l3 vdd vss inverter
xc1l4 c1 c1l4 vdd vss inverter
xc2l1 c2 c2l1 vdd vss inverter
xc2l2 c2 c2l2 vdd vss inverter
xc2l3 c2 c2l3 vdd vss inverter
xc2l4 c2 c2l4 vdd vss inverter
.ends

* SUPPLY AND INPUTS
* Every copy of the group takes one input edge, rising at 0.2 ns and falling at 3.2 ns,
* with the other inputs held so that the edge reaches C2. A copy is named for its input and,
* for G0, the held levels of P0 and C0. C2 and C1 follow the input in every copy.
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 0.2n 0 0.3n {vdd} 3.2n {vdd} 3.3n 0)

xshape_c0 ramp drive_c0 vdd vss shaper
vsense_c0 drive_c0 in_c0 0
xdut_c0 low high low high in_c0 c1_c0 c2_c0 vdd vss cla2
xload_c0 c1_c0 c2_c0 vdd vss loads

xshape_g0_pc00 ramp drive_g0_pc00 vdd vss shaper
vsense_g0_pc00 drive_g0_pc00 in_g0_pc00 0
xdut_g0_pc00 in_g0_pc00 low low high low c1_g0_pc00 c2_g0_pc00 vdd vss cla2
xload_g0_pc00 c1_g0_pc00 c2_g0_pc00 vdd vss loads

xshape_g0_pc01 ramp drive_g0_pc01 vdd vss shaper
vsense_g0_pc01 drive_g0_pc01 in_g0_pc01 0
xdut_g0_pc01 in_g0_pc01 low low high high c1_g0_pc01 c2_g0_pc01 vdd vss cla2
xload_g0_pc01 c1_g0_pc01 c2_g0_pc01 vdd vss loads

xshape_g0_pc10 ramp drive_g0_pc10 vdd vss shaper
vsense_g0_pc10 drive_g0_pc10 in_g0_pc10 0
xdut_g0_pc10 in_g0_pc10 high low high low c1_g0_pc10 c2_g0_pc10 vdd vss cla2
xload_g0_pc10 c1_g0_pc10 c2_g0_pc10 vdd vss loads

xshape_p0 ramp drive_p0 vdd vss shaper
vsense_p0 drive_p0 in_p0 0
xdut_p0 low in_p0 low high high c1_p0 c2_p0 vdd vss cla2
xload_p0 c1_p0 c2_p0 vdd vss loads

xshape_p1 ramp drive_p1 vdd vss shaper
vsense_p1 drive_p1 in_p1 0
xdut_p1 low high low in_p1 high c1_p1 c2_p1 vdd vss cla2
xload_p1 c1_p1 c2_p1 vdd vss loads

xshape_g1 ramp drive_g1 vdd vss shaper
vsense_g1 drive_g1 in_g1 0
xdut_g1 low high in_g1 high low c1_g1 c2_g1 vdd vss cla2
xload_g1 c1_g1 c2_g1 vdd vss loads

.tran 10p 6n

* DELAYS
* Names read input, held state, output, then the output's edge.
.meas tran c0_c1_rise trig v(in_c0) val={vdd/2} rise=1 targ v(c1_c0) val={vdd/2} rise=1
.meas tran c0_c1_fall trig v(in_c0) val={vdd/2} fall=1 targ v(c1_c0) val={vdd/2} fall=1
.meas tran c0_c2_rise trig v(in_c0) val={vdd/2} rise=1 targ v(c2_c0) val={vdd/2} rise=1
.meas tran c0_c2_fall trig v(in_c0) val={vdd/2} fall=1 targ v(c2_c0) val={vdd/2} fall=1
.meas tran g0_pc00_c1_rise trig v(in_g0_pc00) val={vdd/2} rise=1 targ v(c1_g0_pc00) val={vdd/2} rise=1
.meas tran g0_pc00_c1_fall trig v(in_g0_pc00) val={vdd/2} fall=1 targ v(c1_g0_pc00) val={vdd/2} fall=1
.meas tran g0_pc00_c2_rise trig v(in_g0_pc00) val={vdd/2} rise=1 targ v(c2_g0_pc00) val={vdd/2} rise=1
.meas tran g0_pc00_c2_fall trig v(in_g0_pc00) val={vdd/2} fall=1 targ v(c2_g0_pc00) val={vdd/2} fall=1
.meas tran g0_pc01_c1_rise trig v(in_g0_pc01) val={vdd/2} rise=1 targ v(c1_g0_pc01) val={vdd/2} rise=1
.meas tran g0_pc01_c1_fall trig v(in_g0_pc01) val={vdd/2} fall=1 targ v(c1_g0_pc01) val={vdd/2} fall=1
.meas tran g0_pc01_c2_rise trig v(in_g0_pc01) val={vdd/2} rise=1 targ v(c2_g0_pc01) val={vdd/2} rise=1
.meas tran g0_pc01_c2_fall trig v(in_g0_pc01) val={vdd/2} fall=1 targ v(c2_g0_pc01) val={vdd/2} fall=1
.meas tran g0_pc10_c1_rise trig v(in_g0_pc10) val={vdd/2} rise=1 targ v(c1_g0_pc10) val={vdd/2} rise=1
.meas tran g0_pc10_c1_fall trig v(in_g0_pc10) val={vdd/2} fall=1 targ v(c1_g0_pc10) val={vdd/2} fall=1
.meas tran g0_pc10_c2_rise trig v(in_g0_pc10) val={vdd/2} rise=1 targ v(c2_g0_pc10) val={vdd/2} rise=1
.meas tran g0_pc10_c2_fall trig v(in_g0_pc10) val={vdd/2} fall=1 targ v(c2_g0_pc10) val={vdd/2} fall=1
.meas tran p0_c1_rise trig v(in_p0) val={vdd/2} rise=1 targ v(c1_p0) val={vdd/2} rise=1
.meas tran p0_c1_fall trig v(in_p0) val={vdd/2} fall=1 targ v(c1_p0) val={vdd/2} fall=1
.meas tran p0_c2_rise trig v(in_p0) val={vdd/2} rise=1 targ v(c2_p0) val={vdd/2} rise=1
.meas tran p0_c2_fall trig v(in_p0) val={vdd/2} fall=1 targ v(c2_p0) val={vdd/2} fall=1
.meas tran p1_c2_rise trig v(in_p1) val={vdd/2} rise=1 targ v(c2_p1) val={vdd/2} rise=1
.meas tran p1_c2_fall trig v(in_p1) val={vdd/2} fall=1 targ v(c2_p1) val={vdd/2} fall=1
.meas tran g1_c2_rise trig v(in_g1) val={vdd/2} rise=1 targ v(c2_g1) val={vdd/2} rise=1
.meas tran g1_c2_fall trig v(in_g1) val={vdd/2} fall=1 targ v(c2_g1) val={vdd/2} fall=1

* OUTPUT SLEWS
.meas tran c0_c1_rise_slew trig v(c1_c0) val={0.2*vdd} rise=1 targ v(c1_c0) val={0.8*vdd} rise=1
.meas tran c0_c1_fall_slew trig v(c1_c0) val={0.8*vdd} fall=1 targ v(c1_c0) val={0.2*vdd} fall=1
.meas tran c0_c2_rise_slew trig v(c2_c0) val={0.2*vdd} rise=1 targ v(c2_c0) val={0.8*vdd} rise=1
.meas tran c0_c2_fall_slew trig v(c2_c0) val={0.8*vdd} fall=1 targ v(c2_c0) val={0.2*vdd} fall=1
.meas tran g0_pc00_c1_rise_slew trig v(c1_g0_pc00) val={0.2*vdd} rise=1 targ v(c1_g0_pc00) val={0.8*vdd} rise=1
.meas tran g0_pc00_c1_fall_slew trig v(c1_g0_pc00) val={0.8*vdd} fall=1 targ v(c1_g0_pc00) val={0.2*vdd} fall=1
.meas tran g0_pc00_c2_rise_slew trig v(c2_g0_pc00) val={0.2*vdd} rise=1 targ v(c2_g0_pc00) val={0.8*vdd} rise=1
.meas tran g0_pc00_c2_fall_slew trig v(c2_g0_pc00) val={0.8*vdd} fall=1 targ v(c2_g0_pc00) val={0.2*vdd} fall=1
.meas tran g0_pc01_c1_rise_slew trig v(c1_g0_pc01) val={0.2*vdd} rise=1 targ v(c1_g0_pc01) val={0.8*vdd} rise=1
.meas tran g0_pc01_c1_fall_slew trig v(c1_g0_pc01) val={0.8*vdd} fall=1 targ v(c1_g0_pc01) val={0.2*vdd} fall=1
.meas tran g0_pc01_c2_rise_slew trig v(c2_g0_pc01) val={0.2*vdd} rise=1 targ v(c2_g0_pc01) val={0.8*vdd} rise=1
.meas tran g0_pc01_c2_fall_slew trig v(c2_g0_pc01) val={0.8*vdd} fall=1 targ v(c2_g0_pc01) val={0.2*vdd} fall=1
.meas tran g0_pc10_c1_rise_slew trig v(c1_g0_pc10) val={0.2*vdd} rise=1 targ v(c1_g0_pc10) val={0.8*vdd} rise=1
.meas tran g0_pc10_c1_fall_slew trig v(c1_g0_pc10) val={0.8*vdd} fall=1 targ v(c1_g0_pc10) val={0.2*vdd} fall=1
.meas tran g0_pc10_c2_rise_slew trig v(c2_g0_pc10) val={0.2*vdd} rise=1 targ v(c2_g0_pc10) val={0.8*vdd} rise=1
.meas tran g0_pc10_c2_fall_slew trig v(c2_g0_pc10) val={0.8*vdd} fall=1 targ v(c2_g0_pc10) val={0.2*vdd} fall=1
.meas tran p0_c1_rise_slew trig v(c1_p0) val={0.2*vdd} rise=1 targ v(c1_p0) val={0.8*vdd} rise=1
.meas tran p0_c1_fall_slew trig v(c1_p0) val={0.8*vdd} fall=1 targ v(c1_p0) val={0.2*vdd} fall=1
.meas tran p0_c2_rise_slew trig v(c2_p0) val={0.2*vdd} rise=1 targ v(c2_p0) val={0.8*vdd} rise=1
.meas tran p0_c2_fall_slew trig v(c2_p0) val={0.8*vdd} fall=1 targ v(c2_p0) val={0.2*vdd} fall=1
.meas tran p1_c2_rise_slew trig v(c2_p1) val={0.2*vdd} rise=1 targ v(c2_p1) val={0.8*vdd} rise=1
.meas tran p1_c2_fall_slew trig v(c2_p1) val={0.8*vdd} fall=1 targ v(c2_p1) val={0.2*vdd} fall=1
.meas tran g1_c2_rise_slew trig v(c2_g1) val={0.2*vdd} rise=1 targ v(c2_g1) val={0.8*vdd} rise=1
.meas tran g1_c2_fall_slew trig v(c2_g1) val={0.8*vdd} fall=1 targ v(c2_g1) val={0.2*vdd} fall=1

* INPUT CHARGE
* over each half of the run, as the input rises and falls
.meas tran charge_c0_rise integ i(vsense_c0) from=0n to=3n
.meas tran charge_c0_fall integ i(vsense_c0) from=3n to=6n
.meas tran cin_c0 param='(charge_c0_rise-charge_c0_fall)/(2*vdd)'
.meas tran charge_g0_pc00_rise integ i(vsense_g0_pc00) from=0n to=3n
.meas tran charge_g0_pc00_fall integ i(vsense_g0_pc00) from=3n to=6n
.meas tran cin_g0_pc00 param='(charge_g0_pc00_rise-charge_g0_pc00_fall)/(2*vdd)'
.meas tran charge_g0_pc01_rise integ i(vsense_g0_pc01) from=0n to=3n
.meas tran charge_g0_pc01_fall integ i(vsense_g0_pc01) from=3n to=6n
.meas tran cin_g0_pc01 param='(charge_g0_pc01_rise-charge_g0_pc01_fall)/(2*vdd)'
.meas tran charge_g0_pc10_rise integ i(vsense_g0_pc10) from=0n to=3n
.meas tran charge_g0_pc10_fall integ i(vsense_g0_pc10) from=3n to=6n
.meas tran cin_g0_pc10 param='(charge_g0_pc10_rise-charge_g0_pc10_fall)/(2*vdd)'
.meas tran charge_p0_rise integ i(vsense_p0) from=0n to=3n
.meas tran charge_p0_fall integ i(vsense_p0) from=3n to=6n
.meas tran cin_p0 param='(charge_p0_rise-charge_p0_fall)/(2*vdd)'
.meas tran charge_p1_rise integ i(vsense_p1) from=0n to=3n
.meas tran charge_p1_fall integ i(vsense_p1) from=3n to=6n
.meas tran cin_p1 param='(charge_p1_rise-charge_p1_fall)/(2*vdd)'
.meas tran charge_g1_rise integ i(vsense_g1) from=0n to=3n
.meas tran charge_g1_fall integ i(vsense_g1) from=3n to=6n
.meas tran cin_g1 param='(charge_g1_rise-charge_g1_fall)/(2*vdd)'

.end
