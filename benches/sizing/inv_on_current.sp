* bl_inv_1 on-currents at |Vgs| = |Vds| = VDD

.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param wn=0.74u
.param wp=1.45u

* the drain currents are taken through vnsense and vpsense
vdd vdd 0 {vdd}
vnsense nsource 0 0
vpsense vdd psource 0
xn vdd vdd nsource 0 sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
xp 0 0 psource vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1

.control
op
let ion_n = i(vnsense)
let ion_p = i(vpsense)
echo "ion_n = $&ion_n"
echo "ion_p = $&ion_p"
.endc

.end
