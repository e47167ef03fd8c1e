* ripple4: four bl_tcnt_1 in a ripple counter, read after reset and after each of 20 HIT pulses

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvss vss 0 0
vvdda vdda 0 {vdd}
vvbias vbias 0 0.6

* RESET
* RESET_B falls at 10 ns, which clears whatever state the operating point left, and rises at 40 ns,
* 60 ns before the first HIT pulse.
vreset reset_b 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 40n 0 40.1n {vdd})

* HIT SHAPING
* A HIT pulse every 100 ns, 25 ns high, the first at 100 ns. That is 10 million hits a second, the
* most that a front end shaping each hit over about 100 ns can deliver as separate discriminator
* pulses, and it leaves 95 ns from each rising edge to the reading for the carry to ripple through
* all four bits. Two bl_inv_1 stages, each at a fanout of four, shape the edges as in carry4.
vramp ramp 0 pulse(0 {vdd} 100n 100p 100p 24.9n 100n)
xshape1 ramp first vdd vss vdda vbias bl_inv_1
xfirst1 first first1 vdd vss vdda vbias bl_inv_1
xfirst2 first first2 vdd vss vdda vbias bl_inv_1
xfirst3 first first3 vdd vss vdda vbias bl_inv_1
xshape2 first hit vdd vss vdda vbias bl_inv_1
xdrive1 hit drive1 vdd vss vdda vbias bl_inv_1
xdrive2 hit drive2 vdd vss vdda vbias bl_inv_1
xdrive3 hit drive3 vdd vss vdda vbias bl_inv_1

* COUNTER
* T is tied high, and the Q_N of each bit clocks the bit above, so bit i + 1 toggles when Q of bit i
* falls.
xbit0 vdd hit reset_b q0 qn0 vdd vss vdda vbias bl_tcnt_1
xbit1 vdd qn0 reset_b q1 qn1 vdd vss vdda vbias bl_tcnt_1
xbit2 vdd qn1 reset_b q2 qn2 vdd vss vdda vbias bl_tcnt_1
xbit3 vdd qn2 reset_b q3 qn3 vdd vss vdda vbias bl_tcnt_1

* READOUT LOADS
* Every Q drives one bl_inv_1 of the readout, and the top Q_N one bl_inv_1 in place of a fifth bit.
xread0 q0 read0 vdd vss vdda vbias bl_inv_1
xread1 q1 read1 vdd vss vdda vbias bl_inv_1
xread2 q2 read2 vdd vss vdda vbias bl_inv_1
xread3 q3 read3 vdd vss vdda vbias bl_inv_1
xcarry qn3 carry vdd vss vdda vbias bl_inv_1

.option method=gear reltol=1e-4 noinit

* READING THE COUNT
* Q of every bit is read as a share of vdd 5 ns before each HIT pulse, after reset (pulse 0) and after
* each of the 20 pulses. bit_loom/counter.py reads these lines and compares the count with its model.
* ngspice takes its step limit from the 1 ns print step, which gives the levels of a 100 ps limit
* within 1e-5 of vdd in a quarter of the time. linearize then puts a point at every ns, so index
* 95 + 100 k lies 5 ns before pulse k + 1.
.control
tran 1n 2.1u
linearize v(vdd) v(q0) v(q1) v(q2) v(q3)
let vtop = v(vdd)[0]
foreach pulse 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let at = 95 + $pulse * 100
  let share0 = v(q0)[$&at] / vtop
  let share1 = v(q1)[$&at] / vtop
  let share2 = v(q2)[$&at] / vtop
  let share3 = v(q3)[$&at] / vtop
  echo "ripple4 pulse $pulse levels $&share0 $&share1 $&share2 $&share3"
end
echo "ripple4 read 21 pulses"
quit
.endc

.end
