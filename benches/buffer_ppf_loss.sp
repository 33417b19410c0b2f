* buffer and polyphase filter loss into the mixer load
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
xsource lop lon 0 lo_source amp=0.4 flo=2.75e9

* mixer switching pairs
xmix0 out0 out4 0 mixer_load vmix={vmix}
xmix1 out1 out5 0 mixer_load vmix={vmix}
xmix2 out2 out6 0 mixer_load vmix={vmix}
xmix3 out3 out7 0 mixer_load vmix={vmix}

.options method=gear reltol=1e-4
.save v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(out0) v(out1) v(out2) v(out3)
+ v(out4) v(out5) v(out6) v(out7)

.control
set num_threads=1
tran 2p 10n 8n 2p

* peak differential amplitudes over the last 2 ns
let da = v(xdut.ap) - v(xdut.an)
let db = v(xdut.bp) - v(xdut.bn)
let d0 = v(out0) - v(out4)
let d1 = v(out1) - v(out5)
let d2 = v(out2) - v(out6)
let d3 = v(out3) - v(out7)
let amp_a = (vecmax(da) - vecmin(da)) / 2
let amp_b = (vecmax(db) - vecmin(db)) / 2
let amp_0 = (vecmax(d0) - vecmin(d0)) / 2
let amp_1 = (vecmax(d1) - vecmin(d1)) / 2
let amp_2 = (vecmax(d2) - vecmin(d2)) / 2
let amp_3 = (vecmax(d3) - vecmin(d3)) / 2

* worst path: A feeds pairs 0 and 2, B pairs 1 and 3
let out_a = amp_0
if amp_2 < out_a
  let out_a = amp_2
end
let out_b = amp_1
if amp_3 < out_b
  let out_b = amp_3
end
let loss_a = 20 * log10(amp_a / out_a)
let loss_b = 20 * log10(amp_b / out_b)
let buffer_out = amp_a
if amp_b < buffer_out
  let buffer_out = amp_b
end
let ppf_out = out_a
if out_b < ppf_out
  let ppf_out = out_b
end
let loss = loss_a
if loss_b > loss
  let loss = loss_b
end

let buffer_a_mv = 1000 * amp_a
let buffer_b_mv = 1000 * amp_b
let buffer_out_mv = 1000 * buffer_out
let ppf_out_mv = 1000 * ppf_out
let ppf_loss_db = loss
echo "buffer_a_mv = $&buffer_a_mv"
echo "buffer_b_mv = $&buffer_b_mv"
echo "buffer_out_mv = $&buffer_out_mv"
echo "ppf_out_mv = $&ppf_out_mv"
echo "ppf_loss_db = $&ppf_loss_db"
.endc
.end
