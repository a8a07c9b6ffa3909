* reference load: each output leg into the diode that receives it in the buffer, high over low range
.include ../build/netlist/reference.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vrange rangesrc 0 pwl(0 0 0.6m 0 0.61m {vdd})
rrange rangesrc range 1k
ren vdd en 1k
xref vdd 0 range en tail shift fold casp abn abp reference

* receiving diodes at full size: the input stage's tail and shift diodes, the summing stage's others
xtail tail_d tail_d vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xshift shift_d shift_d 0 0 sky130_fd_pr__nfet_01v8 l=8 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfold fold_d fold_d 0 0 sky130_fd_pr__nfet_01v8 l=8 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcasp casp_d casp_d 0 0 sky130_fd_pr__nfet_01v8 l=4 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xabn abn_d abn_d 0 0 sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xabp abp_d abp_d vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* ammeters: sunk legs, then sourced legs
vmtail tail_d tail 0
vmabp abp_d abp 0
vmshift shift shift_d 0
vmfold fold fold_d 0
vmcasp casp casp_d 0
vmabn abn abn_d 0

.option method=gear

.control
save i(vmtail) i(vmabp) i(vmshift) i(vmfold) i(vmcasp) i(vmabn)
tran 0.5u 1m

* a measure that fails keeps its old value, so each starts from -1 A, which no leg can give
let ratio_min = 1e6
let ratio_max = 0
set missing = 0
foreach port vmtail vmabp vmshift vmfold vmcasp vmabn
  let lo_$port = -1
  let hi_$port = -1
  meas tran lo_$port avg i($port) from=0.5m to=0.59m
  meas tran hi_$port avg i($port) from=0.9m to=1m
  if (lo_$port gt 0) & (hi_$port gt 0)
    let low_na = 1e9 * lo_$port
    let high_na = 1e9 * hi_$port
    echo "ib_low_na = $&low_na"
    echo "ib_high_na = $&high_na"
    let ratio = high_na / low_na
    let ratio_min = (ratio_min + ratio - abs(ratio_min - ratio)) / 2
    let ratio_max = (ratio_max + ratio + abs(ratio_max - ratio)) / 2
  else
    set missing = 1
  end
end
if $missing
  echo "ratio_min = failed"
  echo "ratio_max = failed"
else
  echo "ratio_min = $&ratio_min"
  echo "ratio_max = $&ratio_max"
end
.endc
.end
