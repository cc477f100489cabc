* smivref drawn pnp array, delta vbe at equal emitter currents
vsup sup 0 {vdd}
iq1 sup a 50n
iq2 sup e8 50n
xdut a e8 0 smivref_pnp

bvt vtln8 0 v=8.617333262e-5*(temper+273.15)*ln(8)

.control
op
let dvbe = v(a)-v(e8)
let ratio = dvbe/v(vtln8)
let dvbe_mv = 1e3*dvbe
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_ratio = $&ratio"
.endc
.end
