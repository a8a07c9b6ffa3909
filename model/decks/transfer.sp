* model output transfer: a current into GP and GN to OUT under the range's load, the loop open for small signals, at each output level
.include model.inc
.include case.inc

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
vrange rangesrc 0 {high*vdd}
rrange rangesrc range 1k
vlevel level 0 {vdd/2}
rsource level inp 10k

xdut vdd 0 inp inn out range en gp gn buffer_probe
ren vdd en 1k
rload out mid {rload}
cload out mid 10p

* INN follows OUT at DC, which sets the operating point, and is held for every frequency the sweep sees
lloop out inn 1g
chold inn 0 1g

* the drive, half into GP and half into GN
iinj 0 injected dc 0 ac 1
vmeter injected 0 0
finjp 0 gp vmeter 0.5
finjn 0 gn vmeter 0.5

.control
* the levels come from case.inc; the counter lives in the constant plot, so it is stepped after destroy all
let index = 0
while index < levels
  set name = "$&index"
  let level = level_{$name}
  alter vlevel dc = $&level
  op
  let supply_ua = -1e6 * i(vsupply)
  let out_dc = v(out)
  echo "supply_ua_$name = $&supply_ua"
  echo "out_dc_$name = $&out_dc"
  ac dec 20 0.01 1meg
  write transfer_{$name}.raw v(out)
  destroy all
  let index = index + 1
end
.endc
.end
