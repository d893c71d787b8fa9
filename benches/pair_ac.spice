pair_ac: differential admittance of each cross-coupled pair at 2.44 GHz

* P and N sit at half the supply and are driven with 0.5 V of opposite phase, so the
* differential admittance is (current into P - current into N) / 2 per volt of drive.
* With exact symmetry the currents into P and N cancel; what is left is the imbalance.
.param vb = {vdd/2}
Vdd vdd 0 {vdd}

Xpair_nfet_f2 p_nfet_f2 n_nfet_f2 0 0 pair_nfet_f2
Vp_nfet_f2 p_nfet_f2 0 dc {vb} ac 0.5
Vn_nfet_f2 n_nfet_f2 0 dc {vb} ac 0.5 180

Xpair_nfet_f4 p_nfet_f4 n_nfet_f4 0 0 pair_nfet_f4
Vp_nfet_f4 p_nfet_f4 0 dc {vb} ac 0.5
Vn_nfet_f4 n_nfet_f4 0 dc {vb} ac 0.5 180

Xpair_nfet_f8 p_nfet_f8 n_nfet_f8 0 0 pair_nfet_f8
Vp_nfet_f8 p_nfet_f8 0 dc {vb} ac 0.5
Vn_nfet_f8 n_nfet_f8 0 dc {vb} ac 0.5 180

Xpair_pfet_f2 p_pfet_f2 n_pfet_f2 vdd vdd pair_pfet_f2
Vp_pfet_f2 p_pfet_f2 0 dc {vb} ac 0.5
Vn_pfet_f2 n_pfet_f2 0 dc {vb} ac 0.5 180

Xpair_pfet_f4 p_pfet_f4 n_pfet_f4 vdd vdd pair_pfet_f4
Vp_pfet_f4 p_pfet_f4 0 dc {vb} ac 0.5
Vn_pfet_f4 n_pfet_f4 0 dc {vb} ac 0.5 180

Xpair_pfet_f8 p_pfet_f8 n_pfet_f8 vdd vdd pair_pfet_f8
Vp_pfet_f8 p_pfet_f8 0 dc {vb} ac 0.5
Vn_pfet_f8 n_pfet_f8 0 dc {vb} ac 0.5 180

Xpair_nfet_lvt_f4 p_nfet_lvt_f4 n_nfet_lvt_f4 0 0 pair_nfet_lvt_f4
Vp_nfet_lvt_f4 p_nfet_lvt_f4 0 dc {vb} ac 0.5
Vn_nfet_lvt_f4 n_nfet_lvt_f4 0 dc {vb} ac 0.5 180

Xpair_pfet_lvt_f4 p_pfet_lvt_f4 n_pfet_lvt_f4 vdd vdd pair_pfet_lvt_f4
Vp_pfet_lvt_f4 p_pfet_lvt_f4 0 dc {vb} ac 0.5
Vn_pfet_lvt_f4 n_pfet_lvt_f4 0 dc {vb} ac 0.5 180

.control
ac lin 1 2.44e9 2.44e9
let omega = 2 * pi * 2.44e9

let y = (i(vn_nfet_f2) - i(vp_nfet_f2)) / 2
let g = -1e3 * real(y)
let c = 1e15 * imag(y) / omega
let d = 100 * abs(i(vp_nfet_f2) + i(vn_nfet_f2)) / abs(i(vp_nfet_f2) - i(vn_nfet_f2))
echo "gneg_nfet_f2_ms = $&g"
echo "cdiff_nfet_f2_ff = $&c"
echo "imbalance_nfet_f2_pct = $&d"

let y = (i(vn_nfet_f4) - i(vp_nfet_f4)) / 2
let g = -1e3 * real(y)
let c = 1e15 * imag(y) / omega
let d = 100 * abs(i(vp_nfet_f4) + i(vn_nfet_f4)) / abs(i(vp_nfet_f4) - i(vn_nfet_f4))
echo "gneg_nfet_f4_ms = $&g"
echo "cdiff_nfet_f4_ff = $&c"
echo "imbalance_nfet_f4_pct = $&d"

let y = (i(vn_nfet_f8) - i(vp_nfet_f8)) / 2
let g = -1e3 * real(y)
let c = 1e15 * imag(y) / omega
let d = 100 * abs(i(vp_nfet_f8) + i(vn_nfet_f8)) / abs(i(vp_nfet_f8) - i(vn_nfet_f8))
echo "gneg_nfet_f8_ms = $&g"
echo "cdiff_nfet_f8_ff = $&c"
echo "imbalance_nfet_f8_pct = $&d"

let y = (i(vn_pfet_f2) - i(vp_pfet_f2)) / 2
let g = -1e3 * real(y)
let c = 1e15 * imag(y) / omega
let d = 100 * abs(i(vp_pfet_f2) + i(vn_pfet_f2)) / abs(i(vp_pfet_f2) - i(vn_pfet_f2))
echo "gneg_pfet_f2_ms = $&g"
echo "cdiff_pfet_f2_ff = $&c"
echo "imbalance_pfet_f2_pct = $&d"

let y = (i(vn_pfet_f4) - i(vp_pfet_f4)) / 2
let g = -1e3 * real(y)
let c = 1e15 * imag(y) / omega
let d = 100 * abs(i(vp_pfet_f4) + i(vn_pfet_f4)) / abs(i(vp_pfet_f4) - i(vn_pfet_f4))
echo "gneg_pfet_f4_ms = $&g"
echo "cdiff_pfet_f4_ff = $&c"
echo "imbalance_pfet_f4_pct = $&d"

let y = (i(vn_pfet_f8) - i(vp_pfet_f8)) / 2
let g = -1e3 * real(y)
let c = 1e15 * imag(y) / omega
let d = 100 * abs(i(vp_pfet_f8) + i(vn_pfet_f8)) / abs(i(vp_pfet_f8) - i(vn_pfet_f8))
echo "gneg_pfet_f8_ms = $&g"
echo "cdiff_pfet_f8_ff = $&c"
echo "imbalance_pfet_f8_pct = $&d"

let y = (i(vn_nfet_lvt_f4) - i(vp_nfet_lvt_f4)) / 2
let g = -1e3 * real(y)
let c = 1e15 * imag(y) / omega
let d = 100 * abs(i(vp_nfet_lvt_f4) + i(vn_nfet_lvt_f4)) / abs(i(vp_nfet_lvt_f4) - i(vn_nfet_lvt_f4))
echo "gneg_nfet_lvt_f4_ms = $&g"
echo "cdiff_nfet_lvt_f4_ff = $&c"
echo "imbalance_nfet_lvt_f4_pct = $&d"

let y = (i(vn_pfet_lvt_f4) - i(vp_pfet_lvt_f4)) / 2
let g = -1e3 * real(y)
let c = 1e15 * imag(y) / omega
let d = 100 * abs(i(vp_pfet_lvt_f4) + i(vn_pfet_lvt_f4)) / abs(i(vp_pfet_lvt_f4) - i(vn_pfet_lvt_f4))
echo "gneg_pfet_lvt_f4_ms = $&g"
echo "cdiff_pfet_lvt_f4_ff = $&c"
echo "imbalance_pfet_lvt_f4_pct = $&d"

.endc
.end
