start-up block on avdd ramps of 20 us to 300 us, rel low below 2.3 v and rising once

.include $ROOT/benches/startup_setup.spice

.control
save v(vdd) v(dvdd) v(y)
alterparam thold=1
alterparam tdown=2
let rel_low_v = 0
let good_ramps = 0
let measured = 0

* dvdd is up at 1 us, avdd ramps from 20 us
* The figures are printed only when all four ramps were measured, so a lost vector gives none.
foreach ramp 20u 50u 100u 300u
  alterparam tup=$ramp
  reset
  let tend = 20u + $ramp + 40u
  tran 10n $&tend 0 20n
  unlet rel_y_max edges rel_end
  let low = (v(vdd) lt 2.3)*(time gt 10u)
  let rel_y_max = vecmax(v(y)*low)
  let hi = (v(y) gt 0.5*v(dvdd))*(time gt 10u)
  let n = length(hi)
  * a mean times a count is not an exact integer, so it is rounded before the comparison below
  let edges = floor(mean(abs(hi[1,n-1] - hi[0,n-2]))*(n-1) + 0.5)
  let rel_end = hi[n-1]
  let measured = measured + 1 + 0*(rel_y_max + edges + rel_end)
  echo "ramp $ramp: rel_y_max = $&rel_y_max edges = $&edges rel_end = $&rel_end"
  if rel_y_max gt rel_low_v
    let rel_low_v = rel_y_max
  end
  if (edges eq 1) and (rel_end eq 1)
    let good_ramps = good_ramps + 1
  end
end
if measured eq 4
  let bad_ramps = 4 - good_ramps
  echo "rel_ramps_low_v = $&rel_low_v"
  echo "rel_ramps_bad = $&bad_ramps"
end
.endc

.end
