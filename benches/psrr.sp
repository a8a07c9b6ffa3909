* psrr: supply rejection at unity gain, the small-signal transfer from VDD to OUT with INP at mid-supply, in each range, and its notch
.include ../cells/buffer.spice

* high = 0: low range, 1 MOhm; high = 1: high range, 5 kOhm
.param high=0
.param rl={high > 0.5 ? 5k : 1meg}

* the supply alone carries the AC; mid-supply has a DC source of its own, so that INP and the load hold still
vsupply vdd 0 dc {vdd} ac 1
vmid mid 0 {vdd/2}
rsource mid inp 10k
vrange rangesrc 0 {high*vdd}
rrange rangesrc range 1k

xdut vdd 0 inp out out range en buffer
ren vdd en 1k

rload out mid {rl}
cload out mid 10p

.control
* the curves for the plots: one column of frequency, then one of each vector, with a header line
set wr_singlescale
set wr_vecnames
foreach high 0 1
  * drop the earlier range's plots, so that nothing measured below can come from them
  destroy all
  alterparam high=$high
  reset
  if $high = 0
    set range_name = low
    * the low range draws about 0.6 uA at tt; a reference left off by a failed operating point draws leakage alone
    set idd_floor_ua = 0.2
  else
    set range_name = high
    set idd_floor_ua = 2
  end

  op
  let idd_op_ua = -1e6 * i(vsupply)
  print idd_op_ua
  * gt, not >, which ngspice takes for a redirection
  set alive = 0
  if idd_op_ua gt $idd_floor_ua
    set alive = 1
  end

  ac dec 20 0.1 100meg
  let psrr_db = -db(v(out) / v(vdd))
  meas ac at_100hz find psrr_db at=100
  meas ac at_10khz find psrr_db at=10k
  set figure_100hz = psrr_{$range_name}_100hz_db
  set figure_10khz = psrr_{$range_name}_10khz_db

  * the notch, the lowest rejection over the sweep; a lowest point at either end of the sweep is no notch
  let points = length(psrr_db)
  let notch_db = vecmin(psrr_db)
  let notch_hz = vecmax((psrr_db le notch_db) * real(frequency))
  let inside = (notch_hz gt real(frequency[0])) & (notch_hz lt real(frequency[points - 1]))
  set figure_min = psrr_{$range_name}_min_db
  set figure_min_at = psrr_{$range_name}_min_khz

  * the highest corner of a first-order filter on VDD that keeps OUT within a tenth of the ripple at every
  * frequency: where the gain g exceeds 0.1, the corner must lie below f / sqrt((10 g)^2 - 1)
  let excess = 100 * mag(v(out) / v(vdd)) ^ 2 - 1
  let needed = excess gt 0
  let filter_hz = vecmin(needed * real(frequency) / sqrt(abs(excess) + 1e-30) + (1 - needed) * 1e12)
  set figure_filter = psrr_{$range_name}_filter_khz

  * the shelf above the notch, which the load capacitance sets: at 100 MHz with 10 pF, then with 1 pF, each on a
  * sweep that passes 100 MHz, because a measure at the last point of a sweep fails
  set main_run = $curplot
  ac dec 20 10meg 200meg
  let psrr_shelf_db = -db(v(out) / v(vdd))
  meas ac at_100mhz find psrr_shelf_db at=100meg
  set found_shelf = "$?&at_100mhz"
  set shelf_run = $curplot
  alter cload 1p
  ac dec 20 10meg 200meg
  let psrr_shelf_db = -db(v(out) / v(vdd))
  meas ac at_100mhz_1pf find psrr_shelf_db at=100meg
  set found_shelf = "$found_shelf$?&at_100mhz_1pf"
  set shelf_small_run = $curplot
  alter cload 10p
  setplot $main_run
  set figure_shelf = psrr_{$range_name}_100mhz_db
  set figure_shelf_small = psrr_{$range_name}_100mhz_1pf_db

  * destroy all dropped the earlier range's values, so a measure that fails leaves its name undefined
  * $?&name must be quoted, because ngspice misparses it bare
  set found = "$?&at_100hz$?&at_10khz"
  if $alive = 1
    wrdata psrr_{$range_name}.dat psrr_db
    if $found = 11
      let $figure_100hz = at_100hz
      let $figure_10khz = at_10khz
      print $figure_100hz
      print $figure_10khz
    else
      echo "$figure_100hz = failed"
      echo "$figure_10khz = failed"
    end
    if $found_shelf = 11
      let $figure_shelf = {$shelf_run}.at_100mhz
      let $figure_shelf_small = {$shelf_small_run}.at_100mhz_1pf
      print $figure_shelf
      print $figure_shelf_small
    else
      echo "$figure_shelf = failed"
      echo "$figure_shelf_small = failed"
    end
    if filter_hz lt 1e12
      let $figure_filter = filter_hz / 1000
      print $figure_filter
    else
      echo "the $range_name range keeps OUT within a tenth of the ripple at every frequency, so it needs no filter"
      echo "$figure_filter = failed"
    end
    if inside
      let $figure_min = notch_db
      let $figure_min_at = notch_hz / 1000
      print $figure_min
      print $figure_min_at
    else
      echo "the lowest rejection of the $range_name range lies at an end of the sweep"
      echo "$figure_min = failed"
      echo "$figure_min_at = failed"
    end
  else
    echo "the operating point draws less than the floor of the $range_name range, so the reference may be off"
    echo "$figure_100hz = failed"
    echo "$figure_10khz = failed"
    echo "$figure_min = failed"
    echo "$figure_min_at = failed"
    echo "$figure_filter = failed"
    echo "$figure_shelf = failed"
    echo "$figure_shelf_small = failed"
  end
end
.endc
