* lo_buffer: LO buffer with cross-coupled load, shunt-peaking inductors and a third-harmonic trap
.subckt lo_buffer VDD VSS INP INN OUTP OUTN NBIAS NBIASX

* input pair, wide for its current so that 0.22 V at the gates steers most of the tail
* Cin is about 95 fF per side, which sets the shifter's capacitors.
xin_p OUTN INP TAIL VSS sg13_lv_nmos w=44u l=0.13u ng=22 as=7.2p ad=7.2p ps=15.2u pd=11.2u
xin_n OUTP INN TAIL VSS sg13_lv_nmos w=44u l=0.13u ng=22 as=7.2p ad=7.2p ps=15.2u pd=11.2u

* 3.375 mA tail, 135 fingers of 25 uA
* The power left at tt goes here, since the pair is gm-limited at ss, 125 C,
* less 0.25 mW kept for the mirrors' mismatch (3.3 % sigma of the supply current).
xtail TAIL NBIAS VSS VSS sg13_lv_nmos w=270u l=0.26u ng=135 as=46.6p ad=45.9p ps=137u pd=135u

* Cgd neutralization, each gate to the output in phase with it
xneut_p INP OUTP cap_cmim w=3.54u l=3.54u
xneut_n INN OUTN cap_cmim w=3.54u l=3.54u

* cross-coupled pair, degenerated, one 0.8 mA tail for both sides
* At 6 um the pair needs less VGS, so XTC sits higher and the off device sees
* less voltage. Each 0.9 um rppd then holds the small-signal -G to 46 % of the
* tank's loss at fast (an .ac of the buffer admittance at resonance), so the
* buffer never oscillates alone. At full swing the pair switches completely, so its current
* adds to the output whatever its gm. At ss, 125 C and 1.08 V the tails sit
* below saturation at the operating point and pass about 0.7 mA, which the
* swing there does not follow.
xcross_p OUTN OUTP XTP VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=10.1u pd=5.02u
xcross_n OUTP OUTN XTN VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=10.1u pd=5.02u
xdegen_p XTP XTC VSS rppd w=1u l=0.9u b=0
xdegen_n XTN XTC VSS rppd w=1u l=0.9u b=0

* The off device's source sits at XTC, so its drain-source voltage is the top of
* the swing less XTC. With 0.5 pF on XTC the node holds its mean instead of
* dipping with the low output, which keeps that voltage under the 1.65 V rating
* cold at 1.32 V. The capacitor sees common mode only and leaves -G alone.
* Longer halves or a larger cross tail would lower -G or raise the swing, but
* each raises that voltage.
xctail XTC VSS cap_cmim w=18.3u l=18.3u
xtailx_p XTC NBIASX VSS VSS sg13_lv_nmos w=32u l=0.26u ng=16 as=6.40p ad=5.51p ps=18.6u pd=16u
xtailx_n XTC NBIASX VSS VSS sg13_lv_nmos w=32u l=0.26u ng=16 as=6.40p ad=5.51p ps=18.6u pd=16u

* shunt-peaking inductors, series R for Q = 8 at 2.75 GHz
* 9.5 nH balances the swing at 2.5 and 3.0 GHz at ss_bcs and at fast_hot
* with 1.08 V, where it is lowest, with the 72 fF trap counted.
lpeak_p VDD LP 9.5n
rloss_p LP OUTP 20.52
lpeak_n VDD LN 9.5n
rloss_n LN OUTN 20.52

* third-harmonic trap across the outputs, series resonant at 8.5 GHz
* The filters turn a third harmonic by 90 degrees where a quarter-period delay
* needs 270, so it moves the zero crossings of OUT0 and OUT2 apart. The trap
* holds it under 1 % at the buffer output from 2.5 to 3.0 GHz at every corner.
* The trap's inductor and the capacitance across the tank resonate above the
* zero, and the higher-impedance filters damp that mode less than before, so
* 64 fF on 6 nH let 1.1 % through at fast, 3.0 GHz. 72 fF on 4.86 nH gives a
* wider notch and keeps the pole clear of 9 GHz. One symmetric inductor opened
* at its centre for the capacitor, Q = 8 at 2.75 GHz like the load.
ltrap_p OUTP TP 2.43n
rtrap_p TP TRAPP 5.25
xtrap TRAPP TRAPN cap_cmim w=6.88u l=6.88u
rtrap_n TRAPN TN 5.25
ltrap_n TN OUTN 2.43n

* wiring, estimated
* The outputs and TRAPN carry the bottom plates of the neutralization and trap capacitors.
cwire_tail TAIL VSS 3f
cwire_xtp XTP VSS 2f
cwire_xtn XTN VSS 2f
cwire_xtc XTC VSS 3f
cwire_outp OUTP VSS 6.7f
cwire_outn OUTN VSS 6.7f
cwire_trapp TRAPP VSS 2f
cwire_trapn TRAPN VSS 3.2f
.ends lo_buffer
