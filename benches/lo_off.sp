* buffer ring-down with the LO off
.include cells/pawoctetlo.spice
.include benches/lo_source.spice
.include benches/mixer_load.spice

* supply, bias and nominal trim code 7
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rtrim0 trim0 vdd 1k
rtrim1 trim1 vdd 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 0 1k

xdut vdd 0 lop lon ibias trim0 trim1 trim2 trim3 rrep
+ out0 out1 out2 out3 out4 out5 out6 out7 pawoctetlo
xsource lop lon 0 lo_source amp=0 flo=2.75e9

* mixer switching pairs
xmix0 out0 out4 0 mixer_load vmix={vmix}
xmix1 out1 out5 0 mixer_load vmix={vmix}
xmix2 out2 out6 0 mixer_load vmix={vmix}
xmix3 out3 out7 0 mixer_load vmix={vmix}

* kick: 20 uA for 100 ps across each buffer output
ikick_a xdut.an xdut.ap pulse(0 20u 5n 10p 10p 100p 1)
ikick_b xdut.bn xdut.bp pulse(0 20u 5n 10p 10p 100p 1)

* The operating point must converge on its own, so the transient fallback is off.
.options method=gear reltol=1e-4 optran=0 0 0 100p 2n 0
.save v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)

.control
set num_threads=1
op
tran 5p 50n 45n 5p

* largest pk-pk differential over the last 5 ns
let da = v(xdut.ap) - v(xdut.an)
let db = v(xdut.bp) - v(xdut.bn)
let ppa = vecmax(da) - vecmin(da)
let ppb = vecmax(db) - vecmin(db)
let worst = ppa
if ppb > worst
  let worst = ppb
end
let osc_mvpp = 1000 * worst
echo "osc_mvpp = $&osc_mvpp"
.endc
.end
