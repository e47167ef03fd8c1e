* bl_inv_1 sizing, fanout of four

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param wn=0.74u
.param wp=1.45u

.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

* supply and edge
vdd vdd 0 {vdd}
vss vss 0 0
vramp ramp 0 pulse(0 {vdd} 0.2n 0.1n 0.1n 0.9n 2n)

* two shaping stages, each at fanout of four
xshape1 ramp first vdd vss inverter
xfirst1 first first1 vdd vss inverter
xfirst2 first first2 vdd vss inverter
xfirst3 first first3 vdd vss inverter
xshape2 first drive vdd vss inverter
xdrive1 drive drive1 vdd vss inverter
xdrive2 drive drive2 vdd vss inverter
xdrive3 drive drive3 vdd vss inverter

* the input's charge is taken through vsense
vsense drive a 0
xdut a y vdd vss inverter

* load
xload1 y load1 vdd vss inverter
xload2 y load2 vdd vss inverter
xload3 y load3 vdd vss inverter
xload4 y load4 vdd vss inverter

.tran 1p 2.2n

.meas tran tplh trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran tphl trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran rise_slew trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1
.meas tran fall_slew trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran input_rise_slew trig v(a) val={0.2*vdd} rise=1 targ v(a) val={0.8*vdd} rise=1
.meas tran input_fall_slew trig v(a) val={0.8*vdd} fall=1 targ v(a) val={0.2*vdd} fall=1
.meas tran charge_rise integ i(vsense) from=0.1n to=1.1n
.meas tran charge_fall integ i(vsense) from=1.1n to=2.1n
.meas tran cin_rise param='charge_rise/vdd'
.meas tran cin_fall param='-charge_fall/vdd'

.end
