* bl_fa_1 sizing, four slices in a carry chain

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param wn_carry=0.60u
.param wp_carry=1.00u
.param ngn_carry=1
.param ngp_carry=1
.param wn_carry_g=0.60u
.param wp_carry_g=1.00u
.param ngn_carry_g=1
.param ngp_carry_g=1
.param wn_carry_ci=0.60u
.param wp_carry_ci=1.00u
.param ngn_carry_ci=1
.param ngp_carry_ci=1
.param wn_cinv=0.74u
.param wp_cinv=1.45u
.param ngn_cinv=1
.param ngp_cinv=1
.param wn_sum=0.60u
.param wp_sum=1.00u
.param wn_sum3=0.80u
.param wp_sum3=1.20u
.param wn_sinv=0.74u
.param wp_sinv=1.45u

.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
.ends

* The device names and nets are those of cells/bl_fa_1.cdl. The carry stage has three
* width groups: the CI devices next to X (MN2, MP2), the A and B devices below them (MN0,
* MN1, MP0, MP1), which carry the ripple with them, and the A-B stack (MN3, MN4, MP3, MP4),
* which is off whenever the carry ripples.
.subckt full_adder a b ci s co vdd vss
* carry stage, x = !maj(a, b, ci)
xmn0 n1 a vss vss sg13_lv_nmos w={wn_carry} l=0.13u ng={ngn_carry} m=1
xmn1 n1 b vss vss sg13_lv_nmos w={wn_carry} l=0.13u ng={ngn_carry} m=1
xmn2 x ci n1 vss sg13_lv_nmos w={wn_carry_ci} l=0.13u ng={ngn_carry_ci} m=1
xmn3 n2 a vss vss sg13_lv_nmos w={wn_carry_g} l=0.13u ng={ngn_carry_g} m=1
xmn4 x b n2 vss sg13_lv_nmos w={wn_carry_g} l=0.13u ng={ngn_carry_g} m=1
xmp0 p1 a vdd vdd sg13_lv_pmos w={wp_carry} l=0.13u ng={ngp_carry} m=1
xmp1 p1 b vdd vdd sg13_lv_pmos w={wp_carry} l=0.13u ng={ngp_carry} m=1
xmp2 x ci p1 vdd sg13_lv_pmos w={wp_carry_ci} l=0.13u ng={ngp_carry_ci} m=1
xmp3 p2 a vdd vdd sg13_lv_pmos w={wp_carry_g} l=0.13u ng={ngp_carry_g} m=1
xmp4 x b p2 vdd sg13_lv_pmos w={wp_carry_g} l=0.13u ng={ngp_carry_g} m=1
* carry inverter
xmn5 co x vss vss sg13_lv_nmos w={wn_cinv} l=0.13u ng={ngn_cinv} m=1
xmp5 co x vdd vdd sg13_lv_pmos w={wp_cinv} l=0.13u ng={ngp_cinv} m=1
* sum stage, z = !(a ^ b ^ ci)
xmn6 n3 a vss vss sg13_lv_nmos w={wn_sum} l=0.13u ng=1 m=1
xmn7 n3 b vss vss sg13_lv_nmos w={wn_sum} l=0.13u ng=1 m=1
xmn8 n3 ci vss vss sg13_lv_nmos w={wn_sum} l=0.13u ng=1 m=1
xmn9 z x n3 vss sg13_lv_nmos w={wn_sum} l=0.13u ng=1 m=1
xmn10 n4 a vss vss sg13_lv_nmos w={wn_sum3} l=0.13u ng=1 m=1
xmn11 n5 b n4 vss sg13_lv_nmos w={wn_sum3} l=0.13u ng=1 m=1
xmn12 z ci n5 vss sg13_lv_nmos w={wn_sum3} l=0.13u ng=1 m=1
xmp6 p3 a vdd vdd sg13_lv_pmos w={wp_sum} l=0.13u ng=1 m=1
xmp7 p3 b vdd vdd sg13_lv_pmos w={wp_sum} l=0.13u ng=1 m=1
xmp8 p3 ci vdd vdd sg13_lv_pmos w={wp_sum} l=0.13u ng=1 m=1
xmp9 z x p3 vdd sg13_lv_pmos w={wp_sum} l=0.13u ng=1 m=1
xmp10 p4 a vdd vdd sg13_lv_pmos w={wp_sum3} l=0.13u ng=1 m=1
xmp11 p5 b p4 vdd sg13_lv_pmos w={wp_sum3} l=0.13u ng=1 m=1
xmp12 z ci p5 vdd sg13_lv_pmos w={wp_sum3} l=0.13u ng=1 m=1
* sum inverter
xmn13 s z vss vss sg13_lv_nmos w={wn_sinv} l=0.13u ng=1 m=1
xmp13 s z vdd vdd sg13_lv_pmos w={wp_sinv} l=0.13u ng=1 m=1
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

* A chain of four slices in the propagate state. CO of each slice drives the CI of the
* next, and CO3 the CI of a fifth slice, so every carry sees the load of one CI. Each S
* drives four bl_inv_1.
.subckt chain ci a b co3 s3 vdd vss
xfa0 a b ci s0 co0 vdd vss full_adder
xfa1 a b co0 s1 co1 vdd vss full_adder
xfa2 a b co1 s2 co2 vdd vss full_adder
xfa3 a b co2 s3 co3 vdd vss full_adder
xfa4 a b co3 s4 co4 vdd vss full_adder
xs0l1 s0 s0l1 vdd vss inverter
xs0l2 s0 s0l2 vdd vss inverter
xs0l3 s0 s0l3 vdd vss inverter
xs0l4 s0 s0l4 vdd vss inverter
xs1l1 s1 s1l1 vdd vss inverter
xs1l2 s1 s1l2 vdd vss inverter
xs1l3 s1 s1l3 vdd vss inverter
xs1l4 s1 s1l4 vdd vss inverter
xs2l1 s2 s2l1 vdd vss inverter
xs2l2 s2 s2l2 vdd vss inverter
xs2l3 s2 s2l3 vdd vss inverter
xs2l4 s2 s2l4 vdd vss inverter
xs3l1 s3 s3l1 vdd vss inverter
xs3l2 s3 s3l2 vdd vss inverter
xs3l3 s3 s3l3 vdd vss inverter
xs3l4 s3 s3l4 vdd vss inverter
.ends

* SUPPLY AND INPUTS
* CI rises at 0.2 ns and falls at 3.2 ns. In chain p every slice has A = 1 and B = 0, in
* chain q A = 0 and B = 1. The slices xa and xb take the A and B edges with CI = 1 and the
* other input at 0, where both S and CO switch.
vdd vdd 0 {vdd}
vss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0
vramp ramp 0 pwl(0 0 0.2n 0 0.3n {vdd} 3.2n {vdd} 3.3n 0)

xshapep ramp cip_drive vdd vss shaper
vsenseci cip_drive cip 0
xchainp cip high low cop sp vdd vss chain

xshapeq ramp ciq vdd vss shaper
xchainq ciq low high coq sq vdd vss chain

xshapea ramp a_drive vdd vss shaper
vsensea a_drive a 0
xa a low high sa coa vdd vss full_adder
xshapeb ramp b_drive vdd vss shaper
vsenseb b_drive b 0
xb low b high sb cob vdd vss full_adder
xal1 sa sal1 vdd vss inverter
xal2 coa coal vdd vss inverter
xbl1 sb sbl1 vdd vss inverter
xbl2 cob cobl vdd vss inverter

.tran 10p 6n

* CARRY CHAIN
* CI of the first slice to CO3; with A ^ B = 1 every carry follows CI and every sum is its
* inverse
.meas tran p_co_rise trig v(cip) val={vdd/2} rise=1 targ v(cop) val={vdd/2} rise=1
.meas tran p_co_fall trig v(cip) val={vdd/2} fall=1 targ v(cop) val={vdd/2} fall=1
.meas tran q_co_rise trig v(ciq) val={vdd/2} rise=1 targ v(coq) val={vdd/2} rise=1
.meas tran q_co_fall trig v(ciq) val={vdd/2} fall=1 targ v(coq) val={vdd/2} fall=1
.meas tran p_s_fall trig v(cip) val={vdd/2} rise=1 targ v(sp) val={vdd/2} fall=1
.meas tran p_s_rise trig v(cip) val={vdd/2} fall=1 targ v(sp) val={vdd/2} rise=1
.meas tran q_s_fall trig v(ciq) val={vdd/2} rise=1 targ v(sq) val={vdd/2} fall=1
.meas tran q_s_rise trig v(ciq) val={vdd/2} fall=1 targ v(sq) val={vdd/2} rise=1

* OUTPUT SLEWS
.meas tran p_co_rise_slew trig v(cop) val={0.2*vdd} rise=1 targ v(cop) val={0.8*vdd} rise=1
.meas tran p_co_fall_slew trig v(cop) val={0.8*vdd} fall=1 targ v(cop) val={0.2*vdd} fall=1
.meas tran q_co_rise_slew trig v(coq) val={0.2*vdd} rise=1 targ v(coq) val={0.8*vdd} rise=1
.meas tran q_co_fall_slew trig v(coq) val={0.8*vdd} fall=1 targ v(coq) val={0.2*vdd} fall=1
.meas tran p_s_rise_slew trig v(sp) val={0.2*vdd} rise=1 targ v(sp) val={0.8*vdd} rise=1
.meas tran p_s_fall_slew trig v(sp) val={0.8*vdd} fall=1 targ v(sp) val={0.2*vdd} fall=1
.meas tran ci_rise_slew trig v(cip) val={0.2*vdd} rise=1 targ v(cip) val={0.8*vdd} rise=1
.meas tran ci_fall_slew trig v(cip) val={0.8*vdd} fall=1 targ v(cip) val={0.2*vdd} fall=1

* INPUT CHARGE
* over each half of the run, as the input rises and falls
.meas tran charge_ci_rise integ i(vsenseci) from=0n to=3n
.meas tran charge_ci_fall integ i(vsenseci) from=3n to=6n
.meas tran charge_a_rise integ i(vsensea) from=0n to=3n
.meas tran charge_a_fall integ i(vsensea) from=3n to=6n
.meas tran charge_b_rise integ i(vsenseb) from=0n to=3n
.meas tran charge_b_fall integ i(vsenseb) from=3n to=6n
.meas tran cin_ci param='(charge_ci_rise-charge_ci_fall)/(2*vdd)'
.meas tran cin_a param='(charge_a_rise-charge_a_fall)/(2*vdd)'
.meas tran cin_b param='(charge_b_rise-charge_b_fall)/(2*vdd)'

.end
