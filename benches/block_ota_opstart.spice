* smivref analog top operating point searched without a nodeset
xa vbat 0 vdig vref 0 0 0 0 0 0 0 0 0 0 ready dec rdy smivref_analog
vbat vbat 0 {vdd}
vdig vdig 0 {vdig}
cref vref 0 2p

.control
op
let vref_v = v(vref)
let ivbat_na = -i(vbat)*1e9
let inputs_mv = (v(xa.b)-v(xa.a))*1e3
let vg_v = v(xa.vg)
echo "op_vref_v = $&vref_v"
echo "op_ivbat_na = $&ivbat_na"
echo "op_b_minus_a_mv = $&inputs_mv"
echo "op_vg_v = $&vg_v"
.endc
.end
