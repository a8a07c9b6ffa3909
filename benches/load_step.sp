* load_step: high range, OUT held 0.5 V above or below mid-supply with 10 pF, when a 5 kOhm load to mid-supply is connected or disconnected
.include ../cells/buffer.spice

* side = 1: OUT above mid-supply, side = -1: below; closing = 1: the switch closes at 300 us, closing = 0: it opens
.param side=1 closing=1

vsupply vdd 0 pwl(0 0 10u {vdd})
vmid mid 0 pwl(0 0 10u {vdd/2})
vsignal signal 0 pwl(0 0 10u {vdd/2 + 0.5*side})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 10u 0 10.001u {vdd})
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

cload out mid 10p
rload out far 5k

* the board's load switch, a transmission gate of about 70 Ohm between the load and mid-supply
vgaten gaten 0 pwl(0 0 10u {vdd*(1-closing)} 300u {vdd*(1-closing)} {300u + 100n} {vdd*closing})
vgatep gatep 0 pwl(0 0 10u {vdd*closing} 300u {vdd*closing} {300u + 100n} {vdd*(1-closing)})
xswitchn far gaten mid 0 sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=40 ad=17.4 as=18.27 pd=131.6 ps=138.18
+ nrd=0.0024 nrs=0.0024 sa=0 sb=0 sd=0 mult=1 m=1
xswitchp far gatep mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=240 nf=80 ad=34.8 as=35.67 pd=263.2 ps=269.78
+ nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 mult=1 m=1

.control
foreach closing 1 0
  foreach side 1 -1
    * drop the earlier cases' plots, so that nothing measured below can come from them
    destroy all
    alterparam closing=$closing
    alterparam side=$side
    reset
    if $closing = 1
      set step_name = connect
    else
      set step_name = disconnect
    end
    if $side = 1
      set side_name = above
    else
      set side_name = below
    end
    set figure_peak = peak_{$step_name}_{$side_name}_mv
    set figure_recovery = recovery_{$step_name}_{$side_name}_us

    save v(inp) v(out) v(far)
    tran 10n 401u 0 50n
    let tswitch = 300u
    let tend = 400u

    * settled value at the end; the error is INP - OUT
    meas tran before find v(out) at=tswitch
    meas tran settled find v(out) at=tend
    meas tran far_before find v(far) at=tswitch
    meas tran far_after find v(far) at=tend
    let error = v(inp) - v(out)
    meas tran peak_high max error from=tswitch to=tend
    meas tran peak_low min error from=tswitch to=tend
    let deviation = abs(v(out) - settled)
    meas tran recovered when deviation=1m cross=last from=tswitch to=tend

    * the switch must have moved the load's far end between OUT and mid-supply as the case says, and OUT must
    * be back within 1 mV before the last tenth of the window, or the settled value is no settled value; an open
    * switch leaves the far end near OUT rather than on it, because the switch leaks
    * $?&name must be quoted, because ngspice misparses it bare
    set found = "$?&before$?&settled$?&far_before$?&far_after$?&peak_high$?&peak_low$?&recovered"
    let valid = 0
    if $found = 1111111
      let open_before = abs(far_before - before) lt 0.1
      let open_after = abs(far_after - settled) lt 0.1
      let shut_before = abs(far_before - before) gt 0.4
      let shut_after = abs(far_after - settled) gt 0.4
      if $closing = 1
        let switched = open_before & shut_after
      else
        let switched = shut_before & open_after
      end
      let valid = switched & (recovered lt tend - 0.1 * (tend - tswitch))
    end

    * the larger of the droop and the overshoot
    if valid
      let below_peak = -peak_low
      compose peaks values $&peak_high $&below_peak
      let $figure_peak = 1000 * maximum(peaks)
      let $figure_recovery = 1e6 * (recovered - tswitch)
      print $figure_peak
      print $figure_recovery
    else
      echo "$figure_peak = failed"
      echo "$figure_recovery = failed"
    end
  end
end
.endc
