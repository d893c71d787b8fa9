res_dc: resistance of each res_xhigh_po cell from P to N

* P is held 0.6 V above N, about the VBE that the bias reference puts across its resistor,
* and N and the ring B sit at ground. The resistance is that voltage over the current.
.param vres = 0.6

Xres_u2 p_u2 0 0 res_xhigh_u2
Vres_u2 p_u2 0 {vres}

Xres_u4 p_u4 0 0 res_xhigh_u4
Vres_u4 p_u4 0 {vres}

Xres_u8 p_u8 0 0 res_xhigh_u8
Vres_u8 p_u8 0 {vres}

.control
op
let r_u2 = -v(p_u2) / i(vres_u2)
let r_u4 = -v(p_u4) / i(vres_u4)
let r_u8 = -v(p_u8) / i(vres_u8)
echo "r_u2_ohm = $&r_u2"
echo "r_u4_ohm = $&r_u4"
echo "r_u8_ohm = $&r_u8"
.endc
.end
