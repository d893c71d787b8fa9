study_mim_plate: floating bottom plates of mim_array_u4 with every switch off

* The tank common mode on TOP rises from 0 V to half the supply at a first enable edge (10 ns to
* 30 ns), falls back at sleep (1 us) and rises again at a second edge (1.5 us). A 10 mV probe at
* 250 MHz rides on it, so the peak-to-peak current in a window gives the capacitance from TOP to
* VSS there. BP0 is the bottom plate of group B0. A second copy at 0 V gives the same capacitance
* from an AC analysis at 2.44 GHz for comparison.
.include "corner.spice"
.include "cell.spice"

Xwake top 0 0 0 0 mim_array_u4
Vprobe top cm dc 0 sin(0 10m 250meg)
Vcm cm 0 pwl(0 0 10n 0 30n {vdd/2} 1u {vdd/2} 1.02u 0 1.5u 0 1.52u {vdd/2})

Xrest rest 0 0 0 0 mim_array_u4
Vrest rest 0 dc 0 ac 1

.control
ac lin 1 2.44e9 2.44e9
let c = 1e15 * imag(-i(vrest)) / (2 * pi * 2.44e9)
echo "c_ac_ff = $&c"

tran 0.05n @STOP@ 0 0.05n
meas tran ipp_before pp i(vprobe) from=0n to=8n
meas tran ipp_wake pp i(vprobe) from=40n to=56n
meas tran ipp_start pp i(vprobe) from=320n to=336n
meas tran ipp_held pp i(vprobe) from=980n to=996n
meas tran ipp_asleep pp i(vprobe) from=1.4u to=1.416u
meas tran ipp_rewake pp i(vprobe) from=1.56u to=1.576u
meas tran ipp_end pp i(vprobe) from=@END_FROM@ to=@END_TO@
meas tran plate_before find v(xwake.bp0) at=8n
meas tran plate_wake find v(xwake.bp0) at=40n
meas tran plate_start find v(xwake.bp0) at=330n
meas tran plate_held find v(xwake.bp0) at=990n
meas tran plate_asleep find v(xwake.bp0) at=1.41u
meas tran plate_rewake find v(xwake.bp0) at=1.56u
meas tran plate_end find v(xwake.bp0) at=@END_TO@
echo "ipp_before_a = $&ipp_before"
echo "ipp_wake_a = $&ipp_wake"
echo "ipp_start_a = $&ipp_start"
echo "ipp_held_a = $&ipp_held"
echo "ipp_asleep_a = $&ipp_asleep"
echo "ipp_rewake_a = $&ipp_rewake"
echo "ipp_end_a = $&ipp_end"
echo "plate_before_v = $&plate_before"
echo "plate_wake_v = $&plate_wake"
echo "plate_start_v = $&plate_start"
echo "plate_held_v = $&plate_held"
echo "plate_asleep_v = $&plate_asleep"
echo "plate_rewake_v = $&plate_rewake"
echo "plate_end_v = $&plate_end"
.endc
.end
