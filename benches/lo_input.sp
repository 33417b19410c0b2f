* LO input impedance, differential at the pins, powered, nominal code 7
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
xsource lop lon 0 lo_source amp=0 acmag=1

* mixer switching pairs
xmix0 out0 out4 0 mixer_load vmix={vmix}
xmix1 out1 out5 0 mixer_load vmix={vmix}
xmix2 out2 out6 0 mixer_load vmix={vmix}
xmix3 out3 out7 0 mixer_load vmix={vmix}

.options method=gear reltol=1e-4

.control
set num_threads=1
ac lin 3 2.5e9 3.0e9

* The source's 50 ohm carries the pin current.
let ip = (v(xsource.sp) - v(xsource.cp)) / 50
let in = (v(xsource.sn) - v(xsource.cn)) / 50
let zin = (v(lop) - v(lon)) / ((ip - in) / 2)
let yin = 1 / zin
let rpar = 1 / real(yin)
let cpar = imag(yin) / (2 * pi * frequency)
let gamma = (zin - 100) / (zin + 100)
let s11 = 20 * log10(abs(gamma))
foreach k 0 1 2
  let f_mhz = real(frequency[$k]) / 1e6
  let zr = real(zin[$k])
  let zi = imag(zin[$k])
  let rp_k = real(rpar[$k])
  let cp_k = real(cpar[$k]) * 1e15
  let s_k = real(s11[$k])
  echo "zin_re_ohm_$&f_mhz = $&zr"
  echo "zin_im_ohm_$&f_mhz = $&zi"
  echo "rpar_ohm_$&f_mhz = $&rp_k"
  echo "cpar_ff_$&f_mhz = $&cp_k"
  echo "s11_db_$&f_mhz = $&s_k"
end
.endc
.end
