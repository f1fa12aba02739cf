* halver_divider over all 16 trim codes
.include ../netlist/halver_divider.spice
VOUT vout 0 1.3
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0
VIOL vio_level 0 {vio}
VREFL vref_level 0 {vref}
XDIV vout 0 trim3 trim2 trim1 trim0 vfb halver_divider
.control
set num_threads=1
op
let level = v(vio_level)
set lvl = $&level
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $lvl * ($code % 2)
  let bit1 = $lvl * (floor($code / 2) % 2)
  let bit2 = $lvl * (floor($code / 4) % 2)
  let bit3 = $lvl * (floor($code / 8) % 2)
  alter VT0 dc = $&bit0
  alter VT1 dc = $&bit1
  alter VT2 dc = $&bit2
  alter VT3 dc = $&bit3
  op
  let target = 1.3 * v(vref_level) / v(vfb)
  echo "vout_v_code$code = $&target"
end
.endc
.end
