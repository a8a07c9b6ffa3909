* model noise: the summing stage loaded by the output stage, referred to a differential current into the folding nodes
.include model.inc
.include case.inc

vsupply vdd 0 {vdd}
vrange rangesrc 0 {high*vdd}
rrange rangesrc range 1k
vmid mid 0 {vdd/2}
vsignal signal 0 {vdd/2}
rsource signal inp 10k

xdut vdd 0 inp inn out range en gp gn foldp_in foldn_in foldp foldn buffer_split
ren vdd en 1k
rload out mid {rload}

* INN follows OUT at DC, which sets the operating point, and is held for every frequency noise sees
lloop out inn 1g
chold inn 0 1g

* the input stage feeds the folding nodes at DC alone, so its noise stays out of this run
lfoldp foldp_in foldp 1g
cfoldp foldp_in 0 1g
lfoldn foldn_in foldn 1g
cfoldn foldn_in 0 1g

* the test current, half into FOLDN and half out of FOLDP, as the input pairs deliver a differential signal
iinject 0 injected dc 0 ac 1
vmeter injected 0 0
finjectn 0 foldn vmeter 0.5
finjectp foldp 0 vmeter 0.5

.control
op
let supply_ua = -1e6 * i(vsupply)
print supply_ua
noise v(out) iinject dec 20 1 100k
setplot noise1
write summing_noise.raw inoise_spectrum
.endc
.end
