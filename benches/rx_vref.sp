rx_vref bench: range and step over all 256 codes
.include ../circuits/rx_vref.sp
.include ../circuits/rx_preamp.sp
.include ../circuits/rx_bias.sp

Vdd vdd 0 dc {vdd}
Vq vddq 0 dc {vddq}

* code bits, set by the sweep below
V0 c0 0 dc 0
V1 c1 0 dc 0
V2 c2 0 dc 0
V3 c3 0 dc 0
V4 c4 0 dc 0
V5 c5 0 dc 0
V6 c6 0 dc 0
V7 c7 0 dc 0

Xref c0 c1 c2 c3 c4 c5 c6 c7 vref vddq 0 rx_vref

* preamp as the load, pad at the centre
Xbias vdd nbias vdd 0 rx_bias
Vpad pad 0 dc {0.75*vddq}
Vcal cal 0 dc 0
Xpre pad vref cal outp outn nbias vdd 0 rx_preamp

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
.endc
