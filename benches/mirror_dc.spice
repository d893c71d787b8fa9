mirror_dc: current ratios of mirror_pfet_u16 with 50 uA into its diode-connected reference leg

* The gate is tied to DR, so the reference leg sets the gate voltage, and D3 and D4 are held at
* half the supply. Vref carries the reference leg's current so that the ratios need no parameter.
Vdd vdd 0 {vdd}
Xmirror dr d3 d4 dr vdd vdd mirror_pfet_u16
Vref dr ref 0
Iref ref 0 50u
Vd3 d3 0 {vdd/2}
Vd4 d4 0 {vdd/2}

.control
op
let ratio3 = i(vd3) / i(vref)
let ratio4 = i(vd4) / i(vref)
let vsg = v(vdd) - v(dr)
echo "ratio_d3 = $&ratio3"
echo "ratio_d4 = $&ratio4"
echo "vsg_ref_v = $&vsg"
.endc
.end
