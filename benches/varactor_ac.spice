varactor_ac: differential capacitance and Q of varactor_u8, varactor_u2048 and varactor_w2_u1536 at 2.44 GHz over gate bias

* The gates VP and VN of each array share one bias and are driven with 0.5 V of opposite phase.
* The well W is held at 0.9 V and is an AC ground, so the admittance between VP and VN is that of
* the two halves in series. The gate bias is swept in 25 mV steps so that the gate minus the well
* runs from -0.9 V to +0.9 V. Each cv_point line gives the array, that bias in V, the differential
* capacitance in fF and the Q; benches/varactor_cv.py picks the least, middle and greatest
* capacitance of each array.
.param vwell = 0.9
Vw_u8 w_u8 0 dc {vwell}
Vp_u8 p_u8 0 dc {vwell} ac 0.5
Vn_u8 n_u8 0 dc {vwell} ac 0.5 180
Xvaractor_u8 p_u8 n_u8 w_u8 0 varactor_u8

Vw_u2048 w_u2048 0 dc {vwell}
Vp_u2048 p_u2048 0 dc {vwell} ac 0.5
Vn_u2048 n_u2048 0 dc {vwell} ac 0.5 180
Xvaractor_u2048 p_u2048 n_u2048 w_u2048 0 varactor_u2048

Vw_w2_u1536 w_w2_u1536 0 dc {vwell}
Vp_w2_u1536 p_w2_u1536 0 dc {vwell} ac 0.5
Vn_w2_u1536 n_w2_u1536 0 dc {vwell} ac 0.5 180
Xvaractor_w2_u1536 p_w2_u1536 n_w2_u1536 w_w2_u1536 0 varactor_w2_u1536

.control
let omega = 2 * pi * 2.44e9
let step = 0
while step <= 72
  let bias = -0.9 + 0.025 * step
  let gate = 0.9 + bias
  alter vp_u8 dc = gate
  alter vn_u8 dc = gate
  alter vp_u2048 dc = gate
  alter vn_u2048 dc = gate
  alter vp_w2_u1536 dc = gate
  alter vn_w2_u1536 dc = gate
  ac lin 1 2.44e9 2.44e9
  let y = (i(vn_u8) - i(vp_u8)) / 2
  let c = 1e15 * imag(y) / omega
  let q = imag(y) / real(y)
  echo "cv_point u8 $&bias $&c $&q"
  let y = (i(vn_u2048) - i(vp_u2048)) / 2
  let c = 1e15 * imag(y) / omega
  let q = imag(y) / real(y)
  echo "cv_point u2048 $&bias $&c $&q"
  let y = (i(vn_w2_u1536) - i(vp_w2_u1536)) / 2
  let c = 1e15 * imag(y) / omega
  let q = imag(y) / real(y)
  echo "cv_point w2_u1536 $&bias $&c $&q"
  destroy
  let step = step + 1
end
.endc
.end
