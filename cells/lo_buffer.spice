* lo_buffer: LO buffer with cross-coupled load, shunt-peaking inductors and a third-harmonic trap
.subckt lo_buffer VDD VSS INP INN OUTP OUTN NBIAS NBIASX

* input pair, Cin 36 fF per side sets the shifter's capacitors
xin_p OUTN INP TAIL VSS sg13_lv_nmos w=22u l=0.13u ng=11 as=3.6p ad=3.6p ps=7.6u pd=5.6u
xin_n OUTP INN TAIL VSS sg13_lv_nmos w=22u l=0.13u ng=11 as=3.6p ad=3.6p ps=7.6u pd=5.6u

* 3.15 mA tail, 63 times IBIAS, for 300 mV at the mixer
xtail TAIL NBIAS VSS VSS sg13_lv_nmos w=252u l=0.26u ng=126 as=43.5p ad=42.8p ps=128u pd=126u

* Cgd neutralization, each gate to the output in phase with it
xneut_p INP OUTP cap_cmim w=2.5u l=2.5u
xneut_n INN OUTN cap_cmim w=2.5u l=2.5u

* cross-coupled pair, -G about 40 % of the tank's loss at fast so it never oscillates alone
xcross_p OUTN OUTP XTAIL VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.8p ad=0.9p ps=8u pd=3u
xcross_n OUTP OUTN XTAIL VSS sg13_lv_nmos w=6u l=0.13u ng=3 as=1.8p ad=0.9p ps=8u pd=3u
xtailx XTAIL NBIASX VSS VSS sg13_lv_nmos w=24u l=0.26u ng=12 as=4.8p ad=4.1p ps=14u pd=12u

* shunt-peaking inductors, series R for Q = 8 at 2.75 GHz
lpeak_p VDD LP 10.5n
rloss_p LP OUTP 22.68
lpeak_n VDD LN 10.5n
rloss_n LN OUTN 22.68

* third-harmonic trap across the outputs, series resonant at 8.4 GHz
* The filters turn a third harmonic by 90 degrees where a quarter-period delay
* needs 270, so it moves the zero crossings of OUT0 and OUT2 apart. The trap
* holds it under 0.5 % at the buffer output from 2.5 to 3.0 GHz. Its 60 fF is
* kept large against the 90 fF across the tank, because the trap's inductor and
* that capacitance resonate above the zero, here near 11 GHz and clear of the
* 9 GHz harmonic at 3.0 GHz. One symmetric 6 nH inductor opened at its centre
* for the capacitor, Q = 8 at 2.75 GHz like the load.
ltrap_p OUTP TP 3n
rtrap_p TP TRAPP 6.48
xtrap TRAPP TRAPN cap_cmim w=6.32u l=6.32u
rtrap_n TRAPN TN 6.48
ltrap_n TN OUTN 3n

* wiring, estimated
cwire_tail TAIL VSS 3f
cwire_xtail XTAIL VSS 2f
cwire_outp OUTP VSS 6f
cwire_outn OUTN VSS 6f
cwire_trapp TRAPP VSS 2f
cwire_trapn TRAPN VSS 2f
.ends lo_buffer
