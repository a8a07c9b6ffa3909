* model noise: the input stage's output current into the summing stage, referred to INP, with the loop open for small signals
.include model.inc
.include case.inc

vsupply vdd 0 {vdd}
vrange rangesrc 0 {high*vdd}
rrange rangesrc range 1k
vmid mid 0 {vdd/2}
vsignal signal 0 dc {vdd/2} ac 1
rsource signal inp 10k

xdut vdd 0 inp inn out range en gp gn foldp_in foldn_in foldp foldn buffer_split
ren vdd en 1k
rload out mid {rload}

* INN follows OUT at DC, which sets the operating point, and is held for every frequency noise sees
lloop out inn 1g
chold inn 0 1g

* ammeters between the stages; sense carries i(foldn) - i(foldp) as a voltage, and the h sources make no noise
vmeterp foldp_in foldp 0
vmetern foldn_in foldn 0
hsensen sense half vmetern 1
hsensep half 0 vmeterp -1

.control
op
let supply_ua = -1e6 * i(vsupply)
* the Miller capacitors, named in model.inc
let cc_pf = 1e12 * ($miller)
print supply_ua cc_pf
noise v(sense) vsignal dec 20 1 100k
setplot noise1
write input_noise.raw onoise_spectrum inoise_spectrum
.endc
.end
