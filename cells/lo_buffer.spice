* lo_buffer: limiting LO buffer with cross-coupled load and shunt-peaking inductors
.subckt lo_buffer VDD VSS INP INN OUTP OUTN NBIAS NBIASX

* input pair
xin_p OUTN INP TAIL VSS sg13_lv_nmos w=22u l=0.13u ng=11 as=3.6p ad=3.6p ps=7.6u pd=5.6u
xin_n OUTP INN TAIL VSS sg13_lv_nmos w=22u l=0.13u ng=11 as=3.6p ad=3.6p ps=7.6u pd=5.6u
xtail TAIL NBIAS VSS VSS sg13_lv_nmos w=144u l=0.26u ng=72 as=22.2p ad=21.6p ps=26.2u pd=21.6u

* Cgd neutralization, each gate to the output in phase with it
xneut_p INP OUTP cap_cmim w=2.5u l=2.5u
xneut_n INN OUTN cap_cmim w=2.5u l=2.5u

* cross-coupled pair, its -G kept under half the output conductance at fast (43 %) so it never oscillates alone
xcross_p OUTN OUTP XTAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=5.2u pd=0.6u
xcross_n OUTP OUTN XTAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=5.2u pd=0.6u
xtailx XTAIL NBIASX VSS VSS sg13_lv_nmos w=18u l=0.26u ng=9 as=3p ad=3p ps=7u pd=5u

* shunt-peaking inductors, series R for Q = 8 at 2.75 GHz
lpeak_p VDD LP 18.2n
rloss_p LP OUTP 39.3
lpeak_n VDD LN 18.2n
rloss_n LN OUTN 39.3

* wiring, estimated
cwire_tail TAIL VSS 3f
cwire_xtail XTAIL VSS 2f
cwire_outp OUTP VSS 6f
cwire_outn OUTN VSS 6f
.ends lo_buffer
