mim_ac: capacitance and Q of the switched MIM array mim_array_u4 at 2.44 GHz

* TOP is driven with 1 V of AC against VSS. The capacitance is the imaginary part of
* the admittance over omega, and Q its imaginary part over its real part.
Xoff top_off 0 0 0 0 mim_array_u4
Voff top_off 0 dc 0 ac 1

Xon top_on bon bon bon 0 mim_array_u4
Von top_on 0 dc 0 ac 1
Vbon bon 0 {vdd}

.control
ac lin 1 2.44e9 2.44e9
let omega = 2 * pi * 2.44e9

let y = -i(voff)
let c = 1e15 * imag(y) / omega
echo "c_code0_u4_ff = $&c"

let y = -i(von)
let c = 1e15 * imag(y) / omega
let q = imag(y) / real(y)
echo "c_full_u4_ff = $&c"
echo "q_full_u4 = $&q"
.endc
.end
