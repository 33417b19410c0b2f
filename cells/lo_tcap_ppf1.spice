* lo_tcap_ppf1: first polyphase stage capacitor, 4-bit trim
.subckt lo_tcap_ppf1 A B G0 G1 G2 G3 GB0 GB1 GB2 GB3 VKEEP VSS
* The stage went from two units to 2.5, so every plate shrank with it and a
* code still moves tau by the same share. Fixed part centred by rc_trim on
* the extraction of the compact array (-3.6 fF for its wiring).
xfixed A B cap_cmim w=7.69u l=7.69u

* binary bits, switched on the stage output side
xcap0 A x0 cap_cmim w=1.18u l=1.18u
xcap1 A x1 cap_cmim w=1.67u l=1.67u
xcap2 A x2 cap_cmim w=2.39u l=2.39u
xcap3 A x3 cap_cmim w=3.40u l=3.40u
* Switches at 0.4 of their old width. An on switch hangs its channel and gate
* capacitance on the stage output, which costs swing. At a fifth of the width
* R_on at ss, 125 C shrank the code step from 2.0 to 1.3 % and made it uneven.
xsw0 x0 G0 B VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.8u pd=1.8u
xsw1 x1 G1 B VSS sg13_lv_nmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
xsw2 x2 G2 B VSS sg13_lv_nmos w=2.24u l=0.13u ng=2 as=0.381p ad=0.381p ps=2.92u pd=2.92u
xsw3 x3 G3 B VSS sg13_lv_nmos w=4.48u l=0.13u ng=4 as=0.762p ad=0.762p ps=5.84u pd=5.84u

* keepers, one a switch node, on while their bit is off
* An off bit's switch node has no DC path of its own, so it would sit near
* VSS and swing below it. A long, narrow NMOS on the bit's complement holds
* it at VKEEP (VDD/2). At tt it is about 100 kohm, against 20 kohm for the
* smallest bit at 2.75 GHz; at slow_cold it is near threshold and carries
* only leakage. The keeper of an on bit is off and adds no channel to the node.
xkeep0 x0 GB0 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep1 x1 GB1 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep2 x2 GB2 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
xkeep3 x3 GB3 VKEEP VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.05p ad=0.05p ps=0.97u pd=0.97u
.ends lo_tcap_ppf1
