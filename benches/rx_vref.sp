rx_vref bench: range and step over all 256 codes, one preamp as the load
.include ../circuits/rx_vref.sp
.include ../circuits/rx_preamp.sp
.include ../circuits/rx_bias.sp

Vdd vdd 0 dc {vdd}
Vq vddq 0 dc {vddq}

* code bits through register-like 1 kohm outputs, set by the sweep below
V0 c0src 0 dc 0
V1 c1src 0 dc 0
V2 c2src 0 dc 0
V3 c3src 0 dc 0
V4 c4src 0 dc 0
V5 c5src 0 dc 0
V6 c6src 0 dc 0
V7 c7src 0 dc 0
Rc0 c0src c0 1k
Rc1 c1src c1 1k
Rc2 c2src c2 1k
Rc3 c3src c3 1k
Rc4 c4src c4 1k
Rc5 c5src c5 1k
Rc6 c6src c6 1k
Rc7 c7src c7 1k

Xref c0 c1 c2 c3 c4 c5 c6 c7 vref vddq 0 rx_vref

* preamp as the load, pad at the centre
Xbias vdd nbias vdd 0 rx_bias
Vpad padsrc 0 dc {0.75*vddq}
Rpad padsrc pad 48
Vcal calsrc 0 dc 0
Rcal calsrc cal 1k
Xpre pad vref vref cal outp outn nbias vdd 0 rx_preamp

.control
* one operating point per code, results kept in the first plot
op
set base = $curplot
let vh = v(vdd)
set vh = $&vh
let vr = vector(256)
let istatic = vector(256)
let code = 0
while code < 256
  let rest = code
  foreach bit 0 1 2 3 4 5 6 7
    let level = $vh*(rest - 2*floor(rest/2))
    set level = $&level
    alter v$bit dc = $level
    let rest = floor(rest/2)
  end
  op
  let x = v(vref)
  set xv = $&x
  let x = -i(vq)
  set xi = $&x
  set oplot = $curplot
  setplot $base
  destroy $oplot
  let vr[code] = $xv
  let istatic[code] = $xi
  let code = code + 1
end

let steps = vr[1,255] - vr[0,254]
let smax = vecmax(steps)
let smin = vecmin(steps)
let vmin = vr[0]
let vmax = vr[255]
let vmid = vr[128]
let scentre = vr[128] - vr[127]
let imax = vecmax(istatic)
echo "vref_min = $&vmin"
echo "vref_max = $&vmax"
echo "vref_mid = $&vmid"
echo "vref_step_centre = $&scentre"
echo "vref_step_max = $&smax"
echo "vref_step_min = $&smin"
echo "vref_supply_max = $&imax"

* a code whose operating point failed leaves zero in its place
let failures = 0
if vecmin(vr) <= 0 | smin <= 0
  let failures = 1
end
echo "failures = $&failures"
.endc
