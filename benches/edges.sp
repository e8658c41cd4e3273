Comparator edges on a slow triangle and a growing ring

* supply
vsupply vctl 0 {vdd}

* drive through 50 ohm
* A triangle at 30 mV/us falls from +150 mV to -150 mV, rises to +75 mV and returns
* to 0 V at 21 us, then a 6.78 MHz ring grows from zero by 1 mV a cycle.
.param tring = 21u
.param fring = 6.78e6
.param growth = 6.78e3
vtriangle triangle 0 pwl(0 150m 1u 150m 11u -150m 18.5u 75m 21u 0)
bring drive triangle v = time > tring ? growth*(time - tring)*sin(2*pi*fring*(time - tring)) : 0
rsource drive vc 50

* one-shot and sequencer as the comparator's load, code 7, a drain every 3 cycles
vhigh high 0 {vdd}
rhigh high pullup 10k
rlow low 0 10k

xref vctl 0 ibcmp ibos ready reference
xcmp vctl 0 vc ibcmp cmp comparator
xos vctl 0 cmp arm ready pullup pullup pullup low ibos low on oneshot
xseq cmp ready low pullup low low arm vctl 0 sequencer
cwire cmp 0 15f
con on 0 25f

.save v(drive) v(vc) v(cmp) v(vctl)
.tran 2n 24.6u

* edges of CMP through half supply, counted between crossings of the drive
* A rising edge of CMP belongs to the falling crossing of the drive that lies between
* two rising crossings, and a falling edge to the rising crossing between two falling
* crossings, so an edge that comes a little early for an offset is still counted
* with its crossing. Any edge beyond the one expected is extra. The intervals still
* open at the end of the run are left out.
.control
run
let half = v(vctl)[0]/2
let tt = time
let cc = v(cmp)
let ss = v(drive)
let vv = v(vc)
let n = length(tt)
let tring = 21u
let growth = 6.78e3

* running counts
let extra = 0
let missed = 0
let last_bad = 0
let rises = 0
let falls = 0
let falling_inside = 0
let rising_inside = 0
let tf_inside = 0
let tr_inside = 0
let tf_last = 0
let rise_vc = 0
let fall_vc = 0
let trip = 0
let release = 0
let have_trip = 0
let have_release = 0
let intervals = 0

let i = 1
while i < n
  let j = i - 1

  * a rising crossing closes the interval in which rising edges of CMP are counted
  if ss[j] < 0
    if ss[i] >= 0
      if rises > falling_inside
        let extra = extra + rises - falling_inside
      end
      if rises <> falling_inside
        if falling_inside > 0
          let last_bad = tf_inside
          if tf_inside < tring
            if rises < falling_inside
              let missed = missed + 1
            end
          end
        end
      else
        if falling_inside > 0
          if tf_inside < tring
            let trip = rise_vc
            let have_trip = 1
          end
        end
      end
      let rises = 0
      let falling_inside = 0
      let rising_inside = 1
      let tr_inside = tt[i]
      let intervals = intervals + 1
    end
  end

  * a falling crossing closes the interval in which falling edges of CMP are counted
  if ss[j] > 0
    if ss[i] <= 0
      if falls > rising_inside
        let extra = extra + falls - rising_inside
      end
      if falls <> rising_inside
        if rising_inside > 0
          let last_bad = tf_last
          if tr_inside < tring
            if falls < rising_inside
              let missed = missed + 1
            end
          end
        end
      else
        if rising_inside > 0
          if tr_inside < tring
            let release = fall_vc
            let have_release = 1
          end
        end
      end
      let falls = 0
      let rising_inside = 0
      let falling_inside = 1
      let tf_inside = tt[i]
      let tf_last = tt[i]
    end
  end

  * edges of CMP, with VC interpolated at the edge
  if cc[j] < half
    if cc[i] >= half
      let rises = rises + 1
      let rise_vc = vv[j] + (vv[i] - vv[j])*(half - cc[j])/(cc[i] - cc[j])
    end
  end
  if cc[j] >= half
    if cc[i] < half
      let falls = falls + 1
      let fall_vc = vv[j] + (vv[i] - vv[j])*(half - cc[j])/(cc[i] - cc[j])
    end
  end
  let i = i + 1
end

* first falling crossing of the ring after the last cycle that did not toggle once
let first_good = 0
let good_cycles = 0
let i = 1
while i < n
  let j = i - 1
  if ss[j] > 0
    if ss[i] <= 0
      if tt[i] > tring
        if tt[i] > last_bad
          if first_good = 0
            let first_good = tt[i]
          end
          let good_cycles = good_cycles + 1
        end
      end
    end
  end
  let i = i + 1
end

* print only what was measured, so that a comparator that misses a crossing fails
if intervals > 4
  if missed = 0
    echo "extra_edges = $&extra"
  else
    echo "edges: $&missed triangle crossings without their CMP edge"
  end
end
if have_trip > 0
  let trip_mv = trip*1e3
  echo "trip_mv = $&trip_mv"
end
if have_release > 0
  let release_mv = release*1e3
  echo "release_mv = $&release_mv"
end
if good_cycles > 2
  let min_ring = growth*(first_good - tring)*1e3
  echo "min_ring_mv = $&min_ring"
else
  echo "edges: CMP does not toggle every cycle by the end of the ring"
end
.endc

.end
