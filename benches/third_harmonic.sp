* third harmonic at both filter inputs against the fundamental
.include cells/pawoctetlo.spice
.include benches/lo_source.spice
.include benches/mixer_load.spice
.param flo=2.5e9

* supply, bias and nominal trim code 7
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rtrim0 trim0 vdd 1k
rtrim1 trim1 vdd 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 0 1k

xdut vdd 0 lop lon ibias trim0 trim1 trim2 trim3 rrep
+ out0 out1 out2 out3 out4 out5 out6 out7 pawoctetlo
xsource lop lon 0 lo_source amp=0.4 flo={flo}

* mixer switching pairs
xmix0 out0 out4 0 mixer_load vmix={vmix}
xmix1 out1 out5 0 mixer_load vmix={vmix}
xmix2 out2 out6 0 mixer_load vmix={vmix}
xmix3 out3 out7 0 mixer_load vmix={vmix}

.options method=gear reltol=1e-4
.save v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)

.control
set num_threads=1
let worst = 0
foreach f 2.5e9 2.75e9 3.0e9
  alterparam flo = $f
  reset

  * ten whole periods after 8 ns, 200 points a period
  let period = 1 / $f
  let tstep = period / 200
  let tstop = 8e-9 + 10 * period
  let tstart = 8e-9
  tran $&tstep $&tstop $&tstart $&tstep
  linearize v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)

  * The grid holds 2001 points, both ends included, so the last one is
  * dropped to keep exactly ten periods in the sums.
  let last = length(time) - 2
  let wt = 2 * pi * $f * time[0,last]
  let da = v(xdut.ap)[0,last] - v(xdut.an)[0,last]
  let db = v(xdut.bp)[0,last] - v(xdut.bn)[0,last]
  let a1 = abs(mean(da * cos(wt)) - j(mean(da * sin(wt))))
  let a3 = abs(mean(da * cos(3 * wt)) - j(mean(da * sin(3 * wt))))
  let b1 = abs(mean(db * cos(wt)) - j(mean(db * sin(wt))))
  let b3 = abs(mean(db * cos(3 * wt)) - j(mean(db * sin(3 * wt))))
  let h3_a = 100 * a3 / a1
  let h3_b = 100 * b3 / b1
  let h3 = h3_a
  if h3_b > h3
    let h3 = h3_b
  end
  setplot const
  if tran.h3 > worst
    let worst = tran.h3
  end
  let name_mhz = $f / 1e6
  echo "h3_a_pct_$&name_mhz = $&tran.h3_a"
  echo "h3_b_pct_$&name_mhz = $&tran.h3_b"
  echo "h3_pct_$&name_mhz = $&tran.h3"
  destroy all
end
echo "h3_pct = $&worst"
.endc
.end
