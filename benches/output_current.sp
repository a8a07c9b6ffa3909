* output_current: largest current sourced and sunk in each range, OUT held at mid-supply through 10 Ohm with INP 0.1 V past each rail
.include ../cells/buffer.spice

* high = 0: low range; high = 1: high range
* INP leaves mid-supply for VSS-0.1 V at 300 us, rests for 300 us, then goes to VDD+0.1 V and rests for 300 us
.param high=0

vsupply vdd 0 pwl(0 0 10u {vdd})
vsignal signal 0 pwl(0 0 10u {vdd/2} 300u {vdd/2} 301u -0.1 601u -0.1 602u {vdd+0.1})
rsource signal inp 10k
vrange rangesrc 0 pwl(0 0 10u 0 10.001u {high*vdd})
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

cload out hold 10p
vhold hold 0 pwl(0 0 10u {vdd/2})
rhold out hold 10

.control
save v(out) v(hold)
foreach high 0 1
  destroy all
  alterparam high=$high
  reset
  if $high = 0
    set range_name = low
    tran 1u 910u 0 5u
  else
    set range_name = high
    tran 1u 910u 0 0.5u
  end

  let iout = (v(out) - v(hold)) / 10
  meas tran sink_end find iout at=600u
  meas tran sink_before find iout at=540u
  meas tran source_end find iout at=900u
  meas tran source_before find iout at=840u
  set figure_source = iout_{$range_name}_source_ua
  set figure_sink = iout_{$range_name}_sink_ua

  * the current must have levelled off within 1% over the last fifth of each rest, and exceed 1 uA, which
  * an output that does not drive at all stays below
  * $?&name must be quoted, because ngspice misparses it bare
  set found = "$?&source_end$?&source_before"
  let steady = 0
  if $found = 11
    let steady = (abs(source_end - source_before) lt 0.01 * abs(source_end)) & (source_end gt 1u)
  end
  if steady
    let $figure_source = 1e6 * source_end
    print $figure_source
  else
    echo "$figure_source = failed"
  end
  set found = "$?&sink_end$?&sink_before"
  let steady = 0
  if $found = 11
    let steady = (abs(sink_end - sink_before) lt 0.01 * abs(sink_end)) & (sink_end lt -1u)
  end
  if steady
    let $figure_sink = -1e6 * sink_end
    print $figure_sink
  else
    echo "$figure_sink = failed"
  end
end
.endc
