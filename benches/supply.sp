* supply: average supply current with INP at mid-supply, in each range, after start-up
.include ../cells/buffer.spice

.param high=0
.param rl={high > 0.5 ? 5k : 1meg}

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
rsource mid inp 10k
vrange range 0 pwl(0 0 10u {high*vdd})

xdut vdd 0 inp out out range buffer

rload out mid {rl}
cload out mid 10p

.control
save vsupply#branch v(out) v(inp)
foreach high 0 1
  alterparam high=$high
  reset
  tran 1u 3m 0 10u
  meas tran idd avg i(vsupply) from=2m to=3m
  let err = v(out) - v(inp)
  meas tran offset find err at=3m
  if $high = 0
    let idd_low_ua = -1e6 * idd
    print idd_low_ua
  else
    let idd_high_ua = -1e6 * idd
    print idd_high_ua
  end
end
.endc
