* smivref drawn resistor array, R2a/R1 and R2b/R1 against 23/2
vsup sup 0 {vdd}

* branch currents and node levels of the running core
ir2a sup vref 50n
va a 0 0.576
ir2b sup top2 50n
ve8 e8 0 0.52
xdut vref a top2 b e8 0 smivref_res

.control
op
let r2a = (v(vref)-v(a))/50n
let r2b = (v(top2)-v(b))/50n
let r1 = (v(b)-v(e8))/50n
let error_a = 100*(r2a/r1/11.5-1)
let error_b = 100*(r2b/r1/11.5-1)
let worst = error_a
if abs(error_b) > abs(error_a)
  let worst = error_b
end
let r1_mohm = r1/1e6
echo "r1_mohm = $&r1_mohm"
echo "ratio_error_a_pct = $&error_a"
echo "ratio_error_b_pct = $&error_b"
echo "ratio_error_pct = $&worst"
.endc
.end
