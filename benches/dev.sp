* device characterisation
vd d 0 {vdd}
vg g 0 0.6
vs s 0 0
XM1 d g s s sg13_lv_nmos w=1u l=0.13u
Xb d 0 papcal_bias
Xc d 0 papcal_core
Xs d 0 papcal_seq
.control
op
print @n.xm1.nsg13_lv_nmos[vth]
let idn = -i(vd)
print idn
echo "x = 1"
.endc
.end
