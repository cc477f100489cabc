* smivref drawn input pair, input offset at the operating current
vsup sup 0 {vdd}

* 18 nA a side at 37 C, PTAT as the core
btail sup s i=36n*(temper+273.15)/310.15
vcm cm 0 0.58
vinp inp cm 0
vdp dp 0 0.6
vdn dn 0 0.6
xdut s inp inn dp dn smivref_inpair

* INN is moved until the drain currents are equal, within 50 mV so that gate leakage
* at a far-off gate cannot balance the loop
binn inn cm v=0.05*tanh(2e11*(i(vdn)-i(vdp)))

.control
op
let offset = 1e6*(v(inp)-v(inn))
let side_na = 1e9*i(vdp)
echo "side_current_na = $&side_na"
echo "offset_uv = $&offset"
.endc
.end
