# Crossings of the corners

The locked corners move the MOS, the supply, the temperature and the passives together.
The crossings below separate them, and each block's shortest bench was run once at each of
them on the schematic (transistors, estimated wiring and bottom plates), outside CI.

The table is of the schematic as it stood at that run. Since then the array has been drawn
and the cross pair's tail cut from 0.9 to 0.8 mA (doc/notes/buffer.md). Every crossing
stays a row of the project's configuration, and the CI run named in the README gives its
figure on the extracted array.

The swing is smallest where the resistors and the MIM are both at bcs, which trims to code
11. The filters then load the tanks hardest, the MIM puts the tanks' resonance at the top
of the band, and the swing is lowest at the band edges. Elsewhere the buffers'
tails and the cross-coupled pair set the amplitude, so ss MOS at 125 C and a 1.08 V supply
cost only 0.5 to 0.7 dB against fast_hot. Every crossing meets the swing row (250 mV) and
the 275 mV budget, the closest being fast_hot at 1.08 V and 3.0 GHz (276 mV) and ss_bcs at
3.0 GHz (279 mV). Phase error after trim stays under 2.0 degrees and the third harmonic at
the filter inputs under 1 %, the closest being ff_wcs at 3.0 GHz (0.97 %), where the MIM
at its high corner pulls the trap's zero down towards the 9 GHz harmonic.

rc_trim binds the time constants at the resistor corners with the capacitor typical. At the
crossings the MIM moves by 10 %, which the replica cannot see, so their 10.5 to 12.0 % are
reported, as slow_cold and fast_hot are.

## Corners

| corner | MOS | VDD | temperature | rppd, MIM, npn13G2 | vmix |
|---|---|---|---|---|---|
| slow_cold (locked) | ss | 1.08 V | -40 C | wcs | 1.35 V |
| fast_hot, 1.08 V | ff | 1.08 V | 125 C | bcs | 1.65 V |
| ss_bcs | ss | 1.08 V | 125 C | bcs | 1.35 V |
| ss_bcs_cold | ss | 1.08 V | -40 C | bcs | 1.35 V |
| ff_wcs | ff | 1.32 V | -40 C | wcs | 1.65 V |

fast_hot at 1.08 V is the locked corner with `--at vdd=1.08`. The other three are extra
corners in a copy of the configuration. Each row below was made by

    signoff sim CONFIG ARGUMENTS --samples 0 --out DIR

with the configuration's rc_trim bench as committed before the bench that reads the stage
nulls, on the schematic of commit d8145ef as it stood just before its keepers' return moved
from VCM to VDD/2. On a trial netlist that move changed swing by at most 0.5 % and
phase error by at most 0.12 degree, and CI runs lo, lo_off and third_harmonic at every
crossing as rows of the project's configuration. lo reads the replica and applies the code from the trim procedure. buffer_ppf_loss
and shifter_buffers run at the nominal code 7 and 2.75 GHz (shifter_buffers over the band).

## Results

| corner | bench | figures | arguments |
|---|---|---|---|
| slow_cold | lo, 2.5 GHz | code 3, swing 394 mV, phase_err 1.16 deg, amp_imb 0.21 dB, power 7.28 mW | `lo --corner slow_cold --at flo=2.5e9` |
| slow_cold | lo, 2.75 GHz | code 3, swing 392 mV, phase_err 1.08 deg, amp_imb 0.17 dB, power 7.28 mW | `lo --corner slow_cold --at flo=2.75e9` |
| slow_cold | lo, 3.0 GHz | code 3, swing 329 mV, phase_err 1.05 deg, amp_imb 0.25 dB, power 7.31 mW | `lo --corner slow_cold --at flo=3.0e9` |
| slow_cold | buffer_ppf_loss | buffer 1136 mV, bases 356 mV, loss 10.1 dB (code 7, 2.75 GHz) | `buffer_ppf_loss --corner slow_cold` |
| slow_cold | shifter_buffers | gate ratio 0.54 dB, step error 0.49 deg (code 7) | `shifter_buffers --corner slow_cold` |
| slow_cold | lo_off | osc 4.3e-08 mV pk-pk | `lo_off --corner slow_cold` |
| slow_cold | rc_trim | code 3, tau_err 11.39 % (HP 155.5, LP 25.02, stage 1 68.4, stage 2 58.9 ps) | `rc_trim --corner slow_cold` |
| slow_cold | third_harmonic | h3 0.63 % worst (2.5 / 2.75 / 3.0 GHz: 0.31 / 0.42 / 0.63) | `third_harmonic --corner slow_cold` |
| fast_hot, 1.08 V | lo, 2.5 GHz | code 11, swing 283 mV, phase_err 2.00 deg, amp_imb 0.38 dB, power 8.67 mW | `lo --corner fast_hot --at flo=2.5e9 --at vdd=1.08` |
| fast_hot, 1.08 V | lo, 2.75 GHz | code 11, swing 297 mV, phase_err 1.19 deg, amp_imb 0.14 dB, power 8.64 mW | `lo --corner fast_hot --at flo=2.75e9 --at vdd=1.08` |
| fast_hot, 1.08 V | lo, 3.0 GHz | code 11, swing 276 mV, phase_err 0.79 deg, amp_imb 0.10 dB, power 8.67 mW | `lo --corner fast_hot --at flo=3.0e9 --at vdd=1.08` |
| fast_hot, 1.08 V | buffer_ppf_loss | buffer 1002 mV, bases 309 mV, loss 10.2 dB (code 7, 2.75 GHz) | `buffer_ppf_loss --corner fast_hot --at vdd=1.08` |
| fast_hot, 1.08 V | shifter_buffers | gate ratio 0.87 dB, step error 1.47 deg (code 7) | `shifter_buffers --corner fast_hot --at vdd=1.08` |
| fast_hot, 1.08 V | lo_off | osc 4.3e-08 mV pk-pk | `lo_off --corner fast_hot --at vdd=1.08` |
| fast_hot, 1.08 V | rc_trim | code 11, tau_err 11.72 % (HP 128.4, LP 22.77, stage 1 55.6, stage 2 47.7 ps) | `rc_trim --corner fast_hot --at vdd=1.08` |
| fast_hot, 1.08 V | third_harmonic | h3 0.81 % worst (2.5 / 2.75 / 3.0 GHz: 0.81 / 0.41 / 0.35) | `third_harmonic --corner fast_hot --at vdd=1.08` |
| ss_bcs | lo, 2.5 GHz | code 11, swing 281 mV, phase_err 1.34 deg, amp_imb 0.45 dB, power 7.78 mW | `lo --corner ss_bcs --at flo=2.5e9` |
| ss_bcs | lo, 2.75 GHz | code 11, swing 304 mV, phase_err 0.60 deg, amp_imb 0.18 dB, power 7.76 mW | `lo --corner ss_bcs --at flo=2.75e9` |
| ss_bcs | lo, 3.0 GHz | code 11, swing 279 mV, phase_err 0.33 deg, amp_imb 0.07 dB, power 7.77 mW | `lo --corner ss_bcs --at flo=3.0e9` |
| ss_bcs | buffer_ppf_loss | buffer 1030 mV, bases 316 mV, loss 10.3 dB (code 7, 2.75 GHz) | `buffer_ppf_loss --corner ss_bcs` |
| ss_bcs | shifter_buffers | gate ratio 0.88 dB, step error 1.22 deg (code 7) | `shifter_buffers --corner ss_bcs` |
| ss_bcs | lo_off | osc 3.5e-08 mV pk-pk | `lo_off --corner ss_bcs` |
| ss_bcs | rc_trim | code 11, tau_err 12.02 % (HP 128.1, LP 22.19, stage 1 55.5, stage 2 47.5 ps) | `rc_trim --corner ss_bcs` |
| ss_bcs | third_harmonic | h3 0.53 % worst (2.5 / 2.75 / 3.0 GHz: 0.53 / 0.30 / 0.23) | `third_harmonic --corner ss_bcs` |
| ss_bcs_cold | lo, 2.5 GHz | code 11, swing 326 mV, phase_err 1.42 deg, amp_imb 0.44 dB, power 7.35 mW | `lo --corner ss_bcs_cold --at flo=2.5e9` |
| ss_bcs_cold | lo, 3.0 GHz | code 11, swing 325 mV, phase_err 0.65 deg, amp_imb 0.15 dB, power 7.35 mW | `lo --corner ss_bcs_cold --at flo=3.0e9` |
| ss_bcs_cold | lo_off | osc 4.0e-08 mV pk-pk | `lo_off --corner ss_bcs_cold` |
| ss_bcs_cold | third_harmonic | h3 0.77 % worst (2.5 / 2.75 / 3.0 GHz: 0.77 / 0.43 / 0.35) | `third_harmonic --corner ss_bcs_cold` |
| ff_wcs | lo, 2.5 GHz | code 3, swing 426 mV, phase_err 0.68 deg, amp_imb 0.22 dB, power 11.02 mW | `lo --corner ff_wcs --at flo=2.5e9` |
| ff_wcs | lo, 2.75 GHz | code 3, swing 422 mV, phase_err 0.81 deg, amp_imb 0.12 dB, power 11.03 mW | `lo --corner ff_wcs --at flo=2.75e9` |
| ff_wcs | lo, 3.0 GHz | code 3, swing 360 mV, phase_err 1.10 deg, amp_imb 0.26 dB, power 11.12 mW | `lo --corner ff_wcs --at flo=3.0e9` |
| ff_wcs | buffer_ppf_loss | buffer 1210 mV, bases 386 mV, loss 9.9 dB (code 7, 2.75 GHz) | `buffer_ppf_loss --corner ff_wcs` |
| ff_wcs | shifter_buffers | gate ratio 0.64 dB, step error 0.85 deg (code 7) | `shifter_buffers --corner ff_wcs` |
| ff_wcs | lo_off | osc 4.3e-08 mV pk-pk | `lo_off --corner ff_wcs` |
| ff_wcs | rc_trim | code 3, tau_err 10.50 % (HP 154.2, LP 25.52, stage 1 68.4, stage 2 59.0 ps) | `rc_trim --corner ff_wcs` |
| ff_wcs | third_harmonic | h3 0.97 % worst (2.5 / 2.75 / 3.0 GHz: 0.40 / 0.53 / 0.97) | `third_harmonic --corner ff_wcs` |

ss_bcs_cold was run with the lo bench at the band edges only, and with lo_off and
third_harmonic. Its buffer_ppf_loss, shifter_buffers and rc_trim were not run, because
ss_bcs bounds it on swing and its passives are those of ss_bcs.
