rx_term bench: termination resistance and off leakage
.include ../circuits/rx_term.sp

Vq vddq 0 dc {vddq}
Ven en 0 dc {vdd}
Vpad pad 0 dc 0.35
Xterm pad en vddq 0 rx_term

.control
* large-signal resistance at the lowest level
op
let ohm = (v(vddq)-v(pad))/i(vpad)
let sw = (v(vddq)-v(xterm.mid))/i(vpad)
set term_ohm_low = $&ohm
set switch_ohm_low = $&sw

* incremental resistance at the top level, where no current flows
let vtop = v(vddq)
let vbelow = v(vddq) - 0.01
set vtop = $&vtop
set vbelow = $&vbelow
alter vpad dc = $vbelow
op
let ibelow = i(vpad)
set ibelow = $&ibelow
alter vpad dc = $vtop
op
let ohm = 0.01/($ibelow - i(vpad))
set term_ohm_high = $&ohm

* off leakage
alter ven dc = 0
alter vpad dc = 0.35
op
let leak = i(vpad)
set off_leak_low = $&leak
alter vpad dc = 0
op
let leak = i(vpad)
set off_leak_vss = $&leak

echo "term_ohm_low = $term_ohm_low"
echo "term_ohm_high = $term_ohm_high"
echo "switch_ohm_low = $switch_ohm_low"
echo "off_leak_low = $off_leak_low"
echo "off_leak_vss = $off_leak_vss"
.endc
