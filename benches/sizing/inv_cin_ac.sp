* bl_inv_1 input capacitance, small signal across the input swing

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param wn=0.74u
.param wp=1.45u

.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
.ends

* supply and input bias
vdd vdd 0 {vdd}
vss vss 0 0
vin a 0 dc 0 ac 1
xdut a y vdd vss inverter

* load
xload1 y load1 vdd vss inverter
xload2 y load2 vdd vss inverter
xload3 y load3 vdd vss inverter
xload4 y load4 vdd vss inverter

* At 1 MHz the output follows its DC transfer curve, so Im(Y)/(2 pi f) is the slope of the
* gate charge along that curve, and its integral over the swing is the charge the bench draws.
.control
let supply = @vdd[dc]
let steps = 240
let frequency = 1e6
let capacitance = vector(steps + 1)
let index = 0
while index le steps
  alter vin dc = supply * index / steps
  ac lin 1 $&frequency $&frequency
  setplot const
  let capacitance[index] = -imag(ac1.vin#branch) / (2 * pi * frequency)
  destroy all
  let index = index + 1
end

* trapezoid rule over the swing
let cin_ac = (mean(capacitance) * (steps + 1) - (capacitance[0] + capacitance[steps]) / 2) / steps
echo "cin_ac = $&cin_ac"
.endc

.end
