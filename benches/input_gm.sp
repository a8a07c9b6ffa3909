* input stage gm across the common-mode span, loaded by the summing stage at its operating point in the buffer
.include ../build/netlist/reference.spice
.include ../build/netlist/input_stage.spice
.include ../build/netlist/summing_stage.spice
.include ../build/netlist/output_stage.spice

.param rhigh=0 levels=160 hold=100u t0=1m
.param first=0.1 last={vdd-0.1} step={(last-first)/levels}
.param inject={0.5n*(1+19*rhigh)}
.param tstop={t0+2*hold*(levels+1)}
.csparam supply={vdd}
.csparam levels={levels}
.csparam hold={hold}
.csparam t0={t0}
.csparam first={first}
.csparam step={step}
.csparam tstop={tstop}

vsupply vdd 0 pwl(0 0 10u {vdd})
vrange rangesrc 0 pwl(0 0 10u {rhigh*vdd})
rrange rangesrc range 1k

* the common mode ramps slowly, so that each level lies midway through one period of the injection
vcm inp 0 pwl(0 {first-step/2} {t0} {first-step/2} {tstop} {last+step/2})

* the loop stays closed, and a square wave into GP and GN moves the input difference by about 1 mV
iinjp 0 gp pulse({-inject/2} {inject/2} {t0} 1u 1u {hold-1u} {2*hold})
iinjn 0 gn pulse({-inject/2} {inject/2} {t0} 1u 1u {hold-1u} {2*hold})

* unity gain, as the buffer is used
xreference vdd 0 range en ib_tail ib_shift ib_fold ib_casp ib_abn ib_abp reference
xinput vdd 0 inp out ib_tail_in ib_shift foldp_in foldn_in input_stage
xsumming vdd 0 foldp foldn ib_fold ib_casp ib_abn ib_abp range en gp gn summing_stage
xoutput vdd 0 gp gn range en out output_stage
ren vdd en 1k

* ammeters between the stages
vmtail ib_tail_in ib_tail 0
vmfoldp foldp_in foldp 0
vmfoldn foldn_in foldn 0

.control
foreach high 0 1
  destroy all
  alterparam rhigh=$high
  reset
  save v(inp) v(out) v(foldp) v(foldn) i(vmtail) i(vmfoldp) i(vmfoldn)
  tran 1u $&tstop 0 2u

  let vdiff = v(inp) - v(out)
  let idiff = i(vmfoldn) - i(vmfoldp)
  let gm = vector(levels + 1)
  let failed = 0

  * each level: the end of the high half against the end of the low half, 20 us averages
  let k = 0
  while k <= levels
    let upper = t0 + (2 * k + 1) * hold - 1u
    let lower = upper + hold
    let upper_from = upper - 20u
    let lower_from = lower - 20u
    meas tran v_up avg vdiff from=$&upper_from to=$&upper
    meas tran v_down avg vdiff from=$&lower_from to=$&lower
    meas tran i_up avg idiff from=$&upper_from to=$&upper
    meas tran i_down avg idiff from=$&lower_from to=$&lower
    * $?&name must be quoted, because ngspice misparses it bare
    set found = "$?&v_up$?&v_down$?&i_up$?&i_down"
    if $found = 1111
      let gm[k] = (i_up - i_down) / (v_up - v_down)
      unlet v_up v_down i_up i_down
    else
      let failed = 1
      break
    end
    let k = k + 1
  end

  * folding nodes at mid-supply
  let middle = t0 + (levels + 1) * hold
  let middle_from = middle - 20u
  meas tran fold_p avg v(foldp) from=$&middle_from to=$&middle
  meas tran fold_n avg v(foldn) from=$&middle_from to=$&middle
  set found = "$?&fold_p$?&fold_n"
  if $found = 11
    let foldp_mv = 1000 * fold_p
    let foldn_mv = 1000 * fold_n
    print foldp_mv foldn_mv
  else
    echo "foldp_mv = failed"
    echo "foldn_mv = failed"
  end

  * a reference that has not started gives no figure, as does a level that was not measured
  meas tran tail_least min i(vmtail) from=$&t0 to=$&tstop
  set found = "$?&tail_least"
  if $found
    let alive = tail_least gt 5n * (1 + 19 * $high)
  else
    let alive = 0
  end
  let gm_mid = gm[levels / 2]
  if alive & failed eq 0 & gm_mid gt 0
    print gm_mid
    let gm_rel = gm / gm_mid
    let gm_min_rel = vecmin(gm_rel)
    let gm_max_rel = vecmax(gm_rel)
    print gm_min_rel gm_max_rel
  else
    echo "gm_mid = failed"
    echo "gm_min_rel = failed"
    echo "gm_max_rel = failed"
  end
end
.endc

.end
