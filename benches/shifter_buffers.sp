* shifter into both buffers: gate amplitudes and the 45 degree step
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
.save v(xdut.hpp) v(xdut.hpn) v(xdut.lpp) v(xdut.lpn)

.control
set num_threads=1
let worst_ratio = 0
let worst_step = 0
foreach f 2.5e9 2.75e9 3.0e9
  alterparam flo = $f
  reset

  * ten whole periods after 6 ns, 100 points a period
  let period = 1 / $f
  let tstep = period / 100
  let tstop = 6e-9 + 10 * period
  let tstart = 6e-9
  tran $&tstep $&tstop $&tstart $&tstep
  linearize v(xdut.hpp) v(xdut.hpn) v(xdut.lpp) v(xdut.lpn)

  * fundamental of each differential gate voltage
  let wt = 2 * pi * $f * time
  let dh = v(xdut.hpp) - v(xdut.hpn)
  let dl = v(xdut.lpp) - v(xdut.lpn)
  let zh = mean(dh * cos(wt)) - j(mean(dh * sin(wt)))
  let zl = mean(dl * cos(wt)) - j(mean(dl * sin(wt)))
  let ratio = abs(20 * log10(mag(zh) / mag(zl)))
  let step = 180 / pi * ph(zh / zl)
  let step_err = abs(step - 45)
  let gate_hp_mv = 2000 * mag(zh)
  let gate_lp_mv = 2000 * mag(zl)
  setplot const
  if tran.ratio > worst_ratio
    let worst_ratio = tran.ratio
  end
  if tran.step_err > worst_step
    let worst_step = tran.step_err
  end
  let name_ghz = $f / 1e6
  echo "gate_hp_mv_$&name_ghz = $&tran.gate_hp_mv"
  echo "gate_lp_mv_$&name_ghz = $&tran.gate_lp_mv"
  echo "step_err_deg_$&name_ghz = $&tran.step_err"
  destroy all
end
echo "gate_ratio_db = $&worst_ratio"
echo "step_err_deg = $&worst_step"
.endc
.end
