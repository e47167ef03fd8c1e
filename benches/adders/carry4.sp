* carry4: CI to CO3 delay of four bl_fa_1 in a ripple chain

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvss vss 0 0
vvdda vdda 0 {vdd}
vvbias vbias 0 0.6

* PROPAGATE STATE
* A of slice i is a<i> and B its complement, so every slice propagates. The loop below
* numbers a pattern a0 + 2*a1 + 4*a2 + 8*a3 (bit i is A of slice i).
.param a0=0 a1=0 a2=0 a3=0
va0 a0 0 {a0*vdd}
vb0 b0 0 {(1-a0)*vdd}
va1 a1 0 {a1*vdd}
vb1 b1 0 {(1-a1)*vdd}
va2 a2 0 {a2*vdd}
vb2 b2 0 {(1-a2)*vdd}
va3 a3 0 {a3*vdd}
vb3 b3 0 {(1-a3)*vdd}

* CI0 SHAPING
* Two bl_inv_1 stages, each at a fanout of four. The ramp rises at 0.2 ns and falls at 2.2 ns,
* and CO3 must have settled by the end of each window (2.2 ns and 4.2 ns).
vramp ramp 0 pwl(0 0 0.2n 0 0.3n {vdd} 2.2n {vdd} 2.3n 0)
xshape1 ramp first vdd vss vdda vbias bl_inv_1
xfirst1 first first1 vdd vss vdda vbias bl_inv_1
xfirst2 first first2 vdd vss vdda vbias bl_inv_1
xfirst3 first first3 vdd vss vdda vbias bl_inv_1
xshape2 first ci0 vdd vss vdda vbias bl_inv_1
xdrive1 ci0 drive1 vdd vss vdda vbias bl_inv_1
xdrive2 ci0 drive2 vdd vss vdda vbias bl_inv_1
xdrive3 ci0 drive3 vdd vss vdda vbias bl_inv_1

* CHAIN
* Each CO drives exactly one CI, so slice 3 drives the CI of a fifth slice held like slice 0.
xadd0 a0 b0 ci0 s0 co0 vdd vss vdda vbias bl_fa_1
xadd1 a1 b1 co0 s1 co1 vdd vss vdda vbias bl_fa_1
xadd2 a2 b2 co1 s2 co2 vdd vss vdda vbias bl_fa_1
xadd3 a3 b3 co2 s3 co3 vdd vss vdda vbias bl_fa_1
xadd4 a0 b0 co3 s4 co4 vdd vss vdda vbias bl_fa_1

* SUM LOADS
* Every S of the chain drives the input of one bl_inv_1.
xsum0 s0 sum0 vdd vss vdda vbias bl_inv_1
xsum1 s1 sum1 vdd vss vdda vbias bl_inv_1
xsum2 s2 sum2 vdd vss vdda vbias bl_inv_1
xsum3 s3 sum3 vdd vss vdda vbias bl_inv_1
xsum4 s4 sum4 vdd vss vdda vbias bl_inv_1

.option method=gear reltol=1e-4 noinit

* PATTERNS AND EDGES
* Delays are 50 % to 50 %, slews 20 % to 80 %, as in the Liberty. The worst of each edge is
* kept in shell variables, since a let vector would stay behind in its own plot. Each run
* echoes one line for the Liberty comparison in bit_loom/carry.py: pattern, rise and fall
* delay of CO3, rise and fall slew of CI0 and of CO3 (all in seconds), and CO3 as a share of
* vdd at the end of each window. The step is held to 20 ps, which keeps the delays within
* 0.5 % of a run at 5 ps (itself within 0.1 % of 0.5 ps at reltol 1e-5) in half its time.
.control
set rise_delay = 0
set fall_delay = 0
foreach a3 0 1
  foreach a2 0 1
    foreach a1 0 1
      foreach a0 0 1
        alterparam a0 = $a0
        alterparam a1 = $a1
        alterparam a2 = $a2
        alterparam a3 = $a3
        reset
        tran 1p 4.2n 0 20p
        let vhalf = 0.5 * v(vdd)[0]
        let vlow = 0.2 * v(vdd)[0]
        let vhigh = 0.8 * v(vdd)[0]
        meas tran chain_rise trig v(ci0) val=$&vhalf rise=1 targ v(co3) val=$&vhalf rise=1
        meas tran chain_fall trig v(ci0) val=$&vhalf fall=1 targ v(co3) val=$&vhalf fall=1
        meas tran edge_rise trig v(ci0) val=$&vlow rise=1 targ v(ci0) val=$&vhigh rise=1
        meas tran edge_fall trig v(ci0) val=$&vhigh fall=1 targ v(ci0) val=$&vlow fall=1
        meas tran out_rise trig v(co3) val=$&vlow rise=1 targ v(co3) val=$&vhigh rise=1
        meas tran out_fall trig v(co3) val=$&vhigh fall=1 targ v(co3) val=$&vlow fall=1
        meas tran end_rise find v(co3) at=2.2n
        meas tran end_fall find v(co3) at=4.2n
        let settled_high = end_rise / v(vdd)[0]
        let settled_low = end_fall / v(vdd)[0]
        let pattern = $a0 + 2 * $a1 + 4 * $a2 + 8 * $a3
        echo "carry4 pattern $&pattern delays $&chain_rise $&chain_fall inputs $&edge_rise $&edge_fall outputs $&out_rise $&out_fall settled $&settled_high $&settled_low"
        if chain_rise > $rise_delay
          set rise_delay = "$&chain_rise"
          set rise_pattern = "$&pattern"
          set rise_slew = "$&edge_rise"
        end
        if chain_fall > $fall_delay
          set fall_delay = "$&chain_fall"
          set fall_pattern = "$&pattern"
          set fall_slew = "$&edge_fall"
        end
        destroy all
      end
    end
  end
end

* WORST CASE
* worst_edge is 1 for CI0 rise to CO3 rise and 0 for the fall; a tie goes to the rise.
if $rise_delay >= $fall_delay
  let ci_co3_ps = $rise_delay * 1e12
  let worst_edge = 1
  let worst_pattern = $rise_pattern
  let ci_slew_ps = $rise_slew * 1e12
else
  let ci_co3_ps = $fall_delay * 1e12
  let worst_edge = 0
  let worst_pattern = $fall_pattern
  let ci_slew_ps = $fall_slew * 1e12
end
print ci_co3_ps
print worst_edge
print worst_pattern
print ci_slew_ps
quit
.endc

.end
