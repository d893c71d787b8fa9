pnp_dc: VBE of pnp_u1 at 10 uA and the VBE difference of pnp_u9 (1:8) at 10 uA in each group

* Every base and collector is at ground, so each emitter sits one VBE above it. The arrays have no
* supply: each emitter takes its current from a source, at every corner the same 10 uA.
Xu1 e 0 0 pnp_u1
Ie 0 e 10u
Xu9 e1 e8 0 0 pnp_u9
Ie1 0 e1 10u
Ie8 0 e8 10u

.control
op
let vbe = v(e)
let dvbe = 1000 * (v(e1) - v(e8))
echo "vbe_u1_v = $&vbe"
echo "dvbe_u9_mv = $&dvbe"
.endc
.end
